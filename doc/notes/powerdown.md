# Power-Down

## 1. Design

pd is a full-swing level, active high, that reaches gibis_bias and
gibis_clockgen through gibis_modulator. In gibis_bias an inverter (XMIP, XMIN)
makes pd_b, NMOS switches pull vbn, vbn2, vcn and vcmi to vss, and PMOS
switches pull vbp and vcp to vdd. Every OTA tail, cascode and load is then
off, and every bias leg loses its current. The ibias pin still takes the
bench's 10 uA through XMN0 and XRF, and the vcmo divider still draws its
current between the reference sense pins. Both come from the bench sources,
not from vdd, so they are listed beside the vdd current. vbn keeps its filter
(XRF and 12.8 pF), so it recovers with about 1.4 us when pd falls. The
switches are 1/0.5 um, off in operation, and the op bench includes them in
its margin loop.

In gibis_clockgen clk passes a NOR with pd, so in power-down no internal node
toggles, every phase and its delayed copy rest low, their complements high,
and strobe and dclk low. The comparator then rests in reset.

## 2. Testbench

benches/powerdown.sp runs gibis_adc with osr = 01 and chop = 0 through 1 kOhm,
rst_n high, a zero input and the clock running throughout. pd is high from
power-up to mid phi1 of cycle 33 (4.97 us), and the run ends 12 us later. The
figures are listed in the following table.

| Figure | Meaning |
|---|---|
| idd_pd_ua | vdd current, averaged over the 13 cycles before pd falls |
| ibias_pd_ua | Current into ibias over the same cycles |
| irefp_pd_ua, irefn_pd_ua | Current out of the vrefp source and into the vrefn source, each with its sense pin |
| clock_rest_mv | Largest departure of any phase, strobe or dclk from its rest level over the same cycles |
| cm1_end_mv, cm2_end_mv | Output common mode of each OTA less vcmo at the last sample |
| wake_us | Time from the fall of pd to the start of the last unbroken run of samples with both output common modes within 5 mV of vcmo |

The common modes are sampled once a cycle, 2 ns before phi1 rises. The window
is 5 mV, the startup bench's, because OTA1's common mode settles 2.2 mV to
2.5 mV above vcmo at tt, so 2 mV could not be met.

## 3. Results

The bench gave the figures in the following table (`signoff sim CONFIG
powerdown --corner NAME`, with a configuration that includes
signoff/gibis.toml and adds the bench, gibis_int1 extracted). At the time of
these runs the decimator did not yet hold intrst after pd falls, so the loop
woke from the state that it held in power-down. The ss_hot and ff_hot rows
were run with the slow late-phase NMOS of gibis_clockgen at 2.6 um in place
of 3.4 um, a change that left the tt row as shown unchanged.

| Corner | idd_pd_ua | ibias_pd_ua | irefp_pd_ua | irefn_pd_ua | clock_rest_mv | wake_us |
|---|---|---|---|---|---|---|
| tt | 0.014 | 9.97 | 1.99 | 1.99 | 0.0005 | 8.52 |
| ss_cold | 0.0009 | 9.96 | 1.86 | 1.86 | 0.0003 | 10.64 |
| ss_hot | 0.034 | 9.96 | 1.75 | 1.75 | 0.0012 | 9.13 |
| ff_hot | 2.26 | 9.97 | 2.17 | 2.19 | 0.054 | 8.07 |

The vdd current at ff_hot is the leakage of devices that are off, since no
clock output moves and every bias line sits at its rail. The wake-up time at
ss_cold misses 10 us. There the common mode of OTA2 approaches its final
value of about -3 mV from below and leaves the 5 mV window late in the run,
so the figure rests on the static offset of that common mode as much as on
the recovery. Holding rst_n low for 66 cycles after pd falls, which resets
both integrators in every phi1 as the sequencer will, gave the same wake-up
time at ss_cold (10.79 us with the 2.6 um late stage). With the pull-down of
vbn left out, the vdd current in power-down at tt rose to 3.25 uA and the
wake-up time fell to 6.25 us, so the recovery of vbn through its filter takes
about 2.3 us of the wake-up at tt.

## 4. Attempts on the wake-up time

Two attempts on the 10 us wake-up at ss_cold are recorded here.

| Attempt | Change | tt | ss_cold | Kept |
|---|---|---|---|---|
| 1 | The design above (pd pulls every gate line to its rail) | 8.52 us | 10.64 us | yes |
| 2 | vbn's 12.8 pF bank behind an NMOS switch (10/0.5 um) that opens in pd, so the bank keeps vbn's level and hands it back when pd falls | 8.52 us | 10.64 us | no |

Attempt 2 ran as `signoff sim signoff/gibis.toml powerdown --corner
tt,ss_cold,ss_hot,ff_hot` on the tree of commit 030a7b0 with the switch added
(every other figure within a few percent of the table above, ota1_settle and
op met at tt and ss_hot). It changed nothing because the bench powers up in
pd, so the bank starts empty and vbn still charges through XRF. The limit at
ss_cold is the common mode of OTA2, which settles 3.1 mV below vcmo and so
enters the 5 mV window late, and that is set by its switched-capacitor CMFB,
not by the bias. The switch was taken out again, and the row stays on the
pending list with its figure. `make wakeup` compares the first code after a
long pd at ss_cold with the next one (README, section 2.9).
