* ==============================================================================
* gibis_modulator.spice  Second-order CIFF loop on transistors
* ==============================================================================
.subckt gibis_modulator vdd vss ibias vrefp vrefn vrefp_s vrefn_s vin_p vin_n clk
+ intrst bit dclk swap pd

* ------------------------------------------------------------------------------
* Bias and clocks
* ------------------------------------------------------------------------------
xbias  vdd vss ibias vrefp_s vrefn_s vbn vbn2 vcn vcp vbp vcmi vcmo pd gibis_bias
xclock vdd vss clk phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b strobe dclk
+      pd gibis_clockgen

* ------------------------------------------------------------------------------
* First integrator
* ------------------------------------------------------------------------------
xsw1   vdd vss phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d intrst bit bit_b
+      vin_p vin_n vrefp vrefn vcmi sum1_p sum1_n x1_p x1_n
+      cs1_top_p cs1_in_p cs1_z_p cs1_top_n cs1_in_n cs1_z_n swap gibis_sw1
xint1  vdd vss vbn vcn vcp vbp vcmo phi1 phi1_b phi2 phi2_b sum1_p sum1_n x1_p x1_n
+      cs1_top_p cs1_in_p cs1_z_p cs1_top_n cs1_in_n cs1_z_n gibis_int1

* ------------------------------------------------------------------------------
* Second integrator
* ------------------------------------------------------------------------------
xsw2   vdd vss phi1 phi1_b phi1d phi1d_b phi2 phi2_b intrst x1_p x1_n vcmi vcmo
+      sum2_p sum2_n x2_p x2_n cs2_top_p cs2_bot_p cs2_top_n cs2_bot_n gibis_sw2
xint2  vdd vss vbn2 vcn vcp vbp vcmo phi1 phi1_b phi2 phi2_b sum2_p sum2_n x2_p x2_n
+      cs2_top_p cs2_bot_p cs2_top_n cs2_bot_n
+      sum2_p x2_p sum2_n x2_n gibis_int2

* ------------------------------------------------------------------------------
* Adder and quantizer
* ------------------------------------------------------------------------------
xadder vdd vss phi1 phi1_b phi2 phi2_b vin_p vin_n x1_p x1_n x2_p x2_n vcmo
+      cmp_p cmp_n swap gibis_adder
xcomp  vdd vss cmp_p cmp_n strobe phi2 phi2_b bit bit_b gibis_comparator
.ends gibis_modulator
