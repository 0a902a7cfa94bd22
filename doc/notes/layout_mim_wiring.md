# Wiring Capacitance Across Cf1

## 1. Cause

The first matched layout covered each MIM unit with a met4 plate over an 8 by 8 grid of via3. The extracted netlist (`signoff extract signoff/int1.toml gibis_int1`) then held 88.9 fF of wiring capacitance from sum_p to out_p and 90.4 fF from sum_n to out_n, in parallel with the 2 pF of Cf1 (4.4 %). Magic counts met4 over capm as met4 over met3, at 84 aF/um2, although capm lies between them and is joined to the met4. The same netlist gave sum_p 70.7 fF to vss and sum_n 46.7 fF, because the array lanes were sorted by name, which put vss beside sum_p and sum_n beside sum_p in every top-plate channel.

## 2. Fix

Each unit is now contacted by one row of via3 along the edge nearest its tab, and met4 covers only that row. The lanes of each channel are ordered mirrored about vss (p nets, vss, n nets), and each lane runs only from its trunk to its farthest tab. The next extraction gave 21.4 fF from sum_p to out_p and 22.6 fF from sum_n to out_n, and 62.4 fF and 55.8 fF from the summing nodes to vss.
