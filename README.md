# Brim

Brim is a 77 GHz transmit-power monitor IP for an automotive radar transceiver on IHP SG13G2. A common-base npn13G2 detector cell rectifies the carrier, and a matched reference cell carries the same bias with no signal. A degenerated HBT pair subtracts the two collector voltages, and an emitter follower drives the single-ended output, which rises with input power from -30 to -5 dBm. A translinear PTAT-squared generator biases the blocks from a 20 uA reference. A test gain stage lets a production tester, which cannot source 77 GHz, screen the monitor with a 1 GHz tone.

This is the fifth step. The corners and mismatch are closed on the whole circuit, brim_core is drawn and extracted, every row below is judged with the extracted core, and a Verilog-A model fitted from block benches carries the full transfer and temperature sweeps. This step makes the subtractor settle: the kicks that its signal-carrying drains put on the tail's and the bleed's filtered gates and on IEF are cancelled from nodes that move the other way, and the base dividers' capacitors are halved, so a -15 dBm step stays within 1 % of its settled level from 2.7 ns at tt, 15.1 ns at slow_cold and 8.4 ns at fast_hot (73, 102 and 62 ns before), and the testmode and noise benches read there. The soa bench now covers every npn13G2's forward VBC in mission and test mode, the reverse VBE and a 50 ps switch-on to -5 dBm, and a carrier-free block bench watches OUT for 10 us after a current step into DET. The output's range at 1.43 V and 125 C (the crossing fast_hot_low) is now a CI row, transfer_unsaturated_low. It is not met: a ground-referenced output stage was designed and measured in block benches but not built in, and doc/subtractor_change.rst, sections 9 to 14, gives the headroom budget, the candidates and the next attempt. That row and the other open items stand in signoff/pending with their figures, causes and attempts.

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
| det_cell | cells/det_cell.sp | four npn13G2 Nx=1 in common base, base resistor and RF bypass, 360 Ohm collector load (80 % silicided), envelope filter |
| ptat2_bias | cells/ptat2_bias.sp | self-biased PTAT core with start-up, translinear squarer of six-instance diodes with its loop amplifier, zero-TC current, VB replica loop, current outputs, thick-oxide cascodes under the ITAIL and ISERVO mirrors |
| brim_core | cells/brim_core.sp | detector and reference cells, both DC returns, CRET, bias; drawn by layout/brim_core.py |
| brim_sub | cells/brim_sub.sp | compensated base dividers with an rhigh leg, degenerated pair of eight instances a side, PMOS bleeds and fixed sinks, single-sided replica and zero-level servo, output follower, neutralizing capacitors on the tail, bleed and follower-sink gates |
| brim_test | cells/brim_test.sp | pin termination, test gain stage into RT from an equal-density npn mirror, powered and switched by TEST_EN through transistors, switched collector filters |
| brim | cells/brim.sp | top level |
| input_network | benches/input_network.sp | lumped series capacitor, coil with Q = 15 at 77 GHz, pad capacitance |

The detector runs at 0.2 mA (PTAT), where re is 130 Ohm. Its DC return is RDC of 200 Ohm at RF_RET, grounded at 77 GHz by CRET. Its 360 Ohm load puts 34 mV between the pair's bases at -15 dBm at typical, and the pair's gain from there to OUT is 2.7, so the pair's own offsets and noise enter at a low gain. Each base is fed through a compensated divider whose rhigh leg raises the ratio when cold, for the tail's headroom, and lowers it when hot, for the pair's forward VBC. The pair's degeneration is mostly rhigh, whose process spread raises the gain at fast_hot and lowers it at slow_cold. Its tail follows IPTAT less one sixth of IPTAT2, between PTAT and zero TC, which keeps the standing drop within the servo's range at both temperature ends. A servo sets the PMOS bleed from a single-sided replica of the pair's detector side, and holds the zero-input output at 0.10 V at every corner. doc/subtractor_change.rst describes the change from the first circuit, and doc/design_review.rst keeps its review.

