* ==============================================================================
* gibis_clockgen.spice  Non-overlapping two-phase clock generator
* ==============================================================================
.subckt gibis_clockgen vdd vss clk phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b
+ strobe dclk pd

* ------------------------------------------------------------------------------
* Clock input
* ------------------------------------------------------------------------------
XMi1  clk_b    clk      vdd      vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMi2  clk_b    clk      vss      vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58
XMi3  clk_buf  clk_b    vdd      vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMi4  clk_buf  clk_b    vss      vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58

* ------------------------------------------------------------------------------
* Cross-coupled NOR core
* ------------------------------------------------------------------------------
* req1 = nor(clk_b, phi2d), so phi1 waits for phi2d to fall
XMc1  req1_m   clk_b    vdd      vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ series pair
XMc2  req1     phi2d    req1_m   vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMc3  req1     clk_b    vss      vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58
XMc4  req1     phi2d    vss      vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58

* req2 = nor(clk_buf, phi1d), so phi2 waits for phi1d to fall
XMc5  req2_m   clk_buf  vdd      vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMc6  req2     phi1d    req2_m   vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMc7  req2     clk_buf  vss      vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58
XMc8  req2     phi1d    vss      vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58

* ------------------------------------------------------------------------------
* Gap delay
* ------------------------------------------------------------------------------
XMg1  gap1_a   req1     vdd      vdd sky130_fd_pr__pfet_01v8 w=1    l=0.5  ad=0.29 as=0.29 pd=2.58  ps=2.58  $ long channel sets the gap
XMg2  gap1_a   req1     vss      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42  ps=1.42
XMg3  ph1      gap1_a   vdd      vdd sky130_fd_pr__pfet_01v8 w=1    l=0.5  ad=0.29 as=0.29 pd=2.58  ps=2.58
XMg4  ph1      gap1_a   vss      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42  ps=1.42

XMg5  gap2_a   req2     vdd      vdd sky130_fd_pr__pfet_01v8 w=1    l=0.5  ad=0.29 as=0.29 pd=2.58  ps=2.58
XMg6  gap2_a   req2     vss      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42  ps=1.42
XMg7  ph2      gap2_a   vdd      vdd sky130_fd_pr__pfet_01v8 w=1    l=0.5  ad=0.29 as=0.29 pd=2.58  ps=2.58
XMg8  ph2      gap2_a   vss      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* Delay to the late phases
* ------------------------------------------------------------------------------
XMd1  late1_a  ph1      vdd      vdd sky130_fd_pr__pfet_01v8 w=1    l=1.6  ad=0.29 as=0.29 pd=2.58  ps=2.58  $ long channel sets the lag
XMd2  late1_a  ph1      vss      vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.6  ad=0.12 as=0.12 pd=1.42  ps=1.42
XMd3  late1_b  late1_a  vdd      vdd sky130_fd_pr__pfet_01v8 w=1    l=1.6  ad=0.29 as=0.29 pd=2.58  ps=2.58
XMd4  late1_b  late1_a  vss      vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.6  ad=0.12 as=0.12 pd=1.42  ps=1.42
XMd5  late1_c  late1_b  vdd      vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ restores the edge
XMd6  late1_c  late1_b  vss      vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58
XMd7  ph1d     late1_c  vdd      vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMd8  ph1d     late1_c  vss      vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58

XMd9  late2_a  ph2      vdd      vdd sky130_fd_pr__pfet_01v8 w=1    l=1.6  ad=0.29 as=0.29 pd=2.58  ps=2.58
XMd10 late2_a  ph2      vss      vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.6  ad=0.12 as=0.12 pd=1.42  ps=1.42
XMd11 late2_b  late2_a  vdd      vdd sky130_fd_pr__pfet_01v8 w=1    l=1.6  ad=0.29 as=0.29 pd=2.58  ps=2.58
XMd12 late2_b  late2_a  vss      vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.6  ad=0.12 as=0.12 pd=1.42  ps=1.42
XMd13 late2_c  late2_b  vdd      vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMd14 late2_c  late2_b  vss      vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58
XMd15 ph2d     late2_c  vdd      vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMd16 ph2d     late2_c  vss      vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58

* ------------------------------------------------------------------------------
* True and complement split
* ------------------------------------------------------------------------------
* The true side passes an always-on transmission gate that matches the delay of
* the complement inverter, so each pair switches together.
XMp1  t1       vss      ph1      vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMp2  t1       vdd      ph1      vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58
XMp3  c1       ph1      vdd      vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMp4  c1       ph1      vss      vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58

XMp5  t1d      vss      ph1d     vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMp6  t1d      vdd      ph1d     vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58
XMp7  c1d      ph1d     vdd      vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMp8  c1d      ph1d     vss      vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58

XMp9  t2       vss      ph2      vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMp10 t2       vdd      ph2      vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58
XMp11 c2       ph2      vdd      vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMp12 c2       ph2      vss      vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58

XMp13 t2d      vss      ph2d     vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMp14 t2d      vdd      ph2d     vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58
XMp15 c2d      ph2d     vdd      vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMp16 c2d      ph2d     vss      vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58

