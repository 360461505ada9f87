=====================
Brim design review
=====================

1. Review of the plan
=====================

The plan was reviewed before any circuit was designed, by reviewers who had
only the specification, the plan and the locked limits. Each finding below
was shown with a failing case, and the plan was fixed before design began.
The table gives each finding, its severity, the fix carried by the first
circuit, and the bench, row or run that covers it. Its figures are hand
calculations from the plan and the schematic values, and the measured
figures stand in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A PTAT-squared tail in fixed loads moves the standing drop as T^2/R,
       so no load value keeps OUT in range at both fast_hot and slow_cold,
       and the pair saturates at fast_hot.
     - Blocks transfer and function
     - PMOS bleeds into the pair's load, set by a zero-signal replica servo
       that holds the zero-input output near 0.15 V.
     - function bench prints the zero level at every corner; project row
       zero_level at both supply ends and temperature ends.
   * - DR2
     - A bare pair's gain rises as T but its input range forces a very low
       load; a fully degenerated pair is flat and leaves the slope short at
       fast_hot.
     - Blocks transfer_slope at fast_hot
     - 100 Ohm in each emitter of the pair, about its own 2VT/ITAIL of
       108 Ohm at 27 C, on an IPTAT2 tail, with the cells on IPTAT. The
       detector load is 80 % silicided poly, which adds gain at high
       temperature.
     - transfer bench at every corner; drift bench.
   * - DR3
     - The output follower's VBE moves the zero level by 3 to 5 dB of
       equivalent input at -15 dBm, which a bench that re-zeroes would hide.
     - Blocks drift
     - The servo's replica holds the follower too. The drift bench reads
       every temperature against the 27 C calibration alone.
     - drift bench, zero level printed at each temperature.
   * - DR4
     - The calibration at 27 C puts 60 % of a linear drift at the hot end.
     - Costs margin
     - Each end is budgeted at 1.5 dB on its own.
     - drift bench prints the error at each temperature.
   * - DR5
     - The 1 GHz tone reaches the junction far lower on the detection law
       than the carrier, and as a fixed voltage its response follows the
       cell current.
     - Blocks the test-ratio spread
     - RT of 370 Ohm in parallel with RDC of 200 Ohm presents re (130 Ohm at
       0.2 mA) at RF_RET; the follower drives as hard as it can.
     - testmode bench at three corners and three temperatures.
   * - DR6
     - In test mode the 1 GHz carrier on the collectors is rectified by the
       output follower.
     - Costs margin
     - TEST_EN switches 14.7 pF onto DET and onto REF through NMOS switches at
       their ground ends.
     - testmode bench prints the ripple at OUT.
   * - DR7
     - The first noise budget left out the subtractor and the loads.
     - Blocks mds at fast_hot
     - Degenerated pair, four instances a side, filtered tail and bleed gates.
     - noise bench at every corner; mds is still open.
   * - DR8
     - Self-heating leaves a slow tail on a power step at Nx = 1.
     - Costs margin on rise
     - Detector and reference at Nx = 4; steps read 25 ns after the edge;
       staircase levels of 5 ns.
     - step and transfer benches.
   * - DR9
     - The kit draws each npn13G2's area spread whatever its Nx, so a pair
       offset drifts after calibration.
     - Blocks drift
     - Four Nx = 1 instances a side in the pair, two a side in the replica
       pair. The row is still open (see the failure log).
     - drift row, 12 samples at each corner.
   * - DR10
     - A slope-ratio bar of 1.0 passes a pair that is 24 % compressed.
     - Lets a saturated design pass
     - Bar of 1.3 in the locked limits.
     - transfer bench.
   * - DR11
     - The longest runs are the model and drift benches.
     - Costs CI time
     - Staircase levels of 5 ns, short drift runs, faults aimed at short
       benches.
     - CI time recorded in the README.

2. Second review of the plan
============================

