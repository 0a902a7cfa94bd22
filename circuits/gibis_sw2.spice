* ==============================================================================
* gibis_sw2.spice  Switches around the second integrator
* ==============================================================================
.subckt gibis_sw2 vdd vss phi1 phi1_b phi1d phi1d_b phi2 phi2_b intrst
+ x1_p x1_n vcmi vcmo sum_p sum_n out_p out_n cs_top_p cs_bot_p cs_top_n cs_bot_n

* ------------------------------------------------------------------------------
* Reset gating, rst = intrst & phi1
* ------------------------------------------------------------------------------
XMc1  rst_b  phi1   vdd      vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
XMc2  rst_b  intrst vdd      vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
XMc3  rst_b  phi1   rst_m    vss sky130_fd_pr__nfet_01v8 w=1.3  l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ stacked pair doubled
XMc4  rst_m  intrst vss      vss sky130_fd_pr__nfet_01v8 w=1.3  l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
XMc5  rst    rst_b  vdd      vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
XMc6  rst    rst_b  vss      vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88

* ------------------------------------------------------------------------------
* Top plates
* ------------------------------------------------------------------------------
XMt1  cs_top_p phi1   vcmi  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one 100 fF unit
XMt2  cs_top_p phi1_b vcmi  vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt3  cs_top_n phi1   vcmi  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt4  cs_top_n phi1_b vcmi  vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt5  cs_top_p phi2   sum_p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt6  cs_top_p phi2_b sum_p vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt7  cs_top_n phi2   sum_n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt8  cs_top_n phi2_b sum_n vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Bottom plates
* ------------------------------------------------------------------------------
XMb1  cs_bot_p phi1d   x1_p  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ x1 within 0.77 to 1.23 V
XMb2  cs_bot_p phi1d_b x1_p  vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb3  cs_bot_n phi1d   x1_n  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb4  cs_bot_n phi1d_b x1_n  vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* returning to vcmo, not vcmi, keeps OTA2's input common mode at vcmi
XMb5  cs_bot_p phi2    vcmo  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb6  cs_bot_p phi2_b  vcmo  vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb7  cs_bot_n phi2    vcmo  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb8  cs_bot_n phi2_b  vcmo  vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Integrator reset
* ------------------------------------------------------------------------------
XMr1  sum_p    rst     sum_n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 400 fF feedback, small
XMr2  sum_p    rst_b   sum_n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMr3  out_p    rst     out_n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMr4  out_p    rst_b   out_n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
Cw1  cs_top_p vss 3f
Cw2  cs_top_n vss 3f
Cw3  cs_bot_p vss 4f
Cw4  cs_bot_n vss 4f
Cw5  rst      vss 2f
Cw6  rst_b    vss 2f
.ends gibis_sw2
