* ota1_ac  First OTA gain, bandwidth and loop phase margins

* ==============================================================================
* ota1_ac.sp  First OTA gain, bandwidth and loop margins
* ==============================================================================
.param vicm = 0.9

* ------------------------------------------------------------------------------
* one integrator in the integration phase
* ------------------------------------------------------------------------------
.subckt integration vdd sum_p sum_n out_p out_n sumdc_p sumdc_n drive=0
ibias   0        ibias   10u
rbias   ibias    0       10meg
vrefp   refp_src 0       1.4
rrefp   refp_src vrefp_s 50
vrefn   refn_src 0       0.4
rrefn   refn_src vrefn_s 50
xbias   vdd 0 ibias vrefp_s vrefn_s vbn vbn2 vcn vcp vbp vcmi vcmo 0 gibis_bias
vicm    vicm     0       {vicm}

* phi2 closed, phi1 open
vphi1   phi1_src   0  0
vphi1b  phi1b_src  0  {vdd}
vphi2   phi2_src   0  {vdd}
vphi2b  phi2b_src  0  0
rphi1   phi1_src   phi1    50
rphi1b  phi1b_src  phi1_b  50
rphi2   phi2_src   phi2    50
rphi2b  phi2b_src  phi2_b  50

xdut vdd 0 vbn vcn vcp vbp vcmo phi1 phi1_b phi2 phi2_b sum_p sum_n out_p out_n
+ sum_p plate_p plate_p sum_n plate_n plate_n gibis_int1

* Cs1 bottom plates on the reference, an AC ground unless the copy drives them
vplatep plate_src_p  0  dc 0.9 ac {0.5*drive}
vplaten plate_src_n  0  dc 0.9 ac {-0.5*drive}
rplatep plate_src_p  plate_p  50
rplaten plate_src_n  plate_n  50

* wiring and switch junctions of the next stage
cload_p out_p  0  100f
cload_n out_n  0  100f

