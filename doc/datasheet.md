# Gibis 14-bit incremental delta-sigma ADC

## 1. Description

Gibis is a 14-bit incremental delta-sigma ADC on SKY130 for the housekeeping
channel of a radio chip (RSSI detector, battery divider and temperature sense).
It converts a DC differential input of +/-1.0 V full scale in 256 cycles of a
6.6 MHz clock, one code every 38.8 us (25.8 kS/s), with one LSB of 122.07 uV.
It shares its 1.8 V supply with the baseband logic, and it is built so that
its code moves as little as possible when that logic disturbs the supply.

The loop is a second-order single-loop CIFF modulator with a one-bit
quantizer, reset at the start of every conversion. It is fully differential
from the bottom-plate sampling switches to the comparator. Both integrators use
telescopic cascode OTAs with switched-capacitor common-mode feedback, so supply
and ground disturbances arrive as common mode and cancel between the halves.
The decimator (two cascaded accumulators, CoI2) is synthesisable
SystemVerilog. The sampling clock, a 1.0 V differential reference and a 10 uA
bias current come from outside.

The block diagram shows the converter.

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
                              dclk --> [gibis_decimator] --> code[15:0], valid
 rst_n -------------------------------------^         | intrst
                                                     v
                                              integrator reset
```

The loop obeys the difference equations below, with x1 and x2 the
differential integrator outputs, u the differential input and v = +/-1 the
decision.

    y[n]    = g u + c1 x1[n] + c2 x2[n]        v[n] = sign(y[n])
    x1[n+1] = x1[n] + a1 (g u - v[n] Vref)
    x2[n+1] = x2[n] + a2 x1[n]

The coefficients are g = 0.8, a1 = a2 = 0.25, c1 = 8 and c2 = 16. The input
gain of 0.8 keeps the loop out of overload over the whole input range. The
decimator forms B, the double sum of the bits of the first 255 decisions, and
the code is round(B x 160 / 255) - 2048, limited to 0 to 16383. Code 8192
is 0 V.

## 2. Pins

The converter macro is gibis_adc. Its pins are listed in the table below.

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V supply, shared with the baseband logic |
| vin_p, vin_n | analog in | Differential input, common mode 0.9 V |
| vrefp, vrefn | analog in | Reference of the DAC, 1.4 V and 0.4 V |
| vrefp_s, vrefn_s | analog in | Reference sense pins for the vcmo divider |
| ibias | analog in | 10 uA bias current into the pin |
| clk | digital in | 6.6 MHz sampling clock, phi1 while high |
| rst_n | digital in | Reset, low active |
| osr[1:0] | digital in | Oversampling ratio, M = 128 << osr (01 for M = 256) |
| chop | digital in | Offset cancelling, each code from a pair of conversions |
| pd | digital in | Power-down, high active |
| code[15:0] | digital out | Conversion result, 13 to 16 bits wide with M (14 bits at M = 256) |
| count[19:0] | digital out | B of the result, or the count of a pair |
| res_osr[1:0], res_chop | digital out | Mode of the result in code and count, loaded with it |
| res_new | digital out | High for the dclk cycle after each edge that loads a result (once a pair with chop = 1) |
| valid | digital out | High from the first result after rst_n rises or the wake-up hold ends, until rst_n falls or pd rises; the same in every mode |

The modes are set by the pins as the following table shows. osr and chop may
change at any time. Each passes a two-flop synchroniser on dclk, and the mode
is latched at a conversion boundary from two agreeing samples of the
synchronised pins, so no result mixes two modes and a change of either pin
restarts an offset-cancelling pair at its first conversion. A change made
more than three dclk periods (455 ns) before the edge that ends a conversion
takes effect at that edge; a change made less than three periods before it,
or after it, takes effect at the next boundary. Only a change inside the
setup and hold window of the third edge before the boundary may go either
way. pd is asynchronous: it stops the bias and the decimator at once and
reaches the clock generator's NORs directly (section 12).

| osr | chop | Conversion | Code width | LSB | Code at 0 V | Rate |
|---|---|---|---|---|---|---|
| 00 | 0 | 128 cycles | 13 bits | 244.1 uV | 4096 | 51.6 kS/s |
| 01 | 0 | 256 cycles | 14 bits | 122.1 uV | 8192 | 25.8 kS/s |
| 10 | 0 | 512 cycles | 15 bits | 61.0 uV | 16384 | 12.9 kS/s |
| 11 | 0 | 1024 cycles | 16 bits | 30.5 uV | 32768 | 6.4 kS/s |
| any | 1 | two conversions of the ratio above | as above | as above | as above | half of the above |

For M cycles a conversion the code is round(160 B/(M - 1)) - 8 M, limited to
0 to 64 M - 1, where B is the double sum of decisions 0 to M - 2. A pair
forms count = B_A + (M (M - 1)/2 - B_B) from its two conversions, the second
with the input exchanged, and the code round(80 count/(M - 1)) - 8 M. With
pd high the vdd current is 0.014 uA at tt and 2.26 uA at ff_hot (powerdown
bench with gibis_int1 extracted, CI run of section 5; section 9), the bench's
10 uA still enters ibias and about 2 uA flows in the vcmo divider between the
reference sense pins. After pd falls the decimator holds the integrators in
reset for 66 cycles (10 us), counted on every dclk edge with pd low whatever
rst_n does, so the first code follows one conversion later (48.8 us at
M = 256, 87.6 us for a pair).

## 3. Operating conditions

The converter meets the figures of section 5 under the conditions below.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.71 | 1.80 | 1.89 | V |
| Junction temperature | -40 | 27 | 85 | C |
| Input common mode | 0.8 | 0.9 | 1.0 | V |
| Differential input | -1.0 | | +1.0 | V |
| Reference vrefp - vrefn | | 1.0 | | V |
| Bias current | | 10 | | uA |
| Clock frequency | | 6.6 | | MHz |
| Reference source resistance | | | 50 | Ohm |
| Input source resistance | | | 1 | kOhm |

The corners of the results are tt (1.80 V, 27 C), ss_cold (1.71 V, -40 C,
resistors and capacitors high), ss_hot (1.71 V, 85 C, resistors and capacitors
high) and ff_hot (1.89 V, 85 C, resistors and capacitors low).

## 4. Conversion timing

One cycle of the 6.6 MHz clock is 151.5 ns. The clock generator derives two
non-overlapping phases and their delayed copies from clk (phi1 while clk is
high). In phi1 the first integrator samples the input on Cs1 with bottom-plate
sampling, the second integrator samples x1, and the adder samples u, x1 and x2.
The comparator is strobed at the fall of phi1, and its bit latch closes at the
rise of phi2. In phi2 both integrators transfer charge and the Cs1 bottom
plates take vrefp or vrefn through the DAC select at phi2d. The decimator clock
dclk rises inside phi2d, so the decimator counts the bit that the DAC used.

The intervals of one cycle are given in the following table. The figures come
from the comparator bench (schematic) and the model bench (block runs with
gibis_int1 extracted), at the four corners, in the CI run of section 5.

| Interval | Result | Budget |
|---|---|---|
| Non-overlap gap between phi1 and phi2 | 2.74 ns (ff_hot) to 5.13 ns (ss_cold) | 2 ns or more, 6 ns or less |
| Time left in the gap after a 1 mV decision | 2.62 ns to 4.77 ns | 0 ns or more |
| dclk rise after phi2d rise | 0.96 ns to 1.60 ns | 0 ns or more |
| Bit settled before dclk rises | 5.23 ns (ff_hot) to 9.49 ns (ss_hot) | 4.5 ns or more |
| Integration window, phi2d rise to phi2 fall | 69.1 ns (ss_hot) to 71.4 ns (ff_hot) | |
| OTA1 slew rate, differential | 46.1 V/us (ss_hot) to 54.4 V/us (ff_hot) | |
| OTA1 closed-loop time constant | 2.20 ns (ss_cold) to 2.80 ns (ss_hot) | |

A conversion takes 256 cycles. While rst_n is low the integrator reset is held
and valid is low. After rst_n rises, cycle 0 of every conversion shorts each
integrator's outputs and summing nodes during phi1, which zeroes the
differential state, and decisions 0 to 255 follow. The decimator loads the
code on the edge of decision 255, which it does not count, and valid rises
with the first whole conversion. A code is ready every 38.8 us. The start-up
after the supply ramp (both OTA output common modes within 5 mV of vcmo)
takes 4.70 us (tt) to 8.19 us (ss_cold), so rst_n must be held
low for at least 10 us after the supply is up. Only pd clears the decimator's
wake-up hold, so a logic simulation that starts with unknown registers must
also hold pd high for at least one dclk period before rst_n rises; with rst_n
alone intrst, valid, code and count stay unknown there. On silicon a hold left
by power-up ends within the 66 cycles of rst_n low. Every conversion bench
holds rst_n low for 66 cycles (10.0 us).

## 5. Results

The table gives every row of the specification with its limit, result,
source and run. Unless a row names another run, the figure comes from the CI
run (`.ci/run`) on a clean clone of commit c835d1f, which ran `signoff run`
on signoff/gibis.toml and signoff/int1.toml. "Extracted" means that
gibis_int1 is the netlist that Magic extracted from its drawn layout
(capacitance only), with every other block on its schematic. The decimator
rows come from the RTL and from the routed netlist of the stock flow. The
last CI run, of commit a2664cf (the same circuits with the decimator of this
datasheet's section 10), gave every row again; the README gives it whole
(section 2.11). It differs from the table by at most one LSB in the
conversion rows, except mismatch sample 2 of the supply bench, whose
conversion at 1.71 V lost 67 counts of B to a solver jump (section 13), and
the conversion at M = 128, which read code 5735 (0.6 LSB from the line)
against 5731 before, a change of three counts of B that was not traced; and
its start-up times (4.70 us to 8.04 us) come from decks on the conversions'
10 ns largest step.

| Row | Limit | Result | Source | Run |
|---|---|---|---|---|
| supply_shift | 4 LSB or less | 1 LSB at tt, 0 LSB at ss_cold, ss_hot and ff_hot | extracted | supply at each corner |
| supply_shift_mismatch | 4 LSB or less | 0 LSB in samples 1 to 3 | extracted | supply at tt, 3 samples |
| ripple_shift | 4 LSB or less | 1 LSB at tt and ss_hot, 0 LSB at ss_cold and ff_hot | extracted | ripple at each corner |
| ripple_shift_mismatch | 4 LSB or less | 0 LSB in samples 1 to 3 | extracted | ripple at tt, 3 samples |
| ripple_shift_stretch | 1 LSB or less (stretch) | 1 LSB at tt and ss_hot, met | extracted | ripple at each corner |
| conversion | 16 LSB or less | 0.2 LSB at tt, ss_hot and ff_hot, 0.8 LSB at ss_cold | extracted | ripple at each corner, clean conversion |
| conversion_typical | 16 LSB or less | 1.0 LSB (codes 14335, 3277 and 8602 at +0.75, -0.6 and +0.05 V) | extracted | transfer at tt |
| model_agreement | 4 LSB or less | 0 LSB at the three transfer inputs | model and extracted | transfer at tt |
| analog_power | 360 uW or less | 187 uW | extracted | transfer at tt |
| ota1_gain | 66 dB or more | 73.9 dB (ff_hot) to 75.2 dB (ss_cold) | extracted | ota1_ac at each corner |
| ota1_ugb | 20 MHz or more | 75.3 MHz (ss_hot) to 96.1 MHz (ss_cold) | extracted | ota1_ac at each corner |
| ota1_phase_margin | 60 deg or more | 79.9 deg to 80.6 deg | extracted | ota1_ac at each corner |
| ota1_cm_phase_margin | 45 deg or more | 82.5 deg to 84.0 deg | extracted | ota1_ac at each corner |
| ota2_phase_margin | 60 deg or more | 83.8 deg to 84.2 deg | schematic | ota2_ac at each corner |
| ota2_cm_phase_margin | 45 deg or more | 74.6 deg to 77.2 deg | schematic | ota2_ac at each corner |
| ota1_offset | sigma 2 mV or less | sigma 0.77 mV | extracted | ota1_offset at tt, 30 samples |
| startup | 10 us or less | 4.70 us (tt) to 8.19 us (ss_cold) | extracted | startup at each corner |
| inl | 6 LSB or less | 1.13 LSB (ss_cold, ss_hot) to 1.36 LSB (tt) | model | model at each corner |
| inl_stretch | 2 LSB or less (stretch) | 1.36 LSB, met | model | model at each corner |
| noise | 40 uV or less | 25.6 uV (ss_cold) to 32.9 uV (ff_hot), an estimate from .noise and kT/C | model | model at each corner |
| decimator_failures | 0 | 0 | RTL, Icarus and Verilator | decimator_bench |
| decimator_unknowns | 0 | 0 | RTL, Icarus | decimator_bench |
| decimator_conversions | 64 or more | 110 | RTL | decimator_bench |
| decimator_setup_slack | 0 ns or more | 1.391 ns (slow corner, 2.803 ns at the fast corner) | routed netlist | decimator_flow |
| decimator_hold_slack | 0 ns or more | 0.289 ns (fast corner, 0.932 ns at the slow corner) | routed netlist | decimator_flow |
| decimator_violations | 0 | 0 (routing DRC 0, antenna nets 0, unrouted nets 0) | routed layout | decimator_flow |
| decimator_power | 360 uW or less | 60.9 uW | routed netlist | decimator_flow |
| Total power (goal) | 360 uW or less | 248.3 uW (187.3 + 60.9) | extracted and routed netlist | transfer and decimator_flow |

The model's inputs at each corner come from block runs with gibis_int1
extracted, so the model rows depend on the drawn cell too.

## 6. Linearity

The numpy model (model/) evaluates the loop of section 1 with the errors that
the blocks put into it, each taken from a block simulation that the model
bench runs at the same corner. These are each OTA's static transfer over its
output swing from a DC sweep (so the gain at the peak states counts, not only
at zero swing), OTA1's slew rate and closed-loop time constant from a DAC step,
the integration window from the clock generator, the capacitances of Cs1, Cf1
and the summing node from the extracted gibis_int1, the ratios of the second
integrator and the adder, and the comparator's offset and hysteresis from a
0.2 mV staircase. With ideal parameters the model gives exactly the bits, B
and code of the ideal loop.

INL is measured on 16001 inputs evenly spaced over -0.8 V to +0.8 V, each a
whole conversion from reset decimated to the 14-bit code. It is the largest
difference between the code and the least-squares straight line through the
codes, in LSB, so quantization of the one-bit loop is included. The same
measure over +/-1.0 V (20001 inputs) and the input at which the unrounded
code leaves the +/-0.8 V line by more than 4 LSB (the overload edge) are given
as well. The table lists the model figures at each corner.

| Corner | INL over +/-0.8 V (LSB) | INL over +/-1.0 V (LSB) | Overload edge (V) | OTA1 gain at zero / peak swing (dB) |
|---|---|---|---|---|
| tt | 1.36 | 1.63 | 1.14 | 74.9 / 73.3 |
| ss_cold | 1.12 | 1.66 | 1.16 | 75.1 / 74.1 |
| ss_hot | 1.12 | 1.66 | 1.16 | 73.9 / 69.5 |
| ff_hot | 1.32 | 1.82 | 1.16 | 73.9 / 71.1 |

Limits are 6 LSB (INL) and 2 LSB (INL stretch goal). The overload edge lies
beyond full scale at every corner. `make overrange` converted +0.95 V on
transistors at tt (extracted, on commit a7e592d) to code 15974, 0.4 LSB below
the line and one code above the model.

The plot shows the model's transfer error against the ideal straight line
(code less 8192 + 8192 u / Vref) at each corner, with every transistor
conversion that the project records as a marker in the colour of its corner.
The sawtooth is the quantization of the 14-bit code.

![Transfer error](transfer_error.png)

Every recorded transistor conversion is compared with the model at the same
corner in the table below. The model runs at the corner's nominal supply, so
the supply bench's conversions at 1.71 V and 1.89 V are compared with the
model at the corner's own supply.

| Bench | Corner | Condition | Input (V) | Transistor code | Error (LSB) | Model code | Model less transistor |
|---|---|---|---|---|---|---|---|
| supply | tt | vdd 1.71 V | +0.40 | 11469 | +0.2 | 11469 | +0 |
| supply | tt | vdd 1.89 V | +0.40 | 11468 | -0.8 | 11469 | +1 |
| ripple | tt | clean | +0.40 | 11469 | +0.2 | 11469 | +0 |
| ripple | tt | rippled | +0.40 | 11468 | -0.8 | 11469 | +1 |
| supply | ss_cold | vdd 1.71 V | +0.40 | 11469 | +0.2 | 11469 | +0 |
| supply | ss_cold | vdd 1.89 V | +0.40 | 11468 | -0.8 | 11469 | +1 |
| ripple | ss_cold | clean | +0.40 | 11468 | -0.8 | 11469 | +1 |
| ripple | ss_cold | rippled | +0.40 | 11469 | +0.2 | 11469 | +0 |
| supply | ss_hot | vdd 1.71 V | +0.40 | 11469 | +0.2 | 11469 | +0 |
| supply | ss_hot | vdd 1.89 V | +0.40 | 11469 | +0.2 | 11469 | +0 |
| ripple | ss_hot | clean | +0.40 | 11469 | +0.2 | 11469 | +0 |
| ripple | ss_hot | rippled | +0.40 | 11469 | +0.2 | 11469 | +0 |
| supply | ff_hot | vdd 1.71 V | +0.40 | 11469 | +0.2 | 11468 | -1 |
| supply | ff_hot | vdd 1.89 V | +0.40 | 11469 | +0.2 | 11468 | -1 |
| ripple | ff_hot | clean | +0.40 | 11469 | +0.2 | 11468 | -1 |
| ripple | ff_hot | rippled | +0.40 | 11469 | +0.2 | 11468 | -1 |
| transfer | tt | back to back | +0.75 | 14335 | -1.0 | 14335 | +0 |
| transfer | tt | back to back | -0.60 | 3277 | +0.2 | 3277 | +0 |
| transfer | tt | back to back | +0.05 | 8602 | +0.4 | 8602 | +0 |
| overrange | tt | make overrange | +0.95 | 15974 | -0.4 | 15973 | -1 |

The model_agreement row compares the three transfer conversions at tt. The
largest difference over all recorded conversions is one code.

## 7. Noise

ngspice has no periodic noise analysis and its devices are silent in
transient, so the noise is an estimate. It adds the kT/C of the sampling
capacitors of both integrators (both phases, both sides), the thermal and
flicker noise of both OTAs from .noise of their integration-phase circuits,
sampled and weighted by the CoI2 decimator, and the kT/C at the comparator's
input referred through the loop by a seeded repeat of conversions, together
with the StrongARM's own input noise (its input-referred density in the
integration phase from .noise over its integration time, 640 to 940 uV rms
at its input). The reference noise and switch charge injection are not
included. The breakdown by source, in uV rms referred to the input, is
given below.

| Corner | kT/C | OTA1 thermal | OTA1 flicker | OTA2 | Comparator | Total |
|---|---|---|---|---|---|---|
| tt | 16.9 | 11.1 | 19.0 | 1.4 | 11.0 | 29.8 |
| ss_cold | 13.9 | 9.2 | 18.1 | 1.4 | 6.8 | 25.6 |
| ss_hot | 17.2 | 12.0 | 19.7 | 1.5 | 6.3 | 29.5 |
| ff_hot | 19.9 | 12.6 | 20.3 | 1.5 | 10.7 | 32.9 |

The limit is 40 uV. The worst corner is ff_hot, where the low capacitors raise
kT/C. The figures come from the model bench in the CI run of section 5. The
plot below was made from the run of commit f73ad54, before the StrongARM's
own noise was added.

![Noise budget](noise_budget.png)

## 8. Supply rejection

The code moves by at most one LSB when the supply steps from 1.71 V to 1.89 V
and under a 50 mV square ripple at 1.1 MHz with 1 ns edges, at every corner
and in every mismatch sample (table of section 5). One count of B is 0.63 LSB,
and at +0.4 V the exact value (11468.55) lies 0.05 LSB above a rounding
boundary, so a single count of B less moves the code by one. The supply and
ripple benches therefore print the shift in counts of B beside the code
shift.

The ripple is a sixth of the clock, so its edges land at fixed times in the
cycle. `make ripple-sweep` moved the ripple edge through the cycle in 12 steps
at tt, ss_hot and ff_hot (extracted, commit 3bd88de). The largest shift of B
was one count at every edge and corner, and only the edge at 0 ns (on the
clock's rising edge) moved the code at tt, so the ripple bench uses that edge.

![Ripple sweep](ripple_sweep.png)

## 9. Power

Power is given at tt. The analog power of each block was measured by `make
block-power` (benches/block_power.sp, each block fed through its own meter,
+0.4 V input, 128 cycles of a conversion, extracted int1, commit c92c1c3).
The switches' gate drive is drawn by the clock generator, so the supply pins
of gibis_sw1 and gibis_adder carry only their local gates of the input
exchange and leakage.

| Block | Power (uW) |
|---|---|
| gibis_int1 (OTA1 and CMFB) | 107.3 |
| gibis_int2 (OTA2 and CMFB) | 17.9 |
| gibis_bias | 32.2 |
| gibis_clockgen (with the switch gate drive) | 22.7 |
| gibis_comparator | 1.5 |
| gibis_sw1 (with its gates of the input exchange) | 1.8 |
| gibis_adder and gibis_sw2 | 0.3 |
| Reference (vrefp and vrefn) | 3.9 |
| Analog total | 187.5 |

In power-down the vdd current is 0.014 uA at tt and 2.26 uA at ff_hot
(section 12), while the bench's 10 uA still enters ibias and about 2 uA flows
between the reference pins through the vcmo divider.

The decimator's power comes from the stock flow at the switching activity of
a transistor conversion: the decisions of a conversion at +0.4 V at tt
(`make bitstream`, extracted, commit a7e592d) are replayed into the routed
gate-level netlist, and OpenROAD reports the power at the typical Liberty
(tt_025C_1v80) with the flow's extracted wiring.

| Part | Power (uW) | Source |
|---|---|---|
| Analog | 187.3 | transfer bench at tt, extracted (section 5) |
| Decimator | 33.0 | decimator_flow, routed netlist at tt_025C_1v80, default mode (CI of commit a2664cf) |
| Total | 220.3 (187.3 + 33.0; 220.35 in the CI of commit a2664cf, whose analog figure is 187.4) | limit 360 uW |

## 10. Decimator

The decimator holds a 10-bit and a 19-bit accumulator, the registered first
count of a pair, the cycle counter and wake-up hold of the sequencer with its
mode latch, the two-flop synchroniser of osr and chop, and the scaling by
160/(M - 1) or 80/(M - 1) with rounding and limits (107 flip-flops and two
clock-gate latches in the routed netlist). The registers that load once a
conversion (the result, its mode, the pair's first count, valid, swap and the
wake-up hold) run on a latch-based gated copy of dclk that ticks only at the
end of a conversion and in the hold, and the synchroniser and mode latch on a
second one that ticks at the last four edges of a conversion and in reset and
the hold. The decision passes only the first accumulator's
incrementer: acc1 takes the decision, acc2 adds the registered acc1, and the
last count is acc2 + acc1, the same double sum. The division by M - 1 is done
with shifts and adds on the registered count and is exact for every count
that a mode can reach (2,086,088 counts, checked in Python and in
SystemVerilog).

Its self-checking testbench (verification/) runs under Icarus and Verilator
and compares every cycle with the model's decimator over 110 whole
conversions and pairs: all ones and all zeros at every M (no wrap), random
streams from a fixed seed, resets held and released mid-conversion,
offset-cancelling pairs, osr and chop changed mid-conversion, and pd with its
66-cycle hold. A reset test in Icarus starts every register unknown, pulses pd
while rst_n is low, and checks every output bit for x or z during and after
reset.

The stock OpenROAD flow takes the decimator to a routed layout on sky130hd.
It repairs at the slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty corners,
which lie outside the converter's supply and temperature range on each side.
Each corner is then timed alone with a 5 % derate (early 0.95, late 1.05). The
comparator bit is given 3.5 ns of setup before dclk, against a lead of
5.23 ns (ff_hot) to 9.49 ns (ss_hot) in the comparator bench and 4.03 ns at
the fastest crossing of the ranges, and row decision_lead holds the lead to
4.5 ns or more at every corner. The power is
taken at the default mode's activity, the decisions of a transistor
conversion at +0.4 V replayed into the routed netlist.

The figures are given in the following table (decimator_bench and
decimator_flow in the CI run of commit a2664cf, on the logic with its gated
clocks and synchronised mode pins).

| Figure | Result | Limit |
|---|---|---|
| Mismatches of the self-checking testbench (decimator_failures) | 0 | 0 |
| Unknown output bits after reset, Icarus (decimator_unknowns) | 0 in 2096 samples | 0 |
| Whole conversions and pairs compared (decimator_conversions) | 434 | 64 or more |
| Worst setup slack, slow and fast, 5 % derate (decimator_setup_slack) | 2.049 ns (slow corner, 3.023 ns at the fast corner) | 0 ns or more |
| Worst hold slack, slow and fast, 5 % derate (decimator_hold_slack) | 0.139 ns (fast corner, 0.588 ns at the slow corner) | 0 ns or more |
| Routing DRC, antenna and unrouted nets (decimator_violations) | 0 (routing DRC 0, antenna nets 0, unrouted nets 0) | 0 |
| Power at the default mode's activity (decimator_power, decimator_power_gated) | 33.0 uW | 360 uW or less; 40 uW or less (project row) |

The mode logic had raised the power from 33.9 uW to 57.7 to 60.9 uW. The two
gated clocks and a clock tree built from clkbuf_4 and clkbuf_2 in place of
the platform's clkbuf_16 brought it back under the project row of 40 uW
(decimator_power_gated; three attempts in the note on the decimator flow).

## 11. Layout of the first integrator

gibis_int1 (OTA1, its switched-capacitor CMFB, and the Cs1 and Cf1 arrays) is
drawn by layout/gibis_int1.py with klayout.db. The input pair is
common-centroid with dummies, the loads and tail are matched, and Cs1
(5 units a side) and Cf1 (20 units a side) form one common-centroid array of
100 fF MIM units with a ring of dummies. The cell measures 120.60 um by
208.16 um. The kit's KLayout deck and Magic find no DRC violation, Netgen
matches 79 devices and 21 ports, and Magic extracts 896.9 fF of wiring
(signoff/int1.toml in the CI run). Every bench that holds gibis_int1 simulates
this extracted netlist.

![Layout of gibis_int1](gibis_int1_layout.png)

## 12. Modes

The oversampling ratio leaves the analog loop as it is and changes only the
length of a conversion and the decimator's count and scaling (section 2). A
longer conversion lowers the white noise as 1/sqrt(M) and the quantization
error of the loop in volts, while OTA1's flicker noise barely falls, so it
sets the floor at M = 512 and 1024.

In the offset-cancelling mode the second conversion of a pair sees vin_p and
vin_n exchanged on both paths that carry the input, the Cs1 bottom plates in
gibis_sw1 and the adder's input plates in gibis_adder, by a cross pair of
transmission gates beside each straight pair. Both pairs of each path are
gated from phi1d (sw1) or phi1 (adder) through gates of equal depth and size,
so the two halves see equal loads. The cross pairs sit on bottom plates, so
they move no charge into Cf1 and leave the loop's gain as it is.

With d the offset that the exchange does not reverse (OTA1's input offset,
1.25 times its value at the input because the zero unit of Cs1 carries it
too, and the comparator's offset referred through the adder), the two
conversions give B(u + d) and B(-u + d). The loop is odd about zero, so
B(-u + d) = Bmax - B(u - d), and the pair's count B_A + Bmax - B_B equals
B(u + d) + B(u - d). The offset cancels to first order, exactly at 0 V, and
what remains is the curvature of the transfer over 2 d. Gain error, reference
error and the loop's quantization error are the same in both conversions and
do not cancel, and the code keeps the INL of a single conversion. Noise that
changes slowly against a conversion cancels like the offset, and white noise
falls by sqrt(2) because the pair averages two conversions.

Power-down is entered at any time and stops every bias current from vdd: the
bias lines go to their rails, so every OTA tail and bias leg is off, clk is
stopped at the clock generator's input by a NOR with pd, so both phases rest
low and the comparator rests in reset, and the decimator is held in reset.
pd reaches the NORs of the clock generator directly, so a fall or rise of pd
while a phase is under way can cut the first or last phi1, phi2, strobe or
dclk pulse short (down to 0.03 to 0.16 of its width, clockgen_pd bench at the
four corners), and a runt dclk can leave the decimator's flip-flops, the
wake-up counter among them, in any state (design review record, DR39, open).
A flip-flop on clk that makes
every pulse whole was designed and met the bench at every corner, and is
withdrawn until the conversion benches simulate it without solver jumps
(section 13).

The modes were proved as the following table shows. Transistor figures come
from the CI run of section 5 (modes and powerdown benches, extracted
gibis_int1) and from the make targets named, on commit c92c1c3, whose
circuits are those of the CI run.

| Figure | Result | Source |
|---|---|---|
| Offset-cancelling pair at +0.4 V, tt | code 11469, 0.2 LSB from the line | modes bench |
| M = 128 at +0.4 V, tt | code 5731, 3.4 LSB of 244 uV below the line | modes bench |
| +0.4 V and -0.4 V, three mismatch samples at tt | the pair within 0.88 LSB of the straight line in every sample, the normal mode 14.4 LSB apart across them (table below) | `make chop-mismatch` |
| vdd current in pd | 0.014 uA at tt (limit 1 uA), 2.26 uA at ff_hot | powerdown bench |
| ibias pin and reference pins in pd | 9.96 to 9.97 uA, 1.75 to 2.19 uA | powerdown bench |
| pd falling to both common modes within 5 mV of vcmo | 7.76 us (ff_hot) to 10.64 us (ss_cold) | powerdown bench |
| pd falling to both common modes within 2 mV of vcmo | 11.40 us at ss_hot; a common mode ends 2.2 mV to 3.0 mV from vcmo at the other corners | powerdown bench |
| First code after 50 us of pd at ss_cold | equal to the next code, 48.57 us after pd falls | `make wakeup` |

The offset cancelling was proved on transistors where it can fail: at 0 V the
exchange changes nothing, so `make chop-mismatch` converts +0.4 V and -0.4 V
in both modes on the three mismatch samples of the supply bench at tt
(extracted gibis_int1, commit 21331e5, whose circuits are those of the CI
run). The table gives
the distance of each unrounded code from the straight line in LSB.

| Input | Mode | Sample 1 | Sample 2 | Sample 3 | Spread |
|---|---|---|---|---|---|
| +0.4 V | normal | -2.13 | +12.30 | +2.89 | 14.43 |
| +0.4 V | pair | -0.88 | -0.88 | -0.56 | 0.31 |
| -0.4 V | normal | -1.00 | +13.43 | +4.02 | 14.43 |
| -0.4 V | pair | +0.56 | +0.25 | +0.56 | 0.31 |

The model's pair forms its count as B(u + d) + B(u - d) from its own loop,
so the model's offset figure below is the loop's algebra; the table above is
the proof.

The model gives the INL and noise of every mode at every corner from the CI
run's block runs. INL is over +/-0.8 V in LSB of the mode's own code, and
noise in uV rms at the input, estimated from .noise and kT/C.

| Mode | INL | Noise |
|---|---|---|
| M = 128 | 2.27 to 2.45 LSB | 46.3 to 63.3 uV |
| M = 256 | 1.13 to 1.36 LSB | 25.6 to 32.9 uV |
| M = 512 | 0.74 to 0.93 LSB | 20.8 to 25.4 uV (0.76 to 0.81 of M = 256, limit 0.85) |
| M = 1024 | 0.61 to 0.65 LSB | 17.9 to 21.2 uV |
| Pair at M = 256 | 1.12 to 1.19 LSB | 14.5 to 20.7 uV (17.2 uV at tt, limit 22 uV) |

An OTA1 input offset of 1, 2 and 3 mV moves the code of the normal mode by
about 10.8, 21.7 and 32.5 LSB and leaves the pair's code where it was, to
rounding. At M = 128 the comparator's noise dominates, because one count of
B is 1.26 LSB of 244 uV there.

## 13. Open items

The two rows of the drawn-block configuration (ota1_gain and ota1_ugb on
signoff/int1.toml) stay on the pending list. signoff does not judge a row on
a bench that holds a cell with no layout, and the bench's bias comes from
gibis_bias, which is not drawn. The extracted gibis_int1 meets both rows at
every corner (section 5). The wake-up after pd does not bring both output
common modes within 2 mV of vcmo inside the 10 us of the 66-cycle hold
(10.64 us within 5 mV at ss_cold), because they settle 2 mV to 3 mV from
vcmo; the first code after a long pd is still right at ss_cold (section 12). At the crossing ff, -40 C, 1.89 V the bit settles
4.03 ns before dclk against the 4.5 ns row (the decimator's 3.5 ns budget
covers it) and OTA1's common mode ends 5.8 mV above vcmo after start-up. A
whole CI run took 193.2 min of CPU (user and system) on this machine
(commit a2664cf), against an aim of 180 minutes. That run lost 67 counts of
B in one conversion of supply mismatch sample 2 to a solver jump of the
comparator's latches, so rows supply_shift_mismatch and
supply_shift_counts_mismatch stand on the pending list: one conversion in ten
to thirty can jump in a whole run, and a latch that the solver cannot lose is
the next step's first item. The power-down flip-flop of the clock generator
(section 12) waits for it. Random capacitor mismatch and switch charge injection are not
in the model.
