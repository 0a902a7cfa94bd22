# Clock Generator

## 1. Design

gibis_clockgen derives phi1 and phi2 from clk with a cross-coupled NOR pair. Each NOR takes the late phase of the other side from its output net, so phi2 cannot rise before phi1d has fallen and phi1 cannot rise before phi2d has fallen. A pair of inverters with 0.5 um channels follows each NOR and adds to the gap. The late phases come from inverters with 1.6 um channels, which delay both edges by 1.5 ns to 2.7 ns over the four corners. phi1d therefore falls after phi1 and rises after it, and phi2d rises after phi2 and falls after it. Each true and complement output pair is split from one node, the true side through an always-on transmission gate and the complement side through an inverter, and each output has its own pre-driver and driver (5 um PMOS and 2 um NMOS). strobe is the NOR of the buffered clock and the internal phi1 node, so it rises with the fall of phi1 and falls at the rising edge of clk, before the next phi1. dclk rises about 1 ns to 1.7 ns after phi2d and falls with phi2. The cell contains 106 transistors (53 NMOS and 53 PMOS), all of normal threshold, and carries 50 fF of wiring on every phase output and on dclk and 20 fF on strobe.

## 2. Ports

The ports are listed in the following table.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.71 V to 1.89 V |
| clk | input | 6.6 MHz, phi1 while high |
| phi1, phi1_b | output | Top-plate sampling phase and complement |
| phi1d, phi1d_b | output | Bottom-plate sampling phase, falls after phi1 |
| phi2, phi2_b | output | Integration phase and complement |
| phi2d, phi2d_b | output | DAC select phase, rises after phi2 |
| strobe | output | Comparator decision at the rising edge |
| dclk | output | Decimator clock, rises inside phi2d |

## 3. Results

The comparator bench loads every output with 0.2 pF. gap_ns is the smaller non-overlap gap between phi1 and phi2 in either direction, lag_min_ns and lag_max_ns bound the fall of phi1d after phi1 and the rise of phi2d after phi2, and edge_ns is the slowest 10 % to 90 % edge of any output. The schematic figures are given in the following table.

| Corner | gap_ns | lag_min_ns | lag_max_ns | dclk_ns | edge_ns | power_uw |
|---|---|---|---|---|---|---|
| tt | 3.39 | 1.67 | 2.07 | 1.18 | 0.59 | 63.5 |
| ss_cold | 4.25 | 1.81 | 2.43 | 1.29 | 0.79 | 56.6 |
| ss_hot | 4.38 | 2.31 | 2.70 | 1.68 | 0.71 | 57.5 |
| ff_hot | 2.86 | 1.52 | 1.83 | 1.07 | 0.50 | 75.0 |

The skew between a true output and its complement is at most 0.27 ns at ss_cold (the rise of phi1), measured in a transient outside signoff.

## 4. Power

power_uw is the supply power of this cell and the comparator together. Of the 63.5 uW at tt, 42.8 uW charges the bench loads (ten outputs of 0.2 pF), 10.1 uW charges the wiring of the cell itself, 1.9 uW is the comparator, and the remaining 8.7 uW goes into the device capacitance and crowbar current of the clock generator. This exceeds the 30 uW budget for the comparator, latches, clock generator and switch drivers, because the eight phase nets alone need about 43 uW at 0.25 pF each. In the converter strobe drives only the comparator and dclk only the decimator input, which would remove about 8.6 uW of the bench load.