A second reading of the plan against the specification raised four more
cases, each checked here by the shortest simulation that shows it. The
figures of the last column come from the whole sign-off run that the README
reports.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Id
     - Failing case
     - Severity
     - Fix or status
     - Covered by
   * - R1
     - With the loads on VCC the pair's bases sit near VCC, so its forward
       VBC is over 0.4 V at zero input and it saturates at fast_hot.
     - Blocks transfer and function
     - Fixed. A compensated 0.70 divider feeds each base (about 1.05 V), and
       the reference side's collectors go to VCC. A regulated load rail was
       the alternative; the divider needs no loop.
     - project row vbc_forward (function.vbc_max_mv at most 300 mV).
   * - R2
     - The -5 dBm output does not fit under the follower's ceiling at
       slow_cold.
     - Blocks transfer_unsaturated at slow_cold
     - Open. Cells at 0.2 mA narrow the range to 125 to 1, the follower runs
       at low density, and the load's temperature coefficient shifts gain
       from cold to hot; the row is not met yet.
     - transfer_unsaturated at slow_cold, listed as pending.
   * - R3
     - The bleeds can only raise OUT, so a tail too small at -40 C and 1.58 V
       leaves the servo out of range.
     - Costs drift at -15 dBm
     - Fixed. The pair load gives 0.78 V of standing drop from the slow_cold
       tail at -40 C before any bleed, above the 0.59 V needed at 1.58 V.
     - project row zero_level at both supply ends and temperature ends.
   * - R4
     - A model fitted to the transfer curve it is judged against hides a
       wrong law.
     - Lets a wrong model pass
     - Not built yet. The model will take every parameter from block benches
       and use the whole-circuit curve only for the comparison.
     - model row, listed as pending.

3. Review of the first circuit and the revised plan
===================================================

The first circuit's whole sign-off was read, and the plan's budgets were
revised from it. The findings below keep the plan review's numbering. The
table gives what the second step changed and the row or run that covers
each. Figures marked as schematic come from the block benches and sign-off
runs named in doc/failures.rst and the README.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Id
     - Failing case
     - Severity
     - Fix or status
     - Covered by
   * - DR12
     - The zero level spreads by 35 mV sigma, because the pair sees 6.6 mV
       at -15 dBm and amplifies its own and a half-size replica's VBE
       offsets by 14.
     - Blocks drift
     - A 360 Ohm detector load puts 34 mV at the pair's input at -15 dBm,
       and the pair's gain to OUT is 2.7. Eight instances a side, and a
       single-sided replica whose current is set by its tail. 6.3 mV sigma
       at 27 C on the schematic at typical (sub_dc, 12 samples).
     - drift row with 12 samples at each corner; project row zero_spread.
   * - DR13
     - The 1 GHz tone reaches the junction at about 20 mV while the carrier
       sits near the knee.
     - Blocks the spread goal
     - Test drive at the carrier's swing, from a source near re.
     - testmode bench at three corners and three temperatures.
   * - DR14
     - With the gain at most 5 and the degeneration near 2VT/ITAIL, the
       no-bleed drop is too small at -40 C and 1.58 V.
     - Blocks drift
     - 336 Ohm of degeneration a side (ITAIL times RE of 0.27 V) and a
       2.17 kOhm load give 0.87 V of no-bleed drop at 27 C, and a sink that
       fades with temperature adds 67 mV at -40 C. The tail's law (section 4
       of the change note) keeps the drop within the servo's range at
       -40 C.
     - project row zero_level at both supply ends and both temperature ends.
   * - DR15
     - The first circuit's CI took 194 CPU-minutes.
     - Blocks landing
     - The drift bench reads -40 and 125 C only, with shorter levels; the
       four-temperature sweep is the make target drift-sweep.
     - CPU time of each bench in the README from the last CI run.
   * - DR16
     - The pair's, bleed's and divider's noise reach OUT at a gain of 14.
     - Blocks mds
     - The gain partition of DR12; the bleed and the divider now enter at a
       gain of 2.7.
     - noise bench at every corner.
   * - DR17
     - The -30 dBm slope binds at fast_hot and the -5 dBm swing at
       slow_cold, and a flat gain cannot meet both.
     - Blocks transfer at one corner or the other
     - rhigh degeneration gives the gain a process term (up at bcs, down at
       wcs), the tail's law holds the temperature term small, and the zero
       level moves to 0.10 V for 50 mV more swing.
     - transfer bench at every corner.
   * - DR18
     - Cutting the noise to 0.6 of the first circuit's gains only 2.2 dB.
     - Blocks mds
     - As DR16; the noise is set from the MDS at each corner.
     - noise bench at every corner.
   * - DR19
     - Current ratios between the pair and its replica reach OUT through
       standing drops that grow as T squared.
     - Blocks drift
     - Replica tail of 480 um2 beside the pair's 960 um2, replica bleed
       equal to the real one, and a tail law between PTAT and zero TC, so
       the drops grow much less than T squared.
     - drift row with 12 samples at each corner.
   * - DR20
     - A small RT makes a voltage drive whose response follows the cell
       current.
     - Blocks the spread goal
     - RT in parallel with RDC near re, with a resistor-ratio gain stage
       ahead of the follower in test mode.
     - testmode bench; crossing runs.

