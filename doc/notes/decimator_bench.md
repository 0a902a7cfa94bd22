# Decimator Bench

## 1. Design

The decimator is checked by two SystemVerilog testbenches in verification/, which scripts/decimator_bench.py builds and runs in the bench's folder. The self-checking testbench (decimator_tb) runs under Icarus and under Verilator and compares every cycle with the model. The reset test (decimator_reset_tb) runs under Icarus only, because Verilator has no unknown state.

The script writes the vectors from the model with a fixed seed. Each line is one dclk cycle and holds the rst_n action, the decision, and the intrst, valid, count and code expected just after the edge that opens the cycle and just before the edge that closes it. B comes from double_sum and the code from code in scripts/ideal.py. The testbench drives the signals in the order of the converter's own timing, as shown in the following table.

| Time in the cycle | Action |
|---|---|
| 0.2 of a period | Check after the edge |
| 0.25 | dclk falls |
| 0.3 | New decision |
| 0.5 | rst_n rises or falls, or a low pulse to 0.7 |
| 0.9 | Check before the edge |
| 1.0 | dclk rises |

A check compares all 31 output bits with `!==`, so an unknown bit is a mismatch. Every failing check is counted, and a mismatch is printed when it differs from the one before.

## 2. Cases

The vectors hold 72 whole conversions, in the order of the table below.

| Case | Conversions |
|---|---|
| All ones (B 32640, code 16383), all zeros, each with the unused decision 255 inverted | 4 |
| Alternating from 1 (B 16384) and from 0 | 2 |
| Bits of the model's loop at -1.0, -0.95, -0.6, -0.3, 0, +0.05, +0.4, +0.75, +0.95 and +1.0 V | 10 |
| Streams built for B 1, 3264, 3265, 3266, 16320, 29373, 29374 and 32639 (the edges of the code's limits) | 8 |
| Random streams of random density, seed 1 | 48 |

Resets are placed among the random streams. rst_n is held low after 100 decisions of a conversion, after 255 decisions (before the edge that loads the result), and in cycle 0 just after a result has loaded. A low pulse that no dclk edge sees is placed after 37 decisions and in cycle 0. In each case the cut conversion must leave no result, valid must stay low, and the conversion that follows must be whole and correct. Decisions during a reset are random and must be ignored.

## 3. Reset test

Two copies of the decimator start with every register unknown. The first has rst_n low from time zero with no falling edge, as the converter's benches hold it, and dclk running. The second has rst_n falling before any dclk edge. The decision is unknown until rst_n is released. Every output bit of both copies is sampled twice a cycle for 4 cycles of reset and 520 cycles after release, which covers two loads of count. The first copy's count and code are not sampled before its first dclk edge, because they are unknown until that edge (note on the decimator). The test prints the unknown bits that it found.

## 4. Results

`signoff sim CONFIG decimator_bench --corner tt`, where CONFIG is a scratch configuration that includes signoff/gibis.toml and adds the bench, was run on the working tree of commit a7e592d with this bench added. It gave the figures in the following table, which come from the RTL in Icarus 13.0 and Verilator 5.046.

| Figure | Result | Row |
|---|---|---|
| failures | 0 (Icarus and Verilator) | 0 or less |
| unknowns | 0 in 2096 samples | 0 or less |
| conversions | 72 under each simulator | 64 or more |

The run took 9.0 s of user CPU and 9.6 s of wall time, most of it the Verilator build. The planted fault decimator_accumulator_short (the second accumulator sized to the 14-bit code) gave 35844 failures in `signoff run --only faults` on a scratch configuration that holds the locked limits, the bench and this fault alone, so the other planted faults were not rerun.

Further changes to the RTL were tried on copies and were not kept. Counting decision 255, clocking on the falling edge of dclk, a result_ready without reset and an intrst held one cycle late each gave failures (and the result_ready change also unknowns). Removing the rst_n gate from valid gave none, because result_ready is cleared asynchronously in both simulators, and the gate only matters at time zero in Verilator.

## 5. Failures met

| Failure | Cause | Fix |
|---|---|---|
| Verilator stopped on TIMESCALEMOD | The testbench has a timescale and the RTL has none | `--timescale 1ns/10ps` on the Verilator command line |
| The reset test printed `unknowns = 0` twice | The script echoed every line that began with "unknown", its own figure included | Only lines that begin with "unknown " are echoed |
| The reset test saw no unknown count before the first edge | A procedural `rst_n = 0` at time zero is an x to 0 edge in Icarus 13, so the registers cleared at once | rst_n of the first copy is set by its declaration, which makes no edge, as at the converter's power-up |
