# Cascoded vcn Leg Out of Saturation at ss_hot

## 1. Cause

The leg that feeds the vcn diode XMNN was a load replica XMPN1 cascoded by
XMPN2, the same pair as the vbp and vcmi legs. vcn sits one pair Vds above the
tail replica, about 0.39 V under vdd at ss_hot (1.71 V, 85 C), and the two
PMOS devices need more than that. XMPN2 kept 7.3 mV of Vds - Vdsat at ss_hot.
The op bench did not see it, because its margin loop covered the OTA devices
only. In triode the leg current, and with it vcn, follows vdd.

## 2. Fix

XMPN2 was removed, and XMPN1 (8/1 um at the load density) now feeds XMNN
directly. At ss_hot it keeps more than the 151 mV of the worst bias device,
so its current no longer follows vdd. The op bench's margin loop now covers
every device of gibis_bias as well, prints the smallest bias margin as
bias_margin_mv and names the worst bias device. The inverter of pd (XMIP and
XMIN) is left out, because one of its devices rests in triode by design.

The op bench then gave the figures in the following table (`signoff sim
signoff/gibis.toml op --corner NAME` and `signoff sim benches/crossings.toml op
--corner NAME`, gibis_int1 extracted, gibis_bias and gibis_int2 schematic).
margin_mv is the smallest over the OTAs and the bias at vicm = 0.8 V, 0.9 V
and 1.0 V. The worst bias device is a load replica, XMPR1 of the vcmi leg, or
XMPB1 of the vbp leg at ff_hot, where the two are nearly equal.

| Corner | margin_mv | bias_margin_mv |
|---|---|---|
| tt | 101.8 | 131.2 |
| ss_cold | 81.1 | 103.2 |
| ss_hot | 92.3 | 151.5 |
| ff_hot | 116.5 | 152.4 |
| ff, -40 C, 1.89 V | 76.2 | 105.6 |
| ff, 85 C, 1.71 V | 106.7 | 150.1 |
| ss, -40 C, 1.89 V | 87.7 | 106.1 |
| ff, 85 C, 1.89 V, res and cap high | 116.5 | 152.4 |
| ff, 85 C, 1.71 V, res and cap high | 106.7 | 150.1 |
| ss, 85 C, 1.71 V, res and cap low | 92.3 | 151.5 |
