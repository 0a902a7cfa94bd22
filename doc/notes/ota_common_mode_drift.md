# Slow Common-Mode Drift in the Settling Residue

## 1. Cause

The first cut of OTA1 (tail 120/1 um, main CMFB capacitors 100 fF) gave a summing-node residue of 0.92 mV at tt in ota1_settle, while the differential output had settled to a few microvolts. The per-side residue was a slow drift of the output common mode, which the summing nodes follow through Cf1.

The common-mode loop gain at low frequency was only about 23 (ota1_ac, tt), because Cf1 couples the output common mode onto the input gates, the pair follows as a source follower and the tail output resistance then sets the common-mode output resistance.

## 2. Fix

A tail of 2 um length and 200 fF main capacitors brought the residue to 0.22 mV at tt, with the common-mode phase margin still 84 deg. The residue still misses the 0.1 mV limit, at 0.54 mV at ff_hot. A longer or cascoded tail, a higher CMFB capacitor ratio, or lower leakage on the CMFB node are the next things to try.

Two further points showed up in the same runs. Starting the deck with the CMFB switches all open leaves the refresh capacitors uncharged at the operating point, so ota1_settle starts in phi2. A tail of 3 um length was also tried. Its settling run stopped at the first transient steps while the inductor fixtures were still in place, and it was not retried after they were replaced.
