# Model Block Runs and the INL Fault

## 1. Slew rate taken from the plate feedthrough

The first step response of the model bench took the steepest slope of OTA1's
differential output after the 0.9 V DAC step. The plate edge couples through
Cs1 and Cf1 and throws the output about one step against its final direction
within 1 ns, and that kick was read as a slew rate of 470 V/us at tt. The
measure now takes the mean slope between 20 % and 80 % of the way from the
kick to the final value, which gave 50 V/us at tt (model bench, gibis_int1
extracted). With a quarter of the tail current the output had not finished by
the fall of phi2, so the final value was read mid-slew and the kick came out
on the wrong side. phi2 now stays high in the step deck and the final value is
read at 1 us.

## 2. DC sweep of the static transfer

Every point of the DC sweep that holds each OTA at a swing needed gmin
stepping, about 0.15 s a point, and a step of 10 mV over +/-0.8 V cost 56 s of
the 90 s budget at tt. A larger iteration limit made it slower. The sweep now
steps 50 mV, and the bandwidth and noise copies run in a deck of their own, so
the whole bench took 38.5 s of CPU at tt.

## 3. Comparator staircase

The staircase at the adder top plates reaches the comparator through
capacitors, so the operating point removed its first level and every decision
saw the staircase shifted by 1 mV. The staircase now starts from zero at the
operating point.

## 4. Gain against INL

The model bench on a copy with the NMOS cascode replica lengthened (OTA1 at
46.7 dB at the peak swing against 70.2 dB at zero) gave 1.29 LSB of INL at
tt, against 1.36 LSB on the clean tree. The leakage of either integrator
enters the double sum through the sum of x2 over the conversion, which stays
small, so a gain near 40 dB moves the INL by about a quarter of an LSB in the
model (the loop test at a flat 40 dB agrees with a loop written from the
textbook finite-gain integrator). A fault aimed at the gain alone therefore
cannot fail the 6 LSB row. The planted fault starves the tails in place of
that, so OTA1 no longer finishes slewing the DAC step within phi2.

A reference diode four times too wide (160 um, tails at a quarter) gave
45.8 LSB at tt and 226 LSB at ss_hot but 5.97 LSB at ff_hot, inside the row,
so it could not be the planted fault. The planted diode is ten times too wide
(400 um), which gave INL of 9987 LSB at tt, 6843 LSB at ff_hot and 8145 LSB
at ss_cold (model bench on a patched copy). ss_hot was not run with it.
