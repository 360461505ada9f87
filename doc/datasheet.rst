=============================================
Brim 77 GHz transmit-power monitor, datasheet
=============================================

.. The blocks between the begin and end comments below, and the curves
   that they show, are written by tools/datasheet.py from a sign-off run
   (make datasheet). Edit the script, not those blocks.

Brim is a transmit-power monitor IP for 77 GHz automotive radar
transceivers on IHP SG13G2. A common-base npn13G2 detector cell rectifies
the carrier at its emitter, and a matched reference cell carries the same
bias with no signal. A degenerated HBT differential pair subtracts the two
collector voltages, a servo holds the output's zero-input level, and an
emitter follower drives the single-ended output, which rises with input
power. A translinear generator biases the blocks with PTAT and
PTAT-squared currents from an external reference current, which keeps the
response near -15 dBm steady over temperature. A test stage couples a
1 GHz tone from a production tester into the detector, so that the
monitor can be screened without a 77 GHz source.

1. Features
===========

- 77 GHz input through an external series capacitor and coil, matched to
  50 Ohm over the 76 to 81 GHz band.
- Output rising monotonically with input power from -30 to -5 dBm,
  square-law at the low end and amplitude-law above about -15 dBm.
- Nanosecond envelope response, fast enough to watch every chirp.
- One offset and gain calibration at 27 C serves the whole temperature
  range, with mismatch included.
- Built-in 1 GHz test injection for production test without a 77 GHz
  source.
- Single supply, one reference current and a CMOS test enable.
- Detector, reference and bias drawn as a common-centroid core.

2. Block diagram
================

Figure 1 shows the blocks and the pins. The detector and reference
instances of det_cell and the ptat2_bias generator form brim_core, the
drawn part of the IP. The subtractor brim_sub takes the two cells'
collector voltages (DET and REF) and drives OUT. The test block brim_test
is powered only in test mode. It drives the coil return RF_RET through the
arm RT and switches filter capacitors onto DET and REF. The input network (series capacitor, coil
with a Q of 15 at 77 GHz, pad capacitance) lies outside the IP and joins
the port to RF_E and RF_RET.

.. figure:: datasheet_blocks.png
   :width: 80%

   Figure 1. Blocks, signals and pins of Brim, drawn by
   tools/datasheet.py and taken from no simulation.

3. Pins
=======

The IP's pins, their levels and the loads that they were simulated with
are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 10 10 40 40

   * - Pin
     - Type
     - Level
     - Connection and load
   * - VCC
     - supply
     - Supply range of section 5
     - Supply
   * - GND
     - ground
     - 0 V
     - Ground
   * - RF_E
     - RF
     - Detector emitter, biased by the IP
     - Coil of the input network
   * - RF_RET
     - RF
     - Coil return, grounded at 77 GHz by CRET and at DC by RDC inside
       the IP
     - Coil of the input network, and the test arm RT inside the IP
   * - IREF
     - input
     - 20 uA sunk by the IP
     - Bandgap-derived current mirror, simulated as 1 MOhm and 0.5 pF in
       parallel
   * - TEST_IN
     - input
     - 1 GHz tester tone of section 9, AC-coupled, terminated in about
       67 Ohm to ground
     - Tester source of 50 Ohm
   * - TEST_EN
     - input
     - 1.2 V CMOS from the logic supply of section 5, high enables the
       test path
     - CMOS gate, simulated with the kit's sg13g2_inv_1 driving it
   * - OUT
     - output
     - Zero-input level of the zero_level row of section 6, rising with
       input power
     - 1 pF and 20 kOhm to ground, the monitor ADC's buffer

RF_E and RF_RET are joined only through the input network. Both must be
kept free of any other DC path, because RDC sets the detector's current
return.

4. Absolute limits
==================

Brim was simulated only within the operating conditions of section 5, and
no figure of this datasheet applies beyond them. The table below gives the
device limits that the design is built to respect, with their sources.

