# Conversions With and Without xtrtol

## 1. Cause

ngspice lowers trtol from 7 to 1 whenever XSPICE devices (the bridges and
d_cosim of the decimator) are in the circuit. Every conversion bench then
takes about two and a half times the timepoints that the same circuit needs
without them (33131 against 12563 in the profile deck of the note on CI time),
and a whole CI run could not fit in its time.

## 2. Comparison

`set xtrtol=7` keeps trtol at 7 with XSPICE devices present. Before it was
kept, the conversion benches were run with and without it on the same tree
(gibis_int1 extracted, the other cells schematic, ripple edge 60 ns), through
`signoff sim signoff/gibis.toml supply ripple --corner tt,ss_cold --samples 0`
and the same with a scratch copy of gibis.toml whose [spice] init lacked the
setting (build/xt_off.toml, with longer time-outs). The table gives the
double sum B of each conversion and the ngspice CPU time of the run.

| Bench | Corner | Conversion | B without | B with | Difference | CPU without | CPU with |
|---|---|---|---|---|---|---|---|
| supply | tt | at vdd_low (1.71 V) | 21542 | 21543 | +1 | 5162 s | 2152 s |
| supply | tt | at vdd_high (1.89 V) | 21542 | 21541 | -1 | | |
| ripple | ss_cold | clean | 21541 | 21541 | 0 | 5070 s | 1924 s |
| ripple | ss_cold | rippled | 21541 | 21541 | 0 | | |

## 3. Result

Every B agreed within one count, as the tool notes found on single
conversions at tt, and the setting is kept. The CPU time fell by a factor of
2.4 to 2.6 (the runs without the setting shared the machine with more
processes, so part of that factor is contention). The two one-count
differences at tt went in opposite directions, so the supply bench's shift
moved from 0 B without the setting to -2 B with it, which its post script
prints as 1 LSB of code shift, within the row's 4 LSB. A one-count spread is
the size of change that the tool notes give for other solver settings
(reltol 1e-4 against 1e-3).

The runs without the setting at the other bench and corner pairs (supply at
ss_cold, ripple at tt) and the transfer bench at both corners were stopped
unfinished: each takes 70 to 100 minutes of CPU without the setting on this
machine, and the machine time was needed for the ripple sweep, the crossings
and CI. With the setting they gave supply at ss_cold B = 21542 and 21541
(2341 s) and ripple at tt B = 21542 and 21542 (1938 s). The runs were
made on commit 00de918 with the bias, benches and layout of commit 298a7ba
in the working tree (the ripple edge at 60 ns).
