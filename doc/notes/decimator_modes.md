# Decimator Modes, Failures Met

## 1. Replay flagged unknown outputs

The first flow run with the mode logic (`signoff sim signoff/gibis.toml decimator_flow --corner tt`) routed and timed the decimator, then stopped with "unknown outputs at the end of a conversion". The replay had printed `replay unknown 1 1 0 0010110011001101 00000101010000100110`, in which every bit is known and the count and code are the recorded 21542 and 11469. Icarus 13 returns 1 from `$isunknown` for a concatenation wider than 32 bits even when every bit is known (a three-line probe gave 1 for 39 known bits and 0 for 19). The outputs grew from 31 to 39 bits with the mode logic.

The replay now reduces the outputs with XOR and compares the result with 1'bx, which is unknown exactly when one bit is. The replay of the same routed netlist then printed both conversions, and the rerun of the bench completed.

## 2. Smoke records read with the next mode's width

The cosimulation smoke test reads its records with scripts/conversions.py, which takes the mode from the osr and chop pins half a cycle after the rise of intrst. The pins that a conversion boundary takes are those of the next conversion, so the last conversion at M = 256 before a change to a pair at M = 128 was read with 13 code bits and 14 count bits. It gave code 3277 and count 5158 in place of 11469 and 21542, the same numbers with their top bits cut off.

The smoke test now reads all 16 code bits and 20 count bits at each record for its own checks. scripts/conversions.py now takes the mode from the pins half a cycle before the rise of intrst, in the conversion that ended, so a record just before a mode change is read with its own widths.
