===============================================
Brim gain partition and zero-level path, step 2
===============================================

This note describes how the second step changes the first circuit's gain
partition, base shift, tail law and zero-level sensing. It was written
before the change was built into the whole circuit, from the block benches
named below (schematic, typical models unless a corner is named), and was
reviewed against the specification before the build. The review's findings
and the changes they caused (the blended tail, the 0.10 V zero level, the
smaller follower and the servo's wider mirror) are in the design review
table, and the sections below describe the design as built.

1. Why the partition moves
==========================

The first circuit put 6.6 mV between the pair's bases at -15 dBm and
amplified it by 14 to OUT. Every offset and noise source at the pair's
input or in its loads reached OUT at that gain, so the zero level spread by
35 mV sigma over the mismatch samples and the white noise of the pair, the
bleed and the divider set the minimum detectable input. The second step
puts the gain ahead of the pair, in the detector's collector load, and
leaves the pair a gain of about 3.

2. Detector cell
================

The collector load rises from 100 to 360 Ohm, still 80 % silicided, and the
envelope filter falls from 0.3 to 0.2 pF. The common-base device becomes
four Nx=1 instances in parallel, since the kit draws one area per instance
whatever its Nx. The load's standing drop at 0.2 mA is 72 mV, and the
-5 dBm step at the collector is about 0.23 V, so the detector's forward
VBC stays negative.

The block bench det_law (whole circuit, a staircase of zero, -30, -15 and
-5 dBm) gives the step between DET and REF in the table below.

=============  =========  =========  =========
Condition      -30 dBm    -15 dBm    -5 dBm
=============  =========  =========  =========
tt, 27 C       1.68 mV    44.5 mV    233 mV
tt, -40 C      1.83 mV    44.1 mV    209 mV
tt, 125 C      1.52 mV    43.5 mV    248 mV
slow_cold      1.87 mV    44.5 mV    213 mV
fast_hot       1.43 mV    41.4 mV    230 mV
=============  =========  =========  =========

The -15 dBm step is flat within 2 % over temperature at typical, so the
gain from DET to OUT must be flat over temperature at typical for the drift
row. The -30 dBm step at fast_hot needs a gain of at least 2.4 for 3.4 mV
at OUT, and the -5 dBm step at slow_cold allows at most about 1.9 before the
output reaches its ceiling. The ratio of about 1.3 between the two corners
therefore comes from process, not temperature (section 5).

3. Base shift
=============

Each pair base is fed through a compensated divider as before, but the
bottom leg is mostly rhigh (negative TC) under an rppd top, so the ratio
is about 0.81 at slow_cold, 0.77 at typical and 0.70 at fast_hot. The base
then rises when cold, where the tail needs its headroom, and falls when
hot, where the pair's forward VBC binds. The divider legs are 4 um wide and
about 140 and 160 um long, so their ratio spread is small against the
pair's own offset. The capacitors are 1.9 and 0.6 pF, which keeps the
divider's kT/C noise near 40 uV and its load on DET near 0.46 pF. The
rhigh leg's TC detunes the compensation by about 3 % at either temperature
end, which settles with an 18 ns time constant. The fifth step halves
the capacitors for faster settling (section 13).

A fixed divider cannot serve both ends once the pair's input grows, and a
current-source level shift needs two matched current sources whose
mismatch reaches OUT at the pair's gain, so the shaped divider was chosen.

4. Pair and tail
================

Each side has eight Nx=1 instances on one emitter node and one emitter
resistor, so the side's VBE offset is that of eight averaged areas. The
tail is 0.8 mA at 27 C through a 48-finger mirror of 960 um2. Its
reference is the IEF line's 40 uA of IPTAT less one sixth of the 40 uA of
IPTAT2 on the ITAIL line, so the tail moves as 0.81 at -40 C and 1.24 at
125 C of its 27 C value, between PTAT and zero TC. With the plan's pure
PTAT-squared tail the standing drop grows as T squared, which either leaves
too little drop at -40 C and 1.58 V or makes the bleed carry half the tail
at fast_hot, where the bleed's white noise then dominates the output. A
pure PTAT tail left the servo out of range at -40 C and 1.58 V and tilted
the gain by +0.8 dB of equivalent input at 125 C. The subtraction happens
ahead of the tail's low-pass near 80 kHz, so the PTAT-squared mirror's noise
does not reach the tail.

The reference side's collectors now carry a 0.93 kOhm load, which lowers
their VCE toward the detector side's and keeps their forward VBC below
0.2 V at -5 dBm.

5. Gain law
===========

The emitter resistor is about 12 % rppd and 88 % rhigh (336 Ohm at 27 C),
against a 2.17 kOhm rppd load. rhigh's process spread (about 0.75 at bcs and
1.25 at wcs) raises the gain at fast_hot and lowers it at slow_cold, which
gives the ratio that section 2 asks for. Its temperature coefficient tilts
the gain upward with temperature, which the drift row pays for.

