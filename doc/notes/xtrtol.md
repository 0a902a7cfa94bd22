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
TABLE

## 3. Result

RESULT

The runs without the setting at the other bench and corner pairs (supply at
ss_cold, ripple at tt) and the transfer bench at both corners were stopped
unfinished: each takes 70 to 100 minutes of CPU without the setting on this
machine, and the machine time was needed for the ripple sweep, the crossings
and CI. With the setting they gave supply at ss_cold B = 21542 and 21541
(2341 s) and ripple at tt B = 21542 and 21542 (1938 s).