.. list-table::
   :header-rows: 1
   :widths: 46 20 34

   * - Quantity
     - Limit
     - Source
   * - Thin-oxide MOS (sg13_lv), any two terminals, steady operation
     - 1.32 V
     - Brim design rule, 1.2 V nominal plus 10 %
   * - Thin-oxide MOS, any two terminals, during a supply ramp
     - 1.6 V
     - The kit's MOS model parameters (VGS_MAX, VDS_MAX and the others)
   * - Thick-oxide MOS (sg13_hv), gate to source or drain, drain to source
     - 3.0 V
     - The kit's MOS model parameters
   * - Thick-oxide MOS, drain or source to bulk
     - 1.6 V
     - The kit's MOS model parameters
   * - npn13G2 collector to emitter, base open (BVCEO)
     - 1.4 V minimum, 1.6 V target
     - SG13G2 Process Specification, Rev. 1.2, section 3.1
   * - npn13G2 collector to base, emitter open (BVCBO)
     - 3.8 V minimum
     - SG13G2 Process Specification, Rev. 1.2, section 3.1
   * - npn13G2 emitter to base, reverse (BVEBO)
     - 1.0 V minimum
     - SG13G2 Process Specification, Rev. 1.2, section 3.1
   * - npn13G2 collector current, emitter of 0.07 by 0.9 um
     - 3.5 mA
     - SG13G2 Process Specification, Rev. 1.2, section 3.1
   * - Temperature
     - Range of section 5
     - The kit's npn13G2 model, valid from -40 to 125 C

Every MOS that can see more than 1.32 V between two terminals in steady
operation is thick oxide, with one exception below. The states outside
steady operation in which thin-oxide devices come near the kit's 1.6 V
(the zero state before start-up and a fast supply ramp) are checked in
Brim records outside the sign-off run, section 4.

.. stress-begin

.. Generated by `python3 tools/datasheet.py build/signoff/brim/spec --model-records doc/model --out doc` from the sign-off run of commit 38b2a70; edit tools/datasheet.py, not this output.

The soa bench of the sign-off reads every npn13G2 and thin-oxide MOS at a supply of 1.58 V at each corner. In mission mode it runs from zero input through -15 dBm, -5 dBm and 30 ns of +5 dBm overdrive, and separately from zero input straight to -5 dBm with a 50 ps edge. In test mode it raises TEST_EN with the tone applied. The table below gives its worst figures from the sign-off run of commit 38b2a70 (extracted core, brim_sub and brim_test as schematics) with the block that sets each.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 22

   * - Quantity at 1.58 V
     - tt
     - slow_cold
     - fast_hot
     - Set by
   * - Largest npn13G2 VCE, mission mode
     - 1.589 V
     - 1.598 V
     - 1.589 V
     - brim_test (tt, fast_hot), brim_core (slow_cold)
   * - Largest npn13G2 VCE in brim_test, mission mode
     - 1.589 V
     - 1.589 V
     - 1.589 V
     - brim_test
   * - Largest npn13G2 VCE, test mode
     - 1.598 V
     - 1.593 V
     - 1.597 V
     - brim_test
   * - Largest reverse VBE
     - 0.701 V
     - 0.670 V
     - 0.786 V
     - brim_core (tt, fast_hot), brim_test (slow_cold)
   * - Largest thin-oxide terminal voltage
     - 1.288 V
     - 1.206 V
     - 1.406 V
     - brim_test (tt, fast_hot), brim_core (slow_cold)
   * - Largest forward VBC, mission mode without the overdrive
     - 285 mV
     - 299 mV
     - 267 mV
     - brim_sub
   * - Largest forward VBC, test mode
     - 297 mV
     - 305 mV
     - 307 mV
     - brim_sub (tt, slow_cold), brim_test (fast_hot)

.. stress-end

The thin-oxide figure at fast_hot exceeds the design rule of 1.32 V. The
test arm's switch sees its gate at TEST_EN's level while RF_RET swings
below ground under the tone. It lies within the kit's 1.6 V and arises in
test mode only, and it stands open in the project's pending list.