The test stage takes the 1 GHz tone through a resistor-ratio gain stage whose collector resistor is RT, AC-coupled into RF_RET, so the tone reaches the detector junction at the -15 dBm carrier's swing from a source near re. TEST_IN is terminated in about 67 Ohm, so the tester's own 50 Ohm, which no resistor corner moves, takes 43 % of the tone, and the drive then follows the rppd corner as the matched carrier does. The stage runs at 6.4 mA from an npn mirror at equal density, and RE, RT and the termination are series and parallel copies of the core's RDC unit. It is powered only when TEST_EN is high.

## 2. Drawn core

brim_core is drawn by a gdstk script, layout/brim_core.py, from the kit's device cells, which layout/export_devices.py generates one sized device at a time in the kit's KLayout Python. The detector and reference transistors sit in a common-centroid array of two rows (X D R R D X and X R D D R X, with dummies X), with the PTAT core's 1:8 pair in a row between them. The squarer's three diodes are six instances each, in two rows of nine in common centroid. The loads, base resistors and DC returns form a row of side-by-side pairs with dummies at the ends, and the cell capacitors sit over the array. The core is 146.6 by 304.3 um (44,609 um2). It passes the kit's DRC with zero errors and matches its schematic in LVS, and its capacitance-only extraction replaces the schematic in every simulation of signoff/brim.toml and signoff/brim_core.toml. The figure below was drawn by layout/plot_layout.py from the GDS that `make layout` writes.

![brim_core layout](doc/brim_core_layout.png)

## 3. Model

models/brim.va is a Verilog-A model of Brim at its pins, compiled by OpenVAF for ngspice. The parameter defaults in that file are placeholders, and with them the model does not agree with the transistors. The model bench fits the parameters at typical and writes them as the card model_card.sp (model brim_fit) in its run folder, which `make model-records` leaves in build/records/model/spec/model/tt. The model is used with that card. It is an envelope model: RF_PWR and TEST_PWR carry the available power of the 77 GHz carrier and of the 1 GHz tone as 1 V per mW, and TEST_EN, VCC, GND and OUT are the IP's pins. It holds the detector's law from the square law through the knee to a power law above it, each term with its temperature exponent, the reference cell's cancellation, the pair's gain with its rise and its clip, the zero level, the two poles of the collector and of the pair and follower, the follower's output resistance, the test path and the supply current. It is continuous-time only.

