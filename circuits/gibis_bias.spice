* ==============================================================================
* gibis_bias.spice  Bias voltages from device replicas, vcmo divider
* ==============================================================================
.subckt gibis_bias vdd vss ibias vrefp_s vrefn_s vbn vbn2 vcn vcp vbp vcmi vcmo pd

* ------------------------------------------------------------------------------
* NMOS reference
* ------------------------------------------------------------------------------
* The DAC step lifts OTA1's tail node by about 170 mV and kicks vbn through
* the tail's drain-gate capacitance. XCBNA to XCBND keep that kick near 1 mV,
* and XRF is short so that vbn still settles within the start-up time.
XMN0   ibias   ibias   vss     vss  sky130_fd_pr__nfet_01v8    w=40    l=2    ad=11.6   as=11.6   pd=80.58   ps=80.58  $ tail density at 10 uA
XRF    ibias   vbn     vss  sky130_fd_pr__res_high_po w=0.35 l=50     $ about 1.4 us with 17 pF on vbn
XCBNA  vbn     vss     sky130_fd_pr__cap_mim_m3_1 w=40 l=40           $ four units, 12.8 pF against the tail kick
XCBNB  vbn     vss     sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XCBNC  vbn     vss     sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XCBND  vbn     vss     sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XRF2   ibias   vbn2    vss  sky130_fd_pr__res_high_po w=0.35 l=100    $ second integrator's own tail line
XCBN2  vbn2    vss     sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* ------------------------------------------------------------------------------
* PMOS cascode gate
* ------------------------------------------------------------------------------
* A narrow long diode sits one load Vsd below the cascode Vsg, so the load
* Vsd follows the PMOS devices and not a poly drop.
XMPC   vcp     vcp     vdd     vdd  sky130_fd_pr__pfet_01v8    w=1     l=1.6  ad=0.29   as=0.29   pd=2.58    ps=2.58   $ strong inversion, sets the load Vsd
XMNC   vcp     vbn     vss     vss  sky130_fd_pr__nfet_01v8    w=12    l=2    ad=3.48   as=3.48   pd=24.58   ps=24.58  $ tail density at 3 uA

* ------------------------------------------------------------------------------
* PMOS load gate reference
* ------------------------------------------------------------------------------
* The diode is cascoded so that the load replica sits at the load Vsd.
XMPB1  src_bp  vbp     vdd     vdd  sky130_fd_pr__pfet_01v8    w=8     l=1    ad=2.32   as=2.32   pd=16.58   ps=16.58  $ load density
XMPB2  vbp     vcp     src_bp  vdd  sky130_fd_pr__pfet_01v8    w=6     l=0.5  ad=1.74   as=1.74   pd=12.58   ps=12.58  $ cascode density
XMNB   vbp     vbn     vss     vss  sky130_fd_pr__nfet_01v8    w=12    l=2    ad=3.48   as=3.48   pd=24.58   ps=24.58  $ tail density at 3 uA
XCBP   vdd     vbp     sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ holds vbp against CMFB charge

* ------------------------------------------------------------------------------
* tail node replica
* ------------------------------------------------------------------------------
* src_t stands for the OTA tail node. It is a strong-inversion diode voltage
* less a follower Vgs, held by the follower against the 6 uA of the vcn and
* vcmi legs. XMTS sinks 9 uA at the tail density and sees the tail Vds.
XMPA1  src_a   vbp     vdd     vdd  sky130_fd_pr__pfet_01v8    w=8     l=1    ad=2.32   as=2.32   pd=16.58   ps=16.58  $ load density
XMPA2  gate_a  vcp     src_a   vdd  sky130_fd_pr__pfet_01v8    w=6     l=0.5  ad=1.74   as=1.74   pd=12.58   ps=12.58  $ cascode density
XMDA   gate_a  gate_a  vss     vss  sky130_fd_pr__nfet_01v8    w=1     l=4    ad=0.29   as=0.29   pd=2.58    ps=2.58   $ strong inversion, sets the tail Vds
XMFB   vdd     gate_a  src_t   vss  sky130_fd_pr__nfet_01v8    w=12    l=0.5  ad=3.48   as=3.48   pd=24.58   ps=24.58  $ follower at about 3 uA
XMTS   src_t   vbn     vss     vss  sky130_fd_pr__nfet_01v8    w=37.8  l=2    ad=10.962 as=10.962 pd=76.18   ps=76.18  $ tail density at 9 uA

