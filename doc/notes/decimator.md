# Decimator

## 1. Design

The decimator forms the CoI2 double sum B of the first M - 1 decisions of every conversion and scales it to a code. It also holds the cycle counter that drives the integrator reset, the mode latch, the offset-cancelling pair and the wake-up hold after power-down. gibis_decimator is the top module, gibis_sequencer holds the counter and the mode state, gibis_scaler forms the code, and gibis_cosim wraps the top for d_cosim. Every register is reset asynchronously by rst_n low or pd high, and everything else runs on the rising edge of dclk.

The ports of gibis_decimator are listed in the following table. The comparator bit is called decision in the logic because `bit` is a SystemVerilog keyword.

| Port | Direction | Width | Function |
|---|---|---|---|
| dclk | in | 1 | Decision clock, bit sampled at the rising edge |
| rst_n | in | 1 | Asynchronous reset, active low |
| pd | in | 1 | Power-down, asynchronous reset and wake-up hold, active high |
| osr | in | 2 | Conversion length M = 128 << osr |
| chop | in | 1 | Offset cancelling, each code from a pair of conversions |
| decision | in | 1 | Comparator bit (node bit in the analog netlist) |
| intrst | out | 1 | Integrator reset, gated with phi1 in the analog |
| valid | out | 1 | code and count hold a result of the present mode |
| swap | out | 1 | Input exchanged, high for the second conversion of a pair |
| code | out | 16 | Scaled result, 13 to 16 bits used depending on M |
| count | out | 20 | B of the last conversion, or the pair count |

The modes are given in the table below. The default (osr = 01, chop = 0) gives exactly the 14-bit code and the cycle timing of the converter without mode pins.

| osr | M | Code bits | Largest B | Code at 0 V |
|---|---|---|---|---|
| 00 | 128 | 13 | 8128 | 4096 |
| 01 | 256 | 14 | 32640 | 8192 |
| 10 | 512 | 15 | 130816 | 16384 |
| 11 | 1024 | 16 | 523776 | 32768 |

The registers are given in the table below. The flow maps them to 95 flip-flops in 1836 cells.

| Register | Bits | Reset value | Contents |
|---|---|---|---|
| wake | 7 | 0 on pd, 66 on a dclk edge with rst_n low | dclk edges since pd fell, counting stops at 66 |
| cycle | 10 | 0 | Index of the decision that the next edge samples |
| reset_pending | 1 | 1 | intrst |
| result_ready | 1 | 0 | valid |
| swap_state | 1 | 0 | swap |
| mode_held | 1 | 0 | The mode of the running conversion has been taken |
| mode_osr, mode_chop | 3 | 01, 0 | Mode of the running conversion |
| accumulator1 | 10 | 0 | Sum of the decisions so far |
| accumulator2 | 19 | 0 | Sum of accumulator1, one decision behind |
| first_sum | 19 | 0 | B_A of the first conversion of a pair |
| count | 20 | 0 | Result count |
| result_osr, result_chop | 3 | 01, 0 | Mode of the result in count, for the scaler |

## 2. Conversion timing

While rst_n is low, intrst is high, valid and swap are low and every register is cleared. The first dclk edge after rst_n rises samples decision 0 of the first conversion, because the cycle before it had its integrators reset, and intrst falls on that edge. The edges that follow sample decisions 1 to M - 1 in turn. The actions on each edge of a conversion are shown in the following table.

| Edge of the conversion | Decision sampled | Action |
|---|---|---|
| 0 | 0 | intrst falls, accumulator1 takes decision 0 |
| 1 to M - 2 | 1 to M - 2 | Accumulate |
| M - 1 | M - 1, not used | count (or first_sum) loads, valid and swap change, intrst rises, both accumulators clear, osr and chop are taken for the next conversion |
| next 0 | 0 of the next conversion | intrst falls |

intrst is therefore high for one cycle per conversion. rst_n and pd also drive intrst, valid and swap through gates, so that all three are correct from time zero in Verilator (see the note on reset at time zero).

The decision reaches only the 10-bit incrementer of accumulator1. accumulator2 adds the registered accumulator1 and so runs one decision behind, and at edge M - 1 the count is accumulator2 + accumulator1. This is the same double sum as adding the new accumulator1 into accumulator2, and it keeps the wide adder out of the decision's path. Dropping decision M - 1 keeps B at or below M (M - 1) / 2, so the 19-bit accumulator does not wrap at M = 1024.

## 3. Modes

osr and chop are taken at the edge that ends a conversion, and at the first counted edge after a reset or a wake-up hold. A pin that changes inside a conversion therefore acts from the next conversion on, so a conversion never mixes two lengths and no accumulator wraps.

