# OTA1 Summing-Node Residue per Side

## 1. Cause

The per-side residue of ota1_settle is a common-mode move. The differential
residue at the fall of phi2 stays below 2 uV at the four corners, and the
summing nodes move together because they follow the output common mode
through Cf1.

The DAC step lifts OTA1's tail node from 0.28 V to 0.47 V for a few
nanoseconds (ff_hot), and the tail's drain-gate capacitance kicks vbn by
about 4 mV. When the tail node falls back, vbn undershoots by 0.1 to 0.2 mV
and recovers through XRF and the 5 pF or so of XCBN and the tail gate, with a time
constant near 0.8 us. The output common mode moves by about four times the vbn
error in the opposite direction.

A second part is not caused by the step. The bench starts three cycles after
its operating point, while vbn and the CMFB are still settling from it, and a
private variant of the bench with no DAC step gave a per-side figure of
0.30 mV at ff_hot. That part also shrinks when vbn is held.

## 2. Attempts

Three attempts were recorded. The first two changed gibis_int1 and were
measured together. The third holds vbn in gibis_bias. The table below gives
the per-side residue of ota1_settle (`signoff sim ... ota1_settle --corner
tt,ss_cold,ss_hot,ff_hot`).

| Attempt | Change | tt | ss_cold | ss_hot | ff_hot | Netlist |
|---|---|---|---|---|---|---|
| First cut | Tail 120/1 um, main CMFB capacitors 100 fF | 0.92 mV | | | | schematic |
| 1 and 2 | Tail lengthened to 2 um, main CMFB capacitors doubled to 200 fF | 0.22 mV | 0.15 mV | 0.13 mV | 0.54 mV | schematic |
| 3 | XCBN from 0.8 pF to 12.8 pF (four 40 um units), XRF from 100 um to 50 um | 0.019 mV | 0.004 mV | 0.029 mV | 0.092 mV | schematic |
| 3 | As above | 0.002 mV | 0.012 mV | 0.039 mV | 0.042 mV | gibis_int1 extracted |

The rows of attempt 3 were run through a scratch configuration
(`build/biashelper.toml`) with the replica bias of the note on bias lines that
did not track the transistors. The schematic row was run before gibis_int1 got
its layout, and the extracted row after. The vbn excursion after the step fell
from 4.2 mV to 1.1 mV at ff_hot, and the differential residue stayed below
2 uV.

A lower source resistance alone made the residue worse, because vbn then
reaches the bottom of its undershoot sooner, near the fall of phi2. The
private variant of the bench gave the figures below at ff_hot (schematic).

| XRF length | XCBN 0.8 pF | XCBN 7.2 pF | XCBN 12.8 pF |
|---|---|---|---|
| 100 um | 0.50 mV | 0.12 mV | 0.081 mV |
| 50 um | | | 0.092 mV |
| 30 um | | 0.25 mV | 0.13 mV |
| 10 um | 0.96 mV | 0.36 mV | 0.20 mV |

XRF stays at 50 um so that vbn settles within the start-up time. With 100 um
the time constant would be near 3 us. The startup bench gave 6.37 us at
ss_cold with 50 um, the same as before.

## 3. Open points

The bench takes the final value at 950 ns, and a drift slower than that is
partly missed. The private variant with phi2 held until 2.95 us gave a
per-side figure of 0.155 mV at ff_hot, of which 0.125 mV also appears with no
DAC step and 0.030 mV is the step's own residue. With the old XCBN and XRF the
same runs gave 0.68 mV with the step and 0.40 mV without it. A bench that
settles for several microseconds before the step would measure the step alone.

The slewing time rose with the held vbn, from 15.6 ns to 16.0 ns at ff_hot and
from 19.8 ns to 20.4 ns at ss_hot (schematic), because the kick on vbn had
raised the tail current during the step.
