==============================
Brim design failures and fixes
==============================

Each entry below is a failure met while the first circuit was designed, with
its cause and the fix that was made. Every figure is from a schematic
simulation at typical unless a corner is named. Entries 1 to 4 and 7 come
from the project's benches on the whole circuit, run by the sign-off command
or by hand with the same decks, and entries 5 and 6 from the block decks
under benches/blocks/. Entries 2.8, 2.10, 2.11, 6.3 and 7.3 come from whole
sign-off runs.

1. Detector and pair
====================

1.1 Square-law response a quarter of the plan's
   At 0.4 mA and RDC of 260 Ohm the -30 dBm step was 2.9 uA against the
   7 to 8 uA budgeted. The rectified current also flows in RDC, which lifts
   the emitter and cuts the step by 1 + RDC/re. RDC was set to 200 Ohm with
   the cell current at 0.2 mA, where re is 130 Ohm.

1.2 Transfer range too wide for the output swing
   The rectified current rose 150 times from -30 to -5 dBm at 0.4 mA. The
   amplitude law sets in earlier at a lower cell current, so 0.2 mA gave 125
   and half the cell power. The input network was rematched for that current.

1.3 Pair saturated at zero input
   With its bases on DET near VCC the pair's forward VBC was above 0.4 V. A
   compensated 0.70 divider now feeds each base, and the reference side's
   collectors go straight to VCC. The function bench prints the worst forward
   VBC, 129 mV at typical.

2. Zero-level servo
===================

2.1 Servo out of range at the first operating point
   The replica output stayed at 0.123 V with the bleed fully on, because the
   thick-oxide bleed gave only 46 uA at full gate drive. The bleeds became
   wide thin-oxide devices in weak inversion.

2.2 Real output 2.5 mV of DET away from the replica
   The replica's own divider loaded REF and not DET. An equal dummy divider
   now loads DET.

2.3 Replica tail off by half
   The tail mirrors mixed 5 um and 10 um fingers and one ratio was wrong.
   Every mirror in the subtractor is now built of 4 um fingers, so each ratio
   is a finger count.

2.4 15 mV of systematic servo offset
   The thick-oxide input pair's single stage had too little gain, and its
   output sat far from the mirror diode's voltage. Thin-oxide inputs with a
   control device at the mirror's current density left 6 mV.

2.5 Servo loop margin of 22 degrees
   The bleed-control diode's node made a pole at 16 MHz, above the 20 MHz
   crossover. A 10 pF dominant-pole capacitor moved the crossover to 5.7 MHz
   with 70 degrees at typical.

2.6 Real output 16 mV above the replica at fast_hot
   The pair's reference side ran at 1.2 V of VCE and its DET side at 0.44 V,
   so the Early effect split the tail unequally, which a one-sided replica
   cannot copy. The replica is now a half-size pair whose reference side also
   goes to VCC, and the two outputs agree within 1 mV at all three corners.

2.7 Top slope ratio of 1.21 at fast_hot
   At full swing the thick-oxide bleed entered triode and took current away
   from the output. The weak-inversion bleed stays in saturation down to
   0.2 V, which restored 1.73.

2.8 Zero level out of range at -40 C and 1.58 V
   The first pair load gave 0.59 V of standing drop from the slow_cold tail,
   just the drop that the zero level needs there, so the servo ran out of
   range and OUT rested at 0.47 V. The load went from 4.6 to 6.1 kOhm, with
   100 Ohm of degeneration a side to keep the gain, for 0.78 V of drop.

2.9 Zero level read before it had settled
   The 80 kHz low-pass on the tail gates took more than 10 us to settle at
   slow_cold, so the start-up bench read 0.37 V. The low-pass moved to
   160 kHz, and the zero level is read 30 us after power-up.

2.10 Top slope ratio of 1.06 at fast_hot with degenerated bleeds
   Source resistors of 200 Ohm under the bleeds, meant to improve their
   matching, took 70 mV of the headroom that the 0.35 mA bleed needs at full
   swing. They were removed.

2.11 Drift of 6 dB with mismatch
   The calibrated zero level spreads with a sigma of 35 mV over the samples,
   because the pair's and the replica's VBE offsets (about 1.8 and 2.6 mV)
   are amplified by the pair's gain of 14. At -40 C some samples need a
   negative bleed and the servo leaves its range. The longer pair load and
   2 um tail mirrors cut the worst typical sample from 6.2 to 5.0 dB; the
   row is still open.

3. Noise
========

3.1 Minimum detectable input of -25.6 dBm
   The squarer loop's noise reached OUT through the tail, because a
   single-ended output takes half of the tail's noise. A low-pass on the tail
   gates and a 2 MHz low-pass on the real bleed's gate (the servo cancels
   tail noise that both pairs share below that) cut the output noise from
   2.85 mV to 0.81 mV rms at typical.

4. Input match
==============

4.1 S11 of -7.7 dB at slow_cold
   The match, centred for a lone cell, fell off towards 81 GHz once the
   whole circuit loaded it. The coil went from 150 to 110 pH and the series
   capacitor from 50 to 58 fF, for -17.5 dB at the worst corner.

5. Bias generator
=================

5.1 Squarer law 12 % off at -40 C
   The single-stage loop amplifier had a gain near 13, so the mismatch of its
   output level showed as input offset. A second stage at the load's current
   density was added, with Miller compensation.

5.2 Residual squarer offset of 5 %
   The second stage's sink saw 0.8 V of drain against the tails' 0.47 V. It
   is now cascoded from the VBE(IPTAT) node.

5.3 Zero-TC loop oscillating in the start-up transient
   Its Miller capacitor put a right-half-plane zero near 16 MHz. A 20 kOhm
   nulling resistor gave 49 to 78 degrees.