The model bench, tools/model_bench.py, is one command bench that lists the three cells and simulates them through the corner's models and netlists. Three block benches under benches/model/ give every parameter: the core alone (the rectified step between REF and DET from -40 to 0 dBm at 27 C and from -35 to 0 dBm at -40 and 125 C, the bias currents, the collectors' source and pole), the subtractor alone (driven from the core's collector sources with the steps of the fitted law, at the transfer bench's timing, at three temperatures), and the test path alone (the 1 GHz junction swing for a -15 dBm tone against the -15 dBm carrier's). tools/model_fit.py fits them, OpenVAF compiles the model, and the fitted model then runs the transfer. The whole circuit's staircase from -30 to -5 dBm in 2.5 dB steps is run for the comparison only and never enters the fit. The bench prints model.err_db, the worst difference in equivalent input power, and the main parameters, each held by a project row to a design tolerance (model_det_resp, model_det_resp_x, model_pair_gain, model_pair_gain_x, model_zero, model_test_gain).

The model gives the response 2.5 to 4 ns after each level of a staircase like the transfer bench's, the time at which the transfer rows read it. It leaves out the pair's and follower's thermal tail, which adds 3 % to a step over the following 200 ns, the test path's settling after TEST_EN rises (up to 90 ns), the 1 GHz ripple at OUT in test mode, mismatch, noise, the 77 GHz input impedance, the supply's and IREF's effect on the output, and the test block's load on the collectors' pole. It is fitted at the typical corner only, at -40, 27 and 125 C, and each of the subtractor's terms follows a law through its values at those three temperatures. `make model-records` fits it and runs the records that are too long for CI: the transfer from -40 to 0 dBm, the error after the 27 C calibration from -40 to 125 C in 5 C steps at -30, -15 and -5 dBm, the test ratio over temperature, and the whole circuit's transfer at -40 and 125 C against the model's. They are written to doc/model_records.md and doc/model/, and doc/records.rst, section 5, discusses them.

Two planted circuit faults, each a patch in tests/faults/ that the sign-off command applies to a copy, prove that rows catch a designer's slip. In the first, the squarer's IPTAT2 feed is drawn 4 um wide instead of 8 um in both the schematic and the layout script, so LVS still matches; ITAIL nearly doubles, the pair's tail loses twice its IPTAT2 share, and the model_pair_gain_x row must fail. In the second, DET and REF are swapped at the subtractor's inputs, and the function_tt row must fail. Brim has no clocked logic (TEST_EN is decoded by transistors), so it has no logic bench, logic fault or digital flow.

## 4. Results

The table below gives every row of the specification and the project's own rows, with the worst figure at each corner. It comes from one whole run of .ci/run on a clean clone of commit 38b2a70 with an empty HOME (`signoff run` of signoff/brim.toml and signoff/brim_core.toml). Later commits change documents, the pending list's wording and one netlist comment only. Every figure marked "extracted core" comes from the whole circuit with brim_core extracted from its layout and brim_sub and brim_test as schematics. The sign-off command labels such mixed runs "schematic". Every figure marked "model" comes from the model bench at typical: the model row compares the fitted Verilog-A model with the whole circuit's transfer, and the rows model_det_resp to model_test_gain hold parameters fitted from the block benches of the same netlists. Rows with temperatures or supplies in `at` give the worst of those runs, the soa rows are read at a supply of 1.58 V at each corner, transfer_unsaturated_low at 1.43 V at fast_hot, and the drift and zero_spread rows give the worst of their 12 mismatch samples. The table was written by `python3 tools/results_table.py build/signoff/brim/spec/values.csv signoff/brim.limits.toml signoff/brim.toml --source "extracted core"`.

| Row | Limit | tt | slow_cold | fast_hot | From |
|---|---|---|---|---|---|
| function_tt | >= 15 mV | 95.21 | not run | not run | extracted core |
| function | >= 15 mV | 95.21 | 82.29 | 102.8 | extracted core |
| transfer_monotonic | >= 1 | 1 | 1 | 1 | extracted core |
| transfer_slope | >= 0.7 mV/dB | 0.7751 | 0.787 | 0.7211 | extracted core |
| transfer_unsaturated | >= 1.3 | 1.443 | 1.48 | 1.335 | extracted core |
| rise | <= 2 ns | 1.106 | 1.328 | 0.8426 | extracted core |
| rise_stretch (stretch) | <= 1 ns | 1.106 | 1.328 | 0.8426 | extracted core |
| drift | <= 1.5 dB | 1.187 | 1.285 | 0.6611 | extracted core |
| test_ratio_low | >= -40 dB | -0.9683 | -1.258 | -0.9287 | extracted core |
| test_ratio_high | <= 40 dB | -0.9291 | -1.055 | -0.7864 | extracted core |
| s11 | <= -8 dB | -17.89 | -16.2 | -19.64 | extracted core |
| mds | <= -32 dBm | -34.02 | -34.88 | -33.04 | extracted core |
| mds_stretch (stretch) | <= -37 dBm | -34.02 | -34.88 | -33.04 | extracted core |
| power | <= 5.5 mW | 4.946 | not run | not run | extracted core |
| startup | >= 1 uA | 19.97 | 14.08 | 29.38 | extracted core |
| stability | >= 45 deg | 60.85 | 55.6 | 48.51 | extracted core |
| model | <= 0.5 dB | 0.07732 | not run | not run | model |
| vbc_forward | <= 300 mV | 223.7 | 180 | 261.3 | extracted core |
| transfer_unsaturated_low | >= 1.3 | not run | not run | 0.7119 | extracted core |
| zero_level | 0.09 to 0.11 V | 0.09866 | 0.09752 | 0.1027 | extracted core |
| zero_spread | 0.07 to 0.13 V | 0.08784 | 0.0859 | 0.08951 | extracted core |
| soa_vce | <= 1.6 V | 1.598 | 1.598 | 1.597 | extracted core |
| soa_thin_oxide | <= 1.32 V | 1.288 | 1.206 | 1.406 | extracted core |
| soa_vbe_reverse | <= 1.6 V | 0.701 | 0.6705 | 0.7865 | extracted core |
| vbc_forward_top | <= 300 mV | 281.6 | 295 | 261.2 | extracted core |
| soa_vbc_mission | <= 300 mV | 284.5 | 299.4 | 267 | extracted core |
| soa_vbc_test | <= 300 mV | 296.6 | 305.4 | 306.8 | extracted core |
| supply_ripple | <= 11 mV | 9.209 | 10.24 | 6.408 | extracted core |
| supply_ripple_target (stretch) | <= 2 mV | 9.209 | 10.24 | 6.408 | extracted core |
| model_det_resp | 1530 to 1880 V/W | 1705 | not run | not run | model |
| model_det_resp_x | -0.44 to -0.24 | -0.3411 | not run | not run | model |
| model_pair_gain | 1.71 to 2.09 | 1.985 | not run | not run | model |
| model_pair_gain_x | 0.17 to 0.37 | 0.2581 | not run | not run | model |
| model_zero | 0.09 to 0.11 V | 0.1001 | not run | not run | model |
| model_test_gain | -1.5 to 1.5 dB | -0.59 | not run | not run | model |

The drawn core's own configuration, signoff/brim_core.toml, ended in SIGNOFF PASS in the same run: zero DRC errors, an LVS match, a capacitance-only extraction, the planted layout fault (a dummy npn wired in parallel with a detector instance) caught by LVS, and its one row below.

| Row | Limit | tt | slow_cold | fast_hot | From |
|---|---|---|---|---|---|
| core_function | >= 15 mV | 95.16 | 82.3 | 102.8 | extracted core |

signoff/brim.toml ended in SIGNOFF OPEN. Every row of the specification is met at every corner, and the model row at typical, where the model's worst difference from the transistors' transfer is 0.077 dB of equivalent input. The test-ratio spread reads 0.47 dB (from -1.26 dB at slow_cold to -0.79 dB at fast_hot), inside the specification's goal of 2 dB and the design goal of 1.6 dB. Both planted circuit faults were caught. Three project rows are open and stand in signoff/pending: transfer_unsaturated_low (0.712 against 1.3 at 1.43 V and fast_hot, the crossing fast_hot_low), soa_thin_oxide (1.41 V at fast_hot on the test arm's switch in test mode) and soa_vbc_test (305 and 307 mV at slow_cold and fast_hot in test mode). soa_vbc_mission reads 299.4 mV at slow_cold, inside 300 mV by 0.6 mV, and soa_vce 1.598 V against 1.6 V. The stretch rows (rise within 1 ns, minimum detectable input of -37 dBm, supply ripple within 2 mV) are printed and missed. The minimum detectable input is an estimate from .noise at zero input, integrated from 1 kHz to 500 MHz, and the noise bench shows that the kit's rppd resistors make thermal noise in .noise.

