Gibis model, StrongARM input noise in its integration phase
* ==============================================================================
* strongarm_noise.sp  Comparator input-referred noise density
* ==============================================================================
.include HEADER
.include NETLIST
.param vcm = 1.0

Vdd    vdd      0  {vdd}
Vcm    cm       0  {vcm}

* ------------------------------------------------------------------------------
* integration phase held for .noise
* ------------------------------------------------------------------------------
* The tail conducts and the latch outputs are held at their precharge level
* through inductors, which are open at the frequencies of interest, so the
* input-referred density is that of the first stage in integration.
Vnin   np       cm dc 0 ac 1
Xhold  vdd 0 np cm vdd phi2 phi2_b hbit hbit_b gibis_comparator
Vphi2  phi2     0  0
Vphi2b phi2_b   0  {vdd}
Lholdp vdd      xhold.out_p  1e6
Lholdn vdd      xhold.out_n  1e6

.control
option sparse
noise v(xhold.out_p, xhold.out_n) Vnin lin 1 100meg 100meg
setplot noise1
let density = inoise_spectrum
echo "input_density = $&density"
.endc
.end