5.4 VB replica loop at 48 degrees at slow_cold
   The Miller capacitor was too small for the VB load. It went from 0.6 to
   1.2 pF.

5.5 ISERVO times rppd rising 6 mV over temperature
   A flat ISERVO does not cancel the rppd's positive coefficient. The PTAT
   share was trimmed, which holds the 0.15 V reference within 3 mV.

5.6 Thin-oxide mirrors at 1.48 V from VCC to ISERVO
   xmztc and xmztp sat between VCC and ISERVO at 0.10 V, 1.48 V at every
   corner with VCC at 1.58 V (operating point, extracted core), and the
   ITAIL pair reached 1.34 V at fast_hot. Thick-oxide cascodes with their
   gates on ground now hold both drains one VSG above ground, for at most
   0.82 V. The largest thin-oxide voltage left in the block is IEF's mirror
   at 1.29 V.

5.7 ITAIL 2.4 % low and ISERVO 6.5 % low behind the cascodes
   The cascoded drains sat 0.3 V below their references instead of 0.9 V
   above, and vptat fell by VT ln 6 on six diode instances. The tail pair
   went to 8.2 um, R2 to 204.3 um and the PTAT share to 1.25 um, which holds
   both within 0.5 % of their earlier values at tt from -40 to 125 C
   (ptat2_bias_dc block bench, schematic).

5.8 IPTAT2 sigma of 18 % with six-instance squarer diodes
   Six instances each cut the squarer's area share from 24.5 to 10 % by
   hand, but 30 mismatch samples of the block bench at tt moved IPTAT2 only
   from 20.0 to 18.3 % sigma. The squarer's MOS offsets and the PTAT core's
   single unit now dominate. Not fixed.

5.9 NaN at the first Newton step of every operating point
   An npn13G2 whose emitter returns to ground through a few ohms, with its
   base at 0 V, gives the HBT temperature function a NaN on the first step
   from the all-zero guess. The detector and reference cells, on RDC and
   the coil's return, are such devices, and ptat2_bias alone gives none.
   The returns are set by the match, so gmin stepping stays in every
   operating point. The 45 singular-matrix warnings at xbias_sqcas were not
   seen again in the function, startup and model logs of the changed core.

6. Test path
============

6.1 Test path leaking 2 to 15 uA at fast_hot
   Thin-oxide drain junctions leaked with the idle emitter near 1 V. The
   mirror and the enable switch became thick-oxide devices, for 0.02 uA.

6.2 TEST_EN edge of 8 to 13 ns
   The 800 um switch gate hung on the kit inverter. A two-stage thick-oxide
   buffer on VCC now drives it, for a 1.4 to 2.4 ns edge.

6.3 Test-ratio spread of 4.1 dB with an rhigh share in RT
   Half of RT in rhigh (-2300 ppm/K) flattened the ratio over temperature at
   typical from 2.3 to 0.9 dB, but rhigh's process spread of 25 % moved the
   ratio by more between slow_cold and fast_hot. RT went back to rppd.

7. Benches
==========

7.1 Loop gain of 0.5 at 1 kHz from the squarer's probe
   The bias block injected its probe current into the loop's input and the
   post script assumed the driving node. Every probe now injects into the
   driving node, as the stability bench describes.

7.2 Noise analysis aborted
   ngspice needs an AC value on the noise analysis's input source. The tone
   source carries ac 1.

7.3 Operating point lost at 85 C in one mismatch draw
   In one fast_hot sample gmin and source stepping both ended in NaN inside
   an HBT's thermal node. 10 GOhm from every node to ground, set for all
   simulations, converges it.

7.4 Function bench's carrier under-resolved
   Pulse edges meant as time marks set no breakpoints with zero pulse width,
   so the burst ran on truncation-error steps and read 7 % low. A
   truncation-error tolerance of 1 reads within 1 % of 1 ps steps.

7.5 Levels read before the output settles
   A -25 to -10 dBm step held for 225 ns (step bench lengthened, extracted
   core) read, 4 ns after the edge, 96.9 % of its final step at tt, 93.6 %
   at slow_cold and 102.4 % at fast_hot, and 98.7, 97.5 and 98.6 % at
   25 ns. The core's own REF-DET step is within 0.8 % by 4 ns at tt and
   slow_cold. The rest is the subtractor's gain, which rises by 2.2 % at tt
   and 5.4 % at slow_cold over about 30 ns and falls by 4 % at fast_hot, as
   the divider's compensation, exact only at 27 C, settles. At fast_hot
   REF-DET itself then rises 2.6 % over 200 ns: DET's 0.1 V step drags the
   open filter plate of the test block 0.1 V below ground, where the off
   switch leaks, and the plate's 30 pF pulls DET as it recovers. With the
   plates removed DET settled by 40 ns. The settling record (make
   settling, 1 us) then showed a third tail of about 100 ns, common to the
   77 GHz and the test levels: the -15 dBm step stays within 1 % of its
   1 us level only from 73 ns at tt, 102 ns at slow_cold and 62 ns at
   fast_hot, and reads 98.5 to 99.0 % at 60 ns. The testmode and noise
   benches now read at 55 to 60 ns, which the CPU budget allows. Reading
   the drift, transfer and step levels that late would cost several times
   the budget, so the item stands in signoff/pending.

7.6 OUT 8 mV high 40 ns after an overdrive
   After 30 ns at +5 dBm (tt, 1.58 V) OUT returned to -15 dBm 8 mV above
   its level and was still 6.5 mV high 40 ns later. During the overdrive
   the detectors' base current sagged VB by 7 mV, the VB loop's integrator
   wound up, and VB then stood 7 mV high for about 40 ns. Both cells move
   by about 10 % of their current per 30 mV of VB, but by different
   amounts at -15 dBm, so 2.7 mV reached REF-DET. The filter plate, driven
   to -0.5 V and then charged, also rested at +0.46 V afterwards. The
   recovery rows run in the soa record only.

