Gibis model, StrongARM integration time
* ==============================================================================
* strongarm_time.sp  Comparator integration time at 1 mV
* ==============================================================================
.include HEADER
.include NETLIST
.param vcm = 1.0

Vdd    vdd      0  {vdd}
Vcm    cm       0  {vcm}

* ------------------------------------------------------------------------------
* integration time, 1 mV at the inputs
* ------------------------------------------------------------------------------
Vstb   stb_src  0  PULSE(0 {vdd} 2n 0.2n 0.2n 20n 40n)
Rstb   stb_src  strobe 50
Vtp    tp       cm 0.5m
Vtn    tn       cm -0.5m
Xtime  vdd 0 tp tn strobe phi2 phi2_b bit bit_b gibis_comparator
Vphi2  phi2     0  0
Vphi2b phi2_b   0  {vdd}

.control
save v(vdd) v(strobe) v(xtime.out_p) v(xtime.out_n)
tran 5p 12n
let outcm = (v(xtime.out_p) + v(xtime.out_n))/2
let drop  = v(vdd) - outcm
meas tran t_strobe when v(strobe)=0.9 rise=1
meas tran t_end    when drop=0.4 rise=1
let integration = t_end - t_strobe
echo "integration_s = $&integration"
.endc
.end
