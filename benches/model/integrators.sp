Gibis model, integrator gain against swing and MIM units
* ==============================================================================
* integrators.sp  OTA gain against swing and MIM units
* ==============================================================================
.include HEADER
.include NETLIST

* ------------------------------------------------------------------------------
* bias, reference and phases of one copy, phi2 closed
* ------------------------------------------------------------------------------
.subckt frame vdd vbn vbn2 vcn vcp vbp vcmi vcmo phi1 phi1_b phi2 phi2_b
ibias   0        ibias   10u
rbias   ibias    0       10meg
vrefp   refp_src 0       1.4
rrefp   refp_src vrefp_s 50
vrefn   refn_src 0       0.4
rrefn   refn_src vrefn_s 50
xbias   vdd 0 ibias vrefp_s vrefn_s vbn vbn2 vcn vcp vbp vcmi vcmo 0 gibis_bias
vphi1   phi1_src   0  0
vphi1b  phi1b_src  0  {vdd}
vphi2   phi2_src   0  {vdd}
vphi2b  phi2b_src  0  0
rphi1   phi1_src   phi1    50
rphi1b  phi1b_src  phi1_b  50
rphi2   phi2_src   phi2    50
rphi2b  phi2b_src  phi2_b  50
.ends frame

* ------------------------------------------------------------------------------
* first integrator held at a swing by a DC fixture
* ------------------------------------------------------------------------------
* The fixture moves the summing nodes until the differential output equals
* v(target), so the summing-node voltage against the output is the OTA's own
* static transfer. The CMFB node gets the steady state of its capacitors.
.subckt swing1 vdd target
xf   vdd vbn vbn2 vcn vcp vbp vcmi vcmo phi1 phi1_b phi2 phi2_b frame
vota vdd vdd_ota 0
xdut vdd_ota 0 vbn vcn vcp vbp vcmo phi1 phi1_b phi2 phi2_b sum_p sum_n out_p out_n
+ sum_p plate_p plate_p sum_n plate_n plate_n gibis_int1
vplate  plate_src 0 0.9
rplatep plate_src plate_p 50
rplaten plate_src plate_n 50
cload_p out_p 0 100f
cload_n out_n 0 100f
esum_p  sumdc_p 0 vol = 'v(vcmi) + 0.5*(v(out_p) - v(out_n) - v(target))'
esum_n  sumdc_n 0 vol = 'v(vcmi) - 0.5*(v(out_p) - v(out_n) - v(target))'
rsum_p  sumdc_p sum_p 1
rsum_n  sumdc_n sum_n 1
ecmfb   cmfbdc  0 vol = 'min(max(0.5*(v(out_p) + v(out_n)) - v(vcmo) + v(vbp), 0), v(vdd))'
rcmfb   cmfbdc  xdut.cmfb 1
.ends swing1

* ------------------------------------------------------------------------------
* second integrator held at a swing
* ------------------------------------------------------------------------------
.subckt swing2 vdd target
xf   vdd vbn vbn2 vcn vcp vbp vcmi vcmo phi1 phi1_b phi2 phi2_b frame
vota vdd vdd_ota 0
xdut vdd_ota 0 vbn2 vcn vcp vbp vcmo phi1 phi1_b phi2 phi2_b sum_p sum_n out_p out_n
+ sum_p vcmo sum_n vcmo sum_p out_p sum_n out_n gibis_int2
cload_p out_p 0 100f
cload_n out_n 0 100f
esum_p  sumdc_p 0 vol = 'v(vcmi) + 0.5*(v(out_p) - v(out_n) - v(target))'
esum_n  sumdc_n 0 vol = 'v(vcmi) - 0.5*(v(out_p) - v(out_n) - v(target))'
rsum_p  sumdc_p sum_p 1
rsum_n  sumdc_n sum_n 1
ecmfb   cmfbdc  0 vol = 'min(max(0.5*(v(out_p) + v(out_n)) - v(vcmo) + v(vbp), 0), v(vdd))'
rcmfb   cmfbdc  xdut.cmfb 1
.ends swing2

vdd    vdd    0 {vdd}
vtarget target 0 0

xswing1 vdd target swing1
xswing2 vdd target swing2

* ------------------------------------------------------------------------------
* one MIM unit of each drawn size
* ------------------------------------------------------------------------------
MIM_UNITS

.control
save v(xswing1.sum_p) v(xswing1.sum_n) v(xswing1.out_p) v(xswing1.out_n)
+ v(xswing2.sum_p) v(xswing2.sum_n) v(xswing2.out_p) v(xswing2.out_n)
+ i(v.xswing1.vota) i(v.xswing2.vota)
+ MIM_SAVES
set wr_singlescale
set wr_vecnames
option numdgt=9

* OTA supply currents at zero swing
op
let ota1_ua = 1e6*i(v.xswing1.vota)
let ota2_ua = 1e6*i(v.xswing2.vota)
echo "ota1_supply_ua = $&ota1_ua"
echo "ota2_supply_ua = $&ota2_ua"

* static transfer against swing. Every point of this sweep needs gmin
* stepping, about 0.15 s each, so the step is coarse.
dc vtarget -SWEEP_SPAN SWEEP_SPAN SWEEP_STEP
let x1 = v(xswing1.out_p) - v(xswing1.out_n)
let e1 = v(xswing1.sum_p) - v(xswing1.sum_n)
let x2 = v(xswing2.out_p) - v(xswing2.out_n)
let e2 = v(xswing2.sum_p) - v(xswing2.sum_n)
wrdata FOLDER/static.txt x1 e1 x2 e2

* MIM units
ac lin 1 1meg 1meg
wrdata FOLDER/units.txt MIM_CURRENTS
.endc
.end
