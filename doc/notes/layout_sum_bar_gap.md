# Summing-Node Wire Short of the Input Gate Bars

## 1. Cause

In the first draft of the drawn first integrator, the met1 piece that carries each summing node from its via stack to the gate bar of the input pair started 1 um beyond the end of the bar. `signoff extract signoff/int1.toml gibis_int1` reported 33 nets in the layout against 31 in the schematic, with the gate bars of XM1 and XM2 as two unlabelled nets and sum_p and sum_n reaching only the top plates of Cf1. The piece had been placed from 11.5 um off the centre line, near the outer edge of the pair's diffusion, while the met1 of each bar ends at its outermost gate (10.5 um for sum_p, 8.7 um for sum_n).

## 2. Fix

The met1 piece now starts inside the bar, 8 um from the centre line, and overlaps it. The same command then matched the layout to the schematic. The planted layout fault removes via1 from the same stack and is caught by LVS with the same message.
