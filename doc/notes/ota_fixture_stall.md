# Inductor Fixtures Stall Transients

## 1. Cause

The first transient benches held the summing nodes and the CMFB node at their DC with ideal sources behind 1 GH inductors, as the AC benches do. After the tail was lengthened, `signoff sim signoff/gibis.toml op --corner ss_cold` stopped with "Timestep too small" at 0.2 ps, and ota1_settle at ss_hot ran past its 5 minute limit. A private copy of the settling deck failed the same way with three different tolerance sets. The cause is the inductor companion model, whose resistance L/h reaches about 1e24 ohm at the first steps of the transient and leaves the matrix badly conditioned.

## 2. Fix

The transient benches now connect their fixtures through ideal switches that open at 0.2 ns. The .op-only benches and the static copies in op.sp keep plain fixtures (inductors in ota1_ac, ota2_ac and ota1_offset, 1 ohm resistors in the swing copies of op.sp). Both benches then ran to completion at every corner.
