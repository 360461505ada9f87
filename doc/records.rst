=====================================
Brim records outside the sign-off run
=====================================

The runs below are too long for CI or sit at conditions that the
specification's corners do not name. Each is a make target that runs its
benches through `signoff sim` with the drawn core extracted (those of
benches/design.toml, and for the model the model bench of
signoff/brim.toml), and writes its tables under doc/. The tables are
generated files and name the command that made them. The rows in them gate
nothing.

1. Crossings
============

The specification's ranges allow process, supply, temperature and passives
to meet in ways that the three corners do not cover. `make crossings` runs
each block's shortest bench (s11 and startup for the core, sub_dc and
stability for the subtractor, function for the whole circuit) and the
testmode and transfer benches at the four corners below, and the sub_dc
rows of benches/design.toml hold the pair's headroom there. The result is
doc/crossings.md.

=====================  =======  ======  ======  ===========  ===========
Corner                 Process  Supply  Temp.   Resistors,   HBT
                                                capacitors
=====================  =======  ======  ======  ===========  ===========
fast_hot_low           ff       1.43 V  125 C   bcs          bcs
slow_cold_high         ss       1.58 V  -40 C   wcs          wcs
fast_passive_slow      ff       1.58 V  125 C   wcs          bcs
slow_passive_fast      ss       1.43 V  -40 C   bcs          wcs
=====================  =======  ======  ======  ===========  ===========

The record was rerun on the fifth step's subtractor. Every row holds at
the four crossings except two. The pair's forward VBC reads 330 mV at
fast_passive_slow against the 300 mV design rule (270 mV design target),
where the divider's rhigh leg at wcs raises the base while the follower's
VBE is lowest, and the tail keeps 69 mV at slow_passive_fast, where the
same leg at bcs lowers the base (failure log 8.17 to 8.22). The top slope
ratio reads 0.712 at fast_hot_low and 1.270 at fast_passive_slow against
1.3, because at 1.43 V and 125 C the output compresses above about 0.55 V
(failure log 7.9, 8.23 to 8.27); fast_hot_low is now the CI row
transfer_unsaturated_low. Both stand in signoff/pending. The test ratio at
the crossings runs from -1.71 to -0.71 dB. The stability row reads at
least 49.5 degrees, at fast_hot_low in the zero-TC loop.

2. Fast supply ramp
===================

`make ramp` runs startup_fast, a 10 ns supply ramp from 0 V, at tt,
slow_cold, fast_hot and the two supply crossings. It prints the PTAT core
current 10 us later and the largest gate drive that the ramp puts on the
thin-oxide PMOS whose gates sit near VCC in operation (the PTAT core's and
the squarer's mirrors, the subtractor's bleed). The result is
doc/ramp.md. The core starts at every corner, and no thin-oxide PMOS of
those sees more than 0.94 V during the ramp.

3. Drift sweep
==============

The drift row reads -40 and 125 C only. `make drift-sweep` adds 0 and 85 C
with the same 27 C calibration and the same 12 mismatch samples at each of
the three corners. The record in doc/drift_sweep.md was run with
`make drift-sweep SAMPLES=0`, with nominal models only, to save about
90 CPU-minutes; the run with samples was not made. Its errors, in dB of
equivalent input after the 27 C calibration, are given in the table below.
They change sign once and grow towards both ends, so the two ends that the
drift row reads bound the sweep at every corner.

==========  =======  ======  ======  ======
Corner      -40 C    0 C     85 C    125 C
==========  =======  ======  ======  ======
tt          -0.42    -0.17   +0.48   +0.77
slow_cold   -0.89    -0.38   +0.60   +0.81
fast_hot    -0.27    -0.10   +0.20   +0.38
==========  =======  ======  ======  ======

4. Thin-oxide devices
=====================

The soa bench of the sign-off reads every thin-oxide device at 1.58 V in
steady operation, through a -5 dBm input, a 30 ns overdrive and test mode.
Its worst is 1.29 V at tt, 1.21 V at slow_cold (IEF's mirror) and 1.41 V
at fast_hot, where the test arm's switch sees its gate at TEST_EN's 1.32 V
while RF_RET swings below ground under the tone. That case stands in
signoff/pending. Two states outside steady operation are decided here
against the kit's own limits of 1.6 V (VGS_MAX and VDS_MAX in the kit's
MOS parameters).

- In the zero state before start-up, the PTAT core's and the squarer's
  lv PMOS can see the full supply between gate and source. At most 1.58 V
  is under the kit's 1.6 V even if the state were held, and the start-up
  circuit leaves it within the ramp. They stay thin-oxide. The fast-ramp
  record gives the largest gate drive that a 10 ns ramp leaves on them.
- The test path's thin-oxide filter and arm switches saw up to 1.48 V
  with a 10 ns ramp in the first circuit. Their bottom plates carry npn
  clamps, and the test path's ramp bench (test_ramp in
  benches/design.toml, schematic test path, run at tt and fast_hot) reads
  at most 0.90 V on the switches and 0.17 V on the test stage's thin-oxide
  mirror.

5. Model records
================