The specification states that Brim's supply range keeps every npn13G2
below breakdown. The top of that range lies above the kit's minimum
BVCEO, which is measured with the base open, while no npn13G2 in Brim has
an open base. The table below names every npn13G2 whose VCE exceeds
1.4 V in the same runs, with the impedance that drives its base.

.. list-table::
   :header-rows: 1
   :widths: 28 16 56

   * - Devices
     - Largest VCE
     - Base drive
   * - Test stage, 16 units
     - 1.598 V
     - 1 kOhm feed from the bias reference, and the 1.5 pF input capacitor
       from TEST_IN's 67 Ohm termination
   * - Detector cell, 4 units
     - 1.559 V
     - 1 kOhm from VB, bypassed by 1 pF (2 Ohm at 77 GHz)
   * - Reference cell, 4 units
     - 1.496 V
     - 1 kOhm from VB, bypassed by 1 pF
   * - Output follower and its replica, 6 units each
     - 1.486 V
     - the pair's 2.17 kOhm collector load
   * - Pair, detector side, 8 units
     - 1.440 V
     - compensated divider of about 7 kOhm from DET

5. Operating conditions
=======================

.. conditions-begin

.. Generated by `python3 tools/datasheet.py build/signoff/brim/spec --model-records doc/model --out doc` from the sign-off run of commit 38b2a70; edit tools/datasheet.py, not this output.

Brim operates from a supply of 1.43 to 1.58 V over -40 to 125 C, with TEST_EN driven from a logic supply of 1.08 to 1.32 V. Every figure of this datasheet is judged at the three corners in the table below.

=========  ===  ======  ===========  =========  ==========  ===  ============
Corner     MOS  VCC     Temperature  Resistors  Capacitors  HBT  Logic supply
=========  ===  ======  ===========  =========  ==========  ===  ============
tt         tt   1.50 V  27 C         typ        typ         typ  1.20 V
slow_cold  ss   1.43 V  -40 C        wcs        wcs         wcs  1.08 V
fast_hot   ff   1.58 V  125 C        bcs        bcs         bcs  1.32 V
=========  ===  ======  ===========  =========  ==========  ===  ============

.. conditions-end

IREF and the loads are those of section 3 at every corner.

6. Electrical characteristics
=============================

6.1 Characteristics
-------------------

.. characteristics-begin

.. Generated by `python3 tools/datasheet.py build/signoff/brim/spec --model-records doc/model --out doc` from the sign-off run of commit 38b2a70; edit tools/datasheet.py, not this output.

The table below gives every row of the specification and the project's own rows, with the worst figure of each row at each corner over its temperatures, supplies or mismatch samples. The figures come from the sign-off run of commit 38b2a70. "Extracted core" means that brim_core was simulated as extracted from its layout and brim_sub and brim_test as schematics. A stretch row is printed for information and gates nothing, and n/a marks a corner at which a row is not specified.

