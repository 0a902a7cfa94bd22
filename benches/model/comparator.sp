Gibis model, comparator trip points and clock windows
* ==============================================================================
* comparator.sp  Comparator trip points, hysteresis and phase windows
* ==============================================================================
.include HEADER
.include NETLIST
.param tclk  = 151.5n
.param vcm   = 1.0
.param cload = 0.2p
.param ctop  = 350f

Vdd    vdd      0        {vdd}
Vclk   clk_src  0        PULSE(0 {vdd} 5n 1n 1n {tclk/2-1n} {tclk})
Rclk   clk_src  clk      50

* ------------------------------------------------------------------------------
* adder top plates, a staircase that rises and falls one step a cycle
* ------------------------------------------------------------------------------
Vcm    cm       0        {vcm}
Vrmpp  src_p    cm       PWL(RAMP_P)
Vrmpn  src_n    cm       PWL(RAMP_N)
Ctopp  src_p    cmp_p    {ctop}
Ctopn  src_n    cmp_n    {ctop}

* DC-setting fixture only, 350 us time constant
Rdcp   cm       cmp_p    1g
Rdcn   cm       cmp_n    1g

Xclk   vdd 0 clk phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b strobe dclk 0 gibis_clockgen
Xcmp   vdd 0 cmp_p cmp_n strobe phi2 phi2_b bit bit_b gibis_comparator

* switch gates and wiring of the level above
Cphi1   phi1    0 {cload}
Cphi1b  phi1_b  0 {cload}
Cphi1d  phi1d   0 {cload}
Cphi1db phi1d_b 0 {cload}
Cphi2   phi2    0 {cload}
Cphi2b  phi2_b  0 {cload}
Cphi2d  phi2d   0 {cload}
Cphi2db phi2d_b 0 {cload}
Cstrobe strobe  0 {cload}
Cdclk   dclk    0 {cload}
Cbit    bit     0 10f
Cbitb   bit_b   0 10f

.control
* a 0.2 mV step is lost in the default relative tolerance
option reltol=1e-4
save phi1 phi2 phi2d bit cmp_p cmp_n
tran 0.1n STOP_TIME 0 1n
linearize phi1 phi2 phi2d bit cmp_p cmp_n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata FOLDER/comparator.txt phi1 phi2 phi2d bit cmp_p cmp_n
.endc
.end
