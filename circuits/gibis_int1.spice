* ==============================================================================
* gibis_int1.spice  First integrator with telescopic OTA and CMFB
* ==============================================================================
.subckt gibis_int1 vdd vss vbn vcn vcp vbp vcmo phi1 phi1_b phi2 phi2_b
+ sum_p sum_n out_p out_n cs_top_p cs_in_p cs_z_p cs_top_n cs_in_n cs_z_n

* ------------------------------------------------------------------------------
* telescopic OTA
* ------------------------------------------------------------------------------
XMT    tail    vbn     vss     vss  sky130_fd_pr__nfet_01v8    w=252   l=2    ad=73.08  as=73.08  pd=504.58  ps=504.58  $ tail 60 uA, long for common-mode loop gain

XM1    x_p     sum_p   tail    vss  sky130_fd_pr__nfet_01v8    w=120   l=0.5  ad=34.8   as=34.8   pd=240.58  ps=240.58  $ 60 um2 for flicker noise
XM2    x_n     sum_n   tail    vss  sky130_fd_pr__nfet_01v8    w=120   l=0.5  ad=34.8   as=34.8   pd=240.58  ps=240.58

XM3    out_p   vcn     x_p     vss  sky130_fd_pr__nfet_01v8    w=40    l=0.5  ad=11.6   as=11.6   pd=80.58   ps=80.58  $ weak inversion for output swing
XM4    out_n   vcn     x_n     vss  sky130_fd_pr__nfet_01v8    w=40    l=0.5  ad=11.6   as=11.6   pd=80.58   ps=80.58

XM5    out_p   vcp     y_p     vdd  sky130_fd_pr__pfet_01v8    w=60    l=0.5  ad=17.4   as=17.4   pd=120.58  ps=120.58  $ low Vdsat for output swing
XM6    out_n   vcp     y_n     vdd  sky130_fd_pr__pfet_01v8    w=60    l=0.5  ad=17.4   as=17.4   pd=120.58  ps=120.58

XM7    y_p     cmfb    vdd     vdd  sky130_fd_pr__pfet_01v8    w=80    l=1    ad=23.2   as=23.2   pd=160.58  ps=160.58  $ 80 um2 for offset
XM8    y_n     cmfb    vdd     vdd  sky130_fd_pr__pfet_01v8    w=80    l=1    ad=23.2   as=23.2   pd=160.58  ps=160.58

* ------------------------------------------------------------------------------
* switched-capacitor CMFB
* ------------------------------------------------------------------------------
* main set, outputs to load gates
XCM1     cmfb      out_p     sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCM2     cmfb      out_n     sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* refresh set, vcmo against vbp in phi2, across the main set in phi1
XCS1     ref_gp    ref_op    sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCS2     ref_gn    ref_on    sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* sampling switches (phi2)
XMS1N  ref_op  phi2    vcmo    vss  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42    ps=1.42
XMS1P  ref_op  phi2_b  vcmo    vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84  l=0.35 ad=0.244  as=0.244  pd=2.26    ps=2.26
XMS2N  ref_on  phi2    vcmo    vss  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42    ps=1.42
XMS2P  ref_on  phi2_b  vcmo    vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84  l=0.35 ad=0.244  as=0.244  pd=2.26    ps=2.26
XMS3N  ref_gp  phi2    vbp     vss  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42    ps=1.42
XMS3P  ref_gp  phi2_b  vbp     vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84  l=0.35 ad=0.244  as=0.244  pd=2.26    ps=2.26
XMS4N  ref_gn  phi2    vbp     vss  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42    ps=1.42
XMS4P  ref_gn  phi2_b  vbp     vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84  l=0.35 ad=0.244  as=0.244  pd=2.26    ps=2.26

* refresh switches (phi1)
XMS5N  ref_op  phi1    out_p   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42    ps=1.42
XMS5P  ref_op  phi1_b  out_p   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84  l=0.35 ad=0.244  as=0.244  pd=2.26    ps=2.26
XMS6N  ref_on  phi1    out_n   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42    ps=1.42
XMS6P  ref_on  phi1_b  out_n   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84  l=0.35 ad=0.244  as=0.244  pd=2.26    ps=2.26
XMS7N  ref_gp  phi1    cmfb    vss  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42    ps=1.42
XMS7P  ref_gp  phi1_b  cmfb    vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84  l=0.35 ad=0.244  as=0.244  pd=2.26    ps=2.26
XMS8N  ref_gn  phi1    cmfb    vss  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42    ps=1.42
XMS8P  ref_gn  phi1_b  cmfb    vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84  l=0.35 ad=0.244  as=0.244  pd=2.26    ps=2.26

* ------------------------------------------------------------------------------
* Cs1 and Cf1 arrays (top plate on c0)
* ------------------------------------------------------------------------------
* Cs1, five 100 fF units per side, unit 5 samples zero
XCSP1    cs_top_p  cs_in_p   sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCSP2    cs_top_p  cs_in_p   sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCSP3    cs_top_p  cs_in_p   sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCSP4    cs_top_p  cs_in_p   sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCSP5    cs_top_p  cs_z_p    sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

XCSN1    cs_top_n  cs_in_n   sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCSN2    cs_top_n  cs_in_n   sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCSN3    cs_top_n  cs_in_n   sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCSN4    cs_top_n  cs_in_n   sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCSN5    cs_top_n  cs_z_n    sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* Cf1, 20 units per side, inside the cell so that the wire to the input gates
* is drawn and extracted with it
XCFP1    sum_p     out_p     sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCFP2    sum_p     out_p     sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCFP3    sum_p     out_p     sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCFP4    sum_p     out_p     sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCFP5    sum_p     out_p     sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCFP6    sum_p     out_p     sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCFP7    sum_p     out_p     sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCFP8    sum_p     out_p     sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCFP9    sum_p     out_p     sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCFP10   sum_p     out_p     sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCFP11   sum_p     out_p     sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCFP12   sum_p     out_p     sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCFP13   sum_p     out_p     sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCFP14   sum_p     out_p     sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCFP15   sum_p     out_p     sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCFP16   sum_p     out_p     sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCFP17   sum_p     out_p     sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCFP18   sum_p     out_p     sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCFP19   sum_p     out_p     sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCFP20   sum_p     out_p     sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

XCFN1    sum_n     out_n     sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCFN2    sum_n     out_n     sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCFN3    sum_n     out_n     sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCFN4    sum_n     out_n     sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCFN5    sum_n     out_n     sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCFN6    sum_n     out_n     sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCFN7    sum_n     out_n     sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCFN8    sum_n     out_n     sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCFN9    sum_n     out_n     sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCFN10   sum_n     out_n     sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCFN11   sum_n     out_n     sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCFN12   sum_n     out_n     sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCFN13   sum_n     out_n     sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCFN14   sum_n     out_n     sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCFN15   sum_n     out_n     sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCFN16   sum_n     out_n     sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCFN17   sum_n     out_n     sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCFN18   sum_n     out_n     sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCFN19   sum_n     out_n     sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCFN20   sum_n     out_n     sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

.ends gibis_int1
