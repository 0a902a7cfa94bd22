Gibis analog power by block
* ==============================================================================
* block_power.sp  Supply power of each analog block at typical
* ==============================================================================
.include $ROOT/benches/sources.spice

* ------------------------------------------------------------------------------
* Loop with one supply meter per block
* ------------------------------------------------------------------------------
* the same netlist as gibis_modulator, except that each block takes its supply
* through its own 0 V meter
.subckt metered_modulator vdd vss ibias vrefp vrefn vrefp_s vrefn_s vin_p vin_n clk
+ intrst bit dclk
Vm_bias   vdd vdd_bias   0
Vm_clock  vdd vdd_clock  0
Vm_sw1    vdd vdd_sw1    0
Vm_int1   vdd vdd_int1   0
Vm_sw2    vdd vdd_sw2    0
Vm_int2   vdd vdd_int2   0
Vm_adder  vdd vdd_adder  0
Vm_comp   vdd vdd_comp   0

xbias  vdd_bias vss ibias vrefp_s vrefn_s vbn vbn2 vcn vcp vbp vcmi vcmo vss gibis_bias
xclock vdd_clock vss clk phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b strobe dclk
+      vss gibis_clockgen
xsw1   vdd_sw1 vss phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d intrst bit bit_b
+      vin_p vin_n vrefp vrefn vcmi sum1_p sum1_n x1_p x1_n
+      cs1_top_p cs1_in_p cs1_z_p cs1_top_n cs1_in_n cs1_z_n vss gibis_sw1
xint1  vdd_int1 vss vbn vcn vcp vbp vcmo phi1 phi1_b phi2 phi2_b sum1_p sum1_n x1_p x1_n
+      cs1_top_p cs1_in_p cs1_z_p cs1_top_n cs1_in_n cs1_z_n gibis_int1
xsw2   vdd_sw2 vss phi1 phi1_b phi1d phi1d_b phi2 phi2_b intrst x1_p x1_n vcmi vcmo
+      sum2_p sum2_n x2_p x2_n cs2_top_p cs2_bot_p cs2_top_n cs2_bot_n gibis_sw2
xint2  vdd_int2 vss vbn2 vcn vcp vbp vcmo phi1 phi1_b phi2 phi2_b sum2_p sum2_n x2_p x2_n
+      cs2_top_p cs2_bot_p cs2_top_n cs2_bot_n
+      sum2_p x2_p sum2_n x2_n gibis_int2
xadder vdd_adder vss phi1 phi1_b phi2 phi2_b vin_p vin_n x1_p x1_n x2_p x2_n vcmo
+      cmp_p cmp_n vss gibis_adder
xcomp  vdd_comp vss cmp_p cmp_n strobe phi2 phi2_b bit bit_b gibis_comparator
.ends metered_modulator

xloop vdd 0 ibias vrefp vrefn vrefp_s vrefn_s vin_p vin_n clk intrst bit dclk
+     metered_modulator

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* +0.4 V input, one integrator reset in cycle 66, then 128 cycles of a
* conversion; the reset line is driven as the reset buffer of gibis_adc drives it
.param vin  = 0.4
.param trst = {tstart + 66*tclk}
Vinp   inp_src 0 {vicm+vin/2}
Vinn   inn_src 0 {vicm-vin/2}
Rinp   inp_src vin_p 1k
Rinn   inn_src vin_n 1k
Vdd    vdd     0 PWL(0 0 1u {vdd})
Vrst   rst_src 0 PWL(0 {vdd} {trst+tclk} {vdd} {trst+tclk+0.5n} 0)
Rrst   rst_src intrst 200

.save v(vdd) vdd#branch vrefp#branch vrefn#branch
+ v.xloop.vm_bias#branch v.xloop.vm_clock#branch v.xloop.vm_sw1#branch
+ v.xloop.vm_int1#branch v.xloop.vm_sw2#branch v.xloop.vm_int2#branch
+ v.xloop.vm_adder#branch v.xloop.vm_comp#branch

.control
tran 10n 29.6u 0 2n
* window: cycles 67 to 194, after the integrator reset in cycle 66
meas tran bias_a avg i(v.xloop.vm_bias) from=10.1605u to=29.5525u
meas tran clock_a avg i(v.xloop.vm_clock) from=10.1605u to=29.5525u
meas tran sw1_a avg i(v.xloop.vm_sw1) from=10.1605u to=29.5525u
meas tran int1_a avg i(v.xloop.vm_int1) from=10.1605u to=29.5525u
meas tran sw2_a avg i(v.xloop.vm_sw2) from=10.1605u to=29.5525u
meas tran int2_a avg i(v.xloop.vm_int2) from=10.1605u to=29.5525u
meas tran adder_a avg i(v.xloop.vm_adder) from=10.1605u to=29.5525u
meas tran comp_a avg i(v.xloop.vm_comp) from=10.1605u to=29.5525u
meas tran vdd_v avg v(vdd) from=10.1605u to=29.5525u
meas tran supply_a avg i(vdd) from=10.1605u to=29.5525u
meas tran refp_a avg i(vrefp) from=10.1605u to=29.5525u
meas tran refn_a avg i(vrefn) from=10.1605u to=29.5525u
let bias_w = 1e6 * vdd_v * bias_a
echo "bias_uw = $&bias_w"
let clock_w = 1e6 * vdd_v * clock_a
echo "clock_uw = $&clock_w"
let sw1_w = 1e6 * vdd_v * sw1_a
echo "sw1_uw = $&sw1_w"
let int1_w = 1e6 * vdd_v * int1_a
echo "int1_uw = $&int1_w"
let sw2_w = 1e6 * vdd_v * sw2_a
echo "sw2_uw = $&sw2_w"
let int2_w = 1e6 * vdd_v * int2_a
echo "int2_uw = $&int2_w"
let adder_w = 1e6 * vdd_v * adder_a
echo "adder_uw = $&adder_w"
let comp_w = 1e6 * vdd_v * comp_a
echo "comp_uw = $&comp_w"
let reference_w = -1e6 * (1.4 * refp_a + 0.4 * refn_a)
echo "reference_uw = $&reference_w"
let total_w = -1e6 * vdd_v * supply_a + reference_w
echo "total_uw = $&total_w"
.endc
.end
