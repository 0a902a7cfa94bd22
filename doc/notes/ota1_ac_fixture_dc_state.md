# ota1_ac Copy in a False Operating Point at a Crossing

## 1. Cause

`make crossings` ran ota1_ac at ss, -40 C, 1.89 V with res and cap high. At
input common mode 1.0 V the bench printed a gain of 77.07 dB but no
unity-gain bandwidth, and a phase margin of 233 deg, because the magnitude of
its reduced-admittance loop gain stayed below 1 over the whole sweep.

An `op` printed before the sweep in a private copy of the run deck showed why.
Of the bench's identical copies of the integrator, the forward copy (xfwd)
sat in an operating point that no supply can give: vbp at 2.77 V and its CMFB
node at 3.20 V against a 1.89 V supply, the tail replica node at 0 V and vcn
at 0.31 V, while the gain copy and the DC copy sat at vbp 0.68 V, vcn 1.23 V
and tail 0.144 V. The bench's ideal fixtures (the CMFB node driven to
out_cm - vcmo + vbp through an inductor, the summing nodes to their DC through
inductors) can hold such a point, since they are not limited by the supply.
The same deck run with ngspice's default compatibility mode in place of the
`ngbehavior=hsa` that signoff sets gave 94.19 MHz and 80.08 deg at the same
crossing, so the solver's path to the operating point decides which point a
copy lands in.

## 2. Fix

The fixtures now stand for what they replace within its limits: each of the
three (the CMFB node's and the two summing nodes' DC) is limited to the rails
with min and max in its expression. Inside the rails this changes nothing of
substance: at tt the gain, bandwidth and phase margin came out as before to
the printed digits and the common-mode phase margin moved from 83.319 deg to
83.315 deg (`signoff sim signoff/gibis.toml ota1_ac --corner tt`). At the
crossing the bench with the limited fixtures gave 77.07 dB, 94.41 MHz,
80.07 deg and 85.93 deg at input common mode 1.0 V (`signoff sim
benches/crossings.toml ota1_ac --corner ss_cold_1v89`). Both runs were made
on commit 99e8bd8 with the limited fixtures in the working tree, gibis_int1
extracted and the other cells schematic. `make crossings` was then run again
on commit 3bd88de, which holds the change (README, section 2.4).