.. list-table::
   :header-rows: 1
   :widths: 14 34 12 9 9 9 11

   * - Row
     - Parameter
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Source
   * - function_tt
     - Whole circuit from power-up, output step for a -15 dBm 77 GHz burst, typical
     - >= 15 mV
     - 95.21
     - n/a
     - n/a
     - extracted core
   * - function
     - Whole circuit from power-up, output step for a -15 dBm 77 GHz burst
     - >= 15 mV
     - 95.21
     - 82.29
     - 102.8
     - extracted core
   * - transfer_monotonic
     - 1 when every 1 dB step from -30 to -5 dBm raises the output
     - >= 1
     - 1
     - 1
     - 1
     - extracted core
   * - transfer_slope
     - Slope at -30 dBm
     - >= 0.7 mV/dB
     - 0.7751
     - 0.787
     - 0.7211
     - extracted core
   * - transfer_unsaturated
     - Slope at -5 dBm over slope at -10 dBm
     - >= 1.3
     - 1.443
     - 1.48
     - 1.335
     - extracted core
   * - rise
     - 10-90% output rise for a -25 to -10 dBm step
     - <= 2 ns
     - 1.106
     - 1.328
     - 0.8426
     - extracted core
   * - rise_stretch (stretch)
     - 10-90% output rise, stretch
     - <= 1 ns
     - 1.106
     - 1.328
     - 0.8426
     - extracted core
   * - drift
     - Worst error at -15 dBm over -40 to 125 C, equivalent input, after one offset and gain calibration at 27 C
     - <= 1.5 dB
     - 1.187
     - 1.285
     - 0.6611
     - extracted core
   * - test_ratio_low
     - Lowest ratio, 1 GHz test response over 77 GHz response, both at -15 dBm
     - >= -40 dB
     - -0.9683
     - -1.258
     - -0.9287
     - extracted core
   * - test_ratio_high
     - Highest ratio, 1 GHz test response over 77 GHz response, both at -15 dBm
     - <= 40 dB
     - -0.9291
     - -1.055
     - -0.7864
     - extracted core
   * - s11
     - Worst S11 over 76 to 81 GHz, test buffer off
     - <= -8 dB
     - -17.89
     - -16.2
     - -19.64
     - extracted core
   * - mds
     - Minimum detectable input, 3x rms output noise to 500 MHz, estimate from .noise at zero input
     - <= -32 dBm
     - -34.02
     - -34.88
     - -33.04
     - extracted core
   * - mds_stretch (stretch)
     - Minimum detectable input, stretch
     - <= -37 dBm
     - -34.02
     - -34.88
     - -33.04
     - extracted core
   * - power
     - Mission-mode supply power, TEST_EN low, the larger of no input and -5 dBm
     - <= 5.5 mW
     - 4.946
     - n/a
     - n/a
     - extracted core
   * - startup
     - PTAT core current 10 us after a 1 us supply ramp from 0 V
     - >= 1 uA
     - 19.97
     - 14.08
     - 29.38
     - extracted core
   * - stability
     - Least phase margin of every feedback loop in the IP
     - >= 45 deg
     - 60.85
     - 55.6
     - 48.51
     - extracted core
   * - model
     - Worst model error on the 77 GHz transfer curve, equivalent input
     - <= 0.5 dB
     - 0.07732
     - n/a
     - n/a
     - model
   * - vbc_forward
     - Worst forward VBC of the detector and of the pair, no input and at -15 dBm
     - <= 300 mV
     - 223.7
     - 180
     - 261.3
     - extracted core
   * - transfer_unsaturated_low
     - Slope at -5 dBm over slope at -10 dBm at fast_hot with the supply at 1.43 V
     - >= 1.3
     - n/a
     - n/a
     - 0.7119
     - extracted core
   * - zero_level
     - Zero-input output 30 us after power-up, at both supply ends and both temperature ends
     - 0.09 to 0.11 V
     - 0.09866
     - 0.09752
     - 0.1027
     - extracted core
   * - zero_spread
     - Zero-input output at 27 C of every mismatch sample, before calibration, so that a real part keeps its swing
     - 0.07 to 0.13 V
     - 0.08784
     - 0.0859
     - 0.08951
     - extracted core
   * - soa_vce
     - Largest VCE of any npn13G2, against the kit's vce_max
     - <= 1.6 V
     - 1.598
     - 1.598
     - 1.597
     - extracted core
   * - soa_thin_oxide
     - Largest voltage between any two terminals of any thin-oxide MOS
     - <= 1.32 V
     - 1.288
     - 1.206
     - 1.406
     - extracted core
   * - soa_vbe_reverse
     - Largest reverse VBE of any npn13G2, against the kit's vbe_max
     - <= 1.6 V
     - 0.701
     - 0.6705
     - 0.7865
     - extracted core
   * - vbc_forward_top
     - Worst forward VBC of both cells and both sides of the pair, no input, -15 and -5 dBm and the switch-on, at the top of the supply
     - <= 300 mV
     - 281.6
     - 295
     - 261.2
     - extracted core
   * - soa_vbc_mission
     - Worst forward VBC of every npn13G2 in mission mode, no input, -15 and -5 dBm and the switch-on, at the top of the supply
     - <= 300 mV
     - 284.5
     - 299.4
     - 267
     - extracted core
   * - soa_vbc_test
     - Worst forward VBC of every npn13G2 in test mode, at the top of the supply
     - <= 300 mV
     - 296.6
     - 305.4
     - 306.8
     - extracted core
   * - supply_ripple
     - Largest OUT ripple for 20 mV on VCC at 1, 10, 100 and 500 MHz at zero input and at 100 and 500 MHz at -15 dBm, held at what the design reaches
     - <= 11 mV
     - 9.209
     - 10.24
     - 6.408
     - extracted core
   * - supply_ripple_target (stretch)
     - The same ripple against its design target
     - <= 2 mV
     - 9.209
     - 10.24
     - 6.408
     - extracted core
   * - model_det_resp
     - Detector's square-law step between REF and DET per watt available, 27 C, within 10 %
     - 1530 to 1880 V/W
     - 1705
     - n/a
     - n/a
     - model
   * - model_det_resp_x
     - Temperature exponent of that responsivity, within 0.1
     - -0.44 to -0.24
     - -0.3411
     - n/a
     - n/a
     - model
   * - model_pair_gain
     - Subtractor's gain from the REF-DET step to OUT at no input, 27 C, within 10 %
     - 1.71 to 2.09
     - 1.985
     - n/a
     - n/a
     - model
   * - model_pair_gain_x
     - Temperature exponent of the pair's gain at 27 C, set by the tail's IPTAT2 share, within 0.1
     - 0.17 to 0.37
     - 0.2581
     - n/a
     - n/a
     - model
   * - model_zero
     - Subtractor's open-circuit zero level at 27 C, within the zero_level row's band
     - 0.09 to 0.11 V
     - 0.1001
     - n/a
     - n/a
     - model
   * - model_test_gain
     - 1 GHz junction swing for a -15 dBm tone over the -15 dBm carrier's, 27 C, within the test drive's 1.5 dB budget
     - -1.5 to 1.5 dB
     - -0.59
     - n/a
     - n/a
     - model

