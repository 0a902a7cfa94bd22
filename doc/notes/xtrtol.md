# Conversions With and Without xtrtol

## 1. Cause

ngspice lowers trtol from 7 to 1 whenever XSPICE devices (the bridges and
d_cosim of the decimator) are in the circuit. Every conversion bench then
takes about two and a half times the timepoints that the same circuit needs
without them (33131 against 12563 in the profile deck of the note on CI time),
and a whole CI run could not fit in its time.

## 2. Comparison

`set xtrtol=7` keeps trtol at 7 with XSPICE devices present. Before it was
kept, the supply, ripple and transfer conversions at tt and ss_cold were run
with and without it on the same tree, gibis_int1 extracted and the other
cells schematic, with a copy of gibis.toml whose [spice] init lacked the
setting (`make xtrtol-compare` writes that copy and runs the benches; its
table is written by scripts/xtrtol_compare.py). The tables give the double sum
B of each conversion and the ngspice CPU time of each run.

The first pair of runs was made on an earlier machine of the same kind, on
commit 00de918 with the bias, benches and layout of commit 298a7ba in the
working tree (the ripple edge at 60 ns), through `signoff sim
signoff/gibis.toml supply ripple --corner tt,ss_cold --samples 0` and the
same with the copy. Of those runs, the ones without the setting at supply
ss_cold and ripple tt, and the transfer runs, were stopped unfinished there.

| Bench | Corner | Conversion | B without | B with | Difference | CPU without | CPU with |
|---|---|---|---|---|---|---|---|
| supply | tt | at vdd_low (1.71 V) | 21542 | 21543 | +1 | 5162 s | 2152 s |
| supply | tt | at vdd_high (1.89 V) | 21542 | 21541 | -1 | | |
| ripple | ss_cold | clean | 21541 | 21541 | 0 | 5070 s | 1924 s |
| ripple | ss_cold | rippled | 21541 | 21541 | 0 | | |

The other four bench and corner pairs were run on the machine of the CI run
of the README, on commit 99e8bd8 (ripple edge at 0 ns). The runs without the
setting were made by `make xtrtol-compare` with XTRTOL_WITH naming the CI
run's folder; its runs without the setting at supply tt and ripple ss_cold,
pairs already in the table above, were stopped, and its table step failed on
the other benches of that folder, which the script now leaves unread. The
runs with the setting at supply ss_cold, ripple tt and transfer tt are those
of the CI run on a clean clone of 99e8bd8; transfer at ss_cold, which CI does
not run, was run with `signoff sim signoff/gibis.toml transfer --corner
ss_cold --samples 0`. The table below was then written by
`scripts/xtrtol_compare.py table` from the four runs with the setting in one
folder. The transfer bench converts +0.75, -0.6 and +0.05 V in turn.

| Bench | Corner | Conversion | B without | B with | Difference | CPU without | CPU with |
|---|---|---|---|---|---|---|---|
| supply | ss_cold | at vdd_low (1.71 V) | 21541 | 21542 | +1 | 1551 s | 707 s |
| supply | ss_cold | at vdd_high (1.89 V) | 21541 | 21541 | 0 | | |
| ripple | tt | clean | 21542 | 21542 | 0 | 1356 s | 610 s |
| ripple | tt | rippled | 21542 | 21541 | -1 | | |
| transfer | tt | +0.75 V | 26111 | 26111 | 0 | 1892 s | 825 s |
| transfer | tt | -0.6 V | 8487 | 8487 | 0 | | |
| transfer | tt | +0.05 V | 16973 | 16973 | 0 | | |
| transfer | ss_cold | +0.75 V | 26111 | 26111 | 0 | 2054 s | 857 s |
| transfer | ss_cold | -0.6 V | 8487 | 8486 | -1 | | |
| transfer | ss_cold | +0.05 V | 16972 | 16973 | +1 | | |

## 3. Result

Every B of the 14 conversions, each run with and without the setting,
agreed within one count, as the tool notes found on single conversions at
tt, and the setting is kept. The CPU time fell
by a factor of 2.2 to 2.6 (some of the runs without the setting shared the
machine with more processes than those with it, so part of that factor is
contention). Where a one-count difference falls on a conversion of a pair, it
moves the bench's shift by one count: the supply shift at tt went from 0 B
without the setting to -2 B with it, which the post script prints as 1 LSB of
code shift, and the ripple shift at tt from 0 B to -1 B, also 1 LSB of code,
both within the rows' 4 LSB. A one-count spread is the size of change that
the tool notes give for other solver settings (reltol 1e-4 against 1e-3).