`make model-records` runs the model bench at typical (the same command
bench that sign-off runs, through `signoff sim`), which fits the Verilog-A
model from its block benches, and then runs the fitted model through
benches/model/records.sp. It also runs the whole circuit's comparison
staircase at -40 and 125 C on transistors. The tables in
doc/model_records.md and the CSV files under doc/model/ are generated and
name the commits of both runs. Every other figure in them comes from the
model.

At the temperature ends the model follows the whole circuit within
0.08 dB of equivalent input from -30 to -12.5 dBm. At 125 C it reads
0.21 dB high at -7.5 dBm and 0.53 dB high at -5 dBm, where the pair
compresses and the subtractor's clip law, fitted at three temperatures,
is least exact.

The error after the 27 C calibration reads each level's output at each
temperature through the model's 27 C transfer curve. At -15 dBm it agrees
with the drift sweep's nominal transistors at typical (section 3) within
0.08 dB at every temperature that both read, as the table below shows.
The model leaves out mismatch, so it gives no figure for the drift row.

===============================  =======  ======  ======  ======
-15 dBm error after calibration  -40 C    0 C     85 C    125 C
===============================  =======  ======  ======  ======
Model, typical                   -0.41    -0.16   +0.40   +0.73
Transistors, tt, drift sweep     -0.42    -0.17   +0.48   +0.77
===============================  =======  ======  ======  ======

At -30 dBm the model's error stays within 0.53 dB over the whole range.
At -5 dBm the output at 125 C lies above the 27 C curve's top at +5 dBm,
so the calibration cannot read it at all: the detector's amplitude law and
the pair's gain both rise with temperature there, and the 27 C curve
flattens towards its clip. The records give that error as at least
10 dB. The specification holds the drift at -15 dBm only, and no
transistor bench reads -5 dBm away from its corner's temperature except
this record's comparison at 125 C. The model's test ratio runs from
-0.18 dB at -40 C to -0.51 dB at 125 C, against -0.04 dB at 27 C on the
transistors at typical.

6. Settling over a microsecond
==============================

`make settling` runs benches/settle.sp at the three corners. It steps the
77 GHz input from zero to -15 dBm and holds it for 1 us with 1 ps steps,
and then raises TEST_EN with the -15 dBm tone on and holds it for 1 us.
tools/post_settle.py reads each level over the last 10 ns and gives the
time after which the one-period mean of OUT stays within 1 % of its step.
The result is doc/settling.md, whose rows hold each time against the
earliest reading of a sign-off bench and are missed.

The table below gives the share of the 1 us step that OUT has reached at
the times that the benches read, from the same runs.

=============  =======  =======  =======  =======  =======  ===============
Corner         3 ns     5 ns     10 ns    25 ns    100 ns   within 1 % from
=============  =======  =======  =======  =======  =======  ===============
tt             99.3 %   99.6 %   99.7 %   99.8 %   100.0 %  2.7 ns
slow_cold      96.6 %   97.5 %   98.4 %   99.6 %   100.0 %  15.1 ns
fast_hot       103.3 %  102.3 %  100.6 %  99.5 %   99.6 %   8.4 ns
=============  =======  =======  =======  =======  =======  ===============

The record was rerun on the fifth step's subtractor, whose gate filters
are neutralized and whose dividers' capacitors are halved (failure log
12.3); before it, the step stayed within 1 % only from 73, 102 and 62 ns.
The testmode and noise benches now read their 77 GHz levels from 20 to
25 ns, where every corner is within 1 %. The drift bench still reads at
2.5 to 3 ns and the transfer bench 2.5 to 4 ns after each 1 dB step, and
the step bench its final value at 25 ns. The test level stays within 1 %
from 62 ns after TEST_EN at tt, 84 ns at slow_cold and 70 ns at fast_hot,
within the tester procedure's waits.

7. Overdrive record
===================

`make soa-record` runs the soa bench at the three corners and 1.58 V with
a 1 us overdrive at +5 dBm, each level before it held for 60 ns and a
recovery span of 400 ns, in place of the sign-off's 30 ns with no
recovery. Its rows recovery_m15 and recovery_m30 in benches/design.toml
hold the time until OUT stays within 1 % of its -15 dBm response and
within 1 dB of equivalent input of its -30 dBm level.

The record's bench failed at every corner, because OUT did not return
within 1 % of its -15 dBm level in the 400 ns span. Its -30 dBm runs were
stopped unfinished, and no doc/soa_record.md was written. The table below
reads the finished -15 dBm traces of the same runs with the bench's own
arithmetic (1 ns means). The level before the overdrive is itself read at
60 ns, about 1.2 % short of settled at the time (section 6). The record
was not rerun on the fifth step's subtractor.

==========  =========================  ==========  ==============  ========
Corner      OUT during the overdrive   -15 dBm     400 ns after    Error
==========  =========================  ==========  ==============  ========
tt          0.792 V                    0.1932 V    0.1978 V        +5.0 %
slow_cold   0.707 V                    0.1840 V    0.1860 V        +2.4 %
fast_hot    0.915 V                    0.2014 V    0.2112 V        +10.0 %
==========  =========================  ==========  ==============  ========

Failure log 7.6 and 7.8 give the slow states. The recovery stands in
signoff/pending.
