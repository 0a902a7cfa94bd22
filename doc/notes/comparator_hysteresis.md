# Comparator Memory from the SR Latch Load

## 1. Cause

In the first version of gibis_comparator the NAND SR latch sat directly on the StrongARM outputs. The gate load that a NAND input presents depends on the state of the latch, because the channel of the series NMOS is formed only when the other input of that gate is high. The output on the side of the last decision therefore carried less charge, fell faster, and won again. In a transient of the comparator with gibis_clockgen, inputs alternating between +1 mV and -1 mV and reltol at 1e-4, q stayed high for all eight alternating cycles at tt and at ss_cold.

## 2. Fix

Each StrongARM output now drives one small inverter, and a second inverter drives the SR latch. Both first inverters see the same state during reset whatever the latch holds, so the StrongARM load is symmetric at the strobe. The comparator bench then gave wrong_bits = 0 at every corner, with decide_ns = 0.62 ns at ss_cold against a gap of 4.25 ns.
