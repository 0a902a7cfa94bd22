* ==============================================================================
* sources.spice  Reference, clock and bias sources of the converter benches
* ==============================================================================
.param tclk   = 151.5n
.param tstart = 10n
.param vicm   = 0.9

* reference through 50 Ohm, sense pins on their own resistors
Vrefp  refp_src 0       1.4
Vrefn  refn_src 0       0.4
Rrefp  refp_src vrefp   50
Rrefps refp_src vrefp_s 50
Rrefn  refn_src vrefn   50
Rrefns refn_src vrefn_s 50

* clock, phi1 while high
Vclk   clk_src  0       PULSE(0 {vdd} {tstart} 1n 1n {tclk/2-1n} {tclk})
Rclk   clk_src  clk     50

* bias current
Ibias  0        ibias   10u
Ribias ibias    0       10meg
