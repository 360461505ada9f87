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