With chop = 1 each code comes from a pair. The first conversion runs with swap low and stores its B as B_A. swap rises at the edge that ends it, which is also the edge at which intrst rises for cycle 0 of the second conversion, because the analog side samples the input in phi1 of cycle 0. The second conversion runs with the input exchanged and gives B_B. At its last edge count loads B_A + (Bmax - B_B), with Bmax = M (M - 1) / 2, and swap falls. The pair count lies between 0 and 2 Bmax (1047552 at M = 1024, 20 bits). A pair goes on to its second conversion only if the pins still ask for chop = 1 and the same osr at the edge that ends the first. Otherwise the next conversion is again the first of a pair, or a single conversion.

valid rises with each result. In a pair it falls at the edge that ends the first conversion and rises again at the end of the second, so that it rises once per pair, and code and count keep the previous result in between. A reader that takes a record at each rise of intrst with valid high half a cycle later gets one record per result in every mode.

## 4. Power-down

pd high clears every register at once (intrst high, valid and swap low) and clears wake. The first 66 dclk edges after pd falls only count wake up to 66, and hold the sequencer at the state of a reset. The interval between edge 66 and edge 67 is cycle 0, and edge 67 samples decision 0 of the first counted conversion. intrst is therefore high from the rise of pd until edge 67, which gives a whole phi1 to both integrators after the bias and the common modes have settled. The first valid code follows edge 66 + M, 48.8 us after pd falls at M = 256 (87.6 us with offset cancelling).

A dclk edge with rst_n low ends the hold, because rst_n then holds intrst high by itself. The converter's benches hold rst_n low for 66 edges with pd low from time zero, so they see no hold and exactly the timing of section 2. wake is reset to 0 by pd and not to the end of the hold, so a Verilator model that starts at zero and sees no edge on a pd already high at time zero still holds after pd falls.

## 5. Scaling

The code is computed by gibis_scaler from count and the mode of the result, so its adders switch once per result. It is

code = min(max(round(k B / (M - 1)) - 8 M, 0), 64 M - 1)

with k = 160 for a single conversion and k = 80 for a pair, rounding half up. M - 1 is odd, so no quotient falls on a half. With M = 2^n the rounded quotient is floor((k B + M/2) R / 2^3n) with R = 1 + 2^n + 2^2n = (2^3n - 1) / (M - 1). The identity holds whenever k B + M/2 is at most 2^3n, which is true for every count that each mode can reach. Since k B + M/2 = 16 (5 s B + M/32) with s = 2, or 1 in a pair, the hardware adds three shifted copies of 5 s B + M/32 and drops 3n - 4 bits. At M = 256 this is the former floor((5 B + 4) x 65793 / 2^19). Both the Python test of the ideal model and the scaling testbench compare the result with integer division for every reachable count of every mode (2086088 counts).

## 6. Ideal loop figures

The ideal loop and decimator in scripts/ideal.py give the figures in the table below, which pytest checks. The sweep has 4001 inputs from -1.0 V to +1.0 V, and the states include the update after the last decision.

| Figure | Value |
|---|---|
| B, code and exact value at +0.4 V | 21542, 11469, 11468.55 |
| B and code at 0 V | 16320, 8192 |
| B and code at -0.6 V | 8486, 3277 |
| Code at +0.4 V for M = 128, 512, 1024 | 5734, 22938, 45875 |
| Pair at 0 V with 3 mV of input offset, M = 256 | count 32640, code 8192 (25 LSB without the pair) |
| Largest abs(x1) | 0.460 V (at -0.868 V) |
| Largest abs(x2) | 0.394 V (at -0.998 V) |
| Largest code error against 8192 + 8192 u / Vref over ±0.8 V | 1.088 LSB |
| Largest code error against the line over ±1.0 V | 1.736 LSB |

The error of a decimator that divides by 256 depends on where it divides. Dividing B x 160 by 256 gives 11415.75 at +0.4 V, which is 53 LSB low. Scaling the whole offset-corrected value by 255/256 gives 11424, which is 45 LSB low. The tests check the code exactly, so they catch either.

## 7. Verification status

`make test` covers the ideal model, the conversion reader and a cosimulation of the RTL in ngspice. The command bench decimator_bench (scripts/decimator_bench.py) runs the self-checking testbench against scripts/ideal.py under Icarus and Verilator, the scaling testbench under both, and the reset test under Icarus. The command bench decimator_flow takes the decimator through the stock OpenROAD flow. Their cases and results are in the notes on the decimator bench and the decimator flow.

Note that code and count stay unknown in Icarus until the first dclk edge when rst_n is low by its declaration, with no event at time zero. A procedural `rst_n = 0` at time zero is an x to 0 falling edge in Icarus 13 and clears the registers at once. The reset test covers the declaration case, which is the harder one. A pd that is high by its declaration at time zero leaves wake unknown in Icarus in the same way, so the testbenches drive pd procedurally.
