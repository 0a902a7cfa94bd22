* ==============================================================================
* gibis_bias.spice  Bias voltages, input replica and vcmo divider
* ==============================================================================
.subckt gibis_bias vdd vss ibias vrefp_s vrefn_s vbn vbn2 vcn vcp vbp vcmi vcmo

* ------------------------------------------------------------------------------
* NMOS reference
* ------------------------------------------------------------------------------
XMN0   ibias   ibias   vss     vss  sky130_fd_pr__nfet_01v8    w=40    l=2    ad=11.6   as=11.6   pd=80.58   ps=80.58  $ tail density at 10 uA
XRF    ibias   vbn     vss  sky130_fd_pr__res_high_po w=0.35 l=100    $ filter on the tail gates
XCBN   vbn     vss     sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XRF2   ibias   vbn2    vss  sky130_fd_pr__res_high_po w=0.35 l=100    $ second integrator's own tail line
XCBN2  vbn2    vss     sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* ------------------------------------------------------------------------------
* PMOS cascode gate
* ------------------------------------------------------------------------------
XRP    vdd     src_cp  vss  sky130_fd_pr__res_high_po w=0.35 l=75     $ sets the load Vsd
XMPC   vcp     vcp     src_cp  vdd  sky130_fd_pr__pfet_01v8    w=6     l=0.5  ad=1.74   as=1.74   pd=12.58   ps=12.58  $ cascode density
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
* NMOS cascode gate
* ------------------------------------------------------------------------------
XMPN1  src_cn  vbp     vdd     vdd  sky130_fd_pr__pfet_01v8    w=8     l=1    ad=2.32   as=2.32   pd=16.58   ps=16.58  $ load density
XMPN2  vcn     vcp     src_cn  vdd  sky130_fd_pr__pfet_01v8    w=6     l=0.5  ad=1.74   as=1.74   pd=12.58   ps=12.58  $ cascode density
XMNN   vcn     vcn     src_x   vss  sky130_fd_pr__nfet_01v8    w=4     l=0.5  ad=1.16   as=1.16   pd=8.58    ps=8.58  $ cascode density
XRX    src_x   vss     vss  sky130_fd_pr__res_high_po w=0.35 l=180    $ sets the input pair drain voltage

* ------------------------------------------------------------------------------
* input common-mode replica
* ------------------------------------------------------------------------------
XMPR1  src_r   vbp     vdd     vdd  sky130_fd_pr__pfet_01v8    w=8     l=1    ad=2.32   as=2.32   pd=16.58   ps=16.58  $ load density
XMPR2  vcmi    vcp     src_r   vdd  sky130_fd_pr__pfet_01v8    w=6     l=0.5  ad=1.74   as=1.74   pd=12.58   ps=12.58  $ cascode density
XMNR   vcmi    vcmi    src_t   vss  sky130_fd_pr__nfet_01v8    w=12    l=0.5  ad=3.48   as=3.48   pd=24.58   ps=24.58  $ input pair density
XRT    src_t   vss     vss  sky130_fd_pr__res_high_po w=0.35 l=95     $ stands for the tail voltage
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
* estimated wire loads
* ------------------------------------------------------------------------------
CW_vbn   vbn    vss  5f
CW_vbn2  vbn2   vss  5f
CW_vcn   vcn    vss  5f
CW_vcp   vcp    vss  5f
CW_vbp   vbp    vss  5f
CW_vcmi  vcmi   vss  5f
CW_vcmo  vcmo   vss  5f

.ends gibis_bias
