Gibis comparator and clock generator timing
* ==============================================================================
* comparator.sp  Comparator decision, ties and clock phases
* ==============================================================================
.param tclk   = 151.5n
.param tstart = 5n
.param vcm    = 1.0
.param cload  = 0.2p
.param ctop   = 350f

* ------------------------------------------------------------------------------
* Supply and clock
* ------------------------------------------------------------------------------
Vdd    vdd      0        {vdd}
Vclk   clk_src  0        PULSE(0 {vdd} {tstart} 1n 1n {tclk/2-1n} {tclk})
Rclk   clk_src  clk      50

* ------------------------------------------------------------------------------
* Adder top plates
* ------------------------------------------------------------------------------
* Ten cycles at zero input, then +1 mV and -1 mV on alternate cycles. The step
* lands in mid phi1 while the StrongARM is reset.
Vcm    cm       0        {vcm}
Vstp   cm       stp_p    PULSE(0 -0.5m {tstart+10*tclk+tclk/4} 1n 1n 10u 20u)
Valtp  stp_p    src_p    PULSE(0 1m    {tstart+11*tclk+tclk/4} 1n 1n {tclk-1n} {2*tclk})
Vstn   cm       stp_n    PULSE(0 0.5m  {tstart+10*tclk+tclk/4} 1n 1n 10u 20u)
Valtn  stp_n    src_n    PULSE(0 -1m   {tstart+11*tclk+tclk/4} 1n 1n {tclk-1n} {2*tclk})
Ctopp  src_p    cmp_p    {ctop}
Ctopn  src_n    cmp_n    {ctop}

* DC-setting fixture only, 350 us time constant
Rdcp   src_p    cmp_p    1g
Rdcn   src_n    cmp_n    1g

* ------------------------------------------------------------------------------
* Cells under test
* ------------------------------------------------------------------------------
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

* DAC select gates and decimator input
Cbit    bit     0 10f
Cbitb   bit_b   0 10f

.csparam tclk   = {tclk}
.csparam tstart = {tstart}
.csparam vsup   = {vdd}

.control
set num_threads=1
* A 1 mV decision is lost in the default 1e-3 relative tolerance, which at
* ss_cold flipped every decision of the alternating pattern.
option reltol=1e-4
save phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b strobe dclk bit bit_b xcmp.q vdd#branch
let tstop = tstart + 18*tclk + 10n
tran 0.1n $&tstop 0 1n

let vhalf = 0.5*vsup
let vlow  = 0.1*vsup
let vhigh = 0.9*vsup

* a failed meas keeps the value it had, so every one starts from a value it
* cannot return, and each group of figures counts its own failures
let clock_fail  = 0
let decide_fail = 0
let bits_fail   = 0
let tie_fail    = 0

* ------------------------------------------------------------------------------
* Cycles 2 to 17
* ------------------------------------------------------------------------------
let gap_ns       = 1e9
let lag_min_ns   = 1e9
let lag_max_ns   = -1e9
let dclk_ns      = 1e9
let dclk_room_ns = 1e9
let decide_ns    = -1e9
let slack_ns     = 1e9
let lead_ns      = 1e9
let wrong_bits   = 0
let tie_errors   = 0

let both_high = (v(bit) gt vhalf) * (v(bit_b) gt vhalf) * (v(phi2d) gt vhalf)

