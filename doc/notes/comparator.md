# Comparator

## 1. Design

gibis_comparator is a StrongARM latch with an NMOS input pair, followed by a NAND SR latch and a bit latch. The latch is reset while strobe is low and decides at the rising edge of strobe, with the input common mode near 1.0 V from the adder top plates. Each StrongARM output drives two inverters in series before the SR latch, so that the latch state never changes the load at the strobe. The bit latch is made of clocked inverters on phi2 and phi2_b. It is transparent while phi2 is low and holds from the rising edge of phi2 for the whole of phi2. bit and bit_b are taken from the one latch node through a cross-coupled NOR pair, in which an output can rise only after the other has fallen. The cell contains 47 transistors (23 NMOS and 24 PMOS), all of normal threshold.

## 2. Ports

The ports are listed in the following table.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.71 V to 1.89 V |
| cmp_p, cmp_n | input | Adder top plates, floating while the comparator decides |
| strobe | input | Reset while low, decision at the rising edge |
| phi2, phi2_b | input | Bit latch closes at the rising edge of phi2 |
| bit, bit_b | output | bit = 1 when cmp_p > cmp_n at the strobe, bit_b is its inverse |

## 3. Results

The comparator bench clocks the cell from gibis_clockgen and drives each input through 350 fF from an ideal source at 1.0 V. The input capacitance of the cell divides the source step, so 1 mV at the sources gives 0.98 mV at the pins. The bench holds the input at zero for ten cycles and then alternates +1 mV and -1 mV, and it runs with reltol = 1e-4. The schematic figures are given in the following table.

| Corner | decide_ns | slack_ns | wrong_bits | tie_errors |
|---|---|---|---|---|
| tt | 0.393 | 3.03 | 0 | 0 |
| ss_cold | 0.615 | 3.59 | 0 | 0 |
| ss_hot | 0.526 | 3.94 | 0 | 0 |
| ff_hot | 0.306 | 2.61 | 0 | 0 |

decide_ns runs from strobe to q, both at half the supply, and slack_ns is the time from strobe to phi2 less decide_ns. The comparator alone draws 1.9 uW at tt, which was measured on a separate supply in a transient outside signoff.