* Bench-only DC fixtures. sumdc is the summing-node DC that a differential
* feedback at vcmi + 0.9 - v(vicm) would give, and each copy ties it to its
* summing nodes through an inductor that is open above a few hertz. The CMFB
* node gets vout_cm - vcmo + vbp, the charge that the switched capacitors hold
* in steady state. Each fixture is limited to the rails, as the circuit that
* it stands for is: unlimited, they held one copy at a crossing in an operating
* point with vbp and the CMFB node above the supply (note on the ota1_ac
* fixture's DC state). Inside the rails they moved no figure at tt by more
* than 0.01 deg.
esum_p  sumdc_p  0  vol = 'min(max(v(vcmi) + 0.9 - v(vicm) + 0.5*(v(out_p) - v(out_n)), 0), v(vdd))'
esum_n  sumdc_n  0  vol = 'min(max(v(vcmi) + 0.9 - v(vicm) - 0.5*(v(out_p) - v(out_n)), 0), v(vdd))'
ecmfb   cmfbdc   0  vol = 'min(max(0.5*(v(out_p) + v(out_n)) - v(vcmo) + v(vbp), 0), v(vdd))'
lcmfb   cmfbdc   xdut.cmfb  1e9
.ends integration

vdd vdd 0 {vdd}

* ------------------------------------------------------------------------------
* OTA gain, closed loop, driven through the Cs1 plates
* ------------------------------------------------------------------------------
xgain vdd sumg_p sumg_n outg_p outg_n dcg_p dcg_n integration drive=1
lsumg_p dcg_p sumg_p 1e9
lsumg_n dcg_n sumg_n 1e9

* ------------------------------------------------------------------------------
* differential loop, from the reduced admittances of the summing node and output
* ------------------------------------------------------------------------------
* Cf1 joins the summing nodes and outputs inside the cell, so the loop can't
* be cut. Three copies give the 2x2 admittance between summing node and
* output with every other node in place: the forward copy has its summing
* nodes driven, the return copy its outputs held by the forward copy's, and
* the short copy its summing nodes held at AC ground while its outputs are
* driven. The loop gain is then taken for the input pair's gm alone, with the
* passive path through Cf1 kept in the return network, because that path
* gives the summing-node break a right-half-plane zero at gm/Cf that the
* closed loop does not have.
xfwd vdd sumf_p sumf_n outf_p outf_n dcf_p dcf_n integration
lsumf_p dcf_p   holdf_p  1e9
lsumf_n dcf_n   holdf_n  1e9
chldf_p holdf_p 0        1
chldf_n holdf_n 0        1
vinj_p  sumf_p  holdf_p  dc 0 ac 0.5
vinj_n  sumf_n  holdf_n  dc 0 ac -0.5

xret vdd sumr_p sumr_n outr_p outr_n dcr_p dcr_n integration
lsumr_p dcr_p sumr_p 1e9
lsumr_n dcr_n sumr_n 1e9
ehold_p outr_p 0 outf_p 0 1
ehold_n outr_n 0 outf_n 0 1

xdc vdd sumd_p sumd_n outd_p outd_n dcd_p dcd_n integration
lsumd_p dcd_p sumd_p 1e9
lsumd_n dcd_n sumd_n 1e9

xshort vdd sums_p sums_n outs_p outs_n dcs_p dcs_n integration
lsums_p dcs_p   holds_p  1e9
lsums_n dcs_n   holds_n  1e9
chlds_p holds_p 0        1
chlds_n holds_n 0        1
vsums_p sums_p  holds_p  dc 0
vsums_n sums_n  holds_n  dc 0
eouts_p drvs_p  0        outd_p 0 1
eouts_n drvs_n  0        outd_n 0 1
vouts_p outs_p  drvs_p   dc 0 ac 0.5
vouts_n outs_n  drvs_n   dc 0 ac -0.5

* ------------------------------------------------------------------------------
* common-mode loop, broken at the CMFB node
* ------------------------------------------------------------------------------
* The forward copy has its CMFB node driven through 1 F, the return copy has
* its outputs held by the forward copy's outputs. The product of the two
* transfers is the common-mode loop gain.
xcmf vdd sumc_p sumc_n outc_p outc_n dcc_p dcc_n integration
lsumc_p dcc_p sumc_p 1e9
lsumc_n dcc_n sumc_n 1e9
vcmtest cmtest 0 dc 0 ac 1
ccmtest cmtest xcmf.xdut.cmfb 1

xcmr vdd sumk_p sumk_n outk_p outk_n dck_p dck_n integration
lsumk_p dck_p sumk_p 1e9
lsumk_n dck_n sumk_n 1e9
ekeep_p outk_p 0 outc_p 0 1
ekeep_n outk_n 0 outc_n 0 1

.control
save v(sumg_p) v(sumg_n) v(outg_p) v(outg_n)
+ v(sumf_p) v(sumf_n) v(outf_p) v(outf_n) v(sumr_p) v(sumr_n)
+ i(vsums_p) i(vsums_n) i(vouts_p) i(vouts_n)
+ v(outc_p) v(outc_n) v(xcmf.xdut.cmfb) v(xcmr.xdut.cmfb)
ac dec 40 1 1g

* OTA gain into its load
let gain = (v(outg_p) - v(outg_n)) / (v(sumg_p) - v(sumg_n))
let gain_db = db(mag(gain[0]))

* reduced admittances, rows summing node (ys, yso) and output (yos, yo), and
* the loop gain for the input pair's gm with the reciprocal part of yos, which
* is yso, left in the return network
let hfwd = (v(outf_p) - v(outf_n)) / (v(sumf_p) - v(sumf_n))
let hret = (v(sumr_p) - v(sumr_n)) / (v(outf_p) - v(outf_n))
let yso = -(i(vsums_p) - i(vsums_n))
let yo = -(i(vouts_p) - i(vouts_n))
let ys = -yso / hret
let yos = -hfwd * yo
let tdiff = yso * (yso - yos) / (ys*yo - yso*yso)
let aload = ys * (yos - yso) / (ys*yo - yso*yso)

* common-mode loop gain
let hfwd = 0.5*(v(outc_p) + v(outc_n)) / v(xcmf.xdut.cmfb)
let hret = v(xcmr.xdut.cmfb) / (0.5*(v(outc_p) + v(outc_n)))
let tcm = -hfwd * hret

* Each crossing is searched from the top of the sweep down, and each phase is
* referred to its value at 10 kHz, because the DC fixtures shape the loops
* below a few kilohertz.
let freq = real(frequency)
let top = length(freq) - 1
let mid = 160

let curve = mag(aload)
let k = top
while (k > 0) and (curve[k-1] < 1)
  let k = k - 1
end
let ugb_mhz = 1e-6 * freq[k-1] * (freq[k]/freq[k-1])^(log10(curve[k-1])/(log10(curve[k-1]) - log10(curve[k])))

let curve = mag(tdiff)
let phase = 180/pi * cph(tdiff)
let phase = phase - 360*floor((phase[mid] + 180)/360)
let k = top
while (k > 0) and (curve[k-1] < 1)
  let k = k - 1
end
let share = log10(curve[k-1])/(log10(curve[k-1]) - log10(curve[k]))
let pm_deg = 180 + phase[k-1] + share*(phase[k] - phase[k-1])

let curve = mag(tcm)
let phase = 180/pi * cph(tcm)
let phase = phase - 360*floor((phase[mid] + 180)/360)
let k = top
while (k > 0) and (curve[k-1] < 1)
  let k = k - 1
end
let share = log10(curve[k-1])/(log10(curve[k-1]) - log10(curve[k]))
let cm_pm_deg = 180 + phase[k-1] + share*(phase[k] - phase[k-1])

echo "gain_db = $&gain_db"
echo "ugb_mhz = $&ugb_mhz"
echo "pm_deg = $&pm_deg"
echo "cm_pm_deg = $&cm_pm_deg"
.endc
.end
