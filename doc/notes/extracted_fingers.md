# Fingers of the Extracted First Integrator

## 1. Attempt

Magic writes one instance a finger, so the extracted gibis_int1 holds 90 MOS
instances where its schematic holds 25 (twelve 21 um fingers for the tail,
twelve 10 um fingers for each input device, eight for each load and so on).
Every finger is a BSIM4 evaluation at every Newton iteration, and a
conversion with the extracted cell takes about 19 % more CPU than with its
schematic. To cut CI's CPU, the extracted netlist was given to signoff through
the `extracted` key of signoff/gibis.toml with its fingers joined.

The first form wrote each device as one instance of the summed width (w=120
for twelve 10 um fingers). That falls in another bin of the kit's models than
the 10 um finger, and at ss_cold OTA1's output common mode ended 5.7 mV below
vcmo in place of near zero, so the startup bench printed no figure. The second
form wrote each group of equal fingers as one finger with m and mult set to
their count and the mean diffusion area and perimeter of each net. In an
operating point at tt three 10 um fingers and one 10 um instance with m=3 drew
the same current to six digits, and mult scales the kit's mismatch draw by
1/sqrt(mult).

## 2. Result

One conversion at +0.4 V at tt gave B 21542 with either netlist, in 294 s of
ngspice CPU with the fingers and 248 s with them joined (16 % less), with the
same number of timepoints. The supply, ripple and transfer conversions at tt
and ss_cold were then run both ways on the circuits of this change before the
bypass of XRF was added (the make target that ran them was not kept). Those
circuit changes were later withdrawn (note on power-down).

| Bench | Corner | B, fingers | B, joined |
|---|---|---|---|
| supply | tt | 21541, 21542 | 21541, 21541 |
| supply | ss_cold | 21541, 21541 | 21541, 21541 |
| ripple | tt | 21542, 21543 | 21539, 21541 |
| ripple | ss_cold | 21541, 21541 | 21328, 21541 |
| transfer | tt | 26111, 8487, 16973 | 25941, 8487, 16972 |
| transfer | ss_cold | 26110, 8487, 16972 | 26110, 8487, 16972 |

Two first conversions on the joined netlist lost 213 and 170 counts. The
first one was traced with the comparator's nodes saved: 15 ns after dclk, in
the middle of phi2 and in a single 2.8 ns time step, the StrongARM, the SR
latch, the closed bit latch and the DAC select all took their other state
together. The decimator had counted the bit before the step and the DAC then
integrated the other reference for the rest of phi2, so the two disagreed
once. No input moved at that instant. The latch nodes ring by several
millivolts from step to step under trapezoidal integration, and a whole
bistable state changing in one step is the solver reaching the circuit's
other solution, not a decision of the circuit. `.option xmu=0.49` damped the
ringing by a quarter to two fifths only.

## 3. Decision

The joined netlist is not kept, and signoff/gibis.toml simulates Magic's
netlist as before. CI's CPU stays as measured (README section 2.8). The same
jump later appeared with Magic's netlist (note on the latch jump).
