* ==============================================================================
* gibis_adder.spice  Capacitive feedforward adder before the comparator
* ==============================================================================
.subckt gibis_adder vdd vss phi1 phi1_b phi2 phi2_b vin_p vin_n x1_p x1_n x2_p x2_n
+ vcmo cmp_p cmp_n swap

* ------------------------------------------------------------------------------
* Weights 1 : 10 : 20 for g, c1, c2
* ------------------------------------------------------------------------------
* the ratio only sets the quantizer input, so single plates of scaled area serve
XCg_p  cmp_p bg_p sky130_fd_pr__cap_mim_m3_1 w=2    l=2    $ 9.2 fF, smallest practical plate
XC1_p  cmp_p b1_p sky130_fd_pr__cap_mim_m3_1 w=6.65 l=6.65 $ 10 x 9.2 fF
XC2_p  cmp_p b2_p sky130_fd_pr__cap_mim_m3_1 w=9.47 l=9.47 $ 20 x 9.2 fF
XCg_n  cmp_n bg_n sky130_fd_pr__cap_mim_m3_1 w=2    l=2
XC1_n  cmp_n b1_n sky130_fd_pr__cap_mim_m3_1 w=6.65 l=6.65
XC2_n  cmp_n b2_n sky130_fd_pr__cap_mim_m3_1 w=9.47 l=9.47

* ------------------------------------------------------------------------------
* Input gating
* ------------------------------------------------------------------------------
* swap_b, local complement of the mode pin
XMe1  swap_b     swap       vdd        vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMe2  swap_b     swap       vss        vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* straight = phi1 & swap_b
XMf1  straight_b phi1       vdd        vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMf2  straight_b swap_b     vdd        vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMf3  straight_b phi1       straight_m vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMf4  straight_m swap_b     vss        vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMf5  straight   straight_b vdd        vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMf6  straight   straight_b vss        vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* cross = phi1 & swap, a twin of straight
XMg1  cross_b    phi1       vdd        vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMg2  cross_b    swap       vdd        vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMg3  cross_b    phi1       cross_m    vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMg4  cross_m    swap       vss        vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMg5  cross      cross_b    vdd        vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMg6  cross      cross_b    vss        vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* ------------------------------------------------------------------------------
* Sampling in phi1, top plates floating
* ------------------------------------------------------------------------------
XMs1  bg_p straight   vin_p vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ 9 fF, speed no issue
XMs2  bg_p straight_b vin_p vdd sky130_fd_pr__pfet_01v8_lvt w=1   l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs3  bg_n straight   vin_n vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMs4  bg_n straight_b vin_n vdd sky130_fd_pr__pfet_01v8_lvt w=1   l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs13 bg_p cross      vin_n vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ equal to the straight pair
XMs14 bg_p cross_b    vin_n vdd sky130_fd_pr__pfet_01v8_lvt w=1   l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs15 bg_n cross      vin_p vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMs16 bg_n cross_b    vin_p vdd sky130_fd_pr__pfet_01v8_lvt w=1   l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs5  b1_p phi1       x1_p  vss sky130_fd_pr__nfet_01v8_lvt w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 92 fF in 1 ns
XMs6  b1_p phi1_b     x1_p  vdd sky130_fd_pr__pfet_01v8_lvt w=2   l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs7  b1_n phi1       x1_n  vss sky130_fd_pr__nfet_01v8_lvt w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs8  b1_n phi1_b     x1_n  vdd sky130_fd_pr__pfet_01v8_lvt w=2   l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs9  b2_p phi1       x2_p  vss sky130_fd_pr__nfet_01v8_lvt w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 185 fF in 2 ns
XMs10 b2_p phi1_b     x2_p  vdd sky130_fd_pr__pfet_01v8_lvt w=2   l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs11 b2_n phi1       x2_n  vss sky130_fd_pr__nfet_01v8_lvt w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs12 b2_n phi1_b     x2_n  vdd sky130_fd_pr__pfet_01v8_lvt w=2   l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Reset to vcmo in phi2
* ------------------------------------------------------------------------------
XMr1  bg_p  phi2   vcmo vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMr2  bg_p  phi2_b vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=1   l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr3  bg_n  phi2   vcmo vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMr4  bg_n  phi2_b vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=1   l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr5  b1_p  phi2   vcmo vss sky130_fd_pr__nfet_01v8_lvt w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr6  b1_p  phi2_b vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=2   l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMr7  b1_n  phi2   vcmo vss sky130_fd_pr__nfet_01v8_lvt w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr8  b1_n  phi2_b vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=2   l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMr9  b2_p  phi2   vcmo vss sky130_fd_pr__nfet_01v8_lvt w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr10 b2_p  phi2_b vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=2   l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMr11 b2_n  phi2   vcmo vss sky130_fd_pr__nfet_01v8_lvt w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr12 b2_n  phi2_b vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=2   l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMr13 cmp_p phi2   vcmo vss sky130_fd_pr__nfet_01v8_lvt w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 300 fF node
XMr14 cmp_p phi2_b vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=2   l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMr15 cmp_n phi2   vcmo vss sky130_fd_pr__nfet_01v8_lvt w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr16 cmp_n phi2_b vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=2   l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
* MIM bottom plates carry about 5 % of their value to substrate
Cw1  bg_p       vss 1f
Cw2  bg_n       vss 1f
Cw3  b1_p       vss 5f
Cw4  b1_n       vss 5f
Cw5  b2_p       vss 10f
Cw6  b2_n       vss 10f
Cw7  cmp_p      vss 5f
Cw8  cmp_n      vss 5f
Cw9  straight   vss 2f
Cw10 straight_b vss 2f
Cw11 cross      vss 2f
Cw12 cross_b    vss 2f
.ends gibis_adder
