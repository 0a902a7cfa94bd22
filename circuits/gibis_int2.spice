* ==============================================================================
* gibis_int2.spice  Second integrator with telescopic OTA and CMFB
* ==============================================================================
.subckt gibis_int2 vdd vss vbn vcn vcp vbp vcmo phi1 phi1_b phi2 phi2_b
+ sum_p sum_n out_p out_n cs_top_p cs_bot_p cs_top_n cs_bot_n
+ cf_sum_p cf_out_p cf_sum_n cf_out_n

* ------------------------------------------------------------------------------
* telescopic OTA
* ------------------------------------------------------------------------------
XMT    tail    vbn     vss     vss  sky130_fd_pr__nfet_01v8    w=42    l=2    ad=12.18  as=12.18  pd=84.58   ps=84.58  $ tail 10 uA

XM1    x_p     sum_p   tail    vss  sky130_fd_pr__nfet_01v8    w=20    l=0.5  ad=5.8    as=5.8    pd=40.58   ps=40.58  $ OTA1 widths over six
XM2    x_n     sum_n   tail    vss  sky130_fd_pr__nfet_01v8    w=20    l=0.5  ad=5.8    as=5.8    pd=40.58   ps=40.58

XM3    out_p   vcn     x_p     vss  sky130_fd_pr__nfet_01v8    w=6.7   l=0.5  ad=1.943  as=1.943  pd=13.98   ps=13.98  $ OTA1 widths over six
XM4    out_n   vcn     x_n     vss  sky130_fd_pr__nfet_01v8    w=6.7   l=0.5  ad=1.943  as=1.943  pd=13.98   ps=13.98

XM5    out_p   vcp     y_p     vdd  sky130_fd_pr__pfet_01v8    w=10    l=0.5  ad=2.9    as=2.9    pd=20.58   ps=20.58  $ OTA1 widths over six
XM6    out_n   vcp     y_n     vdd  sky130_fd_pr__pfet_01v8    w=10    l=0.5  ad=2.9    as=2.9    pd=20.58   ps=20.58

XM7    y_p     cmfb    vdd     vdd  sky130_fd_pr__pfet_01v8    w=13.3  l=1    ad=3.857  as=3.857  pd=27.18   ps=27.18  $ OTA1 widths over six
XM8    y_n     cmfb    vdd     vdd  sky130_fd_pr__pfet_01v8    w=13.3  l=1    ad=3.857  as=3.857  pd=27.18   ps=27.18

* ------------------------------------------------------------------------------
* switched-capacitor CMFB
* ------------------------------------------------------------------------------
* main set, outputs to load gates
XCM1     cmfb      out_p     sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCM2     cmfb      out_n     sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* refresh set, vcmo against vbp in phi2, across the main set in phi1
XCS1     ref_gp    ref_op    sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XCS2     ref_gn    ref_on    sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39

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
* Cs2 and Cf2 arrays (top plate on c0)
* ------------------------------------------------------------------------------
* Cs2, one 100 fF unit per side
XCSP1    cs_top_p  cs_bot_p  sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCSN1    cs_top_n  cs_bot_n  sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* Cf2, four units per side
XCFP1    cf_sum_p  cf_out_p  sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCFP2    cf_sum_p  cf_out_p  sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCFP3    cf_sum_p  cf_out_p  sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCFP4    cf_sum_p  cf_out_p  sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

XCFN1    cf_sum_n  cf_out_n  sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCFN2    cf_sum_n  cf_out_n  sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCFN3    cf_sum_n  cf_out_n  sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCFN4    cf_sum_n  cf_out_n  sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* ------------------------------------------------------------------------------
* estimated wire loads
* ------------------------------------------------------------------------------
CW_sum_p   sum_p    vss  3f
CW_sum_n   sum_n    vss  3f
CW_out_p   out_p    vss  5f
CW_out_n   out_n    vss  5f
CW_x_p     x_p      vss  1f
CW_x_n     x_n      vss  1f
CW_y_p     y_p      vss  1f
CW_y_n     y_n      vss  1f
CW_tail    tail     vss  2f
CW_cmfb    cmfb     vss  2f

.ends gibis_int2
