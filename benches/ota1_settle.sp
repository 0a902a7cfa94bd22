* ota1_settle  First integrator settling after the DAC step

* ==============================================================================
* ota1_settle.sp  First integrator settling after the DAC step
* ==============================================================================
.options reltol=1e-5 vntol=1e-8 abstol=1e-14

ibias   0        ibias   10u
rbias   ibias    0       10meg
vrefp   refp_src 0       1.4
rrefp   refp_src vrefp_s 50
vrefn   refn_src 0       0.4
rrefn   refn_src vrefn_s 50
vdd     vdd      0       {vdd}
xbias   vdd 0 ibias vrefp_s vrefn_s vbn vbn2 vcn vcp vbp vcmi vcmo 0 gibis_bias

* ------------------------------------------------------------------------------
* clocks
* ------------------------------------------------------------------------------
* The deck starts in phi2, so that the operating point charges the CMFB refresh
* capacitors. After three cycles the phi2 that carries the step stays high, so
* the summing nodes keep settling past the instant at which phi2 would fall
* (454.5 ns) and give their final values at 950 ns.
vphi1  phi1_src  0 pwl(0n 0 5n 0 6n {vdd} 75.75n {vdd} 76.75n 0 156.5n 0 157.5n {vdd}
+ 227.25n {vdd} 228.25n 0 308n 0 309n {vdd} 378.75n {vdd} 379.75n 0)
vphi1b phi1b_src 0 pwl(0n {vdd} 5n {vdd} 6n 0 75.75n 0 76.75n {vdd} 156.5n {vdd} 157.5n 0
+ 227.25n 0 228.25n {vdd} 308n {vdd} 309n 0 378.75n 0 379.75n {vdd})
vphi2  phi2_src  0 pwl(0n {vdd} 1n {vdd} 2n 0 80.75n 0 81.75n {vdd} 151.5n {vdd} 152.5n 0
+ 232.25n 0 233.25n {vdd} 303n {vdd} 304n 0 383.75n 0 384.75n {vdd})
vphi2b phi2b_src 0 pwl(0n 0 1n 0 2n {vdd} 80.75n {vdd} 81.75n 0 151.5n 0 152.5n {vdd}
+ 232.25n {vdd} 233.25n 0 303n {vdd} 304n 0 383.75n {vdd} 384.75n 0)
rphi1   phi1_src   phi1    50
rphi1b  phi1b_src  phi1_b  50
rphi2   phi2_src   phi2    50
rphi2b  phi2b_src  phi2_b  50

* ------------------------------------------------------------------------------
* integrator
* ------------------------------------------------------------------------------
xdut vdd 0 vbn vcn vcp vbp vcmo phi1 phi1_b phi2 phi2_b sum_p sum_n out_p out_n
+ sum_p plate_p plate_p sum_n plate_n plate_n gibis_int1

cload_p out_p  0  100f
cload_n out_n  0  100f

* DAC step at phi2d, 0.9 V on every Cs1 bottom plate (u = +0.8 V, v = -1)
vstep_p step_p 0 pwl(0n 1.3 385.75n 1.3 386.75n 0.4)
vstep_n step_n 0 pwl(0n 0.5 385.75n 0.5 386.75n 1.4)
rstep_p step_p drive_p 50
rstep_n step_n drive_n 50

* DAC select, held closed
.subckt select vdd a b
xn a vdd b 0   sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp a 0   b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends select
xsel_p vdd drive_p plate_p select
xsel_n vdd drive_n plate_n select

* Bench-only DC fixtures for the starting point, released by ideal switches at
* 0.2 ns. Inductors in their place stall the transient at its first steps.
esum_p  sumdc_p  0  vol = 'v(vcmi) + 0.5*(v(out_p) - v(out_n))'
esum_n  sumdc_n  0  vol = 'v(vcmi) - 0.5*(v(out_p) - v(out_n))'
ssum_p  sumdc_p  sum_p      hold 0 fixture
ssum_n  sumdc_n  sum_n      hold 0 fixture
ecmfb   cmfbdc   0  vol = '0.5*(v(out_p) + v(out_n)) - v(vcmo) + v(vbp)'
scmfb   cmfbdc   xdut.cmfb  hold 0 fixture
vhold   hold     0  pwl(0 1 0.1n 1 0.2n 0)
.model fixture sw vt=0.5 vh=0.1 ron=1 roff=1e15

.control
save v(sum_p) v(sum_n) v(out_p) v(out_n) v(vbn)
tran 0.2n 950n
let residue_p = abs(v(sum_p) - v(sum_p)[length(time) - 1])
let residue_n = abs(v(sum_n) - v(sum_n)[length(time) - 1])
let sum_d = v(sum_p) - v(sum_n)
let residue_d = abs(sum_d - sum_d[length(time) - 1])
let out_d = v(out_p) - v(out_n)
let out_final = out_d[length(time) - 1]

* slewing time, from the DAC edge to 90 % of the output step
let k = 0
while time[k] < 385.75e-9
  let k = k + 1
end
let out_start = out_d[k]
let edge = k
let target = out_start + 0.9*(out_final - out_start)
while (out_d[k] - target)*(out_final - out_start) < 0
  let k = k + 1
end
let slew_ns = 1e9*time[k] - 385.75

* largest vbn excursion from its level at the DAC edge
let after_edge = v(vbn)[edge, length(time) - 1]
let vbn_kick_mv = 1000*vecmax(abs(after_edge - v(vbn)[edge]))

* residues where phi2 would fall
while time[k] < 454.5e-9
  let k = k + 1
end
let share = (454.5e-9 - time[k-1])/(time[k] - time[k-1])
let at_p = residue_p[k-1] + share*(residue_p[k] - residue_p[k-1])
let at_n = residue_n[k-1] + share*(residue_n[k] - residue_n[k-1])
let at_d = residue_d[k-1] + share*(residue_d[k] - residue_d[k-1])
let residue_diff_mv = 1000*at_d
let residue_mv = 1000*at_p
if at_n > at_p
  let residue_mv = 1000*at_n
end

echo "residue_mv = $&residue_mv"
echo "residue_diff_mv = $&residue_diff_mv"
echo "slew_ns = $&slew_ns"
echo "vbn_kick_mv = $&vbn_kick_mv"
.endc
.end
