# OTA1 Loop Gain Once Cf1 Is Inside the Cell

## 1. Cause

Joining Cf1 to the summing nodes and outputs inside gibis_int1 took away the place where the ota1_ac bench cut the differential loop (between the Cf1 and Cs1 top plates and the input gates). The first replacement cut the loop at the summing node with two copies, one with its summing nodes driven and one with its outputs held, and took the loop gain as the product of the two transfers. At tt it gave a phase margin of 47.1 deg against 78.2 deg from the earlier double injection (`signoff sim signoff/gibis.toml ota1_ac --corner tt`, schematic).

The product of the two transfers is the return ratio of the summing-node voltage. It carries the passive path through Cf1 from the summing node to the output as a right-half-plane zero at gm/Cf, about 80 MHz, close to the crossover. The closed loop has no such zero in its denominator. For an OTA with one pole the summing-node return ratio shows a margin below 90 deg while the closed loop has a single real pole, so the 47 deg figure was an artifact of where the loop was cut.

## 2. Fix

The bench now reads the 2x2 admittance between summing node and output with every other node in place, from three copies (summing nodes driven, outputs held, and summing nodes held at AC ground with the outputs driven). The loop gain is taken for the input pair's transconductance alone, with the reciprocal part of the output row (equal to the summing-node row's coupling through Cf1) kept in the return network. At tt this gives 78.2 deg, within 0.01 deg of the earlier double injection. The unity-gain bandwidth is taken from the same admittances as the OTA's gain into its integration load, gm over CL + Cf1 (1 - beta) at high frequency, and gives 110.6 MHz at tt, where the earlier voltage-injection copy, whose Cf1 and Cs1 top plates sat on the far side of the injection source, gave 130.4 MHz. The DC gain (74.0 dB at tt) is unchanged.