7.7 Operating point lost with KLU at fast_hot and 125 C
   With the six-instance squarer and the new test stage, the testmode run
   at fast_hot and 125 C lost its operating point with KLU (trouble at an
   IREF diode) and the soa deck at fast_hot too. More Newton iterations and
   gmin steps did not help; the sparse solver converged at once. The
   testmode, drift and soa decks now use it.

7.8 No recovery within 400 ns of a 1 us overdrive
   In the soa record (soa_long, 1.58 V, extracted core) OUT stood at 0.71
   to 0.91 V through a 1 us overdrive at +5 dBm. 400 ns after it, back at
   -15 dBm, OUT still read 5.0 % (tt), 2.4 % (slow_cold) and 10.0 %
   (fast_hot) of its response above the level read before the overdrive,
   flat or rising at fast_hot, so the record's bench stopped without a
   recovery figure and its -30 dBm runs were not finished. The slow states
   of entry 7.6 (the VB loop and the test block's filter plate, whose
   200 kOhm bleed holds 30 pF for about 6 us) last far longer after 1 us
   than after 30 ns. Not fixed.

7.9 Top slope ratio of 0.72 at the crossing fast_hot_low
   The transfer bench, run at the crossings for the first time, read a top
   slope ratio of 0.717 at fast_hot_low (ff, 125 C, 1.43 V) and 1.279 at
   fast_passive_slow, against 1.3. At 1.43 V and 125 C the output rises
   0.41, 0.46, 0.64 and 0.68 V at -10, -9, -6 and -5 dBm, and compresses
   above about 0.6 V, where the bleed's headroom and the follower's VBE
   meet the supply. Not fixed; it stands in signoff/pending.

7.10 Detector VCE of 1.603 V at a switch-on to -5 dBm
   The soa bench's switch-on from zero input straight to -5 dBm with a
   50 ps edge (1.58 V, extracted core) put 1.603 V on the detector's VCE at
   slow_cold, against the kit's vce_max of 1.6 V, and 1.562 V at tt and
   1.496 V at fast_hot. The step from -15 to -5 dBm in the same run gave
   1.559, 1.516 and 1.454 V. Before the carrier has lowered DET through its
   envelope filter, the first carrier peaks pull the emitter down from a
   collector that still stands at its no-input level. After the fifth
   step's changes to the subtractor the same case read 1.598 V at
   slow_cold in the whole sign-off, within the limit by 2 mV, so the row
   left signoff/pending. Which change moved it was not isolated, and the
   margin stays thin.

7.11 Forward VBC of up to 307 mV in test mode
   The soa bench's test-mode run (1.58 V) read a largest forward VBC of
   306.7 mV at fast_hot, in the test stage's gain transistors, and
   304.3 mV at slow_cold, at the pair's detector-side collector PC, against
   300 mV; tt read 295.9 mV, also at PC. The test stage's collector sits in
   RT, which carries the difference of the stage's 6.4 mA and the 4.8 mA
   PMOS mirror, a level that nothing defines. At slow_cold PC already
   stands 294.0 mV below the pair's base with no input, and test mode
   lowers it by 10 mV more. Not fixed; the rebuild of the test block is to
   define the stage's collector level, and both cases stand in
   signoff/pending.

8. Gain partition and zero-level path
=====================================

The entries below come from the block benches sub_dc, det_law and det_top
(benches/design.toml) and from single-corner runs of the sign-off benches,
all on the schematic.

8.1 Servo offset of 17 mV at fast_hot
   With the replica's bleed made equal to the real one, the control device
   carried twice its old current at a quarter of the amplifier mirror's
   density, and the single-stage amplifier's low gain turned the VGS
   difference into offset. The control device became a copy of the mirror
   diode, which left under 1 mV.

8.2 Replica 13 mV off the real output at fast_hot
   The replica's divider was drawn 1 um wide against the pair's 4 um legs,
   and the heads' share of each leg set its base 15 mV higher, and with it
   the replica tail's VDS. The replica and dummy dividers are now drawn like
   the pair's.

8.3 Gain flat over the corners with rppd degeneration
   The gain from DET to OUT was 2.29 at slow_cold and 2.33 at fast_hot,
   while the -30 dBm slope at fast_hot and the -5 dBm swing at slow_cold
   need a ratio near 1.45. The degeneration became mostly rhigh, whose
   process spread gives the ratio.

8.4 Cell-bias blend lowered the fast_hot slope
   One of the VB replica's feed units on IPTAT2 instead of IPTAT cut the
   -30 dBm step at fast_hot from 1.43 to 1.31 mV (det_law), because the cell
   then left the 77 GHz match. The feed stays PTAT.

8.5 Top slope ratio of 1.2 with a larger tail
   A 10 % larger tail, meant to widen the servo's range at -40 C, raised the
   bleed current by 35 % and pushed the bleed out of saturation at full
   swing, and the servo lost range at fast_hot. The tail went back, and its
   law changed instead (8.7).

8.6 Servo out of range at -40 C and 1.58 V
   The PTAT tail's no-bleed drop at -40 C was just the drop that the zero
   level needs at 1.58 V, and OUT rested at 0.160 V (startup bench, tt).
   The tail's law and the smaller follower of 8.7 and 8.9 leave 4 to 5 mV.

8.7 Tail at half PTAT-squared subtraction too flat
   Taking one third of IPTAT2 out of the tail's reference made the drift
   law flat (-0.31 and +0.29 dB) but left the servo out of range at
   fast_hot and the top slope ratio at 1.12 at slow_cold. One sixth keeps
   both (drift law -0.32 and +0.48 dB).

