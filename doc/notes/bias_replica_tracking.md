# Bias Lines That Did Not Track the Transistors

## 1. Cause

The input pair drain voltage (vcn, through the drop on XRX), the load Vsd
(vcp, through the drop on XRP) and the tail voltage (vcmi, through the drop on
XRT) were poly-resistor drops. They move with the sheet resistance, while the
Vdsat that they must cover moves with the transistors. Every locked corner was
met, because each pairs a transistor corner with the resistor corner that
helps it. The crossings of the specification's ranges do not.

The op bench gave the margins below with the old bias (`signoff sim
build/biashelper_old.toml op --corner NAME`, a scratch configuration that added
the crossings and the old gibis_bias, schematic). The worst device was the
NMOS cascode of OTA1 at the low output in the first two and the PMOS load at
the high output in the third.

| Crossing | Vicm 0.9 V | Vicm 0.8 V | Vicm 1.0 V |
|---|---|---|---|
| ff, 85 C, 1.89 V, res and cap high | 8.9 mV | 8.4 mV | 9.6 mV |
| ff, 85 C, 1.71 V, res and cap high | 20.4 mV | 19.8 mV | 21.1 mV |
| ss, 85 C, 1.71 V, res and cap low | 49.5 mV | 48.1 mV | 51.9 mV |

## 2. Fix

Every level is now a device voltage, so no poly resistor is left in the bias
legs. The replicas are listed in the table below.

| Line | Leg | Level at tt |
|---|---|---|
| src_t (tail replica node) | Strong-inversion diode XMDA (1/4 um) less the Vgs of follower XMFB, held against a 9 uA sink XMTS at the tail density | 0.26 V (OTA1 tail node 0.257 V) |
| vcmi | Input-pair replica diode XMNR on src_t | 0.89 V |
| vcn | Narrow long diode XMNN (1/5 um) on src_t | 1.24 V |
| vcp | Narrow long PMOS diode XMPC (1/1.6 um) from vdd | 0.48 V |
| vbp | Load replica cascoded by vcp, unchanged | 0.71 V |

The tail Vds is the gap between two NMOS Vgs, the pair Vds is the Vgs of XMNN
less the cascode Vgs, and the load Vsd is the Vsg of XMPC less the cascode Vsg.
XMDA, XMNN and XMPC run in strong inversion, so each gap grows with the Vdsat
that it covers when the mobility falls. The levels at tt and the lengths come
from a private variant of the op deck that printed every device (`signoff sim
--schematic`, not committed). The lengths were chosen so that the smallest
margin is about equal at the hot and cold ends.

The op bench then gave 90.0 mV (ss, 85 C, 1.71 V, res and cap low) to
122.3 mV over the four locked corners and the six crossings, and 74.8 mV (ff,
-40 C, 1.89 V, vicm 1.0 V, tail) to 121.7 mV at input common mode 0.8 V and
1.0 V (`signoff sim -j 3 build/biashelper.toml op --corner` with all ten
corners, schematic). The res high and res low cases of the same transistor
corner now agree to 0.01 mV. The tail margin at the cold crossings is the
smallest, because the gap between XMDA and XMFB grows less at -40 C than the
tail Vdsat needs.

The bias draws 6 uA more than before (the follower leg and the XMDA leg), about
11 uW at 1.8 V.
