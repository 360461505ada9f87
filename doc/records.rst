=====================================
Brim records outside the sign-off run
=====================================

The runs below are too long for CI or sit at conditions that the
specification's corners do not name. Each is a make target that runs
benches/design.toml through `signoff sim` with the drawn core extracted, and
writes its table of rows and figures under doc/. The tables are generated
files and name the command that made them. The rows in them gate nothing.

1. Crossings
============

The specification's ranges allow process, supply, temperature and passives
to meet in ways that the three corners do not cover. `make crossings` runs
each block's shortest bench (s11 and startup for the core, sub_dc and
stability for the subtractor, function for the whole circuit) at the four
corners below. The result is doc/crossings.md.

=====================  =======  ======  ======  ===========  ===========
Corner                 Process  Supply  Temp.   Resistors,   HBT
                                                capacitors
=====================  =======  ======  ======  ===========  ===========
fast_hot_low           ff       1.43 V  125 C   bcs          bcs
slow_cold_high         ss       1.58 V  -40 C   wcs          wcs
fast_passive_slow      ff       1.58 V  125 C   wcs          bcs
slow_passive_fast      ss       1.43 V  -40 C   bcs          wcs
=====================  =======  ======  ======  ===========  ===========

2. Fast supply ramp
===================

`make ramp` runs startup_fast, a 10 ns supply ramp from 0 V, at tt,
slow_cold, fast_hot and the two supply crossings. It prints the PTAT core
current 10 us later and the largest gate drive that the ramp puts on the
thin-oxide PMOS whose gates sit near VCC in operation (the PTAT core's and
the squarer's mirrors, the subtractor's bleed). The result is
doc/ramp.md.

3. Drift sweep
==============

The drift row reads -40 and 125 C only. `make drift-sweep` adds 0 and 85 C
with the same 27 C calibration and the same 12 mismatch samples at each of
the three corners. The result is doc/drift_sweep.md.

4. Thin-oxide devices
=====================

In steady operation every sg13_lv device stays within 1.32 V between any
two terminals at 1.58 V. Two states outside steady operation were found in
the first circuit and are decided here against the kit's own limits of
1.6 V (VGS_MAX and VDS_MAX in the kit's MOS parameters).

- In the zero state before start-up, the PTAT core's and the squarer's
  lv PMOS can see the full supply between gate and source. At most 1.58 V
  is under the kit's 1.6 V even if the state were held, and the start-up
  circuit leaves it within the ramp. They stay thin-oxide. The fast-ramp
  record gives the largest gate drive that a 10 ns ramp leaves on them.
- The test path's switches are decided in its own section of the failure
  log.
