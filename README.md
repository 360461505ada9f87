# Brim

Brim is a 77 GHz transmit-power monitor IP for an automotive radar transceiver on IHP SG13G2. A common-base npn13G2 detector cell rectifies the carrier, and a matched reference cell carries the same bias with no signal. A degenerated HBT pair subtracts the two collector voltages, and an emitter follower drives the single-ended output, which rises with input power from -30 to -5 dBm. A translinear PTAT-squared generator biases the blocks from a 20 uA reference. A test follower lets a production tester, which cannot source 77 GHz, screen the monitor with a 1 GHz tone.

This is the first circuit: every block is on transistors, and every row of the specification has its bench. Nothing is drawn or modelled yet.

## 1. Blocks

The figure below shows the blocks and the signals between them. Each block is one SPICE subcircuit under cells/.

```
 PORT --[input_network]-- RF_E --> det_cell (detector) --DET--+
 50 Ohm   C series, coil  RF_RET                              |
                            |                                 +--> brim_sub --> OUT
                            |      det_cell (reference) --REF-+    divider, pair,
                            |             ^ VB                ^    servo, follower
                            |             |                   | ITAIL IEF ISERVO
 IREF --------------------------> ptat2_bias -----------------+
                            |             | ITEST
 TEST_IN, TEST_EN --> brim_test ----------+
                      1 GHz follower into RF_RET through RT,
                      switched filters on DET and REF
```

| Cell | File | Contents |
|---|---|---|
| det_cell | cells/det_cell.sp | npn13G2 Nx=4 in common base, base resistor and RF bypass, collector load, envelope filter |
| ptat2_bias | cells/ptat2_bias.sp | self-biased PTAT core with start-up, translinear squarer with its loop amplifier, zero-TC current, VB replica loop, current outputs |
| brim_core | cells/brim_core.sp | detector and reference cells, both DC returns, CRET, bias |
| brim_sub | cells/brim_sub.sp | compensated input dividers, degenerated pair, PMOS bleeds, half-size replica pair and zero-level servo, output follower |
| brim_test | cells/brim_test.sp | AC-coupled 1 GHz follower, TEST_EN decoding, RT arm into RF_RET, switched collector filters |
| brim | cells/brim.sp | top level |
| input_network | benches/input_network.sp | lumped series capacitor, coil with Q = 15 at 77 GHz, pad capacitance |

The detector runs at 0.2 mA (PTAT), where re is 130 Ohm and the rectified current rises 125 times from -30 to -5 dBm. Its DC return is RDC of 200 Ohm at RF_RET, grounded at 77 GHz by CRET. The pair's bases are fed through compensated 0.70 dividers, so the pair keeps its forward VBC low at 1.58 V. The pair has 100 Ohm in each emitter on an IPTAT2 tail. Its DET-side load carries a PMOS bleed that a servo sets from a half-size replica pair and follower at zero signal, which holds the zero-input output near 0.155 V at every corner. The detector load is mostly silicided poly, so the gain rises with temperature against the square law's 1/T.

## 2. Results

The table below gives every row of the specification and the project's own rows, with the worst figure at each corner. Every figure comes from the schematic, in the last whole sign-off run of .ci/run on a clean clone (`signoff run signoff/brim.toml`, 22 minutes on 8 cores, 172 CPU-minutes); none comes from an extracted layout or the model, which do not exist yet. Rows with temperatures or supplies in `at` give the worst of those runs, and the drift row the worst of its 12 mismatch samples. The table was written by `python3 tools/results_table.py build/signoff/brim/spec/values.csv signoff/brim.limits.toml signoff/brim.toml`.

| Row | Limit | tt | slow_cold | fast_hot | From |
|---|---|---|---|---|---|
| function_tt | >= 15 mV | 93.53 | not run | not run | schematic |
| function | >= 15 mV | 93.53 | 80.97 | 94 | schematic |
| transfer_monotonic | >= 1 | 1 | 1 | 1 | schematic |
| transfer_slope | >= 0.7 mV/dB | 0.8131 | 0.8043 | 0.729 | schematic |
| transfer_unsaturated | >= 1.3 | 1.288 | 1.326 | 1.378 | schematic |
| rise | <= 2 ns | 1.508 | 1.815 | 1.429 | schematic |
| rise_stretch (stretch) | <= 1 ns | 1.508 | 1.815 | 1.429 | schematic |
| drift | <= 1.5 dB | 5.007 | 6.49 | 4.561 | schematic |
| test_ratio_low | >= -40 dB | -26.09 | -26.51 | -25.22 | schematic |
| test_ratio_high | <= 40 dB | -23.81 | -24.35 | -23.04 | schematic |
| s11 | <= -8 dB | -18.8 | -17.48 | -18.19 | schematic |
| mds | <= -32 dBm | -31.03 | -32.38 | -29.5 | schematic |
| mds_stretch (stretch) | <= -37 dBm | -31.03 | -32.38 | -29.5 | schematic |
| power | <= 5.5 mW | 3.87 | not run | not run | schematic |
| startup | >= 1 uA | 19.95 | 14.06 | 29.34 | schematic |
| stability | >= 45 deg | 63.98 | 59.14 | 49.39 | schematic |
| model | <= 0.5 dB | not run | not run | not run | none |
| vbc_forward | <= 300 mV | 129.6 | 17.66 | 286.2 | schematic |
| zero_level | 0.14 to 0.16 V | 0.1563 | 0.1565 | 0.1564 | schematic |

The run ended in SIGNOFF OPEN. Four rows and one goal are missed, and each stands in signoff/pending with its figure and reason. The parts not built yet stand there too.

| Open item | Figure | What it needs |
|---|---|---|
| transfer_unsaturated | 1.288 at tt | more linear range in the pair at the same gain, without losing the bleed's headroom at fast_hot |
| drift | 6.5 dB worst sample | a pair input near -15 dBm much larger than the pair's and replica's VBE offsets (1.8 and 2.6 mV sigma against about 9 mV now), or an offset that the servo sees |
| mds | -29.5 dBm at fast_hot | less white noise from the pair, bleed and divider at the output, or more signal at the detector collector |
| test_ratio_spread_db | 3.5 dB | a 1 GHz junction swing closer to the carrier's, so both sit on the same part of the detection law |
| model, layout, faults | not built | the Verilog-A model, the drawn brim_core and the planted faults |

At slow_cold the output reaches 0.50 V at -5 dBm, 0.35 V above its zero level, with a top slope ratio of 1.33. The noise is an estimate from .noise at zero input, integrated from 1 kHz to 500 MHz, and the noise bench shows that the kit's rppd resistors make thermal noise in .noise.

## 3. Running it

The project needs these tools on the machine:

- `signoff`, the sign-off command. It runs the benches at every corner and judges each figure against the specification. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in signoff/pending.
- ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`.
- Python 3 with the packages in requirements.txt, and make.

The main job, the whole sign-off of every bench at every corner:

```
make signoff
```

The tests, the unit tests of the measurement code and then the whole sign-off of every configuration in signoff/ (this is what CI runs, after installing the packages):

```
make check
```

While designing, `make sim BENCH=transfer CORNER=slow_cold` runs one bench at one corner, and `make tables` writes the sizing tables of npn13G2, sg13_lv and sg13_hv under build/tables/.

## 4. Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block |
| benches/ | one ngspice deck a bench, the input network and the shared fixture |
| tools/ | post scripts that turn bench output into figures, and the sizing tables |
| tests/ | unit tests of tools/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review and the failure log |
