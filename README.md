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

Every figure below comes from the schematic (transistors with junction areas
and estimated wire loads, no layout yet). Unless a row says otherwise, it was
made by the whole sign-off run of CI (`signoff run signoff/gibis.toml` in
`.ci/run`, on a clean clone of commit a2971c2), and the Run column names the
bench and corners. Corners are tt (1.80 V, 27 C), ss_cold (1.71 V, -40 C),
ss_hot (1.71 V, 85 C) and ff_hot (1.89 V, 85 C). The verdict of that run was
SIGNOFF OPEN. The table lists the specification's rows.

| Row | Limit | Result | Run |
|---|---|---|---|
| supply_shift | 4 LSB or less | 0 LSB at every corner | supply at each corner |
| supply_shift_mismatch | 4 LSB or less | 0 LSB in each of 3 samples | supply at tt, 3 samples |
| ripple_shift | 4 LSB or less | 0 LSB at every corner | ripple at each corner |
| ripple_shift_mismatch | 4 LSB or less | 1 LSB in sample 1, 0 LSB in samples 2 and 3 | ripple at tt, 3 samples |
| ripple_shift_stretch | 1 LSB or less | 0 LSB at every corner | ripple at each corner |
| conversion | 16 LSB or less | 0.2 LSB at every corner (code 11469 at +0.4 V) | ripple at each corner |
| conversion_typical | 16 LSB or less | 1.0 LSB (codes 14337, 3277, 8602) | transfer at tt |
| analog_power | 360 uW or less | 175.7 uW | transfer at tt |
| ota1_gain | 66 dB or more | 71.6 dB (ff_hot) to 75.7 dB (ss_cold) | ota1_ac at each corner |
| ota1_ugb | 20 MHz or more | 104 MHz (ss_hot) to 136 MHz (ss_cold) | ota1_ac at each corner |
| ota1_phase_margin | 60 deg or more | 77.9 deg to 79.0 deg | ota1_ac at each corner |
| ota1_cm_phase_margin | 45 deg or more | 82.7 deg to 86.5 deg | ota1_ac at each corner |
| ota2_phase_margin | 60 deg or more | 83.9 deg to 84.3 deg | ota2_ac at each corner |
| ota2_cm_phase_margin | 45 deg or more | 73.8 deg to 76.9 deg | ota2_ac at each corner |
| ota1_offset | sigma 2 mV or less | sigma 0.95 mV | ota1_offset at tt, 30 samples |
| startup | 10 us or less | 4.25 us (ss_hot) to 6.37 us (ss_cold) | startup at each corner |
| inl, inl_stretch, noise, model_agreement | | not built yet | model |
| decimator rows | | not built yet | decimator bench and flow |

The project adds rows of its own for the cases of the design reviews (section 1
and 2 of the design review record in doc/). Their results are given below.

| Row | Limit | Result | Run |
|---|---|---|---|
| ota1_settle_residue | 0.1 mV or less per side | 0.13 mV (ss_hot) to 0.54 mV (ff_hot), unmet | ota1_settle at each corner |
| op_margin | 50 mV or more | 69.5 mV (ss_hot) to 112.6 mV (ss_cold) | op at each corner |
| op_margin_input_cm | 50 mV or more | 68.9 mV (ss_hot, 0.8 V) | op at each corner, vicm 0.8 V and 1.0 V |
| ota1_gain_input_cm | 66 dB or more | 68.6 dB (ff_hot, 0.8 V) | ota1_ac at each corner, vicm 0.8 V and 1.0 V |
| ota2_input_cm | within 20 mV | -2.1 mV to 8.0 mV | op at each corner |
| comparator_gap | 2 ns or more | 2.86 ns (ff_hot) to 4.38 ns (ss_hot) | comparator at each corner |
| comparator_slack | 0 ns or more | 2.61 ns (ff_hot) | comparator at each corner |
| comparator_tie, comparator_decisions | 0 | 0 | comparator at each corner |
| dclk_inside_phi2d | 0 ns or more | 1.07 ns (ff_hot) | comparator at each corner |

