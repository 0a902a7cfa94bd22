* ==============================================================================
* modes.spice  Mode pins of the converter benches
* ==============================================================================
* osr = 01 (M = 256), chop = 0 and pd = 0 unless a bench sets the parameters
.param osr1_level = 0
.param osr0_level = {vdd}
.param chop_level = 0
.param pd_level   = 0

Vosr1  osr1_src 0 {osr1_level}
Vosr0  osr0_src 0 {osr0_level}
Vchop  chop_src 0 {chop_level}
Vpd    pd_src   0 {pd_level}
Rosr1  osr1_src osr1 1k
Rosr0  osr0_src osr0 1k
Rchop  chop_src chop 1k
Rpd    pd_src   pd   1k
