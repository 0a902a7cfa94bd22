# Clock Generator Gap and Lag Too Short

## 1. Cause

The first gibis_clockgen took its late phases from two inverters with 0.8 um channels and had no other delay between the NOR core and the drivers. A transient with the comparator bench loads (0.2 pF on every output) gave a smallest gap of 1.58 ns at ff_hot against 2 ns required, and phi1d fell only 0.74 ns after phi1 at tt against 1 ns required. Both delays grew by only about 1.5 times from ff_hot to ss_cold, so there was room to lengthen them.

## 2. Fix

A pair of inverters with 0.5 um channels was placed after each NOR (it adds to the gap but not to the lag) and the lag inverters were lengthened to 1.6 um, followed by two short-channel inverters that restore the edge. The drivers were reduced to 5 um and 2 um, which keeps every 10 % to 90 % edge under 0.8 ns at ss_cold and adds a little to the gap. The comparator bench then gave the figures in the following table.

| Corner | gap_ns | lag_min_ns | lag_max_ns | edge_ns |
|---|---|---|---|---|
| ff_hot | 2.86 | 1.52 | 1.83 | 0.50 |
| tt | 3.39 | 1.67 | 2.07 | 0.59 |
| ss_cold | 4.25 | 1.81 | 2.43 | 0.79 |
| ss_hot | 4.38 | 2.31 | 2.70 | 0.71 |

The same deck was also run outside signoff at ff and -40 C with 1.89 V, the fastest crossing the ranges allow, where the gap is 2.54 ns and the smallest lag is 1.17 ns.
