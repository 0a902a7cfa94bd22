# Integrator OTAs and Bias

## 1. Design

Both integrators use the same NMOS-input telescopic cascode with a switched-capacitor CMFB. OTA1 runs a 60 uA tail and OTA2 a 10 uA tail, and OTA2 has the OTA1 widths divided by six, so both run from the same bias voltages. The output out_p is the cascoded drain of the input device whose gate is sum_p.

The device sizes of OTA1 are listed in the following table.

| Device | Type | W / L (um) | Reason |
|---|---|---|---|
| XMT (tail) | nfet_01v8 | 252 / 2 | Low Vdsat, and output resistance for the common-mode loop |
| XM1, XM2 (input pair) | nfet_01v8 | 120 / 0.5 | 60 um2 for flicker noise, weak inversion |
| XM3, XM4 (NMOS cascode) | nfet_01v8 | 40 / 0.5 | Low Vdsat for the low output swing |
| XM5, XM6 (PMOS cascode) | pfet_01v8 | 60 / 0.5 | Low Vdsat for the high output swing |
| XM7, XM8 (PMOS load) | pfet_01v8 | 80 / 1 | 80 um2 for offset |

The CMFB has a main capacitor from each output to the load gates (200 fF in OTA1, 100 fF in OTA2) and a refresh capacitor per side (50 fF and 25 fF). The refresh capacitors sample vcmo against vbp in phi2 and are placed across the main capacitors in phi1, so the integration phase sees only the main set. Every CMFB switch is a transmission gate of low-threshold devices.

## 2. Bias

The bench current enters a diode at the tail density, and its gate voltage reaches vbn through a poly filter resistor. Four legs of about 3 uA each produce the other lines. The table below lists them.

| Line | Leg | Level at tt |
|---|---|---|
| vcp | Poly resistor from vdd for the load Vsd, then a PMOS cascode diode | 0.52 V |
| vbp | Load replica diode, cascoded by vcp so that it sits at the load Vsd | 0.71 V |
| vcn | Poly resistor from vss for the input pair drain voltage, then an NMOS cascode diode | 1.27 V |
| vcmi | Poly resistor for the tail voltage, then an input-pair replica diode | 0.92 V |
| vcmo | Five equal res_high_po units between vrefp_s and vrefn_s, tapped two from the top | 1.00 V |

The tail voltage and the input pair drain voltage are resistor drops, so they move with the sheet resistance (about -12 % at ff_hot and +17 % at ss_hot). The drops were chosen so that every device keeps 50 mV of Vds - Vdsat over that spread and over input common modes of 0.8 to 1.0 V. No leg depends on a line that depends on it, so the bias has no zero-current state. A supply ramp of 1 us at tt with the clocks running brought both output common modes within 20 mV of final at 5 us (private run, not the startup bench).

The currents at tt are given in the table below.

| Block | Current at tt |
|---|---|
| OTA1 | 60.3 uA from vdd |
| OTA2 | 10.0 uA from vdd |
| Bias legs and replica | 11.9 uA from vdd |
| vcmo divider | 2.0 uA from vrefp_s |

## 3. Connection

Cs1 has five units per side with their top plates on cs_top_x, four bottom plates on cs_in_x and the fifth on cs_z_x. Cf1 has 20 units per side between cf_sum_x and cf_out_x. The MIM bottom plate (c1, metal 3) of every unit is on the driven side (cs_in, cs_z, cf_out, and cs_bot in gibis_int2), and the top plate (c0) is on the summing-node side. No capacitor plate is wired to the OTA inside the cells.

## 4. Results

The figures below come from `signoff sim` on the schematic. The op bench was also run at ss_cold with vicm = 0.8 (111.4 mV, 8.8 mV).

| Figure | tt | ss_cold | ss_hot | ff_hot | Target |
|---|---|---|---|---|---|
| ota1_ac gain_db | 74.0 | 75.7 | 72.9 | 71.6 | 66 or more |
| ota1_ac ugb_mhz | 130 | 136 | 104 | 127 | 20 or more |
| ota1_ac pm_deg | 78.2 | 78.5 | 79.0 | 77.9 | 60 or more |
| ota1_ac cm_pm_deg | 84.1 | 82.7 | 82.9 | 86.5 | 45 or more |
| ota2_ac pm_deg | 83.9 | 83.9 | 84.3 | 83.9 | 60 or more |
| ota2_ac cm_pm_deg | 75.2 | 73.8 | 74.0 | 76.9 | 45 or more |
| ota1_settle residue_mv | 0.22 | 0.15 | 0.13 | 0.54 | 0.1 or less |
| ota1_settle slew_ns | 17.3 | 19.4 | 19.9 | 15.6 | 15 or less at ss_hot |
| op margin_mv | 96.0 | 112.6 | 69.5 | 73.5 | 50 or more |
| op ota2_cm_mv | 4.3 | 8.0 | 5.2 | -2.1 | none set |

The offset sigma of OTA1 over 30 mismatch samples at tt is 0.95 mV (samples from -1.86 to +1.80 mV).

The residue misses at every corner. Its differential part is below 1 uV at tt and ff_hot, and the rest is a slow drift of the output common mode (0.28 mV at tt and 0.68 mV at ff_hot after the fall of phi2), which the summing nodes follow through Cf1. The slewing time is measured from the start of the DAC edge to 90 % of the differential output step. It includes the first kick of the output in the wrong direction through Cs1 and Cf1 and some linear settling, so it is longer than the charge estimate of 15 ns.

## 5. Bench methods

Each AC bench sets the DC of the summing nodes and of the CMFB node with ideal fixtures behind 1 GH inductors. The CMFB fixture gives vout_cm - vcmo + vbp, which is the steady state of the switched capacitors. The differential loop is broken at the summing nodes, where the capacitor ports are separate from the OTA inputs, and the loop gain is combined from a voltage and a current injection. The common-mode loop is broken at the internal CMFB node with two copies of the integrator: one has that node driven, the other has its outputs held at the first copy's outputs, and the loop gain is the product of the two transfers. Crossings are searched from the top of the sweep down, because the fixtures shape the loops below a few kilohertz.
