# Largest Time Step of the Conversion Decks

## 1. Cause

The conversion decks (supply, ripple, transfer, convert, bitstream and
wakeup) limited the transient's step to 2 ns. The step control of ngspice
already places a breakpoint at every source edge and shortens the step where
the circuit moves, so the limit only added timepoints in the quiet part of
each phase. A whole CI run spent most of its CPU time in these decks.

## 2. Change

The largest step is no longer written in each deck. It is the variable
conversion_step, which signoff/gibis.toml sets in its [spice] init lines
(`set conversion_step=10n`, the same as the print step, so the decks run as
if no maximum step were given), and every conversion deck reads it on its
tran line. `make step-compare` writes a copy of the configuration with
`set conversion_step=2n` (scripts/xtrtol_compare.py) and runs the supply,
ripple and transfer conversions at tt and ss_cold with both, side by side.

## 3. Result

The comparison ran on commit c92c1c3, gibis_int1 extracted and every other
cell on its schematic, with 19 other ngspice processes sharing the 8 cores,
so the CPU times are those of a loaded machine. Difference is B with 10 ns
less B with 2 ns.

| Bench | Corner | Conversion | B, 2 ns | B, 10 ns | Difference | CPU, 2 ns | CPU, 10 ns |
|---|---|---|---|---|---|---|---|
| ripple | ss_cold | 1 | 21541 | 21541 | +0 | 1024 s | 932 s |
| ripple | ss_cold | 2 | 21541 | 21541 | +0 | | |
| ripple | tt | 1 | 21542 | 21542 | +0 | 1051 s | 947 s |
| ripple | tt | 2 | 21541 | 21541 | +0 | | |
| supply | ss_cold | 1 | 21541 | 21541 | +0 | 1085 s | 991 s |
| supply | ss_cold | 2 | 21541 | 21541 | +0 | | |
| supply | tt | 1 | 21540 | 21541 | +1 | 1102 s | 996 s |
| supply | tt | 2 | 21541 | 21542 | +1 | | |
| transfer | ss_cold | 1 | 26110 | 26110 | +0 | 1295 s | 1185 s |
| transfer | ss_cold | 2 | 8487 | 8487 | +0 | | |
| transfer | ss_cold | 3 | 16972 | 16972 | +0 | | |
| transfer | tt | 1 | 26110 | 26111 | +1 | 1306 s | 1167 s |
| transfer | tt | 2 | 8487 | 8487 | +0 | | |
| transfer | tt | 3 | 16972 | 16973 | +1 | | |

All 14 conversions agree within one count of B, the same spread as the
comparison with and without xtrtol, so 10 ns is kept. The CPU time fell by
9 % to 11 %, less than the 14 % of the 20 us probe of the design review,
which held more of the reset hold, where the circuit is quiet.
