Gibis model, integrator slewing after the largest steps
* ==============================================================================
* step.sp  Slew rate of both integrators after their largest step
* ==============================================================================
.include HEADER
.include NETLIST
.options reltol=1e-4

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
* Three cycles let the CMFB settle from the operating point, and the step
* lands at phi2d of the third. phi2 then stays high, so that a slow output
* still reaches its final value by the end of the run.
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
* first integrator, 0.9 V DAC step on every Cs1 plate
* ------------------------------------------------------------------------------
xint1 vdd 0 vbn vcn vcp vbp vcmo phi1 phi1_b phi2 phi2_b sum1_p sum1_n out1_p out1_n
+ sum1_p plate1_p plate1_p sum1_n plate1_n plate1_n gibis_int1
cload1_p out1_p 0 100f
cload1_n out1_n 0 100f
vstep1_p step1_p 0 pwl(0n 1.3 385.75n 1.3 386.75n 0.4)
vstep1_n step1_n 0 pwl(0n 0.5 385.75n 0.5 386.75n 1.4)
rstep1_p step1_p plate1_p 1k
rstep1_n step1_n plate1_n 1k

* ------------------------------------------------------------------------------
* second integrator, Cs2 plates from the peak x1 back to vcmo
* ------------------------------------------------------------------------------
xint2 vdd 0 vbn2 vcn vcp vbp vcmo phi1 phi1_b phi2 phi2_b sum2_p sum2_n out2_p out2_n
+ sum2_p plate2_p sum2_n plate2_n sum2_p out2_p sum2_n out2_n gibis_int2
cload2_p out2_p 0 100f
cload2_n out2_n 0 100f
vstep2_p step2_p 0 pwl(0n 1.23 385.75n 1.23 386.75n 1.0)
vstep2_n step2_n 0 pwl(0n 0.77 385.75n 0.77 386.75n 1.0)
rstep2_p step2_p plate2_p 1k
rstep2_n step2_n plate2_n 1k

* Bench-only DC fixtures for the starting point, released by ideal switches at
* 0.2 ns
esum1_p sum1dc_p 0 vol = 'v(vcmi) + 0.5*(v(out1_p) - v(out1_n))'
esum1_n sum1dc_n 0 vol = 'v(vcmi) - 0.5*(v(out1_p) - v(out1_n))'
ssum1_p sum1dc_p sum1_p     hold 0 fixture
ssum1_n sum1dc_n sum1_n     hold 0 fixture
ecmfb1  cmfb1dc  0 vol = '0.5*(v(out1_p) + v(out1_n)) - v(vcmo) + v(vbp)'
scmfb1  cmfb1dc  xint1.cmfb hold 0 fixture
esum2_p sum2dc_p 0 vol = 'v(vcmi) + 0.5*(v(out2_p) - v(out2_n))'
esum2_n sum2dc_n 0 vol = 'v(vcmi) - 0.5*(v(out2_p) - v(out2_n))'
ssum2_p sum2dc_p sum2_p     hold 0 fixture
ssum2_n sum2dc_n sum2_n     hold 0 fixture
ecmfb2  cmfb2dc  0 vol = '0.5*(v(out2_p) + v(out2_n)) - v(vcmo) + v(vbp)'
scmfb2  cmfb2dc  xint2.cmfb hold 0 fixture
vhold   hold     0  pwl(0 1 0.1n 1 0.2n 0)
.model fixture sw vt=0.5 vh=0.1 ron=1 roff=1e15

.control
save v(out1_p) v(out1_n) v(out2_p) v(out2_n)
tran 0.1n 1000n
let out1 = v(out1_p) - v(out1_n)
let out2 = v(out2_p) - v(out2_n)
echo "edge_s = 385.75e-9"
echo "end_s = 1000e-9"
linearize out1 out2
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata FOLDER/step.txt out1 out2
.endc
.end
