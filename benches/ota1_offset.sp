* ota1_offset  First OTA input-referred offset at one mismatch sample

* ==============================================================================
* ota1_offset.sp  First OTA input-referred offset
* ==============================================================================
ibias   0        ibias   10u
rbias   ibias    0       10meg
vrefp   refp_src 0       1.4
rrefp   refp_src vrefp_s 50
vrefn   refn_src 0       0.4
rrefn   refn_src vrefn_s 50
vdd     vdd      0       {vdd}
xbias   vdd 0 ibias vrefp_s vrefn_s vbn vbn2 vcn vcp vbp vcmi vcmo 0 gibis_bias

* ------------------------------------------------------------------------------
* integration phase
* ------------------------------------------------------------------------------
vphi1   phi1_src   0  0
vphi1b  phi1b_src  0  {vdd}
vphi2   phi2_src   0  {vdd}
vphi2b  phi2b_src  0  0
rphi1   phi1_src   phi1    50
rphi1b  phi1b_src  phi1_b  50
rphi2   phi2_src   phi2    50
rphi2b  phi2b_src  phi2_b  50

xdut vdd 0 vbn vcn vcp vbp vcmo phi1 phi1_b phi2 phi2_b sum_p sum_n out_p out_n
+ sum_p plate_p plate_p sum_n plate_n plate_n gibis_int1

vplate  plate_src  0  0.9
rplatep plate_src  plate_p  50
rplaten plate_src  plate_n  50

* Bench-only DC fixtures. A unity differential feedback around the OTA leaves
* its offset between the summing nodes, and the CMFB node gets
* vout_cm - vcmo + vbp, the steady state of the switched capacitors.
esum_p  sumdc_p  0  vol = 'v(vcmi) + 0.5*(v(out_p) - v(out_n))'
esum_n  sumdc_n  0  vol = 'v(vcmi) - 0.5*(v(out_p) - v(out_n))'
lsum_p  sumdc_p  sum_p  1e9
lsum_n  sumdc_n  sum_n  1e9
ecmfb   cmfbdc   0  vol = '0.5*(v(out_p) + v(out_n)) - v(vcmo) + v(vbp)'
lcmfb   cmfbdc   xdut.cmfb  1e9

.control
save v(sum_p) v(sum_n)
op
let offset_mv = 1000*(v(sum_p) - v(sum_n))
echo "offset_mv = $&offset_mv"
.endc
.end