.. characteristics-end

The minimum detectable input (rows mds and mds_stretch) is an estimate
from .noise at zero input, because ngspice's devices are silent in a
transient. It is the
input whose response equals three times the rms output noise integrated
from 1 kHz to 500 MHz, with the square-law response taken from a -35 dBm
transient. The rows test_ratio_low and test_ratio_high give the lowest and
the highest test ratio over corners and temperature, and section 9 treats
their spread. The model row and the rows whose names begin with model_
come from the Verilog-A model's bench at typical, which section 6.2
describes.

6.2 Behavioural model
---------------------

Brim comes with a Verilog-A model, models/brim.va, for system simulation.
The parameter defaults in that file are placeholders, and with them the
model does not agree with the transistors. The model bench fits the
parameters at typical and writes them as the card model_card.sp (model
brim_fit) in its run folder, which ``make model-records`` leaves in
build/records/model/spec/model/tt. The model is used with that card. It is
an envelope model at the IP's pins and is compiled by OpenVAF for ngspice.
The table below lists its pins.

========  =========  ===============================================
Pin       Direction  Meaning
========  =========  ===============================================
VCC, GND  supply     Supply, which carries the model's supply current
RF_PWR    input      Available 77 GHz carrier power, 1 V per mW
TEST_PWR  input      Available 1 GHz tone power at TEST_IN, 1 V per mW
TEST_EN   input      Test enable, CMOS level of section 3
OUT       output     Output, a source behind the follower's resistance
========  =========  ===============================================

The model holds the detector's law from the square law through the knee to
a power law above it, each with a temperature exponent, the reference
cell's cancellation, the pair's gain with its rise and its clip, the zero
level, the collector's pole and the pair's and follower's pole, the
follower's output resistance, the test path as a ratio of junction swings,
and the supply current. Every parameter comes from three block benches of
the model bench at typical (the core alone, the subtractor alone and the
test path alone), and the whole circuit's transfer from -30 to -5 dBm is
used only to compare. The model row of section 6.1 gives the worst
difference in equivalent input over that transfer. The rows model_det_resp
to model_test_gain hold its main parameters to their design tolerances.

