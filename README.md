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

RESULTS_TEXT

RESULTS_TABLE

STATUS_TEXT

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