4. Review of the gain-partition change
======================================

The change note (Brim gain partition and zero-level path, step 2) was given
to a fresh reviewer with the specification, the plan and the circuit before
it was built into the whole circuit. The reviewer worked cases by hand from
the note, the netlists, the kit's model files and the block-bench logs then
in the build folder, and simulated nothing. The table gives each finding
and what was done.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Id
     - Failing case
     - Severity
     - Fix or status
     - Covered by
   * - C1
     - At -40 C and 1.58 V the no-bleed drop (about 0.60 V) is 10 mV short of
       the 0.613 V that the zero level needs, so the servo leaves its range
       with no margin for mismatch.
     - Blocks zero_level, costs drift
     - The tail took a blend of IPTAT and IPTAT2 that raises it by 5 % at
       -40 C, and the follower became four Nx=1 instances, whose higher VBE
       lowers the drop needed. The whole sign-off then showed three
       fast_hot samples out of range at -40 C (failure log 8.13), so a sink
       under the load and under the replica's adds drop without gain where
       the servo needs it (31 uA at -40 C, none above about 110 C).
     - project row zero_level; drift row with 12 samples at each corner.
   * - C2
     - At 125 C and 1.43 V the -5 dBm output needs the pair's collector at
       1.37 V, which leaves the bleed 0.06 V, under its saturation voltage.
     - Blocks transfer_unsaturated at that crossing
     - The zero level moved from 0.15 to 0.10 V, which gives 50 mV, the
       followers became six Nx=1 instances, and the sink fades at high
       temperature so the bleed keeps its headroom (failure log 8.14).
       The crossing's transfer bench was not run; its function and sub_dc
       rows are in the crossing record.
     - crossing record (doc/crossings.md); transfer at fast_hot.
   * - C3
     - The gain law (-0.33 and +0.70 dB) and the divider's detuned
       compensation (-0.11 and +0.20 dB at the drift bench's reading time)
       add to about 1 dB at 125 C before mismatch.
     - Blocks drift on budget
     - The tail law took the gain law to -0.33 and +0.48 dB (sub_dc with
       the det_law steps). The divider keeps its rhigh leg, because equal
       legs leave the tail with no headroom at slow_cold (0.05 V at
       -5 dBm); the note and the drift bench's comment now say that the
       compensation error is not common to all temperatures.
     - drift row with 12 samples at each corner.
   * - C4
     - The tail runs at 0.12 to 0.15 V at ff, 125 C and 1.43 V, where a
       10 um by 2 um finger at 28 uA needs about 0.23 V, so it runs about
       10 % low there.
     - Costs margin at a crossing
     - Not changed. The tail's lower law at 125 C reduces its current by
       7 % against the PTAT tail the reviewer read. The crossing's
       function and sub_dc rows record it.
     - crossing record (doc/crossings.md).
   * - C5
     - The zero level's change to 125 C is 3.4 mV sigma against a 3 mV
       budget; the rhigh leg of the divider adds 2.4 mV at OUT; the
       followers are Nx=2 instances.
     - Costs margin
     - The followers became Nx=1 instances. A divider of 8 um legs halved
       the rhigh leg's spread but its wiring capacitance detuned the
       compensation, so it was not kept. The change to 125 C is reported,
       not met by budget.
     - drift row with 12 samples at each corner.
   * - C6
     - The PTAT-squared output biases nothing, so the squarer serves no
       block and the planned IPTAT2 mirror fault could move no figure.
     - Conflicts with the plan
     - One sixth of IPTAT2 now sets the tail's law, so an IPTAT2 mirror
       slip moves the tail, the pair's gain and the standing drop.
     - transfer and drift rows.

5. Review of the model and the circuit faults
=============================================

The model, its bench, its rows and the two circuit faults were given to a
fresh reviewer with the specification, the plan and one run of the model
bench at typical. The reviewer read the files, reran the core's bias
points and the subtractor bench with the IPTAT2 slip planted in a copy of
the netlist, ran the function bench with DET and REF swapped, and ran the
whole circuit's comparison staircase and the model at -40 and 125 C. The
table gives each finding and what was done.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Id
     - Failing case
     - Severity
     - Fix or status
     - Covered by
   * - M1
     - The pending list still named the model and both faults as not
       built, and the README said that no figure came from the model.
     - Blocks sign-off
     - Both were renewed with the model.
     - signoff/pending; README.
   * - M2
     - The model's temperature behaviour was never compared with the
       transistors: 0.36 dB of equivalent input at -40 C (-22.5 dBm) and
       0.34 dB at 125 C (-10 dBm), against 0.11 dB at 27 C.
     - Wrong figure
     - The model records run the whole circuit's staircase at -40 and
       125 C against the model (doc/records.rst, section 5).
     - make model-records.
   * - M3
     - The subtractor's shape was held at its 27 C fit at the temperature
       ends, where the fit missed the bench by 21 mV at -5 dBm (-40 C), and
       only the fitter's own success flag was checked.
     - Wrong figure
     - Every curve is now fitted whole at each temperature, each term
       follows a law through its three values (the gain's as an exponent
       at 27 C with its change), and a fit that misses a curve by more
       than 2 % of its swing, or the detector's steps by more than 0.2 dB,
       fails the bench.
     - model row; model_pair_gain_x row.
   * - M4
     - The staircase test used flat levels, so reading each window right
       after its edge passed. The worst picks, the printed-line reader,
       the level geometry, the follower's resistance, the test path's
       ratio and the records' arithmetic had no tests.
     - Blocks the test rule
     - Tests with settling levels, worst picks in both orders, and
       missing or garbled input for each.
     - tests/test_model_fit.py, tests/test_model_bench.py.
   * - M5
     - TEST_EN high blanked the carrier in the model. TEST_EN switches at
       once, the output does not depend on VCC, and there is no IREF pin.
     - Wrong figure for system use
     - The carrier's and the tone's powers now add in test mode. The
       other three stand as stated limits of the model.
     - README, section 3; datasheet, section 6.2.
   * - M6
     - "At the time the transfer rows read it" is inexact: the subtractor
       bench reaches -5 dBm after 60 ns of its staircase, the transfer
       bench after 110 ns, and the settled response is 3 % higher.
     - Misleading text
     - The texts now say that the model gives the response 2.5 to 4 ns
       after each level of a staircase like the transfer bench's, and
       that the thermal tail is left out.
     - README, section 3.
   * - M7
     - The model bench takes about 7.8 CPU-minutes, and the IPTAT2 fault
       reruns all of it, although that slip needs only the bias points and
       the subtractor bench.
     - Costs CPU budget
     - Kept whole, because the slip must move a figure that the model
       bench itself prints through its block benches. The whole CI's CPU
       time stands in the README.
     - .ci/run.
   * - M8
     - The rows' words claimed more than they held: a 10 % band against a
       3.7 % corner margin, 0.2 dB where 0.13 to 0.15 dB is right, an
       open-circuit zero level read as OUT's, and a budget cited as the
       plan's.
     - Misleading text
     - The words now state each band's basis as computed.
     - signoff/brim.toml.
   * - M9
     - A wrong comment on the comparison's levels, a header that called
       every parameter fitted, and a default responsivity 1000 times off.
     - Minor
     - Corrected.
     - benches/model/compare.sp; models/brim.va.
   * - M10
     - Found after this review. The defaults in models/brim.va are
       placeholders, and the texts presented the file as the fitted model.
     - Misleading text
     - Called placeholders in the file, README and datasheet, which name
       the fitted card.
     - README; datasheet.

6. Review of the landed design
==============================

The landed design, with its core drawn and its model and faults built, was
read as netlists and rerun on a clean clone, and four checks beyond the
sign-off were made. Its findings carry the identifiers DR21 to DR33. The
table gives each finding's status after the work that followed it, and the
run that covers it. Findings that belong to the core's redrawing and the
test block's drawing say so. The test drive's change keeps the injection
into RF_RET and adds a pin termination, so no change note or fresh review
was made for it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Id
     - Failing case
     - Severity
     - Fix or status
     - Covered by
   * - DR21
     - The test ratio spread 2.41 dB against 2, from the drive current
       following 1/R of the rppd corner and the stage running under its
       share at slow_cold.
     - Blocks the spread goal
     - Split into its parts with the block bench (failure log 10.8). The
       stage now runs from an equal-density npn mirror, RE, RT and a 67 Ohm
       termination of TEST_IN are built from the RDC unit, and the tester's
       own 50 Ohm shares the tone.
     - testmode bench at three corners and three temperatures; goals
       test_ratio_spread_db and test_ratio_spread_design_db (1.6 dB).
   * - DR22
     - RF_E and RF_RET carry no inductance in the extracted core.
     - May break s11
     - Belongs to the core's redrawing, not yet done.
     - none yet.
   * - DR23
     - No bench reports device voltages or simulates an overdrive.
     - Reliability claim with no figure
     - soa bench at 1.58 V at every corner: largest npn13G2 VCE, reverse
       VBE and thin-oxide terminal voltage over a -15 dBm, -5 dBm and 30 ns
       +5 dBm run and a test-mode run. The 1 us overdrive and the
       recoveries run in the soa record, which CI cannot afford.
     - rows soa_vce and soa_thin_oxide; make soa-record.
   * - DR24
     - The pair's VBC reads 331 mV at fast_passive_slow.
     - Thin or missed margin at the crossings
     - A VBC loop on the dividers' bottoms held 152 to 174 mV everywhere
       but broke the top slope ratio and the supply ripple, and was not
       kept (failure log 8.18 to 8.22). Open in signoff/pending.
     - vbc_forward (both sides now) and vbc_forward_top (-5 dBm at
       1.58 V); crossing records.
   * - DR25
     - Slope and top ratio margins of 3.7 and 2.2 % at fast_hot.
     - Thin margin
     - Not improved, since the VBC loop that would have paid for it was
       not kept. The transfer bench at the crossings reads a top slope
       ratio of 0.717 at fast_hot_low (failure log 7.9), open in
       signoff/pending.
     - transfer bench.
   * - DR26
     - brim_test holds about 45,000 um2 of MIM, and its open plates load
       DET and REF.
     - Area and rise
     - Belongs to the test block's drawing. The plates' leakage at
       fast_hot is also a settling tail (failure log 7.5).
     - none yet.
   * - DR27
     - Levels are read 2.5 to 10 ns after their edges, before OUT settles.
     - Biases the ratio and the drift
     - The tails were measured (failure log 7.5): the divider's detuned
       compensation, the test block's plates and a tail of about 100 ns
       common to both levels. None is removed yet. The testmode and noise
       benches now read at 55 to 60 ns (98.5 to 99.0 % settled); the drift,
       transfer and step benches keep their times, and the item is open in
       signoff/pending.
     - settling record (make settling).
   * - DR28
     - xmztc and xmztp at 1.48 V, the ITAIL pair at 1.34 V, the detector's
       VCE at 1.603 V.
     - Device stress
     - Thick-oxide cascodes under both mirrors (failure log 5.6). The
       detector's VCE peaks at 1.62 V only in the first carrier cycles of
       an abrupt -5 dBm step at slow_cold; with the benches' 50 ps edge the
       soa bench reads at most 1.598 V, set by the test stage.
     - soa_thin_oxide and soa_vce rows.
   * - DR29
     - Single-instance squarer diodes give IPTAT2 24 % sigma of area
       mismatch.
     - Drift margin
     - Six instances each in common centroid; 30 block-bench samples give
       18.3 % sigma, now set by the squarer's MOS offsets (failure log
       5.8). The servo range was not redesigned for it.
     - drift and zero_spread rows.
   * - DR30
     - The drawn DC returns differ by about 130 Ohm.
     - Breaks the cancellation on silicon
     - Belongs to the core's redrawing, not yet done.
     - none yet.
   * - DR31
     - Shared ground of the PTAT core, no substrate ring, unequal
       couplings, interior ports.
     - Bias accuracy and coupling
     - Belongs to the core's redrawing, not yet done.
     - none yet.
   * - DR32
     - OUT undershoots after an overdrive.
     - Misreads after a transmitter fault
     - The slow state after a 30 ns overdrive is the VB loop's wind-up
       and the test block's plate (failure log 7.6). After a 1 us
       overdrive OUT still reads 2.4 to 10 % of the -15 dBm response high
       400 ns later (failure log 7.8). Open in signoff/pending.
     - recovery_m15 and recovery_m30 in benches/design.toml.
   * - DR33
     - 20 mV on VCC gives 5.6 to 9.1 mV at OUT.
     - Output follows supply noise
     - Measured at every corner by the supply bench; the VBC loop that
       was to take the bases' share away tripled it and was not kept.
     - supply_ripple row at what the design reaches, stretch row
       supply_ripple_target at 2 mV.