The summing-node residue misses because the output common mode of OTA1 drifts
slowly after the DAC step and the summing nodes follow it through Cf1. A
private variant of the bench, run while designing and not committed, printed
the differential residue as less than 1 uV at tt and ff_hot, so the codes do
not show the drift. The row stays on the pending list.

Other runs of the design review record were made by the commands named in the
table below.

| Case | Result | Run |
|---|---|---|
| Conversion at +0.95 V (overload edge) | code 15974, exact value 15974.27, line 15974.4 | `make overrange` (tt) |
| Conversion at input common mode 0.8 V and 1.0 V | code 11469 at +0.4 V in both | `signoff sim benches/convert.toml convert --corner ss_cold --at vicm=0.8` (and 1.0) |
| CPU time of one conversion | 757 s for 15 us of reset and one conversion, about 9 minutes per conversion | `benches/convert.sp` at ss_cold through `signoff sim` |
| Whole CI run | about 58 minutes on 8 cores, 53 minutes of it in the spec check | `.ci/run` on a clean clone |

The comparator, the latches and the clock generator draw 63.5 uW at tt in the
comparator bench (each clock output loaded with 0.2 pF), against 30 uW in the
plan's power budget. The analog total stays within the plan's 183 uW.

## 3. Use

Two commands serve a user. The first builds the decimator library and converts
a DC input at the typical corner on transistors, printing the code (the input
is set with `VIN`, default +0.4 V). The second runs the project's tests.

```
make convert VIN=0.4
make test
```

CI (`.ci/run`) installs the Python packages of `requirements.txt` (numpy,
pytest, and the klayout package that draws the layout) in a private
environment, builds with `make` (the decimator library and the GDS of
gibis_int1), runs `make test`, then runs `signoff run` whole on every
configuration in `signoff/` (gibis.toml and int1.toml), prints
`signoff/pending`, and prints its wall time and the ngspice CPU time summed
over its runs (scripts/cpu_summary.py).

Longer runs have make targets of their own, and their recorded results are in
section 2.

| Target | What it runs |
|---|---|
| `make layout` | Draws gibis_int1 into build/gds/gibis_int1.gds (layout/gibis_int1.py) |
| `make layout-png` | The picture of the layout in doc/ |
| `make crossings` | Each block's shortest bench at the six corner crossings, then one conversion at the worst |
| `make ripple-sweep` | The ripple bench at 12 edge times through the cycle, at tt or at the corners that RIPPLE_CORNERS names |
| `make overrange` | One conversion at +0.95 V |
| `make xtrtol-compare` | The supply, ripple and transfer conversions at tt and ss_cold without `set xtrtol=7`, against the same runs with it |

## 4. Tools

The project needs these tools on the PATH: ngspice 45 (with `vlnggen`),
Verilator 5, GNU make, Python 3.11 with venv, and `signoff`, the sign-off
command of this design flow. signoff judges every row of the specification
from the project's benches. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on
the pending list (`signoff/pending`), so the design is not signed off.

The SKY130 models come from `$PDK_ROOT/sky130A/libs.tech/combined`. The
layout is drawn with the klayout Python package (klayout.db), and signoff runs
the kit's KLayout and Magic DRC decks, Magic's extraction and Netgen's LVS on
it, so Magic, Netgen and KLayout must be on the PATH too.

## 5. Repository

The repository is laid out as follows.

| Path | Contents |
|---|---|
| circuits/ | One SPICE subcircuit a block, and the levels gibis_modulator and gibis_adc |
| rtl/ | Decimator, sequencer and cosimulation wrapper (SystemVerilog) |
| benches/ | ngspice decks of the rows, `convert.sp` behind `make convert`, and the crossing corners (crossings.toml) |
| layout/ | Layout script of gibis_int1 (klayout.db) and its picture |
| scripts/ | Ideal loop, conversion reader, figures of the conversion benches, crossings, ripple sweep and xtrtol tables, CPU time summary |
| signoff/ | Configurations (gibis.toml, int1.toml), the locked limits and the pending list |
| tests/ | pytest tests, their input cases, the planted faults (tests/faults/) and the cosimulation smoke deck |
| doc/ | Design review record and notes on design failures |
