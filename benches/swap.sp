Gibis input exchange of the first integrator and the adder
* ==============================================================================
* swap.sp  Straight and crossed input sampling of sw1 and the adder
* ==============================================================================
.param tclk   = 151.5n
.param tstart = 10n
.param vicm   = 0.9
.param vin    = 0.4
.param vcmi   = 0.75
.param vcmo   = 1.0
.param cload  = 0.1p

* ------------------------------------------------------------------------------
* Supply, clock and references
* ------------------------------------------------------------------------------
Vdd    vdd      0        {vdd}
Vclk   clk_src  0        PULSE(0 {vdd} {tstart} 1n 1n {tclk/2-1n} {tclk})
Rclk   clk_src  clk      50

Vrefp  refp_src 0        1.4
Vrefn  refn_src 0        0.4
Rrefp  refp_src vrefp    50
Rrefn  refn_src vrefn    50

* stand-ins for the bias outputs and the OTA virtual grounds
Vcmi   vcmi     0        {vcmi}
Vcmo   vcmo     0        {vcmo}

* ------------------------------------------------------------------------------
* Input, bits and mode
* ------------------------------------------------------------------------------
Vinp   inp_src  0        {vicm+vin/2}
Vinn   inn_src  0        {vicm-vin/2}
Rinp   inp_src  vin_p    1k
Rinn   inn_src  vin_n    1k

* the bit alternates so that every phi2 moves the bottom plates by 0.3 or 0.7 V
Vbit   bit      0        PULSE(0 {vdd} {tstart+tclk/4} 0.2n 0.2n {tclk-0.2n} {2*tclk})
Vbitb  bit_b    0        PULSE({vdd} 0 {tstart+tclk/4} 0.2n 0.2n {tclk-0.2n} {2*tclk})

* swap rises in the phi2 of cycle 3
.param tswap = {tstart + 3.75*tclk}
Vswap  swap_src 0        PWL(0 0 {tswap} 0 {tswap+1n} {vdd})
Rswap  swap_src swap     1k

* ------------------------------------------------------------------------------
* Cells under test
* ------------------------------------------------------------------------------
Xclk   vdd 0 clk phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b strobe dclk 0 gibis_clockgen
Xsw1   vdd 0 phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d 0 bit bit_b
+      vin_p vin_n vrefp vrefn vcmi vcmi vcmi vcmo vcmo
+      cs_top_p cs_in_p cs_z_p cs_top_n cs_in_n cs_z_n swap gibis_sw1
Xadd   vdd 0 phi1 phi1_b phi2 phi2_b vin_p vin_n vcmo vcmo vcmo vcmo vcmo
+      cmp_p cmp_n swap gibis_adder

* Cs1 as in gibis_int1, four input units and the zero unit per side
XCSP1  cs_top_p cs_in_p  sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCSP2  cs_top_p cs_in_p  sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCSP3  cs_top_p cs_in_p  sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCSP4  cs_top_p cs_in_p  sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCSP5  cs_top_p cs_z_p   sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCSN1  cs_top_n cs_in_n  sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCSN2  cs_top_n cs_in_n  sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCSN3  cs_top_n cs_in_n  sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCSN4  cs_top_n cs_in_n  sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCSN5  cs_top_n cs_z_n   sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* comparator input pair
Ccmpp  cmp_p    0        5f
Ccmpn  cmp_n    0        5f

* switch gates of sw2, the integrators and the comparator
Cphi1   phi1    0 {cload}
Cphi1b  phi1_b  0 {cload}
Cphi1d  phi1d   0 {cload}
Cphi1db phi1d_b 0 {cload}
Cphi2   phi2    0 {cload}
Cphi2b  phi2_b  0 {cload}

.csparam tclk   = {tclk}
.csparam tstart = {tstart}
.csparam vsup   = {vdd}
.csparam vin    = {vin}

.control
save phi1 phi2 cs_in_p cs_in_n xadd.bg_p xadd.bg_n
+ xsw1.straight xsw1.cross xsw1.selp xsw1.seln xadd.straight xadd.cross
let tstop = tstart + 8*tclk
tran 0.1n $&tstop 0 1n

let vhalf    = 0.5*vsup
let sw1_in   = v(cs_in_p) - v(cs_in_n)
let adder_in = v(xadd.bg_p) - v(xadd.bg_n)
let select   = v(xsw1.selp) + v(xsw1.seln)

