Gibis model, integrator bandwidth and noise at the summing nodes
* ==============================================================================
* noise.sp  Summing-node bandwidth and noise of both integrators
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
* first integrator in its integration phase, plates driven
* ------------------------------------------------------------------------------
* DC comes through inductors that are open above a few hertz, so the AC loop
* is the integrator's own.
.subckt loop1 vdd sum_p sum_n out_p out_n drive=1
xf   vdd vbn vbn2 vcn vcp vbp vcmi vcmo phi1 phi1_b phi2 phi2_b frame
xdut vdd 0 vbn vcn vcp vbp vcmo phi1 phi1_b phi2 phi2_b sum_p sum_n out_p out_n
+ sum_p plate_p plate_p sum_n plate_n plate_n gibis_int1
vplatep plate_src_p 0 dc 0.9 ac {0.5*drive}
vplaten plate_src_n 0 dc 0.9 ac {-0.5*drive}
rplatep plate_src_p plate_p 50
rplaten plate_src_n plate_n 50
cload_p out_p 0 100f
cload_n out_n 0 100f
esum_p  sumdc_p 0 vol = 'min(max(v(vcmi) + 0.5*(v(out_p) - v(out_n)), 0), v(vdd))'
esum_n  sumdc_n 0 vol = 'min(max(v(vcmi) - 0.5*(v(out_p) - v(out_n)), 0), v(vdd))'
lsum_p  sumdc_p sum_p 1e9
lsum_n  sumdc_n sum_n 1e9
ecmfb   cmfbdc  0 vol = 'min(max(0.5*(v(out_p) + v(out_n)) - v(vcmo) + v(vbp), 0), v(vdd))'
lcmfb   cmfbdc  xdut.cmfb 1e9
.ends loop1

* ------------------------------------------------------------------------------
* second integrator in its integration phase, plates driven
* ------------------------------------------------------------------------------
.subckt loop2 vdd sum_p sum_n out_p out_n drive=1
xf   vdd vbn vbn2 vcn vcp vbp vcmi vcmo phi1 phi1_b phi2 phi2_b frame
xdut vdd 0 vbn2 vcn vcp vbp vcmo phi1 phi1_b phi2 phi2_b sum_p sum_n out_p out_n
+ sum_p plate_p sum_n plate_n sum_p out_p sum_n out_n gibis_int2
vplatep plate_src_p 0 dc 1.0 ac {0.5*drive}
vplaten plate_src_n 0 dc 1.0 ac {-0.5*drive}
rplatep plate_src_p plate_p 50
rplaten plate_src_n plate_n 50
cload_p out_p 0 100f
cload_n out_n 0 100f
esum_p  sumdc_p 0 vol = 'min(max(v(vcmi) + 0.5*(v(out_p) - v(out_n)), 0), v(vdd))'
esum_n  sumdc_n 0 vol = 'min(max(v(vcmi) - 0.5*(v(out_p) - v(out_n)), 0), v(vdd))'
lsum_p  sumdc_p sum_p 1e9
lsum_n  sumdc_n sum_n 1e9
ecmfb   cmfbdc  0 vol = 'min(max(0.5*(v(out_p) + v(out_n)) - v(vcmo) + v(vbp), 0), v(vdd))'
lcmfb   cmfbdc  xdut.cmfb 1e9
.ends loop2

vdd    vdd    0 {vdd}

xloop1  vdd s1_p s1_n o1_p o1_n loop1
xloop2  vdd s2_p s2_n o2_p o2_n loop2

* KLU breaks .noise, so this deck uses the sparse solver. A save line would
* leave the noise plots empty.
.options sparse

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
* closed-loop response of both summing nodes
ac dec 20 1k 10g
let hs1m = mag(v(s1_p) - v(s1_n))
let hs2m = mag(v(s2_p) - v(s2_n))
wrdata FOLDER/closed.txt hs1m hs2m

* noise at the summing nodes
noise v(s1_p, s1_n) v.xloop1.vplatep dec 20 1 10g 1
setplot noise1
wrdata FOLDER/noise1.txt all
noise v(s2_p, s2_n) v.xloop2.vplatep dec 20 1 10g 1
setplot noise3
wrdata FOLDER/noise2.txt all
.endc
.end
