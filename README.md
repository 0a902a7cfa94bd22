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
                              dclk --> [decimator, d_cosim] --> code[15:0], valid
 rst_n -------------------------------------^         | intrst
                                                     v (transistor buffer, gated with phi1)
                                              integrator reset
```

The code is round(B x 160/255) - 2048 limited to 0..16383, where B is the double
sum of the first 255 decisions of a conversion. Code 8192 is 0 V. At +0.4 V
the exact value B x 160/255 - 2048 is 11468.55, 0.05 LSB above a rounding
boundary, so one count less of B moves the code by one LSB. Every conversion
bench prints the shift in counts of B beside the code shift.

### 1.1 Modes

Three mode pins of gibis_adc change how a code is formed. With osr = 01,
chop = 0 and pd = 0 the converter is the one described above, and every
specification bench drives these defaults. osr and chop may change at any
time: each passes a two-flop synchroniser on dclk, the mode is latched at a
conversion boundary from two agreeing samples of it, and a change of either
restarts an offset-cancelling pair at its first conversion, so no code mixes
two modes. A change made more than three dclk periods (455 ns) before the
edge that ends a conversion is taken at that edge, one made later at the next
boundary (the note on the decimator, section 3).

| Pin | Value | Effect |
|---|---|---|
| osr[1:0] | 00, 01, 10, 11 | M = 128, 256, 512, 1024 cycles a conversion (51.6, 25.8, 12.9, 6.4 kS/s) |
| chop | 1 | Each code from two conversions, the second with vin_p and vin_n exchanged on every path that carries the input (half the rate) |
| pd | 1 | Power-down: bias lines at their rails, every OTA tail and the comparator stopped, clk gated at the clock generator's input, decimator held in reset |

For M cycles a conversion, B is the double sum of decisions 0 to M - 2 and
Bmax = M (M - 1)/2. The code is round(160 B/(M - 1)) - 8 M, limited to
0..64 M - 1, so its width is 13, 14, 15 and 16 bits for M = 128 to 1024, one
LSB is 1.0 V/(32 M), and 0 V is code 32 M. M = 256 gives the code above
exactly. An offset-cancelling pair forms count = B_A + (Bmax - B_B) from the
registered counts of its two conversions and code round(80 count/(M - 1)) -
8 M. After pd falls the sequencer holds intrst high and valid low for 66 dclk
cycles before the first counted conversion; it counts every dclk edge with pd
low, whatever rst_n does.

Each result leaves the decimator with its mode, as the table below shows.

| Output | Meaning |
|---|---|
| code[15:0] | The code, 13 to 16 bits wide with M |
| count[19:0] | B of a single conversion, or the count of a pair |
| res_osr[1:0], res_chop | The mode of the result in code and count, loaded with it |
| res_new | High for the dclk cycle after each edge that loads a result (once a pair with chop = 1) |
| valid | High from the first result after rst_n rises or the wake-up hold ends until rst_n falls or pd rises, the same in every mode |

scripts/conversions.py reads every code and count bit and takes each
result's mode from res_osr and res_chop.

The exchange cancels what the input swap does not reverse. With x1, x2 and y
the loop's states and quantizer input, a pair computes u from B(u + d) and
B(-u + d), where d is OTA1's input offset referred to the input (1.25 times
the offset, since the zero unit of Cs1 carries it too) and the comparator's
offset referred to y. For a loop whose transfer is odd about zero,
B(-u + d) = Bmax - B(u - d), so count = B(u + d) + B(u - d): the offset
cancels to first order, exactly at 0 V, and what remains is the curvature of
the transfer over 2 d (well under one LSB for a few mV). Gain error,
reference error and the loop's quantization error are the same in both
conversions and do not cancel. Noise slower than a conversion cancels like
an offset, and white noise falls by sqrt(2) because the pair averages two
conversions.

## 2. Results

### 2.1 Sources of the figures

Each figure below says whether it comes from the schematic or from the
extracted layout. gibis_int1 (OTA1, its switched-capacitor CMFB and the Cs1
and Cf1 array) is drawn by layout/gibis_int1.py and extracted by signoff
(capacitance only); every bench that holds gibis_int1 (supply, ripple,
transfer, modes, powerdown, startup, op, ota2_cm, ota1_ac, ota1_offset and
ota1_settle) simulates the extracted cell, with the rest of the converter on
its schematic. Those figures
are marked "extracted int1". The benches without gibis_int1 (ota2_ac,
comparator, clockgen_pd and swap) give schematic figures. Apart from the decimator, which runs as
Verilator logic in the same transient through d_cosim, every transistor figure
comes from the kit's transistors, resistors and capacitors in ngspice. The
rows inl, inl_stretch and noise come from the numpy model (model/), whose
parameters the model bench takes from block runs at the same corner (with
gibis_int1 extracted). The decimator rows come from its RTL in Icarus and
Verilator and from its routed netlist in the stock OpenROAD flow. The
datasheet (doc/datasheet.md) gives the same figures with plots, the noise
budget and the power by block.

Unless a row says otherwise, a figure was made by the whole sign-off run of CI
(`.ci/run` on a clean clone of commit c835d1f, `signoff run` on
signoff/gibis.toml and signoff/int1.toml), and the Run column names the bench
and corners. Corners are tt (1.80 V, 27 C), ss_cold (1.71 V, -40 C, res and
cap high), ss_hot (1.71 V, 85 C, res and cap high) and ff_hot (1.89 V, 85 C,
res and cap low). signoff/gibis.toml ended SIGNOFF OPEN: every row of the
specification, the total-power goal and all six planted faults passed, and
the one open item is the project row powerdown_wakeup (both output common
modes within 2 mV of vcmo within 10 us of pd falling, given only at ss_hot,
section 2.10), which stands on the pending list, so the
converter with its modes is not signed off. signoff/int1.toml ended SIGNOFF
OPEN, because its two OTA1 rows are on the pending list (section 2.3). The
circuits and simulator settings are those of commit bd6bef0, and every figure
of the rows below equals that of its CI run; only the power-down bench's
wake-up measure changed. The last CI run, of commit a2664cf (the same
circuits, the decimator with its result outputs, gated clocks and
synchronised mode pins, and the startup and powerdown decks on the
conversions' largest step), is given whole in section 2.11; where its
figures differ from those of the tables below, section 2.11 holds. It ended
SIGNOFF FAIL, because one conversion of supply mismatch sample 2 lost 67
counts of B to a solver jump of the comparator's latches; those two rows were
then put on the pending list with that reason, and CI was not run again.

### 2.2 Rows of the specification

| Row | Limit | Result | Source | Run |
|---|---|---|---|---|
| supply_shift | 4 LSB or less | 1 LSB at tt (B 21541 at 1.71 V, 21542 at 1.89 V), 0 LSB at ss_cold, ss_hot and ff_hot | extracted int1 | supply at each corner |
| supply_shift_mismatch | 4 LSB or less | 0 LSB in samples 1 to 3 | extracted int1 | supply at tt, 3 samples |
| ripple_shift | 4 LSB or less | 1 LSB at tt and ss_hot, 0 LSB at ss_cold and ff_hot | extracted int1 | ripple at each corner |
| ripple_shift_mismatch | 4 LSB or less | 0 LSB in samples 1 to 3 | extracted int1 | ripple at tt, 3 samples |
| ripple_shift_stretch | 1 LSB or less (stretch) | 1 LSB at tt and ss_hot, met | extracted int1 | ripple at each corner |
| conversion | 16 LSB or less | 0.2 LSB at tt, ss_hot and ff_hot (code 11469 at +0.4 V, line 11468.8), 0.8 LSB at ss_cold (code 11468) | extracted int1 | ripple at each corner, clean conversion |
| conversion_typical | 16 LSB or less | 1.0 LSB (codes 14335, 3277 and 8602 at +0.75, -0.6 and +0.05 V) | extracted int1 | transfer at tt |
| analog_power | 360 uW or less | 187.3 uW | extracted int1 | transfer at tt |
| ota1_gain | 66 dB or more | 73.9 dB (ff_hot) to 75.2 dB (ss_cold) | extracted int1 | ota1_ac at each corner |
| ota1_ugb | 20 MHz or more | 75.3 MHz (ss_hot) to 96.1 MHz (ss_cold) | extracted int1 | ota1_ac at each corner |
| ota1_phase_margin | 60 deg or more | 79.9 deg (ff_hot) to 80.6 deg (ss_hot) | extracted int1 | ota1_ac at each corner |
| ota1_cm_phase_margin | 45 deg or more | 82.5 deg (ss_cold) to 84.0 deg (ff_hot) | extracted int1 | ota1_ac at each corner |
| ota2_phase_margin | 60 deg or more | 83.8 deg (ss_cold) to 84.2 deg (ss_hot) | schematic | ota2_ac at each corner |
| ota2_cm_phase_margin | 45 deg or more | 74.6 deg (ss_hot) to 77.2 deg (ff_hot) | schematic | ota2_ac at each corner |
| ota1_offset | sigma 2 mV or less | sigma 0.77 mV | extracted int1 | ota1_offset at tt, 30 samples |
| startup | 10 us or less | 4.70 us (tt) to 8.19 us (ss_cold), both common modes within 5 mV of vcmo | extracted int1 | startup at each corner |
| inl | 6 LSB or less | 1.13 LSB (ss_cold, ss_hot) to 1.36 LSB (tt) | model | model at each corner |
| inl_stretch | 2 LSB or less (stretch) | 1.36 LSB, met | model | model at each corner |
| noise | 40 uV or less | 25.6 uV (ss_cold) to 32.9 uV (ff_hot), an estimate from .noise and kT/C with the StrongARM's own noise | model | model at each corner |
| model_agreement | 4 LSB or less | 0 LSB at the three transfer inputs | model against extracted int1 | transfer at tt |
| decimator_failures | 0 | 0 (Icarus and Verilator) | RTL | decimator_bench |
| decimator_unknowns | 0 | 0 in 2096 samples | RTL (Icarus) | decimator_bench |
| decimator_conversions | 64 or more | 434 (CI of commit a2664cf) | RTL | decimator_bench |
| decimator_setup_slack | 0 ns or more | 2.049 ns (slow corner, 3.023 ns at the fast corner; CI of commit a2664cf) | routed netlist | decimator_flow |
| decimator_hold_slack | 0 ns or more | 0.139 ns (fast corner, 0.588 ns at the slow corner; CI of commit a2664cf) | routed netlist | decimator_flow |
| decimator_violations | 0 | 0 (routing DRC 0, antenna nets 0, unrouted nets 0) | routed layout | decimator_flow |
| decimator_power | 360 uW or less | 33.0 uW (CI of commit a2664cf; 60.9 uW before the gated clocks) | routed netlist, bit stream of a transistor run at tt | decimator_flow |
| total power (goal) | 360 uW or less | 220.3 uW (187.4 + 33.0, CI of commit a2664cf) | extracted int1 and routed netlist | transfer and decimator_flow |

The supply and ripple shifts of 1 LSB come from B moving by one count of its
255 x 256 / 2 range across the code boundary that lies 0.05 LSB below +0.4 V
(rows supply_shift_counts and ripple_shift_counts in section 2.6). Against
the CI run of commit f73ad54, before the modes, B at +0.4 V moved by at most
one count, except the supply bench's conversion at 1.71 V at tt (21543
before, 21541 now). A side-by-side conversion at tt on this machine with
nothing else running (`signoff sim benches/convert.toml convert --corner tt`
on commit 6343962 and on commit bd6bef0) gave B 21542 and 21541.

### 2.3 The drawn first integrator

signoff/int1.toml holds the drawn gibis_int1 with gibis_bias as a schematic
cell, and the ota1_ac bench on the extracted block alone.

| Item | Result | Run |
|---|---|---|
| DRC, the kit's KLayout deck (sky130A_mr.drc) | no violation | `signoff run signoff/int1.toml` (drc) |
| DRC, Magic's rules (drc(full)) | no errors | `signoff run signoff/int1.toml` (drc) |
| LVS (Netgen) | 79 devices and 21 ports match | `signoff run signoff/int1.toml` (lvs) |
| Extraction (Magic, capacitance only) | 896.9 fF of wiring, no resistors | `signoff run signoff/int1.toml` (pex) |
| ota1_gain on the extracted block | 73.9 dB (ff_hot) to 75.2 dB (ss_cold), limit 66 dB | ota1_ac at each corner, gibis_int1 extracted, gibis_bias schematic |
| ota1_ugb on the extracted block | 75.3 MHz (ss_hot) to 96.1 MHz (ss_cold), limit 20 MHz | ota1_ac at each corner, gibis_int1 extracted, gibis_bias schematic |
| Area | 120.60 um x 208.16 um, 25105 um2 | `make layout` and the lvs check |

The picture of the cell is doc/gibis_int1_layout.png (`make layout-png`). The
two OTA1 rows of int1.toml stay on the pending list, because signoff does not
judge a row on a bench that holds a cell with no layout (gibis_bias); the
figures printed in the table are met at every corner.

### 2.4 Corner crossings

`make crossings` ran each block's shortest bench once at the six crossings
that the specification's ranges allow (benches/crossings.toml includes
gibis.toml and adds the corners), on commit c92c1c3, with gibis_int1
extracted and the other cells on their schematic. The crossings are ff at
-40 C and 1.89 V (ff_cold_1v89), ff at 85 C and 1.71 V (ff_hot_1v71), ss at
-40 C and 1.89 V (ss_cold_1v89), ff with res and cap high at 85 C and 1.89 V
or 1.71 V (ff_hot_1v89_rchigh, ff_hot_1v71_rchigh), and ss with res and cap
low at 85 C and 1.71 V (ss_hot_1v71_rclow). Every row was met at every
crossing but two at ff_cold_1v89, where the bit settles 4.03 ns before dclk
against the 4.5 ns of row decision_lead, and OTA1's output common mode ends
5.8 mV above vcmo, just outside the startup bench's 5 mV window, so that
bench prints no start-up time. Both stand on the pending list. The
decimator's constraint gives the decision 3.5 ns, so its timing covers the
crossing. Every bias device keeps 105 mV or more of saturation margin at every
crossing (bias devices in the op rows). The target stops before its
conversion at the worst crossing when a bench prints no figure, so that
conversion was not run on this commit; on commit 3bd88de it gave code 11469
at +0.4 V at ff_cold_1v89. The table gives the figures that the runs printed.

| Crossing | Bench | Figures | Netlist | Verdict |
|---|---|---|---|---|
| ff_cold_1v89 | op | op_margin 101 mV, op_margin_input_cm 76.2 to 84.9 mV, ota2_input_cm -2.3 mV, bias devices 106 mV | schematic, gibis_int1 extracted | met |
| ff_cold_1v89 | ota1_ac | ota1_gain 75.0 dB, ota1_ugb 113 MHz, ota1_phase_margin 79.3 deg, ota1_cm_phase_margin 84.1 deg, ota1_gain_input_cm 71.0 to 76.6 dB | schematic, gibis_int1 extracted | met |
| ff_cold_1v89 | ota2_ac | ota2_phase_margin 83.5 deg, ota2_cm_phase_margin 77.5 deg | schematic | met |
| ff_cold_1v89 | ota1_settle | ota1_settle_residue 0.0361 mV, ota1_settle_residue_diff 5.6e-05 mV | schematic, gibis_int1 extracted | met |
| ff_cold_1v89 | comparator | comparator_gap 2.45 ns, comparator_slack 2.31 ns, comparator_tie 0, comparator_decisions 0, dclk_inside_phi2d 0.675 ns, decision_lead 4.03 ns | schematic | missed |
| ff_cold_1v89 | startup | startup no figure: OTA1's output common mode ends 5.8 mV above vcmo, outside the 5 mV window (OTA2 +1.8 mV) | schematic, gibis_int1 extracted | missed |
| ff_hot_1v71 | op | op_margin 108 mV, op_margin_input_cm 107 to 110 mV, ota2_input_cm -2.17 mV, bias devices 150 mV | schematic, gibis_int1 extracted | met |
| ff_hot_1v71 | ota1_ac | ota1_gain 73.5 dB, ota1_ugb 88.4 MHz, ota1_phase_margin 79.9 deg, ota1_cm_phase_margin 84.1 deg, ota1_gain_input_cm 71.1 to 74.7 dB | schematic, gibis_int1 extracted | met |
| ff_hot_1v71 | ota2_ac | ota2_phase_margin 83.9 deg, ota2_cm_phase_margin 77.3 deg | schematic | met |
| ff_hot_1v71 | ota1_settle | ota1_settle_residue 0.0396 mV, ota1_settle_residue_diff 0.00012 mV | schematic, gibis_int1 extracted | met |
| ff_hot_1v71 | comparator | comparator_gap 3.43 ns, comparator_slack 3.29 ns, comparator_tie 0, comparator_decisions 0, dclk_inside_phi2d 1.12 ns, decision_lead 6.26 ns | schematic | met |
| ff_hot_1v71 | startup | startup 5.16 us | schematic, gibis_int1 extracted | met |
| ss_cold_1v89 | op | op_margin 101 mV, op_margin_input_cm 87.7 to 100 mV, ota2_input_cm -0.0444 mV, bias devices 106 mV | schematic, gibis_int1 extracted | met |
| ss_cold_1v89 | ota1_ac | ota1_gain 75.7 dB, ota1_ugb 96.4 MHz, ota1_phase_margin 80.0 deg, ota1_cm_phase_margin 82.4 deg, ota1_gain_input_cm 72.5 to 77.1 dB | schematic, gibis_int1 extracted | met |
| ss_cold_1v89 | ota2_ac | ota2_phase_margin 83.8 deg, ota2_cm_phase_margin 74.7 deg | schematic | met |
| ss_cold_1v89 | ota1_settle | ota1_settle_residue 0.0104 mV, ota1_settle_residue_diff 9.8e-06 mV | schematic, gibis_int1 extracted | met |
| ss_cold_1v89 | comparator | comparator_gap 3.61 ns, comparator_slack 3.32 ns, comparator_tie 0, comparator_decisions 0, dclk_inside_phi2d 0.933 ns, decision_lead 6.16 ns | schematic | met |
| ss_cold_1v89 | startup | startup 7.43 us | schematic, gibis_int1 extracted | met |
| ff_hot_1v89_rchigh | op | op_margin 122 mV, op_margin_input_cm 116 to 122 mV, ota2_input_cm -5.61 mV, bias devices 152 mV | schematic, gibis_int1 extracted | met |
| ff_hot_1v89_rchigh | ota1_ac | ota1_gain 73.9 dB, ota1_ugb 76.2 MHz, ota1_phase_margin 81.0 deg, ota1_cm_phase_margin 82.3 deg, ota1_gain_input_cm 71.5 to 75.2 dB | schematic, gibis_int1 extracted | met |
| ff_hot_1v89_rchigh | ota2_ac | ota2_phase_margin 84.6 deg, ota2_cm_phase_margin 74.4 deg | schematic | met |
| ff_hot_1v89_rchigh | ota1_settle | ota1_settle_residue 0.0156 mV, ota1_settle_residue_diff 0.00044 mV | schematic, gibis_int1 extracted | met |
| ff_hot_1v89_rchigh | comparator | comparator_gap 3.19 ns, comparator_slack 3.06 ns, comparator_tie 0, comparator_decisions 0, dclk_inside_phi2d 0.975 ns, decision_lead 6.1 ns | schematic | met |
| ff_hot_1v89_rchigh | startup | startup 5.61 us | schematic, gibis_int1 extracted | met |
| ff_hot_1v71_rchigh | op | op_margin 108 mV, op_margin_input_cm 107 to 110 mV, ota2_input_cm -2.48 mV, bias devices 150 mV | schematic, gibis_int1 extracted | met |
| ff_hot_1v71_rchigh | ota1_ac | ota1_gain 73.5 dB, ota1_ugb 75.9 MHz, ota1_phase_margin 81.0 deg, ota1_cm_phase_margin 82.4 deg, ota1_gain_input_cm 71.1 to 74.7 dB | schematic, gibis_int1 extracted | met |
| ff_hot_1v71_rchigh | ota2_ac | ota2_phase_margin 84.6 deg, ota2_cm_phase_margin 74.5 deg | schematic | met |
| ff_hot_1v71_rchigh | ota1_settle | ota1_settle_residue 0.0096 mV, ota1_settle_residue_diff 0.00063 mV | schematic, gibis_int1 extracted | met |
| ff_hot_1v71_rchigh | comparator | comparator_gap 4.02 ns, comparator_slack 3.88 ns, comparator_tie 0, comparator_decisions 0, dclk_inside_phi2d 1.13 ns, decision_lead 7.32 ns | schematic | met |
| ff_hot_1v71_rchigh | startup | startup 4.7 us | schematic, gibis_int1 extracted | met |
| ss_hot_1v71_rclow | op | op_margin 93.0 mV, op_margin_input_cm 92.3 to 93.8 mV, ota2_input_cm 0.736 mV, bias devices 151 mV | schematic, gibis_int1 extracted | met |
| ss_hot_1v71_rclow | ota1_ac | ota1_gain 74.0 dB, ota1_ugb 87.5 MHz, ota1_phase_margin 79.4 deg, ota1_cm_phase_margin 84.2 deg, ota1_gain_input_cm 72.0 to 75.0 dB | schematic, gibis_int1 extracted | met |
| ss_hot_1v71_rclow | ota2_ac | ota2_phase_margin 83.5 deg, ota2_cm_phase_margin 77.4 deg | schematic | met |
| ss_hot_1v71_rclow | ota1_settle | ota1_settle_residue 0.0071 mV, ota1_settle_residue_diff 0.00087 mV | schematic, gibis_int1 extracted | met |
| ss_hot_1v71_rclow | comparator | comparator_gap 4.26 ns, comparator_slack 4.01 ns, comparator_tie 0, comparator_decisions 0, dclk_inside_phi2d 1.59 ns, decision_lead 8.12 ns | schematic | met |
| ss_hot_1v71_rclow | startup | startup 5.31 us | schematic, gibis_int1 extracted | met |

### 2.5 Ripple edge

`make ripple-sweep` moved the ripple edge through the 151.5 ns clock cycle in
12 steps and converted +0.4 V with and without the ripple at each edge time,
with gibis_int1 extracted and the other cells on their schematic. Two runs on
commit 3bd88de made the table: `make ripple-sweep RIPPLE_CORNERS=tt,ss_hot`
and `make ripple-sweep RIPPLE_CORNERS=ff_hot`. Each wrote its own table
(build/ripple_sweep/table.md), and the table below joins them. The shift is
the exact B of the rippled conversion less that of the clean one, with the
code shift in brackets; one count of B is 160/255 of an LSB. The edge time is
counted from the rising edge of the clock input.

| Edge (ns) | tt: shift of B (code) | ss_hot: shift of B (code) | ff_hot: shift of B (code) |
|---|---|---|---|
| 0.000 | -1 (-1) | +0 (+0) | +0 (+0) |
| 12.625 | +1 (+0) | +0 (+0) | -1 (+0) |
| 25.250 | +0 (+0) | +0 (+0) | -1 (+0) |
| 37.875 | +0 (+0) | +0 (+0) | -1 (+0) |
| 50.500 | +0 (+0) | +0 (+0) | -1 (+0) |
| 63.125 | +1 (+0) | +0 (+0) | +0 (+0) |
| 75.750 | +0 (+0) | +1 (+0) | +0 (+0) |
| 88.375 | +1 (+0) | +0 (+0) | -1 (+0) |
| 101.000 | +1 (+0) | +0 (+0) | +0 (+0) |
| 113.625 | +1 (+0) | +0 (+0) | +0 (+0) |
| 126.250 | +1 (+0) | +0 (+0) | +0 (+0) |
| 138.875 | +1 (+0) | +0 (+0) | +0 (+0) |
| B clean | 21542 | 21542 | 21543 |

The largest shift of B is one count at every corner. The only edge that moved
the code is 0 ns at tt (the ripple edge on the clock edge, B -1, code -1), so
the ripple bench in CI puts its edge at 0 ns.

### 2.6 Rows of the project

The project adds rows of its own for the cases of the design reviews (the
design review record in doc/). They come from the same CI run.

| Row | Limit | Result | Source | Run |
|---|---|---|---|---|
| ota1_settle_residue | 0.1 mV or less per side | 0.0037 mV (tt) to 0.043 mV (ff_hot) | extracted int1 | ota1_settle at each corner |
| ota1_settle_residue_diff | 0.1 mV or less | 0.00003 mV (ss_cold) to 0.0018 mV (ss_hot) | extracted int1 | ota1_settle at each corner |
| op_margin | 50 mV or more, every OTA and bias device | 93.0 mV (ss_hot) to 124.8 mV (tt); bias devices alone 103 mV or more | extracted int1 | op at each corner |
| op_margin_input_cm | 50 mV or more | 81.1 mV (ss_cold, 1.0 V) to 121.6 mV (ff_hot, 0.8 V) | extracted int1 | op at each corner, vicm 0.8 V and 1.0 V |
| ota1_gain_input_cm | 66 dB or more | 71.5 dB (ff_hot, 0.8 V) to 76.6 dB (ss_cold, 1.0 V) | extracted int1 | ota1_ac at each corner, vicm 0.8 V and 1.0 V |
| ota2_input_cm | within 20 mV | -5.0 mV (ff_hot) to 1.4 mV (ss_cold) | extracted int1 | ota2_cm at each corner |
| comparator_gap | 2 ns or more | 2.74 ns (ff_hot) to 5.13 ns (ss_cold) | schematic | comparator at each corner |
| comparator_slack | 0 ns or more | 2.62 ns (ff_hot) to 4.77 ns (ss_cold) | schematic | comparator at each corner |
| comparator_tie, comparator_decisions | 0 | 0 at every corner | schematic | comparator at each corner |
| dclk_inside_phi2d | 0 ns or more | 0.96 ns (ff_hot) to 1.60 ns (ss_hot) | schematic | comparator at each corner |
| decision_lead | 4.5 ns or more | 5.23 ns (ff_hot) to 9.49 ns (ss_hot) | schematic | comparator at each corner |
| supply_shift_counts | 6 counts or fewer | 1 count at tt, 0 elsewhere | extracted int1 | supply at each corner |
| supply_shift_counts_mismatch | 6 counts or fewer | 0 in samples 1 to 3 | extracted int1 | supply at tt, 3 samples |
| ripple_shift_counts | 6 counts or fewer | 1 count at tt and ss_hot, 0 elsewhere | extracted int1 | ripple at each corner |
| ripple_shift_counts_mismatch | 6 counts or fewer | 0, 0 and 1 counts in samples 1 to 3 | extracted int1 | ripple at tt, 3 samples |
| swap_straight_error, swap_cross_error | 12 uV or less | 0.2 uV or less at every corner | schematic | swap at each corner |
| swap_release_lag, swap_select_lead, swap_adder_lead | 0 ns or more | 2.62 ns, 2.35 ns and 2.69 ns at ff_hot, the least | schematic | swap at each corner |
| pair_conversion | 16 LSB or less | 0.2 LSB (code 11469, count 43085) | extracted int1 | modes at tt, chop 1 |
| osr128_conversion | 8 LSB or less (244 uV LSB) | 3.4 LSB (code 5731, B 5362, line 5734.4) | extracted int1 | modes at tt, osr 00 |
| powerdown_current | 1 uA or less at tt | 0.014 uA (0.0009 to 2.26 uA at the other corners, ff_hot the highest) | extracted int1 | powerdown at each corner |
| powerdown_wakeup | 10 us or less, within 2 mV of vcmo | 11.70 us (ff_hot) to 11.85 us (tt, ss_hot); no figure at ss_cold, where OTA2's common mode ends 2.38 mV from vcmo (CI of commit a2664cf); on the pending list | extracted int1 | powerdown at each corner |
| powerdown_clock_rest | 10 mV or less | 0.054 mV (ff_hot) or less | extracted int1 | powerdown at each corner |
| noise_ratio_m512 | 0.85 or less | 0.763 (tt) to 0.812 (ss_cold) | model | model at each corner |
| noise_pair | 22 uV or less at tt | 17.2 uV (14.5 to 20.7 uV over the corners) | model | model at each corner |
| pd_whole_phi1, pd_whole_phi2, pd_whole_strobe, pd_whole_dclk | narrowest pulse 0.9 of its steady width or more | 0.03 (dclk, ss_hot) to 0.16 (strobe) over the corners; on the pending list, since the flip-flop that met them (0.993 or more) was withdrawn (section 2.10) | schematic | clockgen_pd at each corner |
| pd_restart | 0 | 0 at every corner | schematic | clockgen_pd at each corner |
| decimator_power_gated | 40 uW or less | 33.0 uW | routed netlist, default mode's activity | decimator_flow |
| offset_pair | 1 LSB or less | 0 LSB to rounding (below 1e-13 LSB) with 1, 2 and 3 mV; the loop's algebra, B(u + d) + B(u - d), whose transistor proof is `make chop-mismatch` (section 2.9) | model | model at each corner |

### 2.7 Planted faults

| Fault | What it plants | Caught by | Run |
|---|---|---|---|
| clockgen_dclk_early_tap (tests/faults/) | the decimator clock gate fed from the early phase ph2 in place of the delayed ph2d | row dclk_inside_phi2d: -1.84 ns (ss_hot) to -0.84 ns, below 0 at all four corners | faults check of gibis.toml (comparator at each corner, schematic) |
| bias_reference_diode_wide (tests/faults/) | the bias reference diode of gibis_bias drawn 400 um wide in place of 40 um, so every tail runs at a tenth of its current and OTA1 no longer slews the DAC step within phi2 | row ota1_settle_residue: 107 mV (ff_hot) to 209 mV (ss_cold) against 0.1 mV at all four corners (aimed at the model's inl row before, whose bench costs five times the CPU) | faults check of gibis.toml (ota1_settle at each corner) |
| decimator_accumulator_short (tests/faults/) | the second accumulator sized to the 14-bit code of the default mode, so every running sum above 16383 wraps | row decimator_failures: 87558 mismatches at tt | faults check of gibis.toml (decimator_bench) |
| layout_sum_via_missing (tests/faults/) | via1 left out of the stack that joins each summing-node trunk to its input gate bar | LVS: 33 nets in the layout against 31 in the schematic, sum_p and sum_n each lack an input gate | faults check of int1.toml (`make layout` on the patched copy) |
| decimator_osr_decode (tests/faults/) | osr = 11 falls into the decode branch of 10, so M = 1024 ends after 512 decisions | row decimator_failures: 40448 mismatches | faults check of gibis.toml (decimator_bench) |
| sw1_cross_phase (tests/faults/) | the cross pair of gibis_sw1 gated with swap_b in place of swap, so it conducts beside the straight pair in the normal mode | row swap_straight_error: 400000 uV against 12 uV at all four corners | faults check of gibis.toml (swap at each corner) |
| bias_pd_gate_missing (tests/faults/) | the power-down pull-down of vbn left out of gibis_bias | row powerdown_current: 3.25 uA against 1 uA at tt | faults check of gibis.toml (powerdown at tt) |
| clockgen_pd_flop_bypassed (tests/faults/) | both NORs of the clock generator take pd straight from the pin, round the power-down flip-flop | row pd_whole_dclk: 0.034 (ss_hot) to 0.094 against 0.9 at all four corners, in the faults check of the CI run of commit d5a08bb; out of the configuration and on the pending list since the flip-flop was withdrawn | faults check of gibis.toml (clockgen_pd at each corner) |

### 2.8 CI time

The whole of `.ci/run` ran on clean clones on this machine with 8 cores, HOME
an empty folder and nothing else running, with gibis_int1 extracted in every
bench that holds it. On commit c835d1f, whose circuits are those of commit
bd6bef0, it took 32 min 55 s of wall time; the conversion runs printed 8795 s
of ngspice CPU time (supply 3485 s in 7 runs, ripple 3883 s in 7 runs,
transfer 759 s, modes 669 s in 2 runs), and the shell's `times` counted
191 min 0 s of user time and 1 min 33 s of system time over every process of
the run. The other 110 runs (short benches, the model bench, the decimator
bench and flow, mismatch samples and fault runs) print no CPU time; the
decimator flow alone took about 10 minutes of CPU in a run of its own.

That is above the aim of 180 minutes, and the item stands on the pending
list. Two runs of withdrawn designs (commits 40032fa and a5d21f0, the wake-up
attempt with and without `xmu=0.4`) took 190 min 12 s and 189 min 8 s. Two
levers on the conversions were measured and not kept: ngspice's device bypass
(`.option bypass=1`) cut one conversion at tt from 320 s to 243 s but moved B
from 21541 to 21543, and joining gibis_int1's extracted fingers cut one from
294 s to 248 s at the same B but showed latch jumps in two of fourteen
conversions (notes on the fingers of the extracted first integrator and on the
latch jump). The table gives the CI runs.

| Commit | Wall time | ngspice CPU (supply, ripple, transfer, modes) | User time (`times`) |
|---|---|---|---|
| f73ad54 | 28 min 29 s | 9908 s (4580 s, 4443 s, 884 s, none) | 191 min 38 s |
| 96568c0 | 36 min 40 s | 13125 s (6084 s, 5908 s, 1133 s, none) | 251 min 34 s |
| bd6bef0 | 38 min 41 s | 11185 s (5165 s, 4435 s, 857 s, 727 s) | 236 min 34 s |
| 40032fa | 33 min 14 s | 9029 s (4197 s, 3517 s, 687 s, 628 s) | 190 min 12 s |
| a5d21f0 | 32 min 00 s | 8967 s (3862 s, 3546 s, 824 s, 735 s) | 189 min 8 s |
| c835d1f | 32 min 55 s | 8795 s (3485 s, 3883 s, 759 s, 669 s) | 191 min 0 s |
| 5d5b109 | 33 min 33 s | 9474 s (4123 s, 3972 s, 733 s, 647 s) | 199 min 37 s |
| d5a08bb | 31 min 56 s | 9622 s (4350 s, 3763 s, 770 s, 740 s) | 197 min 33 s |
| a2664cf | 31 min 40 s | 9353 s (4024 s, 3844 s, 749 s, 736 s) | 191 min 47 s |
| 72ed9d8 | 31 min 11 s | 9612 s (4022 s, 4142 s, 827 s, 620 s) | 195 min 28 s |

Commits 5d5b109 and d5a08bb held the clock generator's power-down flip-flop
(about 4 % more CPU a conversion, note on the power-down runts), d5a08bb also
20 fF on the bit latch's nodes; both were withdrawn (section 2.10). Commit
a2664cf has the circuits of c835d1f. Its system time was 1 min 25 s, so the
run took 193.2 CPU-minutes against 192.5 for c835d1f. Two changes of this
step cut CI's CPU: the OTA2 input common mode moved from the op deck, whose
transient carried two held copies of the integrators, to a bench of its own
(ota2_cm; op at tt from 96 s to 5 s, ota2_cm 11 s, the same figures), and the
planted fault bias_reference_diode_wide is caught by ota1_settle (9 s a
corner) in place of the model bench (50 s a corner). The startup and
powerdown decks now take the conversions' largest step (conversion_step,
10 ns in place of 2 ns), which cut them by 15 % and 21 % at tt with the same
start-up time (4.70 us). The decimator flow runs on one thread.
Commit 72ed9d8 has the circuits, logic and conversion decks of a2664cf
(since then the op deck lost an unused parameter, and the rest changed
documents, plot readers and the pending list); its system time was
1 min 30 s, 197.0 CPU-minutes in all, 3.8 more than a2664cf.

Two changes cut the CPU of every conversion: the clock generator has 72
transistors in place of 106 and 8 stages from clk to phi1d in place of 11
(the startup deck, 20 us of the loop at tt, took 218 s with it and 292 s with
the earlier one), and the conversion decks no longer limit the step to 2 ns
(9 % to 11 % less CPU at the same B, note on the conversion step). The input
exchange adds 36 transistors to every conversion (about 9 %), and CI gained
the two mode conversions, the power-down, swap and StrongARM noise runs, and
a longer decimator flow (552 s of tool CPU).

### 2.9 Other runs

Other runs of the design review record were made by the commands named in the
table below.

| Case | Result | Source | Run |
|---|---|---|---|
| Conversion at +0.95 V (overload edge) | code 15974, exact value 15973.65, line 15974.4, model 15973 | extracted int1 | `make overrange` (tt) on commit a7e592d |
| Comparator bit at every dclk edge of two conversions at +0.4 V | B 21542 and code 11469 in both, bit settled 5.08 ns or more before dclk | extracted int1 | `make bitstream` (tt) on commit a7e592d, kept as tests/cases/decimator_flow_bitstream.txt |
| Conversion at input common mode 0.8 V and 1.0 V | code 11469 at +0.4 V in both | schematic (before gibis_int1 was drawn) | `signoff sim benches/convert.toml convert --corner ss_cold --at vicm=0.8` (and 1.0) on commit a2971c2 |
| B with and without `set xtrtol=7` | 14 conversions, each with and without the setting, within one count (supply, ripple and transfer at tt and ss_cold) | extracted int1 | `make xtrtol-compare`, on the content of commit 298a7ba and on commit 99e8bd8 (note on xtrtol) |
| B with the conversion decks' largest step at 2 ns and at 10 ns | 14 conversions within one count (supply, ripple and transfer at tt and ss_cold), 9 % to 11 % less CPU at 10 ns | extracted int1 | `make step-compare` on commit c92c1c3 (note on the conversion step) |
| +0.4 V and -0.4 V at tt in three mismatch samples, normal mode and offset-cancelling pair | the pair within 0.88 LSB of the straight line in every sample, against a spread of 14.4 LSB in the normal mode (table below) | extracted int1 | `make chop-mismatch` on commit 21331e5 |
| First conversion at +0.4 V after 50 us of pd at ss_cold, against the next one | both code 11468, B 21541, the first code 48.57 us after pd falls | extracted int1 | `make wakeup` on commit c92c1c3 |
| Supply, ripple and transfer conversions at tt and ss_cold with gibis_int1's fingers joined into one instance a device | 16 % less CPU; two first conversions lost 213 and 170 counts of B to a jump of the comparator's latches in one time step, so the joined netlist was not kept (note on the fingers of the extracted first integrator) | extracted int1, fingers joined | `signoff sim` of the three benches both ways, before commit f0761de, on the wake-up attempt's circuits without XMRB, since withdrawn (the target that ran them was not kept) |
| Power by block at tt | gibis_int1 107.3 uW, gibis_bias 32.2 uW, gibis_clockgen 22.7 uW, gibis_int2 17.9 uW, reference 3.9 uW, gibis_sw1 1.8 uW, comparator 1.5 uW, adder 0.3 uW, gibis_sw2 0.0 uW, total 187.5 uW | extracted int1 | `make block-power` on commit c92c1c3 |

`make chop-mismatch` converts +0.4 V and -0.4 V in both modes on the three
mismatch samples of the supply bench at tt (benches/chop_mismatch.toml), where
the exchange changes the code; at 0 V it changes nothing, so a pair reads 8192
whether the exchange works or not. The table gives the distance of each
unrounded code from the straight line in LSB, and the spread of each mode
across the samples (scripts/chop_mismatch.py). The rows of the target, the
pair within 2 LSB of the line in every sample (mismatch_pair) and the normal
mode within 31 LSB (mismatch_normal), were met. The run was made on commit
21331e5, whose circuits are those of commit c835d1f and of the CI run of
section 2.8.

| Input | Mode | Sample 1 | Sample 2 | Sample 3 | Spread |
|---|---|---|---|---|---|
| +0.4 V | normal | -2.13 | +12.30 | +2.89 | 14.43 |
| +0.4 V | pair | -0.88 | -0.88 | -0.56 | 0.31 |
| -0.4 V | normal | -1.00 | +13.43 | +4.02 | 14.43 |
| -0.4 V | pair | +0.56 | +0.25 | +0.56 | 0.31 |

The pair's figures are the proof of the offset cancelling on transistors. The
model row offset_pair forms the pair's count as B(u + d) + B(u - d), the
loop's algebra of section 1.1, so it shows what the algebra gives and cannot
fail on a broken exchange.

The comparator, the latches and the clock generator draw 60 to 77 uW at the
crossings in the comparator bench on commit c92c1c3 (each clock output loaded
with 0.2 pF, schematic), against 30 uW in the plan's power budget. In the
converter they draw 24.2 uW (`make block-power`), because their real loads
are lighter than the bench's 0.2 pF; the lighter clock generator drew
22.7 uW there against 22.6 uW before, so its fewer transistors cost as much
power, since most of it drives the switch gates. The analog total, 187.3 uW
in CI, is 4 uW over the plan's 183 uW budget, mostly in gibis_bias (32.2 uW
against 27 uW), and within the specification's 360 uW.

### 2.10 Modes

The modes were run on transistors at tt in CI (modes bench, extracted int1;
the figures of this paragraph are those of the run of commit c835d1f, and the
run of commit a2664cf read code 11468 for the pair and code 5735 at M = 128,
0.8 and 0.6 LSB from the line, a change of three counts of B at M = 128 that
was not traced):
an offset-cancelling pair at +0.4 V gave code 11469 with count 43085 (exact
11468.86, line 11468.8), and one conversion at M = 128 gave code 5731 with
B 5362 (exact 5731.28, line 5734.4, 3.1 LSB of 244 uV below it). The
power-down bench ran at every corner in CI, with the figures below (vdd
current averaged over 13 cycles with pd high and the clock running, the
currents of the bench's pins beside it, and the time from the fall of pd
until both OTA output common modes stay within 5 mV and within 2 mV of vcmo,
sampled 2 ns before phi2 falls by scripts/powerdown_post.py).

| Corner | vdd current (uA) | ibias pin (uA) | vrefp, vrefn pins (uA) | Wake-up within 5 mV (us) | Within 2 mV (us) | Common modes at the end, OTA1 and OTA2 (mV from vcmo) |
|---|---|---|---|---|---|---|
| tt | 0.014 | 9.97 | 1.99, 1.99 | 8.52 | 11.85 | +1.91, -1.56 |
| ss_cold | 0.0010 | 9.96 | 1.86, 1.86 | 10.34 | none | +0.57, -2.38 |
| ss_hot | 0.034 | 9.96 | 1.75, 1.75 | 9.13 | 11.85 | +0.60, -1.98 |
| ff_hot | 2.26 | 9.97 | 2.17, 2.19 | 7.76 | 11.70 | +1.91, -1.84 |

The table above is from the CI run of commit a2664cf, whose powerdown deck
takes the conversions' 10 ns largest step (2 ns before).

The row powerdown_wakeup asks for both common modes within 2 mV of vcmo
within the 10 us of the 66-cycle hold, and stands on the pending list. A
design that met it at every corner (7.46 us to 8.98 us within 2 mV, the
summing nodes tied to vcmi in every reset phi1, OTA2's loads at the load
replica's ratio, vbp centred and XRF bypassed while intrst is high) was
withdrawn, because the CI runs of its conversions showed the comparator's bit
latch jumping to its other state within one time step (notes on power-down and
on the latch jump). The wake-up target shows what that costs a code:
after 50 us of pd at ss_cold the first code (11468, B 21541) equals the next
one, and it is ready 48.57 us after pd falls (`make wakeup`, section 2.9).
The mismatch-sample target shows the offset cancelling on transistors: at
+0.4 V and -0.4 V the three samples lie -2.13 to +13.43 LSB from the straight
line in the normal mode and within 0.88 LSB of it as a pair (`make
chop-mismatch`, section 2.9).

A fall or rise of pd while a phase is under way cuts the first or last
phase short in the clock generator (design review record, DR39). The
clockgen_pd bench moves both edges of pd through a clock period in twelve
steps with the cell's real loads (benches/clockgen_pd.sp, loads from `make
clock-loads`) and gives the narrowest phi1, phi2, strobe and dclk pulse as a
fraction of its steady width: 0.03 to 0.16 over the four corners on the
circuits of the CI run, against 0.9 in the rows pd_whole_*. A static
flip-flop on the rising edge of clk in front of both NORs, first with 18 and
then with 14 transistors, met every row at every corner (0.993 or more,
`signoff sim signoff/gibis.toml clockgen_pd`), and its planted fault
(clockgen_pd_flop_bypassed) was caught at every corner. The CI runs of
commits 5d5b109 and d5a08bb, with the flip-flop and then with 20 fF on the
bit latch's storage nodes, each lost conversions to a solver jump of the
comparator's latches (82, 104 and 189 counts of B), so the clock generator
and the comparator went back to the circuits of the specification's landing,
and the four rows and the fault stand on the pending list. The CI run of
commit a2664cf, without the flip-flop, then lost 67 counts in one conversion
the same way, so the jumps are not the flip-flop's, and it can come back with
a latch that the solver cannot lose (notes on the power-down runts and on the
latch jump).

The model bench gives the figures of every mode at every corner (CI run,
block runs with gibis_int1 extracted). INL is over +/-0.8 V in LSB of the
mode's own code (244, 122, 61 and 31 uV for M = 128 to 1024), and the noise
is an estimate from .noise and kT/C, in uV rms at the input.

| Corner | INL M = 128, 256, 512, 1024, pair | Noise M = 128, 256, 512, 1024, pair | OTA1 flicker M = 256, pair |
|---|---|---|---|
| tt | 2.45, 1.36, 0.74, 0.61, 1.19 | 58.8, 29.8, 22.8, 19.3, 17.2 | 19.0, 7.5 |
| ss_cold | 2.27, 1.13, 0.80, 0.61, 1.12 | 46.3, 25.6, 20.8, 17.9, 14.5 | 18.1, 7.1 |
| ss_hot | 2.27, 1.13, 0.80, 0.61, 1.12 | 55.6, 29.5, 23.8, 20.2, 17.3 | 19.7, 7.7 |
| ff_hot | 2.36, 1.32, 0.93, 0.65, 1.18 | 63.3, 32.9, 25.4, 21.2, 20.7 | 20.3, 8.0 |

At M = 128 the comparator's noise flips decisions late in a conversion, and
one count of B is 1.26 LSB of 244 uV there, so its share of the noise is much
larger than at M = 256. An OTA1 input offset of 1, 2 and 3 mV moves the code
by 10.75 to 10.94, 21.5 to 21.9 and 32.3 to 32.8 LSB in the normal mode (the
mean over 161 inputs across +/-0.8 V, at the four corners) and by 0 LSB to
rounding as a pair, whose count is B(u + d) + B(u - d) (section 1.1). The
StrongARM adds 640 uV (ss_cold) to 940 uV (ff_hot) rms at its input, 6.3 to
11.0 uV at the converter's input.

### 2.11 The last CI run

The table gives every row of signoff/gibis.toml as the whole CI run of
commit a2664cf printed it (build/signoff/gibis/spec/values.csv of `.ci/run`
on a clean clone). "transistors" means the kit's devices in ngspice, with
gibis_int1 extracted in every bench that holds it and every other cell on its
schematic; "logic, flow" means the decimator bench and the routed netlist.
The later CI run of commit 72ed9d8 (the circuits, logic and conversion
decks of a2664cf) ended the same way, printing 42 LSB and 67 counts in
supply mismatch sample 2 and a total power of 220.35 uW; its values table
was not kept, so its other rows are not compared here.

| Row | Figures (where) | Unit | Netlist |
|---|---|---|---|
| supply_shift | 0 (tt), 0 (ss_cold), 1 (ss_hot), 0 (ff_hot) | LSB | transistors |
| supply_shift_mismatch | 0 (tt sample 1), 42 (tt sample 2), 0 (tt sample 3) | LSB | transistors |
| ripple_shift | 1 (tt), 0 (ss_cold), 0 (ss_hot), 0 (ff_hot) | LSB | transistors |
| ripple_shift_mismatch | 0 (tt sample 1), 1 (tt sample 2), 0 (tt sample 3) | LSB | transistors |
| ripple_shift_stretch | 1 (tt), 0 (ss_cold), 0 (ss_hot), 0 (ff_hot) | LSB | transistors |
| conversion | 0.2 (tt), 0.8 (ss_cold), 0.8 (ss_hot), 0.2 (ff_hot) | LSB | transistors |
| conversion_typical | 1 (tt) | LSB | transistors |
| model_agreement | 0 (tt) | LSB | transistors |
| analog_power | 187.4 (tt) | uW | transistors |
| ota1_gain | 74.98 (tt), 75.2 (ss_cold), 73.95 (ss_hot), 73.9 (ff_hot) | dB | transistors |
| ota1_ugb | 91.98 (tt), 96.12 (ss_cold), 75.25 (ss_hot), 88.71 (ff_hot) | MHz | transistors |
| ota1_phase_margin | 79.99 (tt), 80.02 (ss_cold), 80.59 (ss_hot), 79.92 (ff_hot) | deg | transistors |
| ota1_cm_phase_margin | 83.22 (tt), 82.5 (ss_cold), 82.51 (ss_hot), 83.99 (ff_hot) | deg | transistors |
| ota2_phase_margin | 83.88 (tt), 83.84 (ss_cold), 84.25 (ss_hot), 83.9 (ff_hot) | deg | transistors |
| ota2_cm_phase_margin | 75.92 (tt), 74.7 (ss_cold), 74.56 (ss_hot), 77.23 (ff_hot) | deg | transistors |
| ota1_offset | 0.7677 (tt, sigma of 30 samples) | mV | transistors |
| startup | 4.705 (tt), 8.037 (ss_cold), 5.159 (ss_hot), 5.008 (ff_hot) | us | transistors |
| inl | 1.358 (tt), 1.125 (ss_cold), 1.125 (ss_hot), 1.321 (ff_hot) | LSB | transistors |
| inl_stretch | 1.358 (tt), 1.125 (ss_cold), 1.125 (ss_hot), 1.321 (ff_hot) | LSB | transistors |
| noise | 29.84 (tt), 25.55 (ss_cold), 29.48 (ss_hot), 32.91 (ff_hot) | uV | transistors |
| decimator_failures | 0 (tt) |  | logic, flow |
| decimator_unknowns | 0 (tt) |  | logic, flow |
| decimator_conversions | 434 (tt) |  | logic, flow |
| decimator_setup_slack | 2.049 (tt) | ns | logic, flow |
| decimator_hold_slack | 0.1394 (tt) | ns | logic, flow |
| decimator_violations | 0 (tt) |  | logic, flow |
| decimator_power | 32.98 (tt) | uW | logic, flow |
| decimator_power_gated | 32.98 (tt) | uW | logic, flow |
| ota1_settle_residue | 0.003682 (tt), 0.009238 (ss_cold), 0.03172 (ss_hot), 0.04309 (ff_hot) | mV | transistors |
| ota1_settle_residue_diff | 0.0001236 (tt), 2.782e-05 (ss_cold), 0.001837 (ss_hot), 7.689e-05 (ff_hot) | mV | transistors |
| op_margin | 124.8 (tt), 95.83 (ss_cold), 92.99 (ss_hot), 122.2 (ff_hot) | mV | transistors |
| op_margin_input_cm | 81.09 (ss_cold vicm=1.0) to 121.6 (ff_hot vicm=0.8), 8 runs | mV | transistors |
| ota1_gain_input_cm | 71.54 (ff_hot vicm=0.8) to 76.57 (ss_cold vicm=1.0), 8 runs | dB | transistors |
| ota2_input_cm | -0.6802 (tt), 1.419 (ss_cold), 1.012 (ss_hot), -5.005 (ff_hot) | mV | transistors |
| comparator_gap | 3.563 (tt), 5.133 (ss_cold), 4.969 (ss_hot), 2.745 (ff_hot) | ns | transistors |
| comparator_slack | 3.376 (tt), 4.773 (ss_cold), 4.723 (ss_hot), 2.615 (ff_hot) | ns | transistors |
| comparator_tie | 0 (tt), 0 (ss_cold), 0 (ss_hot), 0 (ff_hot) |  | transistors |
| comparator_decisions | 0 (tt), 0 (ss_cold), 0 (ss_hot), 0 (ff_hot) |  | transistors |
| dclk_inside_phi2d | 1.072 (tt), 1.148 (ss_cold), 1.595 (ss_hot), 0.964 (ff_hot) | ns | transistors |
| pd_whole_phi1 | 0.1236 (tt), 0.1066 (ss_cold), 0.1057 (ss_hot), 0.1346 (ff_hot) |  | transistors |
| pd_whole_phi2 | 0.1211 (tt), 0.1007 (ss_cold), 0.1078 (ss_hot), 0.1327 (ff_hot) |  | transistors |
| pd_whole_strobe | 0.1564 (tt), 0.1539 (ss_cold), 0.1533 (ss_hot), 0.1581 (ff_hot) |  | transistors |
| pd_whole_dclk | 0.07663 (tt), 0.04289 (ss_cold), 0.0341 (ss_hot), 0.09509 (ff_hot) |  | transistors |
| pd_restart | 0 (tt), 0 (ss_cold), 0 (ss_hot), 0 (ff_hot) |  | transistors |
| swap_straight_error | 0 (tt), 0 (ss_cold), 0 (ss_hot), 0.2 (ff_hot) | uV | transistors |
| swap_cross_error | 0 (tt), 0 (ss_cold), 0 (ss_hot), 0.2 (ff_hot) | uV | transistors |
| swap_release_lag | 3.246 (tt), 4.566 (ss_cold), 4.288 (ss_hot), 2.617 (ff_hot) | ns | transistors |
| swap_select_lead | 2.63 (tt), 4.246 (ss_cold), 4.263 (ss_hot), 2.351 (ff_hot) | ns | transistors |
| swap_adder_lead | 3.358 (tt), 5.099 (ss_cold), 4.476 (ss_hot), 2.694 (ff_hot) | ns | transistors |
| powerdown_current | 0.01423 (tt) | uA | transistors |
| powerdown_clock_rest | 0.0005185 (tt), 0.0003413 (ss_cold), 0.001169 (ss_hot), 0.05359 (ff_hot) | mV | transistors |
| decision_lead | 6.363 (tt), 8.287 (ss_cold), 9.487 (ss_hot), 5.233 (ff_hot) | ns | transistors |
| supply_shift_counts | 0 (tt), 0 (ss_cold), 1 (ss_hot), 0 (ff_hot) |  | transistors |
| supply_shift_counts_mismatch | 0 (tt sample 1), 67 (tt sample 2), 0 (tt sample 3) |  | transistors |
| ripple_shift_counts | 1 (tt), 0 (ss_cold), 0 (ss_hot), 1 (ff_hot) |  | transistors |
| ripple_shift_counts_mismatch | 0 (tt sample 1), 1 (tt sample 2), 1 (tt sample 3) |  | transistors |
| pair_conversion | 0.8 (tt chop=1) | LSB | transistors |
| osr128_conversion | 0.6 (tt osr=0) | LSB | transistors |
| noise_ratio_m512 | 0.7626 (tt), 0.8124 (ss_cold), 0.8079 (ss_hot), 0.7705 (ff_hot) |  | transistors |
| noise_pair | 17.18 (tt) | uV | transistors |
| offset_pair | 2.542e-14 (tt), 5.084e-14 (ss_cold), 1.977e-14 (ss_hot), 2.825e-14 (ff_hot) | LSB | transistors |

## 3. Use

Two commands serve a user. The first builds the decimator library and converts
a DC input at the typical corner on transistors, showing the dclk cycle that
the transient has reached every 20 seconds and printing the mode beside the
code (the input is set with `VIN`, default +0.4 V, the ratio with `OSR`, 0 to
3 for M = 128 to 1024, default 1, and offset cancelling with `CHOP=1`). The
second runs the project's tests.

```
make convert VIN=0.4 OSR=1 CHOP=0
make test
```

CI (`.ci/run`) installs the Python packages of `requirements.txt` (numpy,
pytest, the klayout package that draws the layout, and matplotlib for the
datasheet's plots) in a private
environment, builds with `make` (the decimator library and the GDS of
gibis_int1), runs `make test`, then runs `signoff run` whole on every
configuration in `signoff/` (gibis.toml and int1.toml), prints
`signoff/pending`, and prints its wall time, the ngspice CPU time summed
over its runs (scripts/cpu_summary.py) and the shell's `times`.

Longer runs have make targets of their own, and their recorded results are in
section 2.

| Target | What it runs |
|---|---|
| `make layout` | Draws gibis_int1 into build/gds/gibis_int1.gds (layout/gibis_int1.py) |
| `make layout-png` | The picture of the layout in doc/ |
| `make crossings` | Each block's shortest bench at the six corner crossings, then one conversion at the worst |
| `make ripple-sweep` | The ripple bench at 12 edge times through the cycle, at tt or at the corners that RIPPLE_CORNERS names |
| `make overrange` | One conversion at +0.95 V |
| `make block-power` | The supply power of each analog block at tt |
| `make bitstream` | Two conversions at +0.4 V at tt that record the comparator bit at every dclk edge for the flow bench (tests/cases/decimator_flow_bitstream.txt) |
| `make datasheet-data` | The datasheet's tables in doc/data/ from a whole run of signoff/gibis.toml and `make overrange` |
| `make plots` | The datasheet's plots from doc/data/ (matplotlib) |
| `make xtrtol-compare` | The supply, ripple and transfer conversions at tt and ss_cold without `set xtrtol=7`, against the same runs with it |
| `make step-compare` | The same conversions with the conversion decks' largest step of 2 ns, against the 10 ns of signoff/gibis.toml |
| `make chop-mismatch` | The three mismatch samples of the supply bench converting +0.4 V and -0.4 V at tt, in the normal and the offset-cancelling mode, with each sample's distance from the line and each mode's spread |
| `make wakeup` | At ss_cold, the first conversion after 50 us of pd, with rst_n released two cycles after pd falls, against the conversion after it (this form of the deck was not run yet) |

## 4. Tools

The project needs these tools on the PATH: ngspice 45 (with `vlnggen`),
Verilator 5, Icarus Verilog 12 or later (`iverilog`, `vvp`), Yosys and
OpenROAD with the OpenROAD flow scripts in `$FLOW_HOME`, GNU make, Python 3.11
with venv, and `signoff`, the sign-off command of this design flow. signoff judges every row of the specification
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
| rtl/ | Decimator, sequencer, code scaler and cosimulation wrapper (SystemVerilog) |
| verification/ | Self-checking testbench and reset test of the decimator (SystemVerilog) |
| flow/ | Stock-flow settings, constraints and Tcl of the decimator on sky130hd |
| model/ | numpy model of the converter's errors and noise, and its bench |
| benches/ | ngspice decks of the rows, `convert.sp` behind `make convert` and the modes bench, the crossing corners (crossings.toml) and the configurations of the mode targets |
| layout/ | Layout script of gibis_int1 (klayout.db) and its picture |
| scripts/ | Ideal loop, conversion reader, figures of the conversion benches, crossings, ripple sweep and comparison tables, the power-down wake-up figures, CPU time summary |
| signoff/ | Configurations (gibis.toml, int1.toml), the locked limits and the pending list |
| tests/ | pytest tests, their input cases, the planted faults (tests/faults/) and the cosimulation smoke deck |
| doc/ | Datasheet, design review record, notes on design failures, the plots' scripts (doc/plots/) and recorded tables (doc/data/) |
