# Comparator Decisions Need a Tighter Relative Tolerance

## 1. Cause

A 1 mV input is about 0.1 % of the node voltages in the StrongARM latch, which is the size of the error that ngspice allows at its default reltol of 1e-3. With the default, the comparator bench at ss_cold gave wrong_bits = 8, so every decision of the alternating +1 mV and -1 mV pattern was inverted, although the input at the pins was 0.98 mV with the correct sign at every strobe. The same deck with reltol = 1e-4 gave wrong_bits = 0 and decide_ns = 0.615 ns, and with reltol = 1e-5 it gave wrong_bits = 0 and decide_ns = 0.626 ns, so the wrong decisions came from the simulator tolerance and not from the circuit.

## 2. Fix

The comparator bench sets `option reltol=1e-4` before its transient. Any whole-converter transient that relies on decisions of a few millivolts (a conversion near a code boundary, or the last cycles of a small input) is affected in the same way and should use the same tolerance. No such bench was run with the tighter tolerance here.