The table below gives the subtractor's figures from the block bench
sub_dc, which draws a DC current from DET in place of the rectified step,
combined with the det_law steps above. The top slope ratio is the
detector's own (1.87 at tt and slow_cold, 1.63 at fast_hot, from det_top)
times the subtractor's incremental gain ratio.

=============  ======  ============  =============  ==========
Condition      Gain    -30 dBm out   top ratio      zero level
=============  ======  ============  =============  ==========
tt, 27 C       2.09    3.50 mV       1.49           0.100 V
slow_cold      1.85    3.46 mV       1.48           0.099 V
fast_hot       2.38    3.40 mV       1.42           0.103 V
=============  ======  ============  =============  ==========

The -15 dBm output at typical moves by -0.3 dB at -40 C and +0.5 dB at
125 C of equivalent input from the gain law alone. The estimate of the top
slope ratio from the DC curve differs by up to 0.1 from the transfer
bench's figure, which reads transient levels (1.50, 1.57 and 1.33 in the
whole sign-off that the README reports). The divider's detuned
compensation adds about -0.1 and +0.2 dB at the drift bench's reading time.

6. Zero-level path
==================

The servo no longer copies a half-size pair. A single-sided replica of the
detector side (eight instances, the same emitter resistor, a half tail of
400 um2, the same load, a bleed equal to the real one and a follower equal
to the output follower) sets the bleed. It carries no VBE offset of its own
into the zero level, since its collector current is set by its tail. A
servo on the pair's collector common mode was considered and dropped,
because the reference side's collector falls by the output swing (0.4 to
0.5 V at -5 dBm) and the pair would saturate at fast_hot.

A sink through a thick-oxide cascode under the pair's load and under the
replica's adds standing drop without adding gain. It carries the tail's
reference less a share of IPTAT2, 31 uA at -40 C, 23 uA at 27 C and none
above about 110 C, so it keeps the servo in range at -40 C and 1.58 V, where
the bias currents' own mismatch otherwise took three of the fast_hot
samples out of range in the whole sign-off, and leaves the bleed's headroom
at 125 C alone.

The servo's control device is a copy of the amplifier's mirror diode, and
both are wide enough (32 um by 4 um) to keep the amplifier's PMOS inputs in
saturation at the lower input level. This took the systematic offset from
17 mV at fast_hot to within 3 mV everywhere except -40 C at 1.58 V, where
the bleed is nearly off and the zero level sits 4 to 5 mV high. The output
follower and its replica are six Nx=1 instances each.

At typical, with the earlier PTAT tail and the 0.15 V zero level, the zero
level of 12 mismatch samples spread by 6.3 mV sigma at 27 C (first circuit
35 mV), and its change to 125 C by 3.4 mV sigma, from sub_dc with the
kit's mismatch models.

7. Zero level
=============

The zero level moves from 0.15 to 0.10 V, which gives the output 50 mV
more swing under the follower's ceiling at slow_cold and at 125 C with
1.43 V. The follower's sink keeps its headroom there, and the pair's
forward VBC rises by the same 50 mV (0.25 V at fast_hot). The project's
zero-level row moves with it, at the same width.

8. What is not changed
======================

The bias generator, the detector's DC return, CRET, the input network and
the test path's interface are unchanged by this step.

9. Output range at the low supply
=================================

Sections 9 to 14 were written for the fifth step, which asks the output to
keep its range at every legal point of the specification, including 1.43 V
at 125 C with fast devices (the crossing fast_hot_low). They weigh the
candidate output stages with figures from block benches and transfer runs
of this step. Every figure below is from the schematic of the subtractor
with brim_core extracted, typical models unless a corner is named.

The table below gives the transfer bench's levels for the subtractor as
landed (commit f6480b8), at the three corners and at fast_hot_low.

=================  =======  ======  ===========  ===========  =========
Corner             Supply   Temp.   OUT at       Slope at     Top slope
                                    -5 dBm       -30 dBm      ratio