let k = 2
while k lt 18
  let mid1 = tstart + k*tclk + tclk/4
  let mid2 = mid1 + tclk/2
  let next = mid1 + tclk

  * edge times after mid phi1
  let f1 = -1
  meas tran f1  when v(phi1)=$&vhalf   fall=1 td=$&mid1 > /dev/null
  let f1d = -1
  meas tran f1d when v(phi1d)=$&vhalf  fall=1 td=$&mid1 > /dev/null
  let rs = -1
  meas tran rs  when v(strobe)=$&vhalf rise=1 td=$&mid1 > /dev/null
  let r2 = -1
  meas tran r2  when v(phi2)=$&vhalf   rise=1 td=$&mid1 > /dev/null
  let r2d = -1
  meas tran r2d when v(phi2d)=$&vhalf  rise=1 td=$&mid1 > /dev/null
  let rk = -1
  meas tran rk  when v(dclk)=$&vhalf   rise=1 td=$&mid1 > /dev/null
  let f2d = -1
  meas tran f2d when v(phi2d)=$&vhalf  fall=1 td=$&mid1 > /dev/null

  * edge times after mid phi2
  let f2 = -1
  meas tran f2  when v(phi2)=$&vhalf   fall=1 td=$&mid2 > /dev/null
  let r1 = -1
  meas tran r1  when v(phi1)=$&vhalf   rise=1 td=$&mid2 > /dev/null

  let clock_fail = clock_fail + (f1 lt 0) + (f1d lt 0) + (rs lt 0) + (r2 lt 0) + (r2d lt 0)
  let clock_fail = clock_fail + (rk lt 0) + (f2d lt 0) + (f2 lt 0) + (r1 lt 0)

  * gaps and lags
  let gap_a  = (r2 - f1)*1e9
  let gap_b  = (r1 - f2)*1e9
  let lag_1  = (f1d - f1)*1e9
  let lag_2  = (r2d - r2)*1e9
  let dk_lag = (rk - r2d)*1e9
  let room   = (f2d - rk)*1e9
  if gap_a lt gap_ns
    let gap_ns = gap_a
  end
  if gap_b lt gap_ns
    let gap_ns = gap_b
  end
  if lag_1 lt lag_min_ns
    let lag_min_ns = lag_1
  end
  if lag_2 lt lag_min_ns
    let lag_min_ns = lag_2
  end
  if lag_1 gt lag_max_ns
    let lag_max_ns = lag_1
  end
  if lag_2 gt lag_max_ns
    let lag_max_ns = lag_2
  end
  if dk_lag lt dclk_ns
    let dclk_ns = dk_lag
  end
  if room lt dclk_room_ns
    let dclk_room_ns = room
  end

  * ties, zero input up to cycle 9
  if k lt 10
    let tie_max = -1
    meas tran tie_max max both_high from=$&mid1 to=$&next > /dev/null
    let tie_fail   = tie_fail + (tie_max lt 0)
    let tie_errors = tie_errors + (tie_max gt 0.5)
  end

  * decisions, +1 mV on even cycles from cycle 10
  if k ge 10
    let bit_mid = -1e9
    meas tran bit_mid find v(bit) at=$&mid2 > /dev/null
    let bits_fail   = bits_fail + (bit_mid lt -1)
    let expect      = (k % 2) eq 0
    let wrong_bits  = wrong_bits + ((bit_mid gt vhalf) ne expect)
  end

  * q toggles on every cycle from 11
  if k ge 11
    let tq = -1
    meas tran tq when v(xcmp.q)=$&vhalf cross=1 td=$&mid1 > /dev/null
    let decide_fail = decide_fail + (tq lt 0) + (tq gt mid2)
    let decide = (tq - rs)*1e9
    let slack  = (r2 - rs)*1e9 - decide
    if decide gt decide_ns
      let decide_ns = decide
    end
    if slack lt slack_ns
      let slack_ns = slack
    end

    * lead of the settled bit (10 % or 90 % of the supply) before dclk rises
    let tb = -1
    if (k % 2) eq 0
      meas tran tb when v(bit)=$&vhigh rise=1 td=$&mid1 > /dev/null
    else
      meas tran tb when v(bit)=$&vlow  fall=1 td=$&mid1 > /dev/null
    end
    let decide_fail = decide_fail + (tb lt 0) + (tb gt rk)
    let lead = (rk - tb)*1e9
    if lead lt lead_ns
      let lead_ns = lead
    end
  end

  let k = k + 1
end

* ------------------------------------------------------------------------------
* Output edges, 10 to 90 %, in cycle 16
* ------------------------------------------------------------------------------
let start   = tstart + 16*tclk
let edge_ns = -1e9
foreach net phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b strobe dclk
  let t_rise = -1
  meas tran t_rise trig v($net) val=$&vlow  rise=1 td=$&start targ v($net) val=$&vhigh rise=1 td=$&start > /dev/null
  let t_fall = -1
  meas tran t_fall trig v($net) val=$&vhigh fall=1 td=$&start targ v($net) val=$&vlow  fall=1 td=$&start > /dev/null
  let clock_fail = clock_fail + (t_rise lt 0) + (t_fall lt 0)
  if t_rise*1e9 gt edge_ns
    let edge_ns = t_rise*1e9
  end
  if t_fall*1e9 gt edge_ns
    let edge_ns = t_fall*1e9
  end
end

* ------------------------------------------------------------------------------
* Supply power over cycles 2 to 17
* ------------------------------------------------------------------------------
let t_from = tstart + 2*tclk
let t_to   = tstart + 18*tclk
let i_avg  = 1
meas tran i_avg avg i(vdd) from=$&t_from to=$&t_to > /dev/null
let power_uw = -i_avg*vsup*1e6

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
if clock_fail eq 0
  print gap_ns lag_min_ns lag_max_ns dclk_ns dclk_room_ns edge_ns
else
  echo "error: $&clock_fail clock measurements failed"
end
if decide_fail eq 0
  let decision_lead_ns = lead_ns
  print decide_ns slack_ns decision_lead_ns
else
  echo "error: $&decide_fail decision time measurements failed"
end
if bits_fail eq 0
  print wrong_bits
else
  echo "error: $&bits_fail bit level measurements failed"
end
if tie_fail eq 0
  print tie_errors
else
  echo "error: $&tie_fail tie measurements failed"
end
if i_avg lt 0
  print power_uw
else
  echo "error: supply current measurement failed"
end
.endc
.end