8.8 Mirror ratios off by 8 % with mixed finger widths
   A 6.7 um subtracting finger against 10 um fingers elsewhere took 11.6
   instead of 13.3 uA. Every finger in the subtractor's mirrors is now
   10 um by 2 um.

8.9 Pair VBC of 302 mV at 125 C and 1.58 V
   The 0.10 V zero level lowered the pair's collector by 50 mV. The
   followers became four Nx=1 instances, whose VBE is 18 mV higher, for
   280 mV at typical and 246 mV at fast_hot.

8.10 Servo offset of 7 mV at 125 C with the 0.10 V level
   At the lower input level the amplifier's PMOS inputs left saturation and
   its gain fell to about 6. Wider mirror and control devices (32 um by
   4 um) lower the output's level and left under 3 mV.

8.11 Divider with 8 um legs
   Doubling the legs' width halves the rhigh leg's spread, but its area
   added capacitance that detuned the compensation and raised the
   input-referred noise by 7 %. The 4 um legs stay.

8.12 Divider compensation 4.8 % low above 10 MHz
   The pair's input capacitance of about 0.14 pF sat on the bottom leg's
   side, so the divider's ratio fell from 0.760 at DC to 0.724 above 20 MHz,
   and every transient bench read the step low until an 18 ns tail settled.
   The bottom capacitor went from 0.60 to 0.47 pF (sub_dc, AC), for a flat
   ratio at 27 C.

8.13 Drift of 2.1 dB in three fast_hot samples
   In the whole sign-off with 12 samples a corner, three fast_hot samples at
   -40 C and 1.58 V read 1.6 to 2.1 dB, with their zero level 40 to 53 mV
   high. The bias currents' own mismatch moves the no-bleed drop by several
   percent, and the servo left its range there. A fixed sink of 35 uA under
   the pair's load and under its replica's, through a thick-oxide cascode,
   adds drop without adding gain; the bleed then carries 54 uA at that
   point, and the worst fast_hot sample reads 0.58 dB (drift bench, 12
   samples).

8.14 Top slope ratio of 1.29 at fast_hot with a PTAT sink
   The whole sign-off after 8.13 read 1.294 at fast_hot. The sink's PTAT
   current added about 43 uA to the bleed at 125 C, and the bleed, in weak
   inversion, leaves saturation about 4 kT/q (0.14 V at 125 C) below VCC, so
   its current fell at the top of the swing. The sink now takes its current
   from the tail's reference less nine fingers of IPTAT2, which gives 31 uA
   at -40 C and none above about 110 C. The followers became six Nx=1
   instances, whose VBE is 10 mV lower, and the load went from 2.22 to
   2.17 kOhm, which balances the fast_hot slope against its top ratio.

8.15 Sink mirror over 1.32 V, then operating point lost at slow_cold
   Above about 110 C the sink reference's PMOS mirror output rests near
   ground, which put about 1.5 V across a thin-oxide device in steady
   operation. Thick-oxide mirror devices fixed that, but their 1.1 V of VSG
   at -40 C left the reference's NMOS too little drop, and one drift sample
   and one testmode run at slow_cold lost their operating point in the
   whole sign-off. The mirror is thin oxide again, with a thick-oxide
   cascode whose gate is on ground, which keeps 0.45 V across the mirror
   at 125 C; every drift sample and testmode run at slow_cold converges.

8.16 CPU time of the whole sign-off
   The whole sign-off of the first landing of this step took 158
   CPU-minutes for brim.toml alone. The drift bench now reads -15 dBm
   2.5 ns after its edge, starting from the operating point; single runs at
   typical read -0.28 and +0.62 dB with the reading 3.5 ns after the edge,
   and -0.31 and +0.61 dB with it 2.5 ns after. The transfer staircase has
   4 ns levels, the function and noise benches
   read their bursts earlier, testmode's 77 GHz run is 5 ns and its test-mode
   run uses 20 ps steps, and the transient benches use KLU.

8.17 Pair VBC of 331 mV at the crossing fast_passive_slow
   With ff transistors, 125 C, 1.58 V and wcs passives, the divider's rhigh
   leg raises the pair's base while the follower's VBE is lowest, for a
   forward VBC of 331 mV against the 300 mV design rule, and the opposite
   crossing (ss, -40 C, 1.43 V, bcs passives) leaves the tail 69 mV. Three
   changes were tried with the sub_dc bench at both crossings and at the
   five other corners. Four follower instances in place of six, for a
   higher VBE, gave 317 mV. The same 27 C ratio with less rhigh (a 50 um
   rhigh leg with 197 um of rppd) gave 338 mV, because the ratio then
   falls less at 125 C. A 60 um rhigh leg in place of 70 um (ratio 0.75 in
   place of 0.77), with the bottom capacitors grown from 17.7 to 19.1 um to
   keep the compensation, gave 296 mV with the tail 54 mV at the opposite
   crossing, and every crossing row held. It raised the small-signal gain
   to OUT by 1 to 1.6 %, because the lower base lowers the tail's node, and
   the whole sign-off then failed: the top slope ratio at fast_hot fell to
   1.284 against 1.3, the model's pair-gain exponent rose to 0.379 against
   its 0.37 bound, and the operating point of the slow_cold test-mode run
   at 27 C was lost with KLU (the nominal drift sweep's at slow_cold too,
   where the sparse solver still finds it). The 70 um leg stays, and the
   crossing's VBC stands in signoff/pending.

