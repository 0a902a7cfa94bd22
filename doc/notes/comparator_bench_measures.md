# Comparator Bench Measurement Pitfalls

## 1. A valid low level read as a failed measurement

The bench starts every measurement from a value that the measurement cannot return, because a failed meas in ngspice keeps the value the vector had before. The first version started the level of bit in mid phi2 from -1 and counted any negative result as failed. At ff_hot a settled low level of bit is -0.56 uV, so four good cycles were counted as failed and the decision figures were withheld. The level now starts from -1e9 and counts as failed only below -1 V.

## 2. A vector that hid a node

A scalar named dclk (the lag of dclk after phi2d) was written with let inside the cycle loop. It replaced the saved node vector of the same name, so every later measurement on v(dclk) failed. Scalars in the control script now use names that no saved node has.
