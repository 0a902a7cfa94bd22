* ota2_ac  Second OTA loop phase margins

* ==============================================================================
* ota2_ac.sp  Second OTA differential and common-mode margins
* ==============================================================================

* ------------------------------------------------------------------------------
* one integrator in the integration phase
* ------------------------------------------------------------------------------
.subckt integration vdd fb_p fb_n sum_p sum_n out_p out_n
ibias   0        ibias   10u
rbias   ibias    0       10meg
vrefp   refp_src 0       1.4
rrefp   refp_src vrefp_s 50
vrefn   refn_src 0       0.4
rrefn   refn_src vrefn_s 50
xbias   vdd 0 ibias vrefp_s vrefn_s vbn vbn2 vcn vcp vbp vcmi vcmo 0 gibis_bias

* phi2 closed, phi1 open
vphi1   phi1_src   0  0
vphi1b  phi1b_src  0  {vdd}
vphi2   phi2_src   0  {vdd}
vphi2b  phi2b_src  0  0
rphi1   phi1_src   phi1    50
rphi1b  phi1b_src  phi1_b  50
rphi2   phi2_src   phi2    50
rphi2b  phi2b_src  phi2_b  50

xdut vdd 0 vbn2 vcn vcp vbp vcmo phi1 phi1_b phi2 phi2_b sum_p sum_n out_p out_n
+ fb_p vcmo fb_n vcmo fb_p out_p fb_n out_n gibis_int2

* Cs2 bottom plates sit on vcmo in this phase, an AC ground through its
* decoupling capacitor

* wiring and switch junctions of the next stage
cload_p out_p  0  100f
cload_n out_n  0  100f

* Bench-only DC fixtures, open above a few hertz. The summing nodes get their
* DC from a differential feedback fixture at vcmi, and the CMFB node gets
* vout_cm - vcmo + vbp, which is the charge that the switched capacitors hold
* in steady state.
esum_p  sumdc_p  0  vol = 'v(vcmi) + 0.5*(v(out_p) - v(out_n))'
esum_n  sumdc_n  0  vol = 'v(vcmi) - 0.5*(v(out_p) - v(out_n))'
lsum_p  sumdc_p  fb_p  1e9
lsum_n  sumdc_n  fb_n  1e9
ecmfb   cmfbdc   0  vol = '0.5*(v(out_p) + v(out_n)) - v(vcmo) + v(vbp)'
lcmfb   cmfbdc   xdut.cmfb  1e9
.ends integration

vdd vdd 0 {vdd}

* ------------------------------------------------------------------------------
* differential loop, voltage and current injection at the summing nodes
* ------------------------------------------------------------------------------
xvolt vdd fbv_p fbv_n sumv_p sumv_n outv_p outv_n integration
vinjv_p sumv_p fbv_p dc 0 ac 0.5
vinjv_n sumv_n fbv_n dc 0 ac -0.5

xcurr vdd fbi_p fbi_n sumi_p sumi_n outi_p outi_n integration
vx_p    fbi_p   ji_p    0
vx_n    fbi_n   ji_n    0
vy_p    ji_p    sumi_p  0
vy_n    ji_n    sumi_n  0
iinj_p  0  ji_p  dc 0 ac 0.5
iinj_n  0  ji_n  dc 0 ac -0.5

* ------------------------------------------------------------------------------
* common-mode loop, broken at the CMFB node
* ------------------------------------------------------------------------------
* The forward copy has its CMFB node driven through 1 F, the return copy has
* its outputs held by the forward copy's outputs. The product of the two
* transfers is the common-mode loop gain.
xfwd vdd fbf_p fbf_n fbf_p fbf_n outf_p outf_n integration
vcmtest cmtest 0 dc 0 ac 1
ccmtest cmtest xfwd.xdut.cmfb 1

xret vdd fbr_p fbr_n fbr_p fbr_n outr_p outr_n integration
ehold_p outr_p 0 outf_p 0 1
ehold_n outr_n 0 outf_n 0 1

.control
save v(sumv_p) v(sumv_n) v(fbv_p) v(fbv_n)
+ i(vx_p) i(vx_n) i(vy_p) i(vy_n)
+ v(outf_p) v(outf_n) v(xfwd.xdut.cmfb) v(xret.xdut.cmfb)
ac dec 40 1 1g

* differential loop gain from both injections
let tv = -(v(fbv_p) - v(fbv_n)) / (v(sumv_p) - v(sumv_n))
let ti = -(i(vx_p) - i(vx_n)) / (i(vy_p) - i(vy_n))
let tdiff = (tv*ti - 1) / (tv + ti + 2)

* common-mode loop gain
let hfwd = 0.5*(v(outf_p) + v(outf_n)) / v(xfwd.xdut.cmfb)
let hret = v(xret.xdut.cmfb) / (0.5*(v(outf_p) + v(outf_n)))
let tcm = -hfwd * hret

* Each crossing is searched from the top of the sweep down, and each phase is
* referred to its value at 10 kHz, because the DC fixtures shape the loops
* below a few kilohertz.
let freq = real(frequency)
let top = length(freq) - 1
let mid = 160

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

echo "pm_deg = $&pm_deg"
echo "cm_pm_deg = $&cm_pm_deg"
.endc
.end