8.18 Pair VBC held by a loop on the dividers' common bottom
   The divider legs became strings of equal rppd units (ratio 0.60, 1.2
   over 0.66 pF), returned to a node VBOT that an NMOS sink drives from an
   amplifier holding the replica's emitter 0.14 V above the zero level. The
   load became 2.63 kOhm with 0.82 kOhm of rhigh to carry the gain law, and
   the sink under the load was removed. The pair's forward VBC read 152 to
   174 mV at every corner and crossing (sub_dc, up to 331 mV before), the
   new loop had 50 to 89 degrees, and startup, zero levels and the
   slow_cold test-mode point held. The transfer bench then read a top slope
   ratio of 1.141 at tt and 1.260 at fast_hot. The pair's soft saturation
   at 222 and 261 mV had been taking 10 to 15 % of its small-signal gain,
   so the gain rose and the -5 dBm output reached the bleed's ceiling.
   20 mV on VCC also gave 14.6 mV at OUT at 1 MHz and 32 mV at 10 MHz at tt
   (5.6 and 8.9 before), peaking near 4 MHz, where the VBC loop and the
   servo share the replica at similar crossovers. Not kept.

8.19 Ten follower instances for headroom at the top of the swing
   Ten Nx=1 followers in place of six lowered the follower's VBE by about
   17 mV, but the loop holds the replica's emitter, so the VBC rose to
   186 mV and the gain with it. The fast_hot top slope ratio read 1.247.
   Not kept.

8.20 More rhigh in the load to lower the gain when hot
   A 2.58 kOhm load with 42 % rhigh in place of 31 % took the servo out of
   range at fast_hot (zero level 0.111 V in sub_dc, bleed nearly off),
   because rhigh at 125 C and bcs leaves too little standing drop. Not
   kept.

8.21 Load scaled by 0.92 for the top slope ratio
   With the load at 2.42 kOhm, tt read 0.815 mV/dB and 1.361, and fast_hot
   0.764 mV/dB and 1.278 against 1.3, with the zero level at fast_hot at
   0.114 V. The subtractor's incremental gain at fast_hot falls from about
   300 uA of rectified current, where the bleed's VSD drops below 0.5 V.
   Not kept.

8.22 Larger VBOT capacitor against the loop's noise
   9.6 pF in place of 2.4 pF left the output noise at 598 uV and cut the
   VBC loop's margin at tt to 38 degrees. A 60 pF trial took the noise from
   596 to 536 uV, so the loop's in-band noise reaches OUT. Not kept. The
   subtractor stays as it was, and the crossing's VBC stays pending.

8.23 Fold into a ground-referenced resistor, response up 16 % at MHz
   A copy of the subtractor folded the pair's detector-side current out of
   a cascoded node PC into 2.3 to 2.7 kOhm to ground, with a folded-cascode
   OTA and a PMOS common-source output (sub_dc and an AC sweep from a
   current drawn from DET, tt). The DC gain was 2.37 and the zero level
   held, but the response rose 14 to 16 % between 1.7 and 11 MHz. At the
   zero level the fold cascode carries 43 uA, so PC swung by about the DET
   step and kicked the cascode gates; bias nodes shared with the replica
   carried the kicks to the servo, which moved the bleed; and the output
   sink's Cgd moved IEF by 0.07 to 0.45 of the DET swing above 2 MHz. A
   second cascode under the fold resistor, separate replica biases and a
   gate diode of the sink's own took the response within 0.6 % to 16 MHz
   with the tail gate held by an ideal capacitor. Not kept (8.27).

8.24 Output OTA too slow at 0.26 mA
   The two-stage buffer's loop crossed over at 64 MHz with 51 degrees at
   the zero level and at 111 MHz with 21 degrees at 200 uA (39 degrees
   with 0.5 mA in its output). At 0.10 V the output's NMOS sink is in
   triode, about 400 Ohm, so the output stage's gain is about 1.3 there.
   OUT lagged the fold node by about 2.5 ns after a step and overshot by
   27 %. Not kept.

8.25 Booster on the fold cascode ringing, then slow
   A PMOS common-source booster rang at 20 to 50 MHz, PC swinging up to 5.8
   times the DET step, with its degeneration bypassed by its own source
   capacitance. A differential booster on a reference of rppd and rhigh
   held PC within 0.38 to 0.45 V under VCC over the corners and crossings
   and cut PC's swing to 0.19 of DET's at low frequency, but with 0.15 to
   0.5 pF at the cascode gate it either peaked near the pole of PC (1/gm
   against about 1 pF) or left PC to swing for 3 to 10 ns after a step.

8.26 PMOS and NMOS followers clip at 0.65 to 0.70 V at fast_hot_low
   With the OTA replaced by a PMOS follower and an NMOS follower, the
   transfer bench read slopes of 0.996, 0.890, 1.361 and 1.667 mV/dB and
   top slope ratios of 1.546, 1.705, 1.213 and 0.758 at tt, slow_cold,
   fast_hot and fast_hot_low. The NMOS follower's body effect made the
   pair's gain 0.77 to 0.86, so the fold node swung 1.2 to 1.3 times OUT
   and met PC less the cascode's saturation voltage; a short-channel sink's
   current rose with OUT, and the follower's drain resistor (for its
   thin oxide at 1.58 V) then took its headroom. After a 125 uA step the
   output rose in 1.9 to 2.4 ns at tt and 2.8 to 5.3 ns at fast_hot,
   since the fold cascode at 32 to 43 uA takes 1 to 2 ns to move PC's
   capacitance. The output noise was 570 to 735 uV against 426 to 484 uV.
   Not kept; the change note's sections 9 to 14 give the budget.

8.27 Gain 16 % higher at 1.43 V with the pair's collector reverse-biased
   With the fold holding PC at VCC less 0.42 V, the pair's collector stood
   0.11 to 0.16 V reverse-biased at 125 C, yet the gain at 1.43 V was 15 to
   18 % above that at 1.58 V, as with the landed stage. The tail then sits
   at 0.149 V, at its saturation edge, so the gain's rise at the low supply
   is the tail's headroom more than the pair's forward VBC at 1.58 V.

9. Layout
=========

