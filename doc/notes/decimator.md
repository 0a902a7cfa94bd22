# Decimator

## 1. Design

The decimator forms the CoI2 double sum B of the first 255 decisions of every conversion and scales it to a 14-bit code. It also holds the cycle counter that drives the integrator reset. gibis_decimator is the top module, gibis_sequencer holds the counter, and gibis_cosim wraps the top for d_cosim. Every register is reset asynchronously by rst_n, and everything else runs on the rising edge of dclk.

The ports of gibis_decimator are listed in the following table. The comparator bit is called decision in the logic because `bit` is a SystemVerilog keyword.

| Port | Direction | Width | Function |
|---|---|---|---|
| dclk | in | 1 | Decision clock, bit sampled at the rising edge |
| rst_n | in | 1 | Asynchronous reset, active low |
| decision | in | 1 | Comparator bit (node bit in the analog netlist) |
| intrst | out | 1 | Integrator reset, gated with phi1 in the analog |
| valid | out | 1 | A whole conversion has ended since rst_n rose |
| code | out | 14 | round(B x 160 / 255) - 2048, limited to 0 to 16383 |
| count | out | 15 | B of the last conversion |

The registers are given in the table below. Synthesis with Yosys gives 49 flip-flops and about 410 generic cells.

| Register | Bits | Reset value | Contents |
|---|---|---|---|
| cycle | 8 | 0 | Index of the decision that the next edge samples |
| reset_pending | 1 | 1 | intrst |
| result_ready | 1 | 0 | valid |
| accumulator1 | 9 | 0 | Sum of the decisions so far |
| accumulator2 | 15 | 0 | Sum of accumulator1 after each decision |
| count | 15 | 0 | B, loaded at the end of a conversion |

## 2. Conversion timing

While rst_n is low, intrst is high, valid is low and every register is cleared. The first dclk edge after rst_n rises samples decision 0 of the first conversion, because the cycle before it had its integrators reset, and intrst falls on that edge. The edges that follow sample decisions 1 to 255 in turn. The actions on each edge of a conversion are shown in the following table.

| Edge of the conversion | Decision sampled | Action |
|---|---|---|
| 0 | 0 | intrst falls, the accumulators take decision 0 |
| 1 to 254 | 1 to 254 | Accumulate |
| 255 | 255, not used | count and code load, valid rises, intrst rises, both accumulators clear |
| next 0 | 0 of the next conversion | intrst falls |

intrst is therefore high for one cycle per conversion, and valid stays high until rst_n falls. rst_n also drives intrst and valid through a gate, so that both are correct from time zero in Verilator (see the note on reset at time zero).

Dropping decision 255 keeps B at or below 32640 for an all-ones stream, so the 15-bit accumulator does not wrap.

## 3. Scaling

The code is computed from the count register, so its adders switch once per conversion. round(B x 160 / 255) is formed as floor((5B + 4) x 65793 / 2^19). 65793 is (2^24 - 1) / 255, and the identity holds for every B from 0 to 32767, which was checked against integer division for all 32768 values. Because 255 is odd, no quotient falls on a half, so the rounding direction never depends on a tie rule.

## 4. Ideal loop figures

The ideal loop and decimator in scripts/ideal.py give the figures in the table below, which pytest checks. The sweep has 4001 inputs from -1.0 V to +1.0 V, and the states include the update after the last decision.

| Figure | Value |
|---|---|
| B, code and exact value at +0.4 V | 21542, 11469, 11468.55 |
| B and code at 0 V | 16320, 8192 |
| B and code at -0.6 V | 8486, 3277 |
| Largest abs(x1) | 0.460 V (at -0.868 V) |
| Largest abs(x2) | 0.394 V (at -0.998 V) |
| Largest code error against 8192 + 8192 u / Vref over ±0.8 V | 1.088 LSB |
| Largest code error against the line over ±1.0 V | 1.736 LSB |

The error of a decimator that divides by 256 depends on where it divides. Dividing B x 160 by 256 gives 11415.75 at +0.4 V, which is 53 LSB low. Scaling the whole offset-corrected value by 255/256 gives 11424, which is 45 LSB low. The tests check the code exactly, so they catch either.

## 5. Verification status

`make test` covers the ideal model, the conversion reader and a cosimulation of the RTL in ngspice. The command bench decimator_bench (scripts/decimator_bench.py) runs the self-checking testbench against scripts/ideal.py under Icarus and Verilator and the reset test under Icarus, and the command bench decimator_flow takes the decimator through the stock OpenROAD flow. Their cases and results are in the notes on the decimator bench and the decimator flow.

Note that code and count stay unknown in Icarus until the first dclk edge when rst_n is low by its declaration, with no event at time zero. A procedural `rst_n = 0` at time zero is an x to 0 falling edge in Icarus 13 and clears the registers at once. The reset test covers the declaration case, which is the harder one.