The model gives the response 2.5 to 4 ns after each level of a staircase
like the transfer bench's, the time at which the transfer rows read it. It
leaves out the pair's and follower's thermal tail, which adds 3 % to a
step over the following 200 ns, and the test path's settling after TEST_EN
rises, so it switches between modes at once. It carries no mismatch, no
noise, no 77 GHz input impedance and no effect of the supply or IREF on the
output. It is fitted at the typical corner only. Brim records outside the
sign-off run, section 5, hold the model's transfer from -40 to 0 dBm, its
error after the 27 C calibration from -40 to 125 C, its test ratio over
temperature, and its agreement with the whole circuit at -40 and 125 C.

7. Typical curves
=================

The curves below come from the same sign-off run as section 6. Each
caption names its run and what was simulated.

.. curves-begin

.. Generated by `python3 tools/datasheet.py build/signoff/brim/spec --model-records doc/model --out doc` from the sign-off run of commit 38b2a70; edit tools/datasheet.py, not this output.

.. figure:: datasheet_transfer.png
   :width: 70%

   Figure 2. Output against 77 GHz input power at the three corners, from the transfer runs of the sign-off run of commit 38b2a70 (extracted core).

.. figure:: datasheet_step.png
   :width: 70%

   Figure 3. Output for a -25 to -10 dBm input step at the three corners, from the step runs of the sign-off run of commit 38b2a70 (extracted core).

.. figure:: datasheet_s11.png
   :width: 70%

   Figure 4. Input reflection at the port over 76 to 81 GHz with the test path off, from the s11 runs of the sign-off run of commit 38b2a70 (extracted core).

.. figure:: datasheet_test_ratio.png
   :width: 70%

   Figure 5. Ratio of the 1 GHz test step to the 77 GHz step, both at -15 dBm, against temperature at the three corners, from the testmode runs of the sign-off run of commit 38b2a70 (extracted core).

.. figure:: datasheet_drift.png
   :width: 70%

   Figure 6. Error at -15 dBm after the one 27 C calibration, in dB of equivalent input, for the 12 mismatch samples of each corner as points from the drift runs of the sign-off run of commit 38b2a70 (extracted core), with the model's error at each level of its records (doc/model_records.md) as lines (model).

.. figure:: brim_core_layout.png
   :width: 70%

   Figure 7. Layout of brim_core as drawn, plotted by `make doc/brim_core_layout.png` from the GDS that `make layout` writes, with no simulation behind it.

.. curves-end

8. Calibration procedure
========================

Brim is calibrated once, at 27 C, for offset and gain. Four outputs are
read, each after its level has settled, with the 77 GHz input off and at
-16, -15 and -14 dBm. The output with the input off, V0, is the offset.
The responses R = V - V0 at -16 and -14 dBm give the local law exponent

.. code-block:: text

   n = log10(R(-14 dBm) / R(-16 dBm)) / 0.2

and the response at -15 dBm, R15, is the gain. An output V then reads as
the input power

.. code-block:: text

   P = -15 + 10 log10((V - V0) / R15) / n    dBm

The same calibration is used at every temperature, and V0 is never taken
again away from 27 C. The calibration is local to -15 dBm, where the
square law meets the amplitude law, and the specification holds the
reading there only. A reading elsewhere on the curve needs the transfer
curve of figure 2.

.. calibration-begin

.. Generated by `python3 tools/datasheet.py build/signoff/brim/spec --model-records doc/model --out doc` from the sign-off run of commit 38b2a70; edit tools/datasheet.py, not this output.

The drift runs repeat this calibration on each of 12 mismatch samples at each corner and then read the output at -15 dBm at -40 C and 125 C against it. The table below gives the range of the law exponent over the samples and the range of the error that remains, in dB of equivalent input, from the sign-off run. Every error lies within the specification's 1.5 dB, and the drift row of section 6 gives the worst.