Entries 9.1 to 9.4 come from the sign-off command's DRC, LVS and extraction
of brim_core (`signoff run signoff/brim_core.toml --only drc,lvs,pex` and
`signoff extract`), and 9.5 to 9.7 from single runs of the s11, startup and
function benches on the extracted core at typical. The s11 figures come from
a copy whose s11.sp reads the core current as startup.sp does, because the
committed s11.sp still reads the probe that the drawn core no longer has.

9.1 Probe sources split nets in LVS
   The 0 V probes of the bias generator left their two nodes as separate nets
   in the schematic, and the 0 A injectors were refused as ideal elements. The
   probes were taken out of the bias generator, whose loop nodes are now one
   net each (psq, pzt, vcol).

9.2 Every npn flagged for contact-bar rules
   The layout script stripped the kit cells' text layer, which the DRC deck
   uses to recognise an npn13G2, so its base and collector contact bars were
   judged as plain ones (CntB.h1, nSDB.e). The text layer is kept.

9.3 nBuLay slivers in the PMOS wells
   The deck grows nBuLay under a wide NWell by itself, and the ntap1 cell's
   own nBuLay square then left slivers under 1 um (NBL.a). The script drops
   the tap's square, and places a tap at least every 14 um of a MOS row for
   the latch-up rules (LU.a, LU.b).

9.4 Off-grid resistor
   The VB replica's emitter resistor (l = 2.862 um) is off the 5 nm grid.
   It is drawn 2.86 um long, which LVS accepts within its 1 % tolerance.

9.5 Input match lost to emitter wiring
   The first layout put 22 fF on RF_E, mostly from the emitter track running
   beside the detector base track, and S11 rose to -5.8 dB at 81 GHz. The
   emitter tracks now lead their channels with 2 um of space on each side,
   the base and collector stubs sit 0.85 um from the emitter stub, and one
   spine at the array's centre joins the two rows. The cell capacitors face
   down into the channel over the array, with their grounded plates strapped
   into one plane, so the bases, the collectors and CRET's ground are joined
   there rather than at the edge of the block. RF_E carries 12 fF, DET and
   REF 53 and 51 fF, and S11 is -10.9 dB at typical.

9.6 Inner probes of the core not renamed
   The sign-off command renames a schematic probe such as x1.n to the
   extracted x1_n only where a deck instantiates the core itself. Benches
   reach the core through cells/brim.sp, so the startup and stability benches
   name R1's node as extracted (xbias_nemit).

9.7 Bias loops cannot be broken on the extracted core
   The squarer, zero-TC and VB replica loops lie inside the core, and with
   their probe sources gone the extracted netlist holds no element at which a
   Tian probe can be inserted. The stability bench became a command
   (tools/stability_bench.py) that moves each loop's MOS gates, and the
   zero-TC loop's Miller capacitor, to a net of their own in a copy of the
   extracted netlist and joins them again through the Tian probe, where the
   schematic's probe broke the loop. The four loops read 58 to 65 degrees at
   typical.

9.8 Zero-TC loop at 397 degrees
   The first loop break left the zero-TC loop's Miller capacitor on the
   driving side, which broke the capacitor's own local loop instead, and the
   margin read as 397 degrees. The capacitor now moves with the gates, as the
   schematic's probe placed it, for 58 degrees.

9.9 Stability command failed in a clean clone
   The command put its probe runs ahead of the first ".endc" in the deck,
   which a comment held. It now looks for the one line that is ".endc".

9.10 Input match of -10.1 dB at slow_cold on the extracted core
   The drawn emitter wiring and the cells' Nx=1 instances moved the match
   from the schematic's -18 dB. The input network's coil went from 110 to
   95 pH and its series capacitor from 58 to 64 fF, for -16.4 dB at
   slow_cold, -18.2 dB at typical and -19.9 dB at fast_hot.

9.11 Zero-TC loop at 43 degrees at fast_hot_low
   The crossing record (ff, 125 C, 1.43 V) read 43 degrees in the bias
   block's zero-TC loop. Its Miller capacitor went from 26 to 34 um a side,
   which the layout's size table carries, for 51 degrees there and 50 at
   fast_hot. The core grew to 145.2 by 290.2 um.

9.12 Second squarer row and six thick-oxide cascodes
   Eighteen squarer diodes in two common-centroid rows of nine and the
   cascodes at the end of the PMOS mirror row grew the core from 145.2 by
   290.2 um to 146.6 by 304.3 um (44,609 um2), with zero DRC errors and an
   LVS match (brim_core configuration, drc, lvs and pex only).

9.13 Zero-TC loop at 48.5 degrees at fast_hot
   The lower R2 took the zero-TC loop's margin on the extracted core from
   50.4 to 48.5 degrees at fast_hot and to 49.5 at fast_hot_low. It stays
   above 45 degrees, and the Miller capacitor was not changed.

10. Test drive
==============