* ------------------------------------------------------------------------------
* Cycles 1 to 7
* ------------------------------------------------------------------------------
* Cycles 1 to 3 sample straight and cycles 4 to 7 crossed. Each sample is the
* bottom-plate differential against +vin or -vin, taken 2 ns before phi1 falls
* through half supply. The release kicks that follow the edge are common to
* both modes and would hide the settled value.
let sw1_straight_error_uv   = 0
let sw1_cross_error_uv      = 0
let adder_straight_error_uv = 0
let adder_cross_error_uv    = 0
let release_lag_ns          = 1e9
let select_lead_ns          = 1e9
let adder_lead_ns           = 1e9
let sample_fail = 0
let timing_fail = 0
let missed_releases = 0

let k = 1
while k lt 8
  let mid1   = tstart + k*tclk + tclk/4
  let expect = vin
  if k ge 4
    let expect = -vin
  end

  * settled samples
  let tf = -1
  meas tran tf when v(phi1)=$&vhalf fall=1 td=$&mid1 > /dev/null
  let sample_fail = sample_fail + (tf lt 0)
  let ts = tf - 2e-9
  let sw1_at = -1e9
  meas tran sw1_at find sw1_in at=$&ts > /dev/null
  let adder_at = -1e9
  meas tran adder_at find adder_in at=$&ts > /dev/null
  let sample_fail = sample_fail + (sw1_at lt -1e8) + (adder_at lt -1e8)

  let sw1_error   = 1e6*abs(sw1_at - expect)
  let adder_error = 1e6*abs(adder_at - expect)
  if k lt 4
    if sw1_error gt sw1_straight_error_uv
      let sw1_straight_error_uv = sw1_error
    end
    if adder_error gt adder_straight_error_uv
      let adder_straight_error_uv = adder_error
    end
  else
    if sw1_error gt sw1_cross_error_uv
      let sw1_cross_error_uv = sw1_error
    end
    if adder_error gt adder_cross_error_uv
      let adder_cross_error_uv = adder_error
    end
  end

  * release after phi1 and before the DAC select or the adder reset
  let sw1_off = -1
  let adder_off = -1
  if k lt 4
    meas tran sw1_off   when v(xsw1.straight)=$&vhalf fall=1 td=$&mid1 > /dev/null
    meas tran adder_off when v(xadd.straight)=$&vhalf fall=1 td=$&mid1 > /dev/null
  else
    meas tran sw1_off   when v(xsw1.cross)=$&vhalf    fall=1 td=$&mid1 > /dev/null
    meas tran adder_off when v(xadd.cross)=$&vhalf    fall=1 td=$&mid1 > /dev/null
  end
  let sel_on = -1
  meas tran sel_on when select=$&vhalf rise=1 td=$&mid1 > /dev/null
  let phi2_on = -1
  meas tran phi2_on when v(phi2)=$&vhalf rise=1 td=$&mid1 > /dev/null
  let timing_fail = timing_fail + (tf lt 0) + (sel_on lt 0) + (phi2_on lt 0)

  * a pair that never closed in this cycle has no release to time
  let late = mid1 + tclk/2
  if sw1_off gt late
    let sw1_off = -1
  end
  if adder_off gt late
    let adder_off = -1
  end
  let missed_releases = missed_releases + (sw1_off lt 0) + (adder_off lt 0)
  if sw1_off gt 0
    let lag  = 1e9*(sw1_off - tf)
    let lead = 1e9*(sel_on - sw1_off)
    if lag lt release_lag_ns
      let release_lag_ns = lag
    end
    if lead lt select_lead_ns
      let select_lead_ns = lead
    end
  end
  if adder_off gt 0
    let room = 1e9*(phi2_on - adder_off)
    if room lt adder_lead_ns
      let adder_lead_ns = room
    end
  end

  let k = k + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let straight_error_uv = sw1_straight_error_uv
if adder_straight_error_uv gt straight_error_uv
  let straight_error_uv = adder_straight_error_uv
end
let cross_error_uv = sw1_cross_error_uv
if adder_cross_error_uv gt cross_error_uv
  let cross_error_uv = adder_cross_error_uv
end

if sample_fail eq 0
  print straight_error_uv cross_error_uv
  print sw1_straight_error_uv sw1_cross_error_uv adder_straight_error_uv adder_cross_error_uv
else
  echo "error: $&sample_fail sample measurements failed"
end
if timing_fail eq 0
  print missed_releases
  if missed_releases eq 0
    print release_lag_ns select_lead_ns adder_lead_ns
  end
else
  echo "error: $&timing_fail clock edge measurements failed"
end
.endc
.end
