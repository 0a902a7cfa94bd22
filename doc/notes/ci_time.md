# CI Time of the Conversion Benches

## 1. Cause

Each conversion bench simulates the whole converter on transistors, about 390
kit MOS devices with their body and diffusion resistance networks, and one
process runs one thread. A bench that holds two conversions (supply, ripple)
simulates 88 to 94 us, and the transfer bench 126 us. CI runs 14 such benches
(four corners and three mismatch samples each for supply and ripple) besides
the transfer bench, so the spec check holds about 30 conversions.

A profile deck (the convert bench cut to 20 cycles of reset and 40 cycles of
conversion, 9.1 us, tt, gibis_int1 extracted, printed by `rusage all`, run
through `signoff sim` while 7 to 9 other ngspice processes ran) gave the
figures below.

| Setting | Timepoints | Iterations | CPU of the analysis |
|---|---|---|---|
| trtol lowered to 1 by the XSPICE devices (no xtrtol) | 33131 | 127309 | 414 s |
| `set xtrtol=7` | 12563 | 58759 | 202 s (179 s with 3 other processes) |
| xtrtol=7 and gibis_int1 from its schematic | 12713 | 59211 | 169 s |
| xtrtol=7, maximum step 5 ns in place of 2 ns | 10356 | 51714 | 180 s |
| xtrtol=7, maximum step 10 ns | 9733 | 50133 | 186 s |
| xtrtol=7, method gear | 22464 | 97933 | 303 s |
| xtrtol=7, reltol 2e-3 | 7947 | 35887 | 135 s |

The same deck on the tree of the first landing gave 12685 timepoints and
154 s, so the circuit has not become slower to simulate; the device
evaluation (load time, about 75 % of the analysis) sets the cost, about
2.6 ms per Newton iteration. On the machine of these profiles a conversion
with xtrtol cost about 20 s of CPU per simulated microsecond, and the supply
bench at tt took 2152 s (ss_cold 2341 s, ripple at tt 1938 s), about four
times what the tool notes give for the same setting. The machine of the CI
run in the README, of the same kind and with 8 cores, ran the same benches
about 3.3 times faster (supply at tt 647 s, ss_cold 707 s, ripple at tt
610 s in that run), so the speed of the machine decides most of the CI time.

## 2. Fix

- `set xtrtol=7` in the [spice] init lines, kept after the comparison in the
  note on xtrtol. It halves the timepoints.
- The reset hold is 66 cycles (10 us, the startup row's limit, against 6.4 us
  worst start-up) in place of 99, which takes 33 cycles off every conversion
  bench.
- The ripple starts with the rippled conversion, so no cycle is simulated
  twice.
- Time-outs of the conversion benches raised (supply and ripple 120 minutes,
  transfer 150) so that a slow machine does not fail a run that is still
  progressing.

A longer maximum step saved 8 % and gear took more steps. reltol 2e-3 would
save a third, but it loosens every node's tolerance and was not proved on
the converter's codes, so it is not taken.

## 3. Result

The whole of `.ci/run` on a clean clone of commit 903a7a1, on the faster of
the two machines (8 cores, nothing else running), took 25 min 36 s of wall
time with gibis_int1 extracted in every bench that holds it, against 53 to
58 minutes before. The conversion runs printed 9393 s of ngspice CPU time
(supply 4514 s in 7 runs, ripple 4059 s in 7 runs, transfer 821 s), and the
shell's `times` gave 172 min 31 s of user time over every process of the run
(README, section 2.8). On the slower machine of the profiles above the same
CPU time would be about 3.3 times as long, so a 2-core machine of that speed
would not finish inside CI's 120 minutes; at the speed of the faster machine
the CPU time alone is 86 minutes on 2 cores.

With the model bench at four corners, the decimator bench and flow, and two
more planted faults, `.ci/run` on a clean clone of commit f73ad54 took
28 min 29 s of wall time on the faster machine, with 9908 s of ngspice CPU in
the conversion runs and 191 min 38 s of user time in all (README, section
2.8). That CPU time alone is 96 minutes on 2 cores at this speed.
A second clean-clone run, of commit 96568c0 (which changes only the Tcl that
loads the routed decimator), took 36 min 40 s, with 13125 s of ngspice CPU
and 251 min 34 s of user time for the same conversions, a third more than the
first. The figures were equal, so the machine ran slower. That run missed the
30-minute aim, and its CPU time would need 126 minutes on 2 cores.

With the three modes, the whole of `.ci/run` on a clean clone of commit
bd6bef0 took 38 min 41 s of wall time, 11185 s of ngspice CPU in the
conversion runs (supply 5165 s, ripple 4435 s, transfer 857 s, the two mode
conversions 727 s) and 236 min 34 s of user time (README, section 2.8). The
machine ran slower than that of commit f73ad54: one conversion at tt took
516 s on commit 6343962 and 424 s on commit bd6bef0, run side by side with
nothing else running, against the 340 s to 363 s that the design review
measured on commit 6343962. The lighter clock generator and the 10 ns step
(note on the conversion step) are the changes behind the 18 %; the input
exchange added about 9 % back. The aim of 180 minutes of CPU is not met on
this machine and stands on the pending list.

On a faster machine, the whole of `.ci/run` on a clean clone of commit
c835d1f (circuits of commit bd6bef0) took 32 min 55 s of wall time, 8795 s of
ngspice CPU in the conversion runs and 191 min 0 s of user time, still above
the aim. Device bypass (`.option bypass=1`) cut one conversion at tt by 24 %
but moved B by two counts, and joining gibis_int1's extracted fingers cut one
by 16 % but showed latch jumps (notes on the fingers of the extracted first
integrator and on the latch jump), so neither was kept.