Entries 10.1 to 10.7 come from the block decks under benches/blocks/
(brim_test_drive.sp and brim_test_ramp.sp, on the schematic core with the
subtractor's input dividers as its load) and from hand-run copies of the
same decks, before the drawn core and the second subtractor were merged.

10.1 Test follower unable to carry the carrier's swing
   A follower into RT (370 Ohm, against the 200 Ohm RDC) needs about 0.6 V
   peak to peak at its emitter to bring the junction to the carrier's
   swing, and one VBE, that swing and the sink's headroom do not fit in
   1.43 V at -40 C. The follower was dropped. The gain stage is a
   degenerated npn13G2 whose collector resistor is RT itself, so the stage
   is a Norton source of open-circuit gain RT/(RE + re), and its collector
   swings only about as far as RF_RET does.

10.2 Stage current too large for RT's drop
   The 1.4 mA peak of drive current needs more than 2 mA of standing
   current, which would drop 0.8 V across RT and saturate the stage at
   1.43 V. A thick-oxide PMOS source supplies about half of it, so the
   collector sits 0.3 to 0.6 V below VCC.

10.3 Mirror copy at half its current
   The enable switch sat in the source of the thick-oxide copy of ITEST and
   took 40 mV of its VGS near threshold, so the stage ran at 0.8 mA. The
   switch moved into the copy's drain. Made wide, it also keeps the copy
   saturated at 125 C, where a narrow one left the stage current 17 % short
   of PTAT and the test ratio 1 dB low.

10.4 Arm impedance of 219 Ohm instead of 370
   The series switch's 0.25 pF of gate capacitance to TEST_EN and the PMOS
   source's gate, which its drain swing moved through Cgd, both loaded the
   arm. The switch gate is now fed through 20 kOhm so that it rides on the
   channel, and the PMOS gate line has a 1 pF bypass to VCC, for 278 Ohm at
   typical. The rest is the PMOS source's drain capacitance and output
   resistance.

10.5 Test path woke 50 ns after TEST_EN
   The 2 pF input capacitor charged from an 86 uA reference through 5 kOhm,
   and a 2 pF gate bypass from the 100 uA copy. A 200 uA reference, a
   1.5 pF input capacitor, 3 kOhm and a 1 pF bypass cut the settling from
   TEST_EN rising from 119 ns to 63 ns at typical.

10.6 Mission-mode envelope slowed by the filter capacitors
   With 2 x 20 pF on each collector, the bottom plates' parasitic and the
   open switches loaded DET and REF through the large plates, and the 10-90
   rise of DET-REF for a -15 dBm burst went from 0.94 ns without the test
   block to 1.25 ns. The plates went back to 2 x 15 pF with their switch
   gates fed through 20 kOhm, for 1.16 ns, at the cost of a 1 GHz ripple of
   13 % of the test step between DET and REF (5 % at OUT through the second
   subtractor). The remaining 0.2 ns is an open cost to the rise row.

10.7 Test-ratio spread of 2.2 dB between DET and REF
   Over the three corners and -40, 27 and 125 C the ratio between DET and
   REF runs from -1.54 dB (slow_cold, 125 C) to +0.63 dB (fast_hot, 125 C),
   against 0.13 dB over temperature at typical. The drive is 0.8 dB weaker
   at slow_cold: the thick-oxide mirrors leave the stage current 10 % below
   its PTAT share there, which raises re against RE, and the capacitors at
   RF_RET are 10 % larger. The goal stays open.

Entries 10.8 to 10.13 come from the test_drive block bench (schematic
core) and from whole-circuit testmode runs with the extracted core, some
with the 77 GHz level read 25 to 30 ns after its edge and the test-mode run
lengthened to 655 ns.

10.8 Test-ratio spread split into its parts
   The block bench read a spread of 2.45 dB. The junction-swing ratio
   carried 1.68 dB of it (-0.81 dB at slow_cold and 125 C, +0.86 dB at
   fast_hot and 27 C) and the rest 0.84 dB. RF_RET's 1 GHz impedance moved
   only 3 % across the corners, because CRET moves opposite to the
   resistors, while the drive current followed 1/R, so the gain from the
   stage's base to RF_RET ran from 0.866 at slow_cold to 0.945 at fast_hot.

10.9 Reference switch too narrow
   A 40 um thick-oxide switch in the thin-oxide mirror's reference branch
   dropped 0.37 V at slow_cold and -40 C, leaving the reference at 0.44 of
   its current. The PMOS source went into triode, the arm read 177 Ohm and
   the ratio -1.83 dB. The switch went to 560 um.

10.10 Equal-density mirror alone, spread 1.72 dB
   With the npn mirror and RE and RT built from the RDC unit, the ratio ran
   from 0.12 dB (slow_cold, -40 C) to 1.84 dB (fast_hot, 125 C). The drive
   still followed 1/R. The pin was then terminated, so that the tester's
   own 50 Ohm, which no resistor corner moves, shares the tone.

10.11 Peak drive of 55 % of the stage current when cold
   With the termination and a 4 mA stage, the peak drive at slow_cold and
   -40 C was 55 % of the standing current. The stage went to 6.4 mA, for
   at most 44 %.

10.12 Arm impedance of 150 Ohm with a 0.3 um PMOS source
   Shortening the source to cut its drain capacitance lowered its output
   resistance, and the arm fell from 215 to 150 Ohm and the junction ratio
   to -1.8 dB. The source went back to 0.5 um.

10.13 Junction ratio of -1.3 dB at typical
   A 50 Ohm termination left the junction ratio near -1.3 dB at tt. A
   67 Ohm termination and a 6.4 mA stage read -0.19 dB, and the whole
   circuit's spread fell to 0.78 dB as the testmode bench reads it (0.40 dB
   on settled levels).

10.14 Reference drain at 1.75 V and arm switch at 1.41 V
   The soa bench found the thin-oxide reference device xm_pref at 1.75 V
   at slow_cold and 1.58 V: in mission mode its drain floated between two
   off devices and settled near ground. A thick-oxide pull-up now holds it
   at VCC, for 1.21 V as the block's worst at slow_cold. The same bench
   found the arm switch xm_arm at 1.41 V at fast_hot in test mode, its gate
   at TEST_EN's 1.32 V while RF_RET swings 0.09 V below ground. Not fixed
   yet; it stands in signoff/pending.

11. Model
=========

Entries 11.1 to 11.4 come from single runs of the model bench at typical
(`signoff sim signoff/brim.toml model --corner tt`), with brim_core
extracted and the other blocks as schematics.