* ------------------------------------------------------------------------------
* NMOS cascode gate
* ------------------------------------------------------------------------------
* A narrow long diode on the tail replica puts the input pair drain one pair
* Vds above the tail node, so both follow the NMOS devices. vcn sits only 0.39 V
* under vdd at ss_hot, which leaves no room for a cascoded source, so the leg is
* fed by one load replica that keeps its margin at every corner.
XMPN1  vcn     vbp     vdd     vdd  sky130_fd_pr__pfet_01v8    w=8     l=1    ad=2.32   as=2.32   pd=16.58   ps=16.58  $ load density, about 3 uA
XMNN   vcn     vcn     src_t   vss  sky130_fd_pr__nfet_01v8    w=1     l=5    ad=0.29   as=0.29   pd=2.58    ps=2.58   $ strong inversion, sets the pair Vds

* ------------------------------------------------------------------------------
* input common-mode replica
* ------------------------------------------------------------------------------
XMPR1  src_r   vbp     vdd     vdd  sky130_fd_pr__pfet_01v8    w=8     l=1    ad=2.32   as=2.32   pd=16.58   ps=16.58  $ load density
XMPR2  vcmi    vcp     src_r   vdd  sky130_fd_pr__pfet_01v8    w=6     l=0.5  ad=1.74   as=1.74   pd=12.58   ps=12.58  $ cascode density
XMNR   vcmi    vcmi    src_t   vss  sky130_fd_pr__nfet_01v8    w=12    l=0.5  ad=3.48   as=3.48   pd=24.58   ps=24.58  $ input pair density
XCCI   vcmi    vss     sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ------------------------------------------------------------------------------
* output common-mode divider
* ------------------------------------------------------------------------------
* two units above and three below give 1.0 V
XRD1   vrefp_s div_1   vss  sky130_fd_pr__res_high_po w=0.35 l=100  
XRD2   div_1   vcmo    vss  sky130_fd_pr__res_high_po w=0.35 l=100  
XRD3   vcmo    div_2   vss  sky130_fd_pr__res_high_po w=0.35 l=100  
XRD4   div_2   div_3   vss  sky130_fd_pr__res_high_po w=0.35 l=100  
XRD5   div_3   vrefn_s vss  sky130_fd_pr__res_high_po w=0.35 l=100  
XCMO   vcmo    vss     sky130_fd_pr__cap_mim_m3_1 w=40 l=40  $ decoupling for the switched loads

* ------------------------------------------------------------------------------
* power-down
* ------------------------------------------------------------------------------
* Every gate line goes to the rail that turns its devices off, which stops each
* OTA tail and every bias leg. The filter on vbn is left in place, so vbn still
* recovers through XRF when pd falls.
XMIP   pd_b    pd      vdd     vdd  sky130_fd_pr__pfet_01v8    w=1     l=0.15 ad=0.29   as=0.29   pd=2.58    ps=2.58
XMIN   pd_b    pd      vss     vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15 ad=0.12   as=0.12   pd=1.42    ps=1.42
XMSN   vbn     pd      vss     vss  sky130_fd_pr__nfet_01v8    w=1     l=0.5  ad=0.29   as=0.29   pd=2.58    ps=2.58   $ long channel keeps leakage off vbn
XMSN2  vbn2    pd      vss     vss  sky130_fd_pr__nfet_01v8    w=1     l=0.5  ad=0.29   as=0.29   pd=2.58    ps=2.58
XMSC   vcn     pd      vss     vss  sky130_fd_pr__nfet_01v8    w=1     l=0.5  ad=0.29   as=0.29   pd=2.58    ps=2.58
XMSI   vcmi    pd      vss     vss  sky130_fd_pr__nfet_01v8    w=1     l=0.5  ad=0.29   as=0.29   pd=2.58    ps=2.58
XMSP   vbp     pd_b    vdd     vdd  sky130_fd_pr__pfet_01v8    w=1     l=0.5  ad=0.29   as=0.29   pd=2.58    ps=2.58
XMSQ   vcp     pd_b    vdd     vdd  sky130_fd_pr__pfet_01v8    w=1     l=0.5  ad=0.29   as=0.29   pd=2.58    ps=2.58

* ------------------------------------------------------------------------------
* estimated wire loads
* ------------------------------------------------------------------------------
CW_vbn   vbn    vss  5f
CW_vbn2  vbn2   vss  5f
CW_vcn   vcn    vss  5f
CW_vcp   vcp    vss  5f
CW_vbp   vbp    vss  5f
CW_vcmi  vcmi   vss  5f
CW_vcmo  vcmo   vss  5f
CW_src_t src_t  vss  3f

.ends gibis_bias
