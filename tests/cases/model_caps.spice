* Capacitors of two small cells, written for the model's netlist reader
.subckt cell_a vss top_p in_p sum_p out_p
X1 top_p in_p sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X2 top_p in_p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
X3 vss vss sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X4 sum_p out_p sky130_fd_pr__cap_mim_m3_1 l=2 w=2
Cw0 top_p in_p 1.5e-15
Cw1 sum_p vss 3f
CW_2 sum_p in_p
+ 0.002p
.ends cell_a
.subckt cell_b vss a b
XC1 a b sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
.ends cell_b