11.1 Model 3 % above the transistors' transfer
   With the subtractor's transfer taken from a DC sweep, the model read
   0.16 to 0.30 dB of equivalent input low against the whole circuit's
   staircase. A step of 45 mV into the subtractor alone rises from 90.6 mV
   at OUT 4 ns after the edge to 93.6 mV 200 ns after it, as the pair and
   the follower heat, so a DC sweep carries a thermal share that the
   transfer rows never see. The subtractor bench now steps its input with
   the transfer bench's timing, and the model gives the response at that
   time, for 0.11 dB.

11.2 Zero level 0.26 mV high in the subtractor alone
   Driven by ideal sources at the core's collector levels, the subtractor's
   zero level read 0.0998 V against the whole circuit's 0.0995 V, which is
   0.35 dB of equivalent input at -30 dBm. The pair's base currents flow
   through the 360 Ohm collector loads in the whole circuit and shift the
   two sides differently. The bench now drives each collector from its
   open-circuit level behind the core's output resistance, both from the
   core bench, and agrees within 10 uV.

11.3 Follower resistance counted twice
   The subtractor's levels were read into the bench's 20 kOhm load, and the
   model's output source sits behind the follower's 152 Ohm, so the model's
   zero level came out 0.75 % low. The fitted levels are now raised to
   their open-circuit values before the fit.

11.4 Detector fit lost at the low end
   The first fit of the detector law found a knee of 87 dBm and a power
   exponent of -1330, because the core bench's readings still held the
   0.1 mV static offset between REF and DET, which is a large share of the
   -40 dBm step. The zero-input reading is now taken away from every level
   before the fit, which then holds every point within 0.05 dB.

11.5 Model 0.36 dB off at -40 C
   With the subtractor's shape (its gain rise and clip) held at the 27 C
   fit, the fits at -40 and 125 C missed their own bench by 21 and 18 mV
   near -5 dBm, and the model read 0.36 dB of equivalent input away from
   the whole circuit at -40 C and 0.34 dB at 125 C. The pair's gain also
   follows no single power of temperature: it is 2.9 % under the 27 C
   value at -40 C and 13 % over at 125 C. Each temperature's curve is now
   fitted whole, each term follows a law through its three values, and a
   fit that misses by more than 2 % of its swing fails the bench. The
   model then follows the whole circuit within 0.08 dB from -30 to
   -12.5 dBm at both ends (model records).

11.6 Output at -5 dBm and 125 C above the calibrated range
   The model records stopped at 125 C, where the -5 dBm output (0.721 V)
   lay above the whole 27 C curve, whose clip tops out at 0.720 V at
   +5 dBm. The detector's amplitude law and the pair's gain both rise with
   temperature at that level, so a 27 C calibration cannot read it. The
   records now give such a point's error as a bound, and the datasheet's
   calibration section limits the reading to -15 dBm, where the
   specification holds it.

12. Settling after a DET step
=============================

The entries below come from the det_step block bench (benches/design.toml),
a 125 uA current step drawn from DET with no carrier and watched for
10 us, at tt, slow_cold and fast_hot, with brim_core extracted and the
other blocks as schematics. Where an entry names a diagnosis, it comes
from a copy of that run's netlist with one part changed, which the project
does not keep.

12.1 Slow tails of up to 360 ns to 1 %
   OUT reached 95.3 % of its 10 us step at 3 ns and 98.9 % at 100 ns at
   tt, 92.0 and 98.7 % at slow_cold, and 101.6 and 98.9 % at fast_hot, and
   stayed within 1 % from 118, 163 and 363 ns. The tail gate moved
   -0.33 mV and recovered over about 2 us, the bleed gate +1.34 mV, both
   kicked through Cgd by drains that carry the signal, and IEF +3.9 mV
   through the output follower's sinks. With each filter's resistor
   divided by 100 and its capacitor multiplied by 100 in turn, the tail
   gate's share was +2.4 to +2.7 % from 3 to 100 ns and the bleed gate's
   -5.1 to -2.3 %, so the two had partly cancelled.

12.2 Early shares 2 to 3 % lower with the tail gate fixed alone
   28 kOhm into 93 pF of thin-oxide MOS capacitance (9,600 um2 of gate)
   cut the tail gate's kick to a seventh, but the 3 ns share fell to
   93.0 % at tt and 89.7 % at slow_cold, because the bleed gate's deficit
   was no longer masked, and the capacitor's gate leakage through the
   resistor lowered the tail by 0.65 % at fast_hot. Not kept.

12.3 Kicks cancelled from nodes that move the other way
   48 fF from PC onto the tail gate, 0.17 pF from PC_R onto the bleed gate,
   and the follower sinks on a gate diode of their own, 1 um long, with
   85 fF from PC_R, left the tail and bleed gates within 0.02 mV at tt,
   and the base dividers' compensation then left 98.4 % at 3 ns at tt.
   With its capacitors halved (0.95 and 0.14 pF) the bench reads 99.6,
   96.7 and 103.9 % at 3 ns and 2.7, 12.7 and 333 ns to 1 % at tt,
   slow_cold and fast_hot. Output noise in sub_dc rose from 426 to 442 uV
   at tt and from 484 to 523 uV at fast_hot.

12.4 Cancellation that holds at one swing ratio
   The neutralizers rely on PC moving a fixed multiple of TAIL and PC_R a
   fixed fraction of PC. The first ratio runs from 4.7 at slow_cold to 8.0
   at fast_hot_low, and at fast_hot_low the bench reads 553 ns to 1 %,
   with a dip over about 2 us through the replica, which shares the tail
   gate. At fast_hot the test block's open filter plate still pulls DET by
   0.6 mV over a microsecond. Open in signoff/pending.

12.5 1 % time 9 ns long with 20 ns steps
   The first det_step deck let ngspice grow its steps to 20 ns and read
   173 ns to 1 % at slow_cold, against 164 ns with 0.25 ns steps. Steps of
   at most 5 ns and breakpoints from 0.4 ns to 3 us after the edge read
   162.6 ns, and each run takes under 10 s.