Against the previous landing (commit 5f75c21), this step's changes to the subtractor moved these figures: the -30 dBm slope rose to 0.775 and 0.787 mV/dB at tt and slow_cold (10.7 and 12.4 % of margin, from 7.8 and 7.9 %), the model's pair gain to 1.985, and the drift's worst sample to 1.19 and 1.29 dB at tt and slow_cold (from 1.04 and 1.14 dB), against the 1.2 dB design target. The minimum detectable input at fast_hot moved from -33.35 to -33.04 dBm, and sub_dc's output noise at fast_hot from 484 to 523 uV. Which change moved each figure was not isolated.

More items stand in signoff/pending with their causes. fast_hot keeps only 3.0 and 2.7 % of margin on the slope and the top slope ratio against a design margin of 8 %. At the crossings, outside CI, the pair's forward VBC reaches 330 mV at fast_passive_slow, and the top slope ratio reads 1.270 there. The drift, transfer and step benches still read 2.5 to 4 ns after their edges, where slow_cold reaches about 96 to 97 % of its settled step. After a 1 us overdrive OUT did not return within 1 % of its -15 dBm level in 400 ns (failure log 7.6 and 7.8), a record that was not rerun on this step's circuit. The supply bench puts 20 mV on VCC and reads up to 10.2 mV at OUT (slow_cold, 100 MHz at zero input) against the 2 mV design target, since OUT follows the pair's VCC-referred load. The servo's range for 4 sigma of IPTAT2's mismatch has not been shown.

