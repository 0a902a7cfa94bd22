# Input Exchange in sw1 and the Adder

## 1. Design

With offset cancelling on, the second conversion of each pair samples the
input with vin_p and vin_n exchanged. The exchange is made on every path that
carries the input: the Cs1 input units in gibis_sw1 and the input capacitor Cg
of gibis_adder. Each block has a cross pair of transmission gates beside its
straight pair, of exactly the same size, so that each input pin and each
bottom plate carries one switch of either kind and both halves load alike.
The zero unit, the DAC, the x1 and x2 paths, the resets and the capacitors are
unchanged.

Each block gates its two pairs with its own logic on the shared supply: an
inverter makes swap_b, and a NAND with an inverter forms each gated phase
(straight = phase & swap_b, cross = phase & swap). The NAND output drives the
PMOS gates and the inverter output the NMOS gates. Both pairs pass through
gates of equal depth and size. The table below lists the devices added to
each block.

| Block | Phase | Added devices | Sizes | Reason |
|---|---|---|---|---|
| gibis_sw1 | phi1d | cross pair, 4 | as the straight pair (NMOS 4/0.15, PMOS 8/0.35 LVT) | equal load on both halves |
| gibis_sw1 | phi1d | gating, 14 | as the selp gate (NAND 1.3/0.15, inverter 1.3 and 0.65) | same switch load as the DAC select |
| gibis_adder | phi1 | cross pair, 4 | as the straight pair (NMOS 0.5/0.15, PMOS 1/0.35 LVT) | equal load on both halves |
| gibis_adder | phi1 | gating, 14 | NAND 1/0.15, inverter 1 and 0.5 | about 8 fF of switch gates |

The gates add a few hundred picoseconds at most to phi1d (or phi1) and leave
the order of the edges as it was. The Cs1 bottom plates are released after
the top plates and before the DAC select closes, and the adder's input plate
is released before its reset in phi2. The swap pin changes only at a
conversion boundary, so its own edge needs no timing.

## 2. Swap bench

The swap bench (benches/swap.sp) holds gibis_clockgen, gibis_sw1 and
gibis_adder, with Cs1 built from the kit's MIM units as in gibis_int1, the
input through 1 kOhm per side, an alternating bit, and vcmi, vcmo and the
summing nodes held by sources. It runs three cycles with swap low and four
with swap high at +0.4 V, and takes each sample 2 ns before phi1 falls
through half supply. The table below defines its figures.

| Figure | Meaning |
|---|---|
| straight_error_uv | Worst distance of the sampled bottom-plate differential of Cs1 or Cg from +vin, swap low |
| cross_error_uv | Worst distance of the same from -vin, swap high |
| sw1_*, adder_* | The same for each block alone |
| release_lag_ns | Smallest time from phi1 falling to the gated sw1 phase falling |
| select_lead_ns | Smallest time from the gated sw1 phase falling to the DAC select rising |
| adder_lead_ns | Smallest time from the gated adder phase falling to phi2 rising |
| missed_releases | Cycles in which the active pair never closed |

The error limit is 12 uV, a tenth of an LSB. The four input units carry both
vin and the sampling error, so an error e on the bottom plates shifts the
code by e against the 122 uV LSB, and a chopped pair by the difference of the
straight and crossed errors. The three timing figures must stay positive.

The table below gives the results (`signoff sim benches/swap.toml swap
--corner tt,ss_cold,ss_hot,ff_hot`, schematic), with the clock generator of
the working tree and with that of the last commit.

| Clock generator | Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| working tree | straight_error_uv | 0.1 | 0 | 0 | 0.2 |
| working tree | cross_error_uv | 0.1 | 0 | 0 | 0.2 |
| working tree | release_lag_ns | 3.28 | 4.37 | 4.23 | 2.41 |
| working tree | select_lead_ns | 2.26 | 3.56 | 3.39 | 1.76 |
| working tree | adder_lead_ns | 3.40 | 4.93 | 4.41 | 2.41 |
| last commit | straight_error_uv | 0.1 | 1.1 | 0 | 1.3 |
| last commit | cross_error_uv | 0.7 | 1.0 | 0 | 1.4 |
| last commit | release_lag_ns | 2.20 | 2.59 | 2.78 | 2.08 |
| last commit | select_lead_ns | 2.68 | 3.29 | 3.51 | 2.30 |
| last commit | adder_lead_ns | 2.96 | 3.62 | 3.71 | 2.61 |

With the cross pair gated by swap_b (the planted fault sw1_cross_phase) both
pairs of sw1 conduct while swap is low and neither while it is high, and the
bench gives 400 mV and about 1.42 V at every corner.

## 3. Sampling instant of the bench

The first version of the bench took each sample as phi1 crossed half supply
and gave 0.63 mV for sw1 and 22.7 mV for the adder at tt in both modes. The
error was the release kick, not the exchange. At that instant the top-plate
switches of sw1 and the x1 and x2 switches of the adder are already turning
off, and their charge pushes a current through the input switches and the
1 kOhm source. The adder's floating top plates pass the x1 and x2 kick to Cg,
and the switch resistances of the two sides differ with the signal, so the
kick appears differentially. A sample at 90 % of the fall still fell inside
the edge (1.4 mV for the adder), because the simulator's step spans the edge.
Taking the sample 2 ns before the half-supply crossing measures the settled
value, and the kick that follows is the same in both modes.

## 4. Conversions

One conversion at +0.4 V and tt (`signoff sim benches/convert.toml convert
--corner tt --at vin=0.4`, extracted int1) kept the default figures. The
table below lists the runs. The runs of each pair ran side by side, with the
rest of the converter as it stood in the working tree at the time, where the
bias and clock generator were also being changed.

| Run | sw1 and adder | swap | Code | B | CPU |
|---|---|---|---|---|---|
| 1 | with cross pairs | low | 11468 | 21541 | 702 s |
| 1 | with cross pairs | high (private converter copy) | 4915 | 11098 | 747 s |
| 2 | with cross pairs | low | 11469 | 21542 | 479 s |
| 2 | as committed | low | 11468 | 21541 | 441 s |

With swap high, +0.4 V gave code 4915 (4915.45 before rounding) against the
line code 4915.2 of -0.4 V, so the cross path carries the input on
transistors. With swap low, B stayed within one count of 21542, the spread
that the note "Conversions With and Without xtrtol" records for repeated
conversions. The 36 added
devices raised the CPU time of a conversion by about 9 % in the side-by-side
pair of run 2.

## 5. Open points

A chopped code pair through the decimator, with swap driven by the
sequencer, has not been run here. The bench holds vcmi, vcmo and the summing
nodes with sources, so it checks the exchange and its timing and not the
integrator.
