* ==============================================================================
* gibis_sw1.spice  Switches around the first integrator
* ==============================================================================
.subckt gibis_sw1 vdd vss phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d intrst bit bit_b
+ vin_p vin_n vrefp vrefn vcmi sum_p sum_n out_p out_n
+ cs_top_p cs_in_p cs_z_p cs_top_n cs_in_n cs_z_n swap

* ------------------------------------------------------------------------------
* DAC select, input and reset gating
* ------------------------------------------------------------------------------
* selp = phi2d & bit
XMa1  selp_b phi2d  vdd      vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ drives 2 P gates
XMa2  selp_b bit    vdd      vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
XMa3  selp_b phi2d  selp_m   vss sky130_fd_pr__nfet_01v8 w=1.3  l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ stacked pair doubled
XMa4  selp_m bit    vss      vss sky130_fd_pr__nfet_01v8 w=1.3  l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
XMa5  selp   selp_b vdd      vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
XMa6  selp   selp_b vss      vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88

* seln = phi2d & bit_b, a twin of selp so both selects see equal delay
XMb1  seln_b phi2d  vdd      vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
XMb2  seln_b bit_b  vdd      vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
XMb3  seln_b phi2d  seln_m   vss sky130_fd_pr__nfet_01v8 w=1.3  l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
XMb4  seln_m bit_b  vss      vss sky130_fd_pr__nfet_01v8 w=1.3  l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
XMb5  seln   seln_b vdd      vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
XMb6  seln   seln_b vss      vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88

* swap_b, local complement of the mode pin
XMe1  swap_b     swap       vdd        vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMe2  swap_b     swap       vss        vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* straight = phi1d & swap_b, sized as selp for the same switch load
XMf1  straight_b phi1d      vdd        vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
XMf2  straight_b swap_b     vdd        vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
XMf3  straight_b phi1d      straight_m vss sky130_fd_pr__nfet_01v8 w=1.3  l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
XMf4  straight_m swap_b     vss        vss sky130_fd_pr__nfet_01v8 w=1.3  l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
XMf5  straight   straight_b vdd        vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
XMf6  straight   straight_b vss        vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88

* cross = phi1d & swap, a twin of straight
XMg1  cross_b    phi1d      vdd        vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
XMg2  cross_b    swap       vdd        vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
XMg3  cross_b    phi1d      cross_m    vss sky130_fd_pr__nfet_01v8 w=1.3  l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
XMg4  cross_m    swap       vss        vss sky130_fd_pr__nfet_01v8 w=1.3  l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
XMg5  cross      cross_b    vdd        vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
XMg6  cross      cross_b    vss        vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88

* rst = intrst & phi1
XMc1  rst_b  phi1   vdd      vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
XMc2  rst_b  intrst vdd      vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
XMc3  rst_b  phi1   rst_m    vss sky130_fd_pr__nfet_01v8 w=1.3  l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
XMc4  rst_m  intrst vss      vss sky130_fd_pr__nfet_01v8 w=1.3  l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
XMc5  rst    rst_b  vdd      vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
XMc6  rst    rst_b  vss      vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88

* ------------------------------------------------------------------------------
* Top plates
* ------------------------------------------------------------------------------
* LVT because vcmi and the summing nodes sit near mid-rail
XMt1  cs_top_p phi1   vcmi  vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ Ron x 0.5 pF well under 6 ns
XMt2  cs_top_p phi1_b vcmi  vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMt3  cs_top_n phi1   vcmi  vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt4  cs_top_n phi1_b vcmi  vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMt5  cs_top_p phi2   sum_p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ in the integration loop, small vs OTA tau
XMt6  cs_top_p phi2_b sum_p vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMt7  cs_top_n phi2   sum_n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt8  cs_top_n phi2_b sum_n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Bottom plates: input and zero unit
* ------------------------------------------------------------------------------
* The gated phases add a NAND and an inverter to phi1d. The bottom plates are
* still released after the top plates and before the DAC select closes.
XMi1  cs_in_p  straight   vin_p  vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58 $ four units, 0.4 to 1.4 V
XMi2  cs_in_p  straight_b vin_p  vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMi3  cs_in_n  straight   vin_n  vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
XMi4  cs_in_n  straight_b vin_n  vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cross pair equal to the straight one, so each input and each plate sees one
* switch of either kind
XMi5  cs_in_p  cross      vin_n  vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
XMi6  cs_in_p  cross_b    vin_n  vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMi7  cs_in_n  cross      vin_p  vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
XMi8  cs_in_n  cross_b    vin_p  vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* the zero unit samples nothing: its two bottom plates are joined
XMz1  cs_z_p   phi1d   cs_z_n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMz2  cs_z_p   phi1d_b cs_z_n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* DAC, bit = 1 puts vrefp on the p side
* ------------------------------------------------------------------------------
XMd1  cs_in_p  selp    vrefp  vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58 $ 0.4 pF into the loop, Ron under 1 kOhm
XMd2  cs_in_p  selp_b  vrefp  vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMd3  cs_in_p  seln    vrefn  vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
XMd4  cs_in_p  seln_b  vrefn  vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMd5  cs_in_n  selp    vrefn  vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
XMd6  cs_in_n  selp_b  vrefn  vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMd7  cs_in_n  seln    vrefp  vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
XMd8  cs_in_n  seln_b  vrefp  vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

XMd9  cs_z_p   selp    vrefp  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit, a quarter of the above
XMd10 cs_z_p   selp_b  vrefp  vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd11 cs_z_p   seln    vrefn  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd12 cs_z_p   seln_b  vrefn  vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd13 cs_z_n   selp    vrefn  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd14 cs_z_n   selp_b  vrefn  vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd15 cs_z_n   seln    vrefp  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd16 cs_z_n   seln_b  vrefp  vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Integrator reset
* ------------------------------------------------------------------------------
XMr1  sum_p    rst     sum_n  vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58 $ 4.8 kOhm or less at ss_cold
XMr2  sum_p    rst_b   sum_n  vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMr3  out_p    rst     out_n  vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
XMr4  out_p    rst_b   out_n  vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
Cw1  cs_top_p   vss 5f
Cw2  cs_top_n   vss 5f
Cw3  cs_in_p    vss 8f
Cw4  cs_in_n    vss 8f
Cw5  cs_z_p     vss 4f
Cw6  cs_z_n     vss 4f
Cw7  selp       vss 3f
Cw8  seln       vss 3f
Cw9  selp_b     vss 3f
Cw10 seln_b     vss 3f
Cw11 rst        vss 3f
Cw12 rst_b      vss 3f
Cw13 straight   vss 3f
Cw14 straight_b vss 3f
Cw15 cross      vss 3f
Cw16 cross_b    vss 3f
.ends gibis_sw1