=========  ==============  ===================  ===================
Corner     Law exponent n  Error at -40 C (dB)  Error at 125 C (dB)
=========  ==============  ===================  ===================
tt         0.782 to 0.823  -0.65 to -0.17       +0.10 to +1.19
slow_cold  0.754 to 0.792  -1.28 to -0.46       +0.16 to +1.28
fast_hot   0.812 to 0.848  -0.44 to -0.06       -0.17 to +0.66
=========  ==============  ===================  ===================

.. calibration-end

Brim records outside the sign-off run, section 3, repeat this calibration
at 0 and 85 C with nominal models, and the errors there lie between those
at the two ends.

9. Tester procedure for the test mode
=====================================

The test mode lets a production tester that has no 77 GHz source prove
the whole signal path from the detector junction to OUT. With TEST_EN
high, brim_test drives a 1 GHz tone into RF_RET at the junction swing of a
-15 dBm carrier, and the detector answers as it does to the carrier. The
tester compares the test step with the part's own 27 C calibration of
section 8.

The tester connects to the part as follows:

- The RF port is terminated in 50 Ohm through the input network, with no
  77 GHz signal.
- VCC, IREF and the logic supply are within section 5.
- TEST_IN is driven by a 1 GHz tone of -15 dBm available from 50 Ohm,
  held to the accuracy given below.
- TEST_EN is driven at the CMOS levels of the logic supply.
- OUT carries the load of section 3 and is read by a DC voltmeter.

The test runs in the following steps, with the waits of the table of
waits below:

1. With the tone on, raise TEST_EN and wait the first wait.
2. Stop the tone, wait the second wait, and read OUT as V_off, averaged
   over a whole number of tone periods, at least 100 of them. A mean over
   whole periods removes the 1 GHz ripple at OUT.
3. Start the tone, wait the third wait, and read OUT as V_on in the same
   way.
4. Take the test step S = V_on - V_off and the ratio 20 log10(S / R15) dB,
   with R15 from the part's 27 C calibration.
5. Pass the part if the ratio lies within the limits below for the
   tester's temperature.
6. Set TEST_EN low before mission mode, which also powers the test path
   down.

.. tester-begin

.. Generated by `python3 tools/datasheet.py build/signoff/brim/spec --model-records doc/model --out doc` from the sign-off run of commit 38b2a70; edit tools/datasheet.py, not this output.

The table below gives each test-mode run's test step, its ratio to the 77 GHz step at -15 dBm of the same run, its ratio to the same corner's 77 GHz step at 27 C, which stands in for the part's own calibration, and the 1 GHz ripple at OUT, peak to peak.

=========  ===========  ==============  ==========  ==================  ===========
Corner     Temperature  Test step (mV)  Ratio (dB)  Ratio to 27 C (dB)  Ripple (mV)
=========  ===========  ==============  ==========  ==================  ===========
tt         -40 C        78.1            -0.97       -1.60               3.1
tt         27 C         84.3            -0.93       -0.93               3.5
tt         125 C        94.1            -0.95       +0.02               4.7
slow_cold  -40 C        72.7            -1.08       -2.41               2.1
slow_cold  27 C         85.1            -1.05       -1.05               2.8
slow_cold  125 C        93.2            -1.26       -0.26               3.6
fast_hot   -40 C        83.1            -0.93       -1.29               4.9
fast_hot   27 C         87.2            -0.88       -0.88               5.3
fast_hot   125 C        90.7            -0.79       -0.54               6.2
=========  ===========  ==============  ==========  ==================  ===========

Over the three corners and three temperatures the ratio runs from -1.26 dB (slow_cold, 125 C) to -0.79 dB (fast_hot, 125 C). That spread of 0.47 dB meets the specification's goal of 2 dB.

Each wait below is 10 times the longest settling of the nine runs, rounded up, where settling ends when the mean of OUT over one tone period stays within 1 % of the test step of its final level. Every wait is within the tester settling budget of 10 us that the Brim architecture, section 3, sets.

=======================  ========================  ====
Event                    Longest settling          Wait
=======================  ========================  ====
TEST_EN rising, tone on  82 ns (slow_cold, 27 C)   1 us
Tone stopped             69 ns (slow_cold, 125 C)  1 us
Tone started             70 ns (slow_cold, 125 C)  1 us
=======================  ========================  ====