* ------------------------------------------------------------------------------
* Phase drivers
* ------------------------------------------------------------------------------
XMa1  phi1_n   t1       vdd      vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.38 as=0.38 pd=3.18  ps=3.18  $ fanout of four
XMa2  phi1_n   t1       vss      vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58
XMa3  phi1     phi1_n   vdd      vdd sky130_fd_pr__pfet_01v8 w=5    l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ under 1 ns edge into 0.25 pF at ss_cold
XMa4  phi1     phi1_n   vss      vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMa5  phi1b_n  c1       vdd      vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.38 as=0.38 pd=3.18  ps=3.18
XMa6  phi1b_n  c1       vss      vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58
XMa7  phi1_b   phi1b_n  vdd      vdd sky130_fd_pr__pfet_01v8 w=5    l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMa8  phi1_b   phi1b_n  vss      vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58

XMb1  phi1d_n  t1d      vdd      vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.38 as=0.38 pd=3.18  ps=3.18
XMb2  phi1d_n  t1d      vss      vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58
XMb3  phi1d    phi1d_n  vdd      vdd sky130_fd_pr__pfet_01v8 w=5    l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMb4  phi1d    phi1d_n  vss      vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMb5  phi1db_n c1d      vdd      vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.38 as=0.38 pd=3.18  ps=3.18
XMb6  phi1db_n c1d      vss      vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58
XMb7  phi1d_b  phi1db_n vdd      vdd sky130_fd_pr__pfet_01v8 w=5    l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMb8  phi1d_b  phi1db_n vss      vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58

XMe1  phi2_n   t2       vdd      vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.38 as=0.38 pd=3.18  ps=3.18
XMe2  phi2_n   t2       vss      vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58
XMe3  phi2     phi2_n   vdd      vdd sky130_fd_pr__pfet_01v8 w=5    l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMe4  phi2     phi2_n   vss      vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMe5  phi2b_n  c2       vdd      vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.38 as=0.38 pd=3.18  ps=3.18
XMe6  phi2b_n  c2       vss      vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58
XMe7  phi2_b   phi2b_n  vdd      vdd sky130_fd_pr__pfet_01v8 w=5    l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMe8  phi2_b   phi2b_n  vss      vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58

XMf1  phi2d_n  t2d      vdd      vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.38 as=0.38 pd=3.18  ps=3.18
XMf2  phi2d_n  t2d      vss      vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58
XMf3  phi2d    phi2d_n  vdd      vdd sky130_fd_pr__pfet_01v8 w=5    l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMf4  phi2d    phi2d_n  vss      vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMf5  phi2db_n c2d      vdd      vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.38 as=0.38 pd=3.18  ps=3.18
XMf6  phi2db_n c2d      vss      vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58
XMf7  phi2d_b  phi2db_n vdd      vdd sky130_fd_pr__pfet_01v8 w=5    l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMf8  phi2d_b  phi2db_n vss      vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58

* ------------------------------------------------------------------------------
* Strobe
* ------------------------------------------------------------------------------
* strobe = nor(clk_buf, ph1) rises with phi1 falling and falls at the clock
* edge that starts the next phi1
XMs1  st_m     clk_buf  vdd      vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMs2  st_n     ph1      st_m     vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMs3  st_n     clk_buf  vss      vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58
XMs4  st_n     ph1      vss      vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58
XMs5  st_nn    st_n     vdd      vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.38 as=0.38 pd=3.18  ps=3.18
XMs6  st_nn    st_n     vss      vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58
XMs7  strobe   st_nn    vdd      vdd sky130_fd_pr__pfet_01v8 w=5    l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMs8  strobe   st_nn    vss      vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58

* ------------------------------------------------------------------------------
* Decimator clock
* ------------------------------------------------------------------------------
* dclk = nor(dk_a, c2) rises a lag after phi2d and falls with phi2
XMk1  dk_x     ph2d     vdd      vdd sky130_fd_pr__pfet_01v8 w=1    l=1.4  ad=0.29 as=0.29 pd=2.58  ps=2.58  $ long channel sets the lag
XMk2  dk_x     ph2d     vss      vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.4  ad=0.12 as=0.12 pd=1.42  ps=1.42
XMk3  dk_y     dk_x     vdd      vdd sky130_fd_pr__pfet_01v8 w=1    l=1.4  ad=0.29 as=0.29 pd=2.58  ps=2.58
XMk4  dk_y     dk_x     vss      vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.4  ad=0.12 as=0.12 pd=1.42  ps=1.42
XMk5  dk_a     dk_y     vdd      vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMk6  dk_a     dk_y     vss      vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58
XMk7  dk_m     dk_a     vdd      vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMk8  dk_n     c2       dk_m     vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMk9  dk_n     dk_a     vss      vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58
XMk10 dk_n     c2       vss      vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58
XMk11 dk_nn    dk_n     vdd      vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.38 as=0.38 pd=3.18  ps=3.18
XMk12 dk_nn    dk_n     vss      vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58
XMk13 dclk     dk_nn    vdd      vdd sky130_fd_pr__pfet_01v8 w=5    l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMk14 dclk     dk_nn    vss      vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
Cw1  phi1    vss 50f
Cw2  phi1_b  vss 50f
Cw3  phi1d   vss 50f
Cw4  phi1d_b vss 50f
Cw5  phi2    vss 50f
Cw6  phi2_b  vss 50f
Cw7  phi2d   vss 50f
Cw8  phi2d_b vss 50f
Cw9  strobe  vss 20f
Cw10 dclk    vss 50f
Cw11 req1    vss 2f
Cw12 req2    vss 2f
Cw13 ph1     vss 2f
Cw14 ph2     vss 2f
.ends gibis_clockgen
