.. ==============================================================================
.. design_review.rst    Review findings of the slicer plan
.. ==============================================================================

Design review
=============

The plan was reviewed before any design work, from the requirements and the
plan alone, by working concrete cases through it by hand. A second review of
the plan added three cases (S1 to S3). Each finding is listed with its
severity, the fix and the test or run that covers it. The first-cut results
come from ``signoff run signoff/slicer.toml`` on the schematic at tt, ss_cold
and ff_hot, with 40 mismatch runs where a row asks for them.

1. Serious findings
-------------------

The serious findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 25 20 20

   * - No.
     - Failing case
     - Fix
     - Covered by
     - First cut
   * - R1
     - The delay around the feedback loop leaves a reactance at X, which
       pushes \|Z_X\| at 1 MHz past 200 Ohm at ff_hot with a 20 MHz loop pole.
     - Loop delay budgeted at 4 ns, I_q of 15 uA, Re and Im printed at 1 MHz.
     - ``zx_1mhz`` at every corner, ``re_1mhz_ohm`` and ``im_1mhz_ohm``.
     - Im is 55 Ohm at tt. \|Z_X\| is 162 Ohm at tt and 121 Ohm at ff_hot,
       but 222 Ohm at ss_cold, where the loop gain falls (see S3).
   * - R2
     - The mismatch margin of the loop does not close with the first
       operating point, and the mirror ratio adds its own spread.
     - Rule (1 - L - 3 sigma(L)) R0 >= 20 Ohm with the ratio counted,
       I_q = 15 uA, loop pfets of 60 um2 or more, nfets of 30 um2 or more.
     - ``zx_real_mismatch``.
     - R0 is 1724 Ohm and L 0.921 at tt. The spread of R_X is 40 Ohm sigma,
       mostly from the 0.5 um2 mirror units, and the worst run gives 48 Ohm.
   * - R3
     - Biasing the Y followers from the feedback outputs alone gives a loop
       gain of I_q / (I_F - I_q), above 1.
     - The follower bias carries I_1 less the feedback DC, so the followers
       are never fed by the feedback alone.
     - ``zx_real`` at every corner, ``stab``.
     - Least Re(Z_X) is 62.7 Ohm (ff_hot). OUT follows every step.
   * - R4
     - At ss_cold a strongly inverted Mp1 lifts B above the supply, and the
       feedback units at A and B go into triode.
     - Low-density followers, single devices at A and B.
     - ``zx`` at ss_cold, own rows ``headroom_a`` and ``headroom_b``.
     - VDD - B is 0.23 V and A is 0.39 V at ss_cold, both met, but the loop
       gain still falls there (S3).
   * - R5
     - X - Y is a pmos against an nmos threshold and drifts by about
       0.15 V at the corners, a standing input current of 1.5 uA.
     - Null at tt, print X - Y, budget the delay for a 3.5 uA edge.
     - ``delay`` at every corner, ``x_minus_y_mv``.
     - X - Y is -66 mV at tt (not nulled, see the design notes), +76 mV at
       ss_cold and -192 mV at ff_hot. The delay is 14.7 ns at ff_hot.
   * - R6
     - One extra feedback unit lifts the loop gain by only 5 %, so a
       planted fault of that size escapes.
     - The fault gives both feedback arrays two units too many.
     - Fault ``feedback_units``, fails ``spec:zx_real``.
     - Caught: Re(Z_X) reaches -158 Ohm at ff_hot.

2. Minor findings
-----------------

The minor findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 25 20 20

   * - No.
     - Failing case
     - Fix
     - Covered by
     - First cut
   * - M1
     - A ramp through zero toggles late because Z integrates a small current.
     - 20 nA/us near zero, toggle point as the mean of both ramps,
       hysteresis printed.
     - ``offset``.
     - The hysteresis is about 19 nA and cancels in the mean.
   * - M2
     - A latched loop settles with no ripple and passes the stability row.
     - The stability script fails the run when OUT misses a step.
     - ``stab`` and its tests.
     - OUT follows every step at every corner.
   * - M3
     - Mp1 and Mp2, and Mn1 and Mn2, sit at sources 0.6 V apart and can't
       share a well.
     - Separate well islands placed common-centroid.
     - Layout of the core.
     - Not built yet (pending).
   * - M4
     - Self-bias with I_F near 2 I_q would spend most of the offset budget
       on the folding sources.
     - I_F - I_q of about 6 uA.
     - ``offset_sigma``.
     - I_F - I_q is 5.2 uA. The offset sigma is 346 nA, set by the mirror
       units rather than the folding sources (pending).

3. Second review
----------------

The second review's cases are listed below. Each was checked by the shortest
run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 25 20 20

   * - No.
     - Failing case
     - Fix
     - Covered by
     - First cut
   * - S1
     - Rows that are held on the extracted core are judged on the schematic,
       so a layout that adds 15 fF at Z could miss the delay unseen.
     - The zx, delay and prbs benches simulate the core extracted in the
       same run, at every corner, once it is drawn.
     - Pending item ``conveyor_core_layout``.
     - Holds: the core is not drawn, and the rows are judged on the
       schematic.
   * - S2
     - The mismatch margin is checked only at tt, while R0 and L move at the
       extremes.
     - Own row ``zx_real_mismatch_corners`` with 40 runs at ss_cold and
       ff_hot.
     - ``zx_real_mismatch_corners``.
     - Holds, at ff_hot rather than ss_cold: 4 of 40 runs under 20 Ohm,
       worst 2.5 Ohm. At ss_cold the worst is 112 Ohm (pending).
   * - S3
     - The operating point has no headroom at ss_cold for devices at B at
       0.3 V overdrive, and the feedback units there lose current.
     - Followers sized for Vsg of 0.6 V at ss_cold, mirror units at low
       overdrive, VCP set so that the input cascode's source is level with B.
     - ``zx`` at ss_cold, ``headroom_b``.
     - Holds in part: VDD - B is 0.23 V, but the loop gain falls and
       \|Z_X\| is 222 Ohm at ss_cold (pending).