The detection law exponent at -15 dBm is at most 0.848 in the drift runs' calibrations, so a tone level error of x dB moves the test step by up to 1.70 x dB. The tone must therefore be held within 0.2 dB of its level, which moves the ratio by up to 0.34 dB. The voltmeter must read OUT within 0.5 mV, and that error on each of the two readings moves the smallest test step of the runs, 72.7 mV, by up to 0.12 dB.

The test step is taken from the zero at the tester's temperature, so the zero level's drift does not enter it, but away from 27 C the part's gain has moved from its calibration by an amount that differs between mismatch samples. The drift runs give each sample's -15 dBm step at each temperature end against its own step at 27 C, and the spread of that change about each corner's mean widens the limits at that end. The test-mode runs themselves carry no mismatch draw, so the limits do not cover mismatch between the test path and the 77 GHz path.

The pass limits for each tester temperature follow in the table below. Each is the measured range of the ratio to the 27 C response at that temperature, widened by the tone guard of 0.34 dB, the voltmeter guard of 0.12 dB and the mismatch guard below and above. A tester at any other temperature in the range uses the last line.

==================  ==========  =============  ===================  ================  ================
Tester temperature  Least (dB)  Greatest (dB)  Mismatch guard (dB)  Lower limit (dB)  Upper limit (dB)
==================  ==========  =============  ===================  ================  ================
-40 C               -2.41       -1.29          0.21, 0.51           -3.08             -0.33
27 C                -1.05       -0.88          0.00, 0.00           -1.51             -0.42
125 C               -0.54       +0.02          0.48, 0.22           -1.47             +0.70
-40 to 125 C        -2.41       +0.02          0.48, 0.51           -3.35             +0.99
==================  ==========  =============  ===================  ================  ================

.. tester-end

10. Use in a closed adaptive-bias loop
======================================

In the adaptive-bias loop of the power amplifier, OUT is the feedback
signal. The loop sees Brim as a gain from input power to OUT, which is the
output's slope at the operating point, followed by the output's envelope
response. The loop's set point carries Brim's zero level and its drift,
which the calibration of section 8 removes at 27 C.

.. loop-begin

.. Generated by `python3 tools/datasheet.py build/signoff/brim/spec --model-records doc/model --out doc` from the sign-off run of commit 38b2a70; edit tools/datasheet.py, not this output.

The table below gives the output's small-signal slope at the loop's operating points, in mV per dB of input and in V per W of input power, at each corner. Each slope is the central difference of the settled transfer levels 1 dB either side, from the transfer runs of the sign-off run.

=======  ========  ======  ===============  =============  ==============  ============
Input    tt mV/dB  tt V/W  slow_cold mV/dB  slow_cold V/W  fast_hot mV/dB  fast_hot V/W
=======  ========  ======  ===============  =============  ==============  ============
-20 dBm  7.26      3151    6.46             2805           7.51            3260
-15 dBm  18.70     2568    14.92            2050           22.38           3073
-10 dBm  39.47     1714    30.22            1312           49.28           2140
-5 dBm   56.97     782     44.71            614            65.80           904
=======  ========  ======  ===============  =============  ==============  ============

Over these points the slope changes by a factor of 10.2, from 6.46 mV/dB (slow_cold, -20 dBm) to 65.80 mV/dB (fast_hot, -5 dBm), and the loop's gain changes with it.

The output's bandwidth is estimated as 0.35 over the 10-90 % rise of the step runs, which assumes a single dominant pole. The table below gives it at each corner.

=========  ===============
Corner     Bandwidth (MHz)
=========  ===============
tt         316
slow_cold  264
fast_hot   415
=========  ===============

The lowest bandwidth, 264 MHz at slow_cold, sets the loop. With the crossover at no more than 0.2 of it, 53 MHz, the detector's pole costs at most 11 degrees of phase margin. The crossover is to be set at the steepest slope, where the loop's gain is highest. At the flattest slope the same loop crosses over near 5.2 MHz, which sets its slowest settling.

.. loop-end