=================  =======  ======  ===========  ===========  =========
tt                 1.50 V   27 C    0.600 V      0.775 mV/dB  1.443
slow_cold          1.43 V   -40 C   0.494 V      0.787 mV/dB  1.480
fast_hot           1.58 V   125 C   0.678 V      0.721 mV/dB  1.335
fast_hot_low       1.43 V   125 C   0.680 V      0.835 mV/dB  0.712
fast_passive_slow  1.58 V   125 C                0.839 mV/dB  1.270
slow_passive_fast  1.43 V   -40 C                0.749 mV/dB  1.317
=================  =======  ======  ===========  ===========  =========

The last two rows come from the crossings record (doc/crossings.md), which
does not print the -5 dBm level.

Eight per cent of margin on the -30 dBm slope at fast_hot asks 5 % more
gain there, so the -5 dBm output at fast_hot rises to about 0.71 V, and
the top slope ratio asks the stage to stay linear up to that level. At
fast_hot_low the gain is 16 % higher than at fast_hot (section 11), so
the same law asks about 0.8 V there. An npn follower's output cannot rise
above VCC less its VBE, about 0.69 to 0.71 V at 1.43 V and 125 C and about
0.54 V at 1.43 V and -40 C, and the bleed under the pair's load already
compresses from about 0.6 V. The top slope ratio with 8 % of margin
(1.404, against the detector's own 1.63 at fast_hot) needs the stage's
incremental gain at -5 dBm to stay at 0.86 or more of its value at
-10 dBm, so the usable ceiling is that level, not the clip: sub_dc at
fast_hot_low puts it near 0.55 V for the landed stage, and at
slow_passive_fast the gain is 12 % down at 0.475 V. Raising the gain at
fast_hot for its slope margin also lowers the top ratios at the crossings,
so the margins cannot be met by gain alone. A zero level lower than
0.10 V would buy at most 0.1 V, so the output's ceiling has to be set by a
saturation voltage or the whole output path moved off the pair's
VCC-referred load.

The monitor ADC's input range is assumed to be 0.05 to 1.2 V, so the zero
level may move between 0.05 and about 0.3 V, with the zero_level and
zero_spread rows moved at the same width.

10. Candidate output stages
===========================

The table below gives each candidate's ceiling and floor at the two
1.43 V ends and its cost. The ceilings are the levels where the output
clips, above the usable ceiling that section 9 defines. Ceilings marked as
measured come from DC sweeps
of a current drawn from DET (sub_dc and its scratch copies), the others
from the devices' VBE and VGS at those corners. Rise is for a 125 uA step
drawn from DET (zero to the -15 dBm rectified current) into 1 pF and
20 kOhm, and noise is sub_dc's output noise from 1 kHz to 500 MHz at tt.

=========================  ==============  ==============  =============  ======================  ===========  =========
Candidate                  Ceiling, 125 C  Ceiling, -40 C  Floor          Rise                    Noise        Supply
=========================  ==============  ==============  =============  ======================  ===========  =========
A npn follower on the      0.69 to 0.71 V  0.54 V          sink in        1.2 to 1.4 ns           442 uV       2.63 mA
  VCC-referred load                                        triode         (step bench)
  (landed)
B as A with a gain that    as A            as A            as A           as A                    as A         as A
  does not depend on VCC
C fold into 2.7 kOhm to    0.65 to 0.70 V  about 0.67 V    weak-          1.9 to 2.4 ns at tt,    570 to       2.24 to
  ground, PMOS and NMOS    (measured)                      inversion      2.8 to 5.3 ns at        735 uV       2.40 mA
  followers                                                sink at 0.1 V  fast_hot
D fold into 2.3 kOhm,      0.9 V, inputs   0.68 V          sink in        loop crossover 64 MHz   620 to       2.22 to
  folded-cascode OTA with  0.85 V                          triode, about  at 51 deg, 111 MHz at   650 uV       2.60 mA
  a PMOS common source                                     400 Ohm        21 deg; above 2 ns
=========================  ==============  ==============  =============  ======================  ===========  =========

Candidate B removes the gain's rise at 1.43 V, which lowers the -5 dBm
output at fast_hot_low to about 0.71 V, still at the follower's ceiling,
and leaves the supply path through the load, so it does not close the row.
Candidates C and D refer the output to ground: the pair's detector-side
collector current is subtracted from a fold current in a cascoded node PC
held near VCC less 0.42 V, and a PMOS cascode carries the difference into a
resistor to ground. In C two followers of opposite type shift that node to
OUT, so the ceiling is a saturation voltage and a VGS under VCC; in D a
closed loop drives a PMOS common source, whose ceiling is a saturation
voltage alone. Both reject the supply through the fold and cannot carry
the VCC-referred ripple that the landed stage passes.

11. The fold's first cut
========================

The fold was built in a copy of the subtractor and taken through sub_dc,
an AC sweep from a current drawn from DET, a DET step and the transfer
bench. Its findings, each a failure log entry (8.23 to 8.27), set what the
next attempt needs.

- At the zero level the fold cascode carries only the zero level over the
  transimpedance, 32 to 43 uA, where its 1/gm is near 1 kOhm. PC then
  swings by about the DET step and kicks every gate at PC through Cgs and
  Cgd. A second cascode under the fold resistor, bias branches of its own
  for the replica, a gate diode of its own for the output sink (whose Cgd
  otherwise moved IEF by 0.07 to 0.45 of the DET swing above 2 MHz), and a
  booster on the cascode held by a reference of rppd and rhigh (PC 0.38 to
  0.45 V under VCC over the corners and crossings) took the AC response
  from +16 % to within 0.6 % up to 16 MHz, with the tail gate held by an
  ideal capacitor in that diagnosis. The booster either rang
  (crossover near the pole of PC, 1/gm against about 1 pF) or left PC to
  swing for 3 to 10 ns after a step.
- With about 1 pF at PC, the cascode needs C/gm of 1 to 2 ns to take up a
  step at the zero level, so FOLD lags DET by 1 to 3 ns and the rise is
  1.9 to 5.3 ns. A fold current of 32 to 43 uA is fixed by the zero level
  and the transimpedance, so the next attempt needs a standing current
  through the cascode that the output resistor does not carry, or a higher
  zero level.
- Every NMOS at OUT is in triode at 0.10 V. In D that makes the output
  stage's gain about 1.3 at the zero level; in C the NMOS follower's gain
  fell to 0.56 with a strong-inversion sink and to 0.93 to 0.97 with a
  weak-inversion sink, which is saturated at 0.1 V at 27 C but not at
  125 C.
- The NMOS follower's body effect makes the follower pair's gain 0.77 to
  0.86, so FOLD swings 1.2 to 1.3 times OUT, and FOLD then meets PC less
  the cascode's saturation voltage near the top at fast_hot_low. Its
  thin-oxide drain needs a resistor from VCC at 1.58 V, whose drop grew
  with the sink's current at short channel length.
- At 125 C the pair's gain is 15 to 18 % higher at 1.43 V than at 1.58 V
  even with its collector 0.15 V reverse-biased, because the tail then sits
  at 0.149 V, at its saturation edge. The gain's rise at the low supply is
  the tail's headroom, not only the pair's forward VBC.
- The fold resistor's current source adds 4kT/R of 0.55 kOhm at the
  output's transimpedance, and the MOS followers add flicker noise, so the
  output noise rose by 34 to 52 %, about 1.3 to 1.8 dB of minimum
  detectable input.

12. Where the test mode's 1 GHz ripple is filtered
==================================================

In mission mode nothing may hang on DET and REF beyond 20 fF each or
store charge that an excursion of DET can move. DET and REF sit near VCC,
so a switch at the collector's side must be a thick-oxide PMOS of a few
hundred um, with 0.1 to 0.3 pF off, and a plate switched at its ground end
floats and is dragged by DET. PC of the landed stage sits near VCC less
0.65 V and swings up to VCC, so it has the same fault.

The ripple is therefore filtered at FOLD once the fold lands: a node
referred to ground, below 1 V, at about 2.7 kOhm. A series NMOS at FOLD's
side adds only its drain's few fF in mission mode, where a shunt NMOS holds
the plate at ground, so no charge floats. A pF-scale MOS capacitor then
gives a corner of a few tens of MHz. It must be a MIM capacitor or a MOS
capacitor biased into inversion, since a grounded-channel MOS capacitor at
FOLD's 0.1 to 0.35 V works in depletion with a fraction of its
capacitance. The ripple is not small ahead of FOLD: with the plates gone
it is single-ended on DET, about 84 mV at the -15 dBm junction swing
(0.34 mA of fundamental into 360 Ohm and 0.47 pF), 65 mV at the pair's
base, and it drives the pair's detector side by about 81 uA, twice the
test step, while its common-mode half swings TAIL. A testmode run without
the plates, at fast_hot_low, has to show that the pair does not rectify it
before the filter place is final. brim_sub then gets the port FOLD, and
brim_test drives it in place of DET and REF. FOLD exists only once the
fold lands, so the test block's rebuild waits on it, and until then the
test block keeps its plates on DET and REF.

13. Settling of the landed subtractor
=====================================

The det_step block bench (a 125 uA current step drawn from DET with no
carrier, OUT watched for 10 us) showed three slow states in the landed
subtractor, each a high-impedance gate kicked through the Cgd of a device
whose drain carries the signal (failure log 12.1): the tail gate, the
bleed gate, and IEF through the output follower's sinks. A larger MOS
capacitor on the tail gate cut its kick to a seventh but cost 9,600 um2
and 0.65 % of tail current through its leakage, and alone it unmasked the
bleed's opposite error (12.2). The subtractor as landed instead cancels
each kick from a node that moves the other way: 48 fF from PC onto the
tail gate, 0.17 pF from PC_R onto the bleed gate and 85 fF from PC_R onto
the follower sinks' new gate diode, whose sinks are 1 um long. The base
dividers' top capacitors are halved and the bottom ones cut to 0.14 pF,
so their detuning away from 27 C settles in about 8 ns. The table below
gives the bench's figures for the subtractor before and after this step.

=============  ==========  ==========  ===========  ===========  ==========  ==========
Corner         3 ns,       3 ns,       10 ns,       10 ns,       1 %,        1 %,
               before      after       before       after        before      after
=============  ==========  ==========  ===========  ===========  ==========  ==========
tt             95.3 %      99.6 %      96.8 %       100.0 %      118 ns      2.7 ns
slow_cold      92.0 %      96.7 %      94.4 %       98.8 %       163 ns      12.7 ns
fast_hot       101.6 %     103.9 %     100.2 %      100.8 %      363 ns      333 ns
=============  ==========  ==========  ===========  ===========  ==========  ==========

At fast_hot the rest is DET itself, which the test block's open filter
plate pulls by 0.6 mV over a microsecond as its off switch leaks (the test
block's rebuild removes it), and the dividers' compensation, which rhigh's
TC detunes by about +10 % at 125 C and -5 % at -40 C. The neutralizers
rely on swing ratios that move with the corners: PC moves 4.7 times TAIL
at slow_cold, 5.6 at tt, 7.0 at fast_hot and 8.0 at fast_hot_low, and
det_step at fast_hot_low reads 103.7 % at 3 ns and 553 ns to 1 %, with a
dip that builds and recovers over about 2 us, since the tail gate and the
follower sinks' gate also drive the zero-level replica. The settling
record (doc/settling.md) reads settle_rf 2.7 ns at tt, 15.1 ns at
slow_cold and 8.4 ns at fast_hot, against 73, 102 and 62 ns before, and
settle_test 62, 84 and 70 ns.

14. Decision
============

Neither C nor D is built into the sign-off in this step. C's ceiling at
fast_hot_low is no better than the npn follower's, and both cost 1 to
4 ns of rise at the zero level that the fold's standing current sets, and
1.3 to 1.8 dB of minimum detectable input at tt, which at fast_hot would
take the estimate from -33.35 to about -31.6 dBm against -32. The next
attempt keeps the fold, its booster and its isolated biases, and weighs
these with numbers before it is built:

- A divider ratio of about 0.80 when hot. With the fold's collector 0.11
  to 0.16 V reverse-biased at 125 C, it lifts the tail at fast_hot_low
  from 0.149 to about 0.27 V, removes the gain's rise at 1.43 V and cuts
  the need there from about 0.8 to 0.71 V, which D's ceiling then covers at
  a 0.10 V zero level. Its cost is the gain's law with temperature, which
  the drift row holds.
- A thick-oxide output device in D, which spares it the series resistor
  (about 0.69 kOhm, a pole near 230 MHz into 1 pF).
- A noise budget at fast_hot for each source (the fold resistor, the
  followers or the loop, kT/C).
- Gate nodes of the replica's own, so that no kick reaches the servo.

A zero level raised to 0.25 V would put the -5 dBm level near 0.95 V at
fast_hot_low, above every candidate's ceiling, and a sink of 0.15 mA at
FOLD would be only 95 % saturated at 0.10 V and 125 C, lowering FOLD's
transresistance from 2.7 to about 1.6 kOhm, so neither route is kept. The
crossing stands as the project row transfer_unsaturated_low in
signoff/brim.toml and in signoff/pending, and the design review keeps the
note's review as findings S1 to S9.
