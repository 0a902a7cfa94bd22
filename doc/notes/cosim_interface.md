# Decimator Cosimulation

## 1. Design

The decimator runs inside ngspice transients as a d_cosim instance that loads build/gibis_decimator.so. `make` builds the library from rtl/ with `ngspice vlnggen` and Verilator 5.046. vlnggen orders the top-level ports by itself, so the wrapper gibis_cosim carries a 3-bit input vector and a 31-bit output vector and nothing else.

## 2. Vector bit order

The shim that vlnggen links gives the first node inside each bracket of the instance line the most significant bit of the vector. Both vectors must be declared with descending ranges, because the shim takes the bit index as the MSB index less the position. The order on the instance line is given in the following table.

| Position in the bracket | Vector bit | Signal |
|---|---|---|
| Input 1 | inputs[2] | dclk |
| Input 2 | inputs[1] | rst_n |
| Input 3 | inputs[0] | bit |
| Output 1 | outputs[30] | intrst |
| Output 2 | outputs[29] | valid |
| Outputs 3 to 16 | outputs[28:15] | code13 to code0 |
| Outputs 17 to 31 | outputs[14:0] | count14 to count0 |

The smoke deck in tests/cosim/ confirms this order. A copy of the wrapper with intrst and valid exchanged failed five of the seven cosimulation tests.

## 3. Deck lines

A deck instantiates the decimator with the lines below. The library path starts with $ROOT, which signoff replaces with the project root before it runs a deck in its own folder. The smoke test makes the same replacement.

```
abridge_in [dclk rst_n bit] [dclk_d rst_n_d bit_d] gibis_to_logic
adecim [dclk_d rst_n_d bit_d]
+ [intrst_d valid_d code13_d code12_d code11_d code10_d code9_d code8_d code7_d
+  code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+  count14_d count13_d count12_d count11_d count10_d count9_d count8_d count7_d
+  count6_d count5_d count4_d count3_d count2_d count1_d count0_d] gibis_decimator
abridge_out [intrst_d valid_d code13_d code12_d code11_d code10_d code9_d code8_d
+  code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+  count14_d count13_d count12_d count11_d count10_d count9_d count8_d count7_d
+  count6_d count5_d count4_d count3_d count2_d count1_d count0_d]
+ [intrst valid code13 code12 code11 code10 code9 code8 code7 code6 code5 code4
+  code3 code2 code1 code0 count14 count13 count12 count11 count10 count9 count8
+  count7 count6 count5 count4 count3 count2 count1 count0] gibis_to_probe

.model gibis_to_logic  adc_bridge (in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model gibis_decimator d_cosim    (simulation="$ROOT/build/gibis_decimator.so" delay=1n)
.model gibis_to_probe  dac_bridge (out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n)
```

Every delay is given because XSPICE bridges and d_cosim otherwise add 1 ns each. The analog nodes of the outputs carry the plain names (intrst, code7), so that scripts/conversions.py finds them by the last component of the vector name.

## 4. Timing

An output changes 1 ns after the dclk crossing that causes it (the d_cosim delay), and the probe bridge adds a 1 ns ramp. In the smoke run the intrst edge at the end of every conversion crossed half level 1.7 ns after the dclk crossing. bit must be settled before dclk crosses 0.9 V. d_cosim applies every input change of one timepoint before it evaluates the logic, so a bit change that lands on the same timepoint as the dclk edge is sampled with its new value.

## 5. Smoke run

The smoke deck drives dclk from a pulse source at 151.5 ns and rst_n and bit from PWL sources with 1 ns edges. bit moves half a cycle before the edge that samples it. rst_n is held low for the first four edges, and again for three edges after 100 decisions of the fifth conversion, whose decisions are all ones. The results of `make test` are shown in the following table, with the ideal model's values for the same bit streams.

| Conversion | Bit stream | Expected count and code | Read from the transient |
|---|---|---|---|
| 1 | All ones | 32640, 16383 | 32640, 16383 |
| 2 | All zeros | 0, 0 | 0, 0 |
| 3 | Ideal loop at +0.4 V | 21542, 11469 | 21542, 11469 |
| 4 | Ideal loop at -0.6 V | 8486, 3277 | 8486, 3277 |
| 5 | All ones, cut by rst_n | no result | no result |
| 6 | Ideal loop at +0.4 V | 21542, 11469 | 21542, 11469 |

The tests also check that intrst is high from time zero to the first edge after the release, for one cycle at the end of every conversion, and from the second fall of rst_n to the first edge after its release. They check that valid rises at the end of the first conversion, falls with rst_n and rises again at the end of the sixth conversion. Every edge time is held to 3 ns.