7. Review of the fourth step
============================

The fourth step's landing was rerun whole on a clean clone and read as
netlists, benches and records, with block decks run beside it. Its
findings carry the identifiers DR34 to DR47. The table gives each
finding's status after the fifth step's work and the run that covers it.
Findings that belong to the test block's rebuild say so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DR34
     - A tail of about 100 ns from the tail and bleed gate filters, kicked
       through Cgd.
     - Every level read early
     - Neutralizing capacitors on the tail gate (from PC), the bleed gate
       and the follower sinks' own gate diode (from PC_R), and halved
       divider capacitors (failure log 12.3). The settling record reads
       settle_rf 2.7, 15.1 and 8.4 ns (was 73, 102 and 62 ns). Readings
       are not moved yet; open in signoff/pending.
     - det_step block bench; settling record (doc/settling.md).
   * - DR35
     - The test block's open plate stores charge through an overdrive.
     - Misreads after a transmitter fault
     - Belongs to the test block's rebuild, which filters at the place that
       the subtractor's change note fixes.
     - soa-recovery in signoff/pending.
   * - DR36
     - The test stage's collector level is a difference of two mirrors.
     - Test stage saturates when hot
     - Belongs to the test block's rebuild.
     - soa_vbc_test row, pending.
   * - DR37
     - Stress figures discarded with a failed recovery; VBC read on four
       collectors only; no reverse VBE row; no switch-on case.
     - Stress coverage
     - The soa bench prints its stress figures first, reads the VBC of
       every npn13G2 in mission and test mode, and adds a 50 ps switch-on
       to -5 dBm; rows soa_vbe_reverse, soa_vbc_mission and soa_vbc_test.
       The switch-on puts 1.603 V on the detector's VCE at slow_cold
       (failure log 7.10).
     - soa bench rows; soa_vce and soa_vbc_test pending.
   * - DR38
     - Top slope ratio 0.717 at fast_hot_low.
     - Binding row fails at a legal point
     - The crossing is the CI row transfer_unsaturated_low. Eleven attempts
       recorded (failure log 8.17 to 8.27), none closing; the change note's
       sections 9 to 14 give the budget. Open in signoff/pending.
     - transfer_unsaturated_low row; crossings record.
   * - DR39
     - 20 mV on VCC gives up to 10.5 mV at OUT.
     - Output follows the supply
     - Unchanged in this step; a ground-referenced output removes the path
       and waits on the output stage. The 2 mV target stands in
       signoff/pending.
     - supply bench; supply-ripple-target in signoff/pending.
   * - DR40
     - The pending list misstated its items.
     - Open items misstated
     - Every row restated with its figure against the design target, its
       cause as measured and its attempts; the servo's range for 4 sigma of
       IPTAT2 and the 2 mV supply target are listed.
     - the pending list printed by CI.
   * - DR41
     - CI at 122.6 CPU-minutes with one block drawn.
     - Blocks landing later
     - Readings are not moved yet, since slow_cold still settles in 15 ns
       and moving the drift, transfer and step readings costs CPU time
       that the budget lacks. The step's run is in the README.
     - README CPU table.
   * - DR42
     - An npn follower cannot reach the output the law asks at 1.43 V and
       125 C.
     - Binding row fails at a legal point
     - The change note's sections 9 and 10 weigh four candidates with
       measured ceilings, rise, noise and supply current.
     - change note; transfer_unsaturated_low row.
   * - DR43
     - A reference output with an unfiltered replica bleed doubles noise.
     - A fix that breaks another row
     - No reference output is recommended; the supply path is left to the
       output stage.
     - supply and noise benches.
   * - DR44
     - Recovery rows on 100 ns windows cost 60 to 120 CPU-minutes.
     - Blocks landing
     - The recovery stays in the soa record; CI's soa bench reads stress
       only, at about 10 CPU-minutes.
     - soa bench; soa record.
   * - DR45
     - A switch at the collector's side cannot meet 20 fF.
     - Infeasible candidate
     - The change note's section 12 places the filter at the fold node,
       which exists only once the fold lands (S6 below).
     - change note.
   * - DR46
     - A check against the level 1 us later cannot see a tail of
       microseconds.
     - Lets a slow state pass
     - The det_step block bench watches OUT for 10 us after a current step
       into DET at every corner, in seconds.
     - det_step bench in benches/design.toml.
   * - DR47
     - The gain rises 16 % at 1.43 V at fast_hot.
     - Changes the budget of DR42
     - The rise is mostly the tail's headroom at 1.43 V (0.149 V), not only
       the pair's VBC at 1.58 V (failure log 8.27).
     - change note section 11.

