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
end, which settles with an 18 ns time constant.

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
ahead of the tail's 330 kHz low-pass, so the PTAT-squared mirror's noise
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
