.. ==============================================================================
.. design_review.rst  Findings of the design reviews and their cover
.. ==============================================================================

==========================
Gibis design review record
==========================

1. Review of the plan
=====================

The plan was reviewed once before design work. Each finding below gives the
case that failed, its severity, the fix taken into the design, and the test or
run that covers it. A finding whose cover belongs to a later step of the
project is marked as not yet covered.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - DR1
     - A one-bit second-order loop overloads above about 0.83 Vref, so a unity
       input gain could not convert the full scale of 1.0 V.
     - Serious
     - Input gain 0.8 (four of five Cs1 units sample the input) and
       code = round(B x 160/255) - 2048.
     - ``make overrange`` (code 15974 at +0.95 V at tt, extracted int1, one
       code above the model) and the model bench's sweep over 1.0 V, whose
       overload edge lies at 1.14 V to 1.16 V, beyond full scale.
   * - DR2
     - OTA1 slews on the 0.9 V DAC step, not on the state step. A 20 uA tail
       left 2.7 time constants of settling and an 11 LSB error at +0.4 V.
     - Serious
     - OTA1 tail 60 uA, settling stated as a summing-node residue of 0.1 mV or
       less per side at the fall of phi2.
     - Bench ota1_settle at every corner (row ota1_settle_residue, met after
       the fix of DR19).
   * - DR3
     - A fixed vcmi of 1.0 V and vcmo of 0.9 V left the lowest output above the
       level needed at full swing, worst at ff_hot.
     - Serious
     - vcmi from a replica of the input pair and tail, vcmo = 1.0 V.
     - Bench op at every corner (row op_margin).
   * - DR4
     - Cs2 returned to vcmi, so OTA2's summing node settled 0.1 V away from
       vcmi.
     - Serious
     - Cs2's input plates return to vcmo in phi2.
     - Bench op prints ota2_cm_mv.
   * - DR5
     - OTA1's input common mode is vcmi + 0.9 V - u_cm, so an input common mode
       of 1.0 V starves the tail at ss_cold.
     - Serious
     - Input common mode is a datasheet condition of 0.9 V +/- 0.1 V, with the
       tail and the NMOS cascode bias set for it.
     - Bench op and ota1_ac at u_cm = 0.8 V and 1.0 V (rows op_margin_icm and
       ota1_gain_icm).
   * - DR6
     - A conversion that starts from the operating point carries the unsettled
       CMFB into 45 % of the decimation weight.
     - Serious
     - The sequencer holds the reset while rst_n is low; benches hold rst_n low
       for 66 cycles (10 us, the start-up row's limit) and count only whole
       conversions after release.
     - Row startup, and the timing of every conversion bench.
   * - DR7
     - A slow reset leaves up to 79 mV of x1, 20 LSB in the next conversion.
     - Serious
     - Reset time constant 12 ns or less, reset switches 4.8 kOhm or less on
       low-threshold devices.
     - Bench transfer converts +0.75, -0.6 and +0.05 V back to back.
   * - DR8
     - Flicker noise of a 30 um2 input pair took the noise total to 35 to
       40 uV.
     - Serious
     - Input pair of 60 um2 or more per device.
     - Row noise of the model bench at every corner, with the breakdown by
       source in the datasheet (OTA1 flicker 18.1 to 20.3 uV, total 24.9 to
       31.5 uV).
   * - DR9
     - A NAND SR latch gives Q = Qb = 1 on a tie, which closed both DAC
       selects.
     - Minor
     - bit and bit_b come from one latch output.
     - Bench comparator, tie_errors with a zero input.
   * - DR10
     - The bit latch and the DAC select closed on the same edge.
     - Minor
     - The bit latch closes at phi2 rising, the DAC select acts at phi2d.
     - Bench comparator, decide_ns and slack_ns with 1 mV at every corner.
   * - DR11
     - The vcmo divider's current through the reference source resistance
       gave a 0.15 % gain error.
     - Minor
     - The divider has its own reference pins.
     - Bench transfer, error at +0.75 V.
   * - DR12
     - The ripple sweep varied the cycle alignment, not the edge time within
       the cycle.
     - Minor
     - Sweep of the edge time in 12 steps at tt, ss_hot and ff_hot.
     - ``make ripple-sweep`` at tt, ss_hot and ff_hot (see DR20).
   * - DR13
     - +0.4 V sits 0.45 LSB from a rounding boundary.
     - Minor
     - The exact value is printed beside the code.
     - Every conversion bench.
   * - DR14
     - An off-by-one in the decimator wraps the 15-bit accumulator at full
       scale.
     - Minor
     - All-ones and all-zeros streams among the decimator's cases.
     - The self-checking bench decimator_bench (all ones to B 32640 and all
       zeros, each also with the unused last decision inverted), and the
       planted fault decimator_accumulator_short.
   * - DR15
     - dclk released the reset late enough to race phi1 at ff_hot.
     - Minor
     - dclk rises inside phi2d.
     - Bench comparator prints dclk_ns at every corner, and the conversion
       benches run at ff_hot.
   * - DR16
     - The CPU time of a conversion was an estimate.
     - Minor
     - One conversion timed at ss_cold before the benches were written.
     - The recorded time in the README.
   * - DR17
     - The slew arithmetic of the plan was wrong by a factor of 1.5.
     - Minor
     - Budget restated from charge.
     - As DR2.

2. Second review of the plan
============================

A second reading of the plan and the specification found one more case. It was
run on the schematic as a block case (bench op and bench ota1_ac at the ends
of the input common-mode range, at every corner) and as one conversion at
ss_cold at each end.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R2-1
     - Charge balance on Cs1 puts OTA1's summing nodes at vcmi + 0.9 V - u_cm.
       At u_cm = 0.8 V the tail rises by 100 mV while the NMOS cascode gate is
       fixed, so a design accepted with 50 mV of margin at 0.9 V could sit in
       triode at an allowed input, and every bench drove 0.9 V.
     - Serious
     - The NMOS cascode bias is set for a 100 mV rise of the tail, and the
       benches op and ota1_ac take the input common mode as a parameter.
     - Rows op_margin_input_cm and ota1_gain_input_cm at 0.8 V and 1.0 V at
       every corner, and one conversion at ss_cold at each end
       (``signoff sim benches/convert.toml convert --corner ss_cold --at vicm=0.8``, and
       the same at 1.0: code 11469, exact value 11468.55, at +0.4 V in both, schematic).

3. Review of the first landing
==============================

The first landing (the converter at every corner on schematic transistors)
was reviewed by reading its circuits, benches and logs, by rerunning its CI on
a clean clone, and by running the op and ota1_ac benches at the crossings of
the specification's ranges. Each finding below gives the case, its severity,
the fix taken into the design, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - DR18
     - The input-pair drain voltage, the load bias and the tail replica came
       from poly-resistor drops, which do not track the transistors. At ff,
       85 C, 1.89 V with res and cap high the op bench gave 8.9 mV of margin,
       while every row at the four locked corners was met.
     - Serious
     - Every bias level is a device voltage: a tail-node replica (diode less
       a follower Vgs, sunk at the tail density), narrow long NMOS and PMOS
       diodes for the cascode gates, and no poly resistor in a bias leg
       (note on bias lines that did not track the transistors).
     - ``make crossings``: op, ota1_ac, ota2_ac, ota1_settle, comparator and
       startup at the six crossings, and one conversion at the worst one
       (README, section 2.4): every row met at every crossing, once the
       ota1_ac bench's DC fixtures were limited to the rails (note on the
       ota1_ac fixture's DC state). Rows op_margin and op_margin_input_cm at
       every corner in CI.
   * - DR19
     - The per-side settling residue (0.13 to 0.54 mV) was a common-mode move:
       the DAC step kicks vbn through the tail's drain-gate capacitance and
       vbn recovers slowly through its filter resistor. The differential
       residue, which reaches the code, was below 1 uV.
     - Serious
     - Row ota1_settle_residue_diff (0.1 mV or less) beside the per-side row.
       vbn held by 12.8 pF with a 50 um filter resistor, and OTA2 fed from a
       tail gate line of its own (vbn2). Third recorded attempt on the
       per-side row (note on the OTA1 summing-node residue per side).
     - Bench ota1_settle at every corner in CI, printing both residues and the
       vbn kick. Both rows are met.
   * - DR20
     - The ripple started inside the clean conversion, and every edge landed
       60 ns into its cycle, mid-phi1.
     - Minor
     - The ripple starts with the rippled conversion. The edge time is swept
       through the cycle in 12 steps, and the ripple bench uses the worst.
     - ``make ripple-sweep`` at tt, ss_hot and ff_hot (README, section
       2.5), and the ripple bench at the worst edge in CI.
   * - DR21
     - Cf1 met the summing nodes and outputs only in gibis_modulator, so the
       wire from Cf1 to the input gates would be in no extracted netlist.
     - Serious for layout
     - sum and out are joined to Cf1 inside gibis_int1. ota1_ac reads the
       loop gain from the reduced admittances between summing node and
       output (note on OTA1 loop gain once Cf1 is inside the cell).
     - LVS of the drawn gibis_int1 in signoff/int1.toml, and ota1_ac on the
       extracted block in both configurations.
   * - DR22
     - A whole CI run took 58 minutes on 8 cores, and would pass CI's
       120-minute limit on a 2-core machine.
     - Serious
     - ``set xtrtol=7`` in the [spice] init lines, kept after the comparison
       of the note on xtrtol, and a reset hold of 66 cycles (10 us, the
       start-up row's limit) in place of 99.
     - The wall time and summed ngspice CPU time that ``.ci/run`` prints,
       recorded in the README (section 2.8): 25 min 36 s on 8 cores on a
       clean clone of commit 903a7a1, with 9393 s of ngspice CPU time in the
       conversion runs (note on CI time).

4. Review of the completed specification
========================================

The landing that completed the specification was reviewed by reading it, by
rerunning its CI on a clean clone, by eleven conversions at inputs and
corners the project never used, and by an operating point of every bias
device at the four corners. Each finding below gives the case, its severity,
the fix taken into the design, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - DR23
     - The op bench checked the OTA devices only. The PMOS cascode XMPN2 of
       the vcn leg in gibis_bias kept 7.3 mV of saturation margin at ss_hot,
       so the leg's current, and vcn, followed vdd.
     - Serious for margin
     - XMPN2 is removed and the vcn diode is fed by one load replica, which
       keeps its margin at every corner (note on the vcn leg margin). The op
       bench's margin loop covers every device of gibis_bias and prints the
       worst one.
     - op at every corner in CI (row op_margin, bias figure bias_margin_mv):
       every bias device keeps 103 mV (ss_cold) to 152 mV, the worst being
       the load replica XMPR1, or XMPB1 at ff_hot, in the CI run of commit
       bd6bef0; 105 mV or more at the six crossings of ``make crossings`` on
       commit c92c1c3 (README, section 2.4).
   * - DR24
     - The startup bench compared each output common mode with its own final
       value, so a common mode stuck a few mV off vcmo would pass.
     - Minor
     - Each common mode is measured against vcmo and must stay within 5 mV
       of it to the end of the run (note on the startup reference).
     - startup at every corner in CI.
   * - DR25
     - The decimator's constraint gave the decision 4.5 ns on the strength
       of the lead measured at tt. At ff_hot only the slack of the fast
       corner covered it.
     - Minor
     - The comparator bench prints decision_lead_ns, and row decision_lead
       holds it to 4.5 ns or more at every corner. flow/constraint.sdc gives
       the decision 3.5 ns, which keeps 1.73 ns of margin on the smallest
       lead at the corners (5.23 ns, ff_hot) and 0.53 ns on the smallest at
       the crossings (4.03 ns, ff at -40 C and 1.89 V, where the row itself
       is missed and listed).
     - comparator at every corner and decimator_flow in CI, and
       comparator at the six crossings of ``make crossings``.
   * - DR26
     - The noise estimate left out the StrongARM's own input noise, so it
       was not an upper bound.
     - Minor
     - The model takes the StrongARM's input-referred density in its
       integration phase from .noise and its integration time from a
       transient (benches/model/strongarm_noise.sp and strongarm_time.sp),
       and adds sqrt(density^2 / (2 T)) to the kT/C at the quantizer, both
       referred through the adder and the loop.
     - model at every corner in CI (figures strongarm_noise_uv and
       noise_comparator_uv, row noise).
   * - DR27
     - The documents placed +0.4 V 0.45 LSB from a rounding boundary. It lies
       0.05 LSB above one (exact 11468.55), so one count of B moves the code.
     - Minor
     - The statement is corrected, and supply and ripple print shift_counts
       beside shift_lsb.
     - Rows supply_shift_counts, ripple_shift_counts and their mismatch
       rows (6 counts or fewer, the 4 LSB of the specification) in CI.

5. Review of the modes plan
===========================

Section 10 of the plan (three modes and the drawn macro) was reviewed once by
reading and hand calculation. Each finding below gives the case, its
severity, the fix taken into the design, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - DR28
     - A noise budget of 0.6 of the M = 256 figure at M = 512 could not be
       met, because OTA1 flicker barely falls with M.
     - Serious
     - Budget 0.85 of the M = 256 figure, with flicker named as the floor.
     - Row noise_ratio_m512 of the model at every corner in CI.
   * - DR29
     - After pd fell, the first counted conversion ran while the bias and
       the common modes recovered, and with pd falling while clk was low no
       phi1 overlapped intrst.
     - Serious
     - The sequencer holds intrst high and valid low for 66 dclk cycles after
       pd falls.
     - decimator_bench (pd with its hold) and powerdown at every corner in
       CI; ``make wakeup`` at ss_cold (README, section 2.9). Row
       powerdown_wakeup (2 mV of vcmo within 10 us) stays on the pending
       list; a design that met it was withdrawn (note on power-down).
   * - DR30
     - Wider accumulators in the decision path would have taken the setup
       slack of the default mode below zero at the slow corner.
     - Serious
     - acc1 takes the decision, acc2 adds the registered acc1, and the last
       count is acc2 + acc1.
     - decimator_bench and decimator_flow in CI.
   * - DR31
     - Exchanging the input at sw1 alone fed +gu forward while the
       integrator saw -gu.
     - Minor
     - A cross pair beside the straight pair in gibis_sw1 and in
       gibis_adder, gated with phi1d or phi1 and swap, with equal loads on
       both halves (note on the input exchange).
     - swap at every corner and the pair at +0.4 V (pair_conversion) in CI;
       the model's peak states of the pair (peak_x1_v_pair, peak_x2_v_pair).
   * - DR32
     - In pd the bench's 10 uA still entered ibias, the vcmo divider drew
       current between the reference pins, and a running clk toggled the
       clock generator's input.
     - Minor
     - The powerdown row judges vdd current alone, with the ibias and
       reference-pin currents printed beside it, and clk passes a NOR with
       pd at the clock generator's input.
     - powerdown at every corner in CI (rows powerdown_current and
       powerdown_clock_rest).
   * - DR33
     - An osr change mid-conversion let the count run past its width and
       still mark the code valid.
     - Minor
     - osr and chop are latched at a conversion boundary, and a pair
       restarts at its first conversion.
     - decimator_bench (osr and chop changed mid-conversion) in CI.
   * - DR34
     - Straps between the drawn blocks are in no leaf's netlist.
     - Serious for the macro
     - The assembled modulator is extracted whole, with a supply pair on it.
     - Not yet covered: it belongs to the drawing of every block.
   * - DR35
     - gibis_adder's capacitors are single plates, which a unit array would
       miss by 10 %.
     - Minor
     - Unit capacitors before the adder is drawn.
     - Not yet covered: it belongs to the drawing of every block.

6. Review of the modes
======================

The landing of the three modes was reviewed by reading it and by conversions
that the project never used, among them offset-cancelling pairs at -0.3173 V
and +0.6721 V and three mismatch draws of its own. Each finding below gives
the case, its severity, the fix taken into the design, and the test or run
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - DR36
     - ``make chop-mismatch`` converted 0 V, where the exchange changes
       nothing, so a pair read 8192 whether its inputs were exchanged or not,
       and the model row offset_pair forms B(u + d) + B(u - d) by
       construction.
     - Serious
     - The target converts +0.4 V and -0.4 V in both modes on the three
       mismatch samples and prints each sample's distance from the line and
       each mode's spread. offset_pair is described as the loop's algebra.
     - ``make chop-mismatch`` on commit 21331e5 (README, section 2.9): the
       pair within 0.88 LSB of the line in every sample against a normal
       spread of 14.4 LSB.
   * - DR37
     - With pd and rst_n low together, the first dclk edge with rst_n low
       ended the 66-cycle wake-up hold, so the first valid code after pd
       was wrong.
     - Serious
     - The hold counts every dclk edge with pd low, whatever rst_n does.
     - decimator_bench in CI, with rst_n released two cycles after pd falls.
   * - DR38
     - chop or osr changing close to the edge that ends a conversion could
       reach the mode latch and the pair's compare as different values.
     - Serious
     - osr and chop pass a two-flop synchroniser on dclk, whose copy alone
       feeds the mode logic; the datasheet gives the pins' timing, and the
       flow treats the raw pins as asynchronous.
     - decimator_bench in CI (each pin changed at every phase around the
       boundary edge) and decimator_flow.
   * - DR39
     - A fall of pd while a phase was under way cut the first phase short
       (dclk 2.07 ns against 68.3 ns in steady running, clockgen_pd bench at
       tt on the first design).
     - Serious
     - Open. A static flip-flop on the rising edge of clk in front of both
       NORs (18, then 14 transistors) met every pd_whole row at every corner
       (ratio 0.993 or more), but the CI conversions of commits 5d5b109 and
       d5a08bb lost 82 to 189 counts of B to solver jumps of the comparator's
       latches, so it was withdrawn; the CI run of commit a2664cf without it
       lost 67 counts the same way, so the jumps are not the flip-flop's and
       it waits for the latch fix (notes on the power-down runts and on the
       latch jump).
     - clockgen_pd at every corner in CI (rows pd_whole_phi1, pd_whole_phi2,
       pd_whole_strobe and pd_whole_dclk on the pending list with ratios of
       0.03 to 0.16; pd_restart met). The planted fault
       clockgen_pd_flop_bypassed waits on the pending list with the
       flip-flop.
   * - DR40
     - An osr change mid-conversion made the reader take the new mode from
       the pins, so a code of M = 256 was read with 13 bits.
     - Minor
     - The result's osr and chop are registered with the count and leave
       the decimator beside code, and scripts/conversions.py takes each
       result's mode from them.
     - tests/cases/wrdata_osr_change.txt and its test in CI.
   * - DR41
     - In the offset-cancelling mode valid fell during every first
       conversion of a pair, against the pin table.
     - Minor
     - valid behaves the same in every mode (pin table of the datasheet).
     - decimator_bench in CI.
   * - DR42
     - From unknown registers, rst_n alone kept logic simulation's outputs
       unknown; power-down current was given as under 1 uA at every corner.
     - Minor
     - Datasheet: pd high before rst_n rises there; 2.26 uA at ff_hot.
     - Datasheet sections 2, 4, 10, 12.