8. Review of the output-stage change note
=========================================

One fresh reviewer read sections 9 to 14 of the subtractor's change note
with the specification, the plan and the netlists of the landed stage and
of two candidates, by hand and with three short block-bench runs. The
findings carry the identifiers S1 to S9. No requirement was eased. Since
no candidate was built into the sign-off, each finding is taken into the
note or the pending list for the next attempt.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - S1
     - A 0.25 V zero level puts the -5 dBm level at about 0.95 V at
       fast_hot_low, above candidate D's output and input ceilings and
       FOLD's.
     - Blocks transfer_unsaturated_low
     - The note gives each route its own budget; the zero level may rise
       only by the gap between ceiling and need.
     - change note section 14.
   * - S2
     - A 0.15 mA sink at FOLD (0.10 V) is 95 % saturated at 125 C, its
       0.25 mS conductance lowers FOLD's transresistance from 2.7 to about
       1.6 kOhm, and the fold source's noise rises 30 to 40 %.
     - Blocks transfer_slope at fast_hot
     - Route dropped from the note.
     - change note section 14.
   * - S3
     - The fold's noise cost of 1.3 to 1.8 dB, measured at tt, applied to
       fast_hot's -33.35 dBm gives -31.55 dBm against -32.
     - Blocks mds at fast_hot
     - The next attempt needs a noise budget at fast_hot per source.
     - change note section 14.
   * - S4
     - The ceilings are hard clips; the top ratio with 8 % margin needs
       the stage's gain at -5 dBm at 0.86 of its value at -10 dBm, which
       the landed stage holds only to about 0.55 V at fast_hot_low.
       slow_passive_fast and fast_passive_slow also miss 8 %.
     - Misstated
     - The note defines the usable ceiling that way and lists the
       crossings; design-margins in signoff/pending names them.
     - change note sections 9 and 10.
   * - S5
     - With the fold's collector reverse-biased at 125 C, a divider ratio
       of about 0.80 when hot would lift the tail at fast_hot_low to about
       0.27 V and remove the gain's rise, cutting the need to about 0.71 V,
       and a thick-oxide output device would spare D its series resistor.
     - Missed fix
     - Taken into the next attempt in the note.
     - change note section 14.
   * - S6
     - FOLD does not exist in the landed subtractor, so the test block's
       rebuild has no node to build on.
     - Blocks the recovery and 20 fF rules
     - The note states that the test block's rebuild waits on the fold.
     - change note section 12.
   * - S7
     - With the plates gone the 1 GHz ripple is single-ended on DET, about
       84 mV, and drives the pair's detector side by twice the test step;
       a grounded-channel MOS capacitor at FOLD works in depletion.
     - Misstated, costs test-ratio margin
     - Corrected in the note; a testmode run without plates and a MIM or
       inversion-biased capacitor are asked of the rebuild.
     - change note section 12.
   * - S8
     - The tail neutralizer assumes PC moves six times TAIL; the ratio runs
       4.7 to 8.0 over the corners, and det_step at fast_hot_low reads
       553 ns to 1 % with a dip over about 2 us.
     - Blocks settling rows
     - The neutralizers improve tt, slow_cold and fast_hot; the corners'
       spread and the replica's shared gates are named in the note and in
       signoff/pending.
     - det_step bench; settled-readings in signoff/pending.
   * - S9
     - The new CI row had no pending entry, and cited records were stale.
     - Blocks CI, misstated
     - Pending entry added, failure log entries written, records rerun.
     - the pending list printed by CI.
