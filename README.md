# Gibis

Gibis is a 14-bit incremental delta-sigma ADC on SKY130 for the housekeeping
channel of a radio chip. It converts a DC differential input of +/-1.0 V full
scale in 256 cycles of a 6.6 MHz clock (one code every 38.8 us, one LSB is
122 uV), and it is built so that its code moves as little as possible when the
baseband logic beside it disturbs the shared 1.8 V supply.

## 1. Design

The loop is a second-order single-loop CIFF modulator with a one-bit quantizer.
It is fully differential from the bottom-plate sampling switches to the
comparator. Both integrators use telescopic cascode OTAs with switched-capacitor
common-mode feedback, so that supply and ground disturbances arrive as common
mode. The decimator (two cascaded accumulators, CoI2) is SystemVerilog and runs
in the same ngspice transient through d_cosim and Verilator. Integrators and
decimator are reset at the start of every conversion.

The block diagram below shows the converter.

```
             vrefp vrefn            vrefp_s vrefn_s  ibias
               |     |                  |      |       |
               v     v                  v      v       v
 vin_p --+-> [gibis_sw1]--[gibis_int1]--+--[gibis_sw2]--[gibis_int2]--+
 vin_n --|     ^  DAC        x1         |                   x2        |
         |     |                        |   [gibis_bias] vcmi vcmo    |
         |     | bit                    v                             v
         +------------------------> [gibis_adder] <-------------------+
               |                        | cmp_p cmp_n
               |                        v
               +---------------- [gibis_comparator] <-- strobe, phi2
                                        | bit
 clk --> [gibis_clockgen] --> phases    v
                              dclk --> [decimator, d_cosim] --> code[13:0], valid
 rst_n -------------------------------------^         | intrst
                                                     v (transistor buffer, gated with phi1)
                                              integrator reset
```

The code is round(B x 160/255) - 2048 limited to 0..16383, where B is the double
sum of the first 255 decisions of a conversion. Code 8192 is 0 V.

## 2. Results

RESULTS_TABLE

## 3. Use

Two commands serve a user. The first builds the decimator library and converts
a DC input at the typical corner on transistors, printing the code (the input
is set with `VIN`, default +0.4 V). The second runs the project's tests.

```
make convert VIN=0.4
make test
```

CI (`.ci/run`) installs the Python packages of `requirements.txt` in a private
environment, builds with `make`, runs `make test`, then runs `signoff run` whole
on every configuration in `signoff/` and prints `signoff/pending`.

## 4. Tools

The project needs these tools on the PATH: ngspice 45 (with `vlnggen`),
Verilator 5, GNU make, Python 3.11 with venv, and `signoff`, the sign-off
command of this design flow. signoff judges every row of the specification
from the project's benches. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on
the pending list (`signoff/pending`), so the design is not signed off.

The SKY130 models come from `$PDK_ROOT/sky130A/libs.tech/combined`.

## 5. Repository

The repository is laid out as follows.

| Path | Contents |
|---|---|
| circuits/ | One SPICE subcircuit a block, and the levels gibis_modulator and gibis_adc |
| rtl/ | Decimator, sequencer and cosimulation wrapper (SystemVerilog) |
| benches/ | ngspice decks of the rows, and `convert.sp` behind `make convert` |
| scripts/ | Ideal loop, conversion reader and the figures of the conversion benches |
| signoff/ | Configuration, the locked limits and the pending list |
| tests/ | pytest tests, their input cases and the cosimulation smoke deck |
| doc/ | Design review record and notes on design failures |