That .ci/run took 21.8 minutes on 8 cores and 121.7 CPU-minutes of user and system time with nothing beside it, within the 150 CPU-minutes that keep a 2-core machine inside CI's limit. An earlier whole run of commit 1d45d8f, with the testmode and noise benches still reading at 60 ns and the switch-on VCE row still pending, took 161 CPU-minutes for signoff/brim.toml alone and failed on that stale pending row; the CPU time of a whole run also moves by tens of percent between runs on this machine. The table below gives each bench's share of signoff/brim.toml, summed from each run's wall time (every run is one ngspice thread). The two faults took 254 s of wall time together, and signoff/brim_core.toml about 2 minutes.

| Bench | Runs | CPU-minutes |
|---|---|---|
| drift | 36 | 27.7 |
| transfer | 4 | 22.8 |
| testmode | 9 | 19.8 |
| soa | 3 | 12.0 |
| step | 3 | 6.2 |
| supply | 3 | 5.9 |
| noise | 3 | 5.0 |
| model | 1 | 4.3 |
| function | 3 | 3.1 |
| startup | 15 | 2.7 |
| power | 1 | 1.3 |
| stability | 3 | 0.6 |
| s11 | 3 | 0.1 |

Six records outside CI are in doc/records.rst. The crossings record, rerun on this step's circuit, holds every row at the four crossings except the pair's forward VBC (330 mV at fast_passive_slow) and the top slope ratio (0.712 at fast_hot_low and 1.270 at fast_passive_slow), both in signoff/pending. The settling record, also rerun, holds a -15 dBm step and the test mode for 1 us each and gives 2.7, 15.1 and 8.4 ns to 1 % for the 77 GHz level at tt, slow_cold and fast_hot, and 62, 84 and 70 ns for the test level. The overdrive record, the fast supply ramp, the drift sweep through 0 and 85 C and the model records were not rerun on this circuit and stand as recorded earlier. doc/datasheet.rst is regenerated from the sign-off run of 38b2a70; its model curves come from those model records.

## 5. Running it

The project needs these tools on the machine:

- `signoff`, the sign-off command. It runs the benches at every corner, runs DRC, LVS and extraction of the drawn core, and judges each figure against the specification. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in signoff/pending.
- ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`.
- OpenVAF, which compiles the Verilog-A model for ngspice.
- The kit's KLayout Python in `$PYTHON_EXE`, whose PCells draw the core's devices.
- Python 3 with the packages in requirements.txt (gdstk, matplotlib, numpy, scipy, pytest), and make.

The main job, the drawn core and then the whole sign-off of every bench at every corner:

```
make signoff
```

The tests, the unit tests of the measurement code and then the whole sign-off of every configuration in signoff/ (this is what CI runs, after installing the packages):

```
make check
```

While designing, `make sim BENCH=transfer CORNER=slow_cold` runs one bench at one corner, `make layout` draws the core into build/gds/brim_core.gds, and `make tables` writes the sizing tables of npn13G2, sg13_lv and sg13_hv under build/tables/. The block benches (among them det_step, OUT over 10 us after a carrier-free current step into DET) and the crossing corners are in benches/design.toml, which CI never runs. Six records outside CI are make targets, described in doc/records.rst: `make crossings`, `make ramp`, `make drift-sweep`, `make model-records`, `make settling` (each level's settling over 1 us) and `make soa-record` (the soa bench with a 1 us overdrive and the recovery after it). `make datasheet` writes the datasheet's tables and curves in doc/ from the last sign-off run in build/signoff/brim/spec and the model records.

## 6. Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block |
| layout/ | the core's layout script, its device export and its plot |
| models/ | the Verilog-A model |
| benches/ | one ngspice deck a bench, the input network, the shared fixture, block benches, the model bench's block decks and the design configuration |
| tools/ | post scripts that turn bench output into figures, the stability and model commands, the model fit and records, the results table, the datasheet generator and the sizing tables |
| tests/ | unit tests of tools/, their cases, and the planted layout and circuit faults |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | the datasheet with its curves, the change note, the design review, the failure log, the records and the core's plot |
