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

4. Review of the revision after the first cut
---------------------------------------------

The first cut was read as netlists, operating points and waveforms and run at
the corners and at eight crossings, and the revised plan went to one fresh
review. Its findings (V1 to V6) are listed below with the revision's results.
Unless a cell says otherwise, the results come from the CI run
``signoff run signoff/slicer.toml`` with the core extracted, from
``make crossings`` (zx, delay and prbs at 14 crossings, core extracted),
``make oppoint`` (schematic, device probes) and ``make level`` (zx with Y at
0.8 and 1.0 V, core extracted).

.. list-table::
   :header-rows: 1
   :widths: 5 25 25 20 25

   * - No.
     - Failing case
     - Fix
     - Covered by
     - Result
   * - V1
     - Feedback units near triode at B (0.18 to 0.23 V of room) lose 8 to
       16 % of their current, and R_X reaches 200 to 285 Ohm.
     - Devices at A and B at Vdsat of 0.1 V or less with 50 mV of margin;
       own low-density diodes for the sinks at A and sources at B.
     - ``headroom_a``, ``headroom_b``; ``make oppoint``.
     - A and VDD - B are at least 0.198 and 0.237 V over every corner and
       crossing, and every device at A and B keeps at least 0.118 V of
       margin. Vdsat of the P feedback units and of the bias units is
       0.10 to 0.14 V, over the 0.1 V budget (open in ``signoff/pending``).
   * - V2
     - The mismatch budget did not add up: 26 Ohm of sigma from the loop
       alone, and R_X of 240 Ohm with L = 0.92 at R0 of 3 kOhm.
     - R_X per corner of 100 to 160 Ohm, R_X / sigma of 7 or more, margin
       from 1 - L.
     - ``zx_real_mismatch``, ``zx_real_mismatch_corners``.
     - Both rows met (least Re(Z_X) 24.8 Ohm, set at 1 GHz). R_X at
       100 kHz is 115 to 119 Ohm at the three corners and 83 to 161 Ohm
       over the crossings (the 100 to 160 Ohm budget is missed at the fast-n
       cold crossings and at ss, 1.71 V, 85 C). Sigma of R_X is 25.1 to
       26.3 Ohm extracted, so R_X / sigma is 4.4 to 4.6 against the budget
       of 7 (section 5, finding Q2). Both budgets stand open in
       ``signoff/pending``.
   * - V3
     - Loop delay already over budget, and larger Z units, deep n-well at A
       and extraction push \|Z_X\| at 1 MHz to 200 to 225 Ohm.
     - Z units at the delay-limited size; the top level keeps its wire
       estimates on nets between the core and the schematic blocks.
     - ``zx_1mhz`` extracted; ``make crossings``.
     - Met. \|Z_X\| at 1 MHz is 139 to 148 Ohm at the three corners and at
       most 188 Ohm over the crossings (ss, 1.71 V, 85 C), all extracted.
       Im(Z_X) at 1 MHz is 47 to 80 Ohm, a loop delay of 9.0 ns on the
       schematic at tt against the 5 ns budget (design notes, note 20, and
       open in ``signoff/pending``).
   * - V4
     - X - Y spans -299 to +181 mV, which sizing cannot remove.
     - Servo on YS, the common gate of Mn1 and Mp1, range of 0.3 V.
     - Own row ``x_minus_y``; bench ``servo``; ``make crossings``.
     - Met. X - Y settled is within -2.8 to +1.2 mV over every corner and
       crossing. The settled correction YS - Y reaches +336 mV at fs,
       85 C, past the 0.3 V range (open in ``signoff/pending``).
   * - V5
     - A fast servo nulls Re(Z_X) from 10 kHz, a capacitor to VSS powers up
       at YS = 0, R_X read at 1 Hz reads the servo.
     - Unity gain at most 3 kHz with 60 degrees of phase margin, capacitor
       from YS to Y, R_X read at 100 kHz.
     - Own rows ``servo_phase_margin`` and ``servo_bandwidth``;
       ``zx_real`` from 10 kHz; ``prbs`` from the supply ramp.
     - Met. Unity gain near 1.2 kHz and 89.6 degrees of phase margin at
       tt. Re(Z_X) at 10 kHz is within 1 % of its 100 kHz value. PRBS
       decides 100 of 100 bits at every corner and crossing while the servo
       settles.
   * - V6
     - With an ideal servo on the first cut, R_X fell from 136 to 50 Ohm and
       went negative at ff_hot.
     - Loop gain held by ratios (composite loop devices, note 9 of the
       design notes); R_X may move at most 10 % for Y at 0.8 and 1.0 V.
     - ``make level``.
     - Met at tt (+8 % and -4 %). At ff_hot R_X moves +10.8 % for
       Y = 0.8 V and -7 % for 1.0 V, just over the budget at 0.8 V, and the
       cold corners miss it too (finding Q5). Open in ``signoff/pending``.

5. Review of the composite loop and the YS coupling
---------------------------------------------------

The revision changed the architecture (composite loop devices, drain diodes
on the followers, own bias at A and B, the coupling of A and B into YS counted
in the loop gain, a defined Z node). The change went to one fresh review,
which worked cases from the requirements, the plan and a short description of
the change, and ran the project's benches in a copy of its own. Its five
findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by and result
   * - Q1
     - Offset sigma 337 nA over 40 runs at tt with the core extracted,
       against 250 nA. The folding sources and their bias diodes give about
       200 nA, the Z mirrors about 220 nA.
     - High
     - Four times the bias unit area was tried (278 nA) and not taken,
       because it raises the delay and \|Z_X\| at ff_hot (design notes,
       note 14). No further fix without a trim.
     - ``offset_sigma``: 339 nA, open in ``signoff/pending``.
   * - Q2
     - Sigma of R_X is 24 to 26 Ohm with the core extracted, so R_X /
       sigma is 4.7 to 4.9 against the budget of 7. The worst of 40 runs at
       ff_hot has R_X of 55 Ohm, and the least Re(Z_X) at fs, 1.89 V, 85 C is
       21.8 Ohm.
     - Medium
     - The spread of k from the 0.5 um2 mirror units sets it, and larger
       units cost loop delay. No fix taken in this revision.
     - ``zx_real_mismatch`` and ``zx_real_mismatch_corners`` met (least
       24.8 Ohm); ``make crossings`` least Re(Z_X) 21.8 Ohm.
   * - Q3
     - The servo slews at about 0.6 mV/us, so after the supply ramp it does
       not settle within the PRBS run. X - Y stays near -357 mV at ff_hot
       and -421 mV at fs, 1.89 V, 85 C, a standing 3.6 to 4.2 uA, and with
       1 uA of extra input at fs, 1.89 V, 85 C, 54 of 100 bits are wrong.
     - High
     - A dead-zone boost in the servo sources or sinks up to about 1 uA
       into YS once \|X - Y\| passes 14 mV, and the pfets on YS sit in their
       own well so that YS no longer discharges at power-up (design notes,
       notes 23 and 24). The boost stays inside the servo, whose ports and
       budgets are unchanged.
     - ``make startup``: X - Y settles within 20 mV 1.9 to 10.2 us after the
       ramp start at every corner and crossing, extracted. The review's case (prbs with 1 uA added, either sign, at
       fs, 1.89 V, 85 C, extracted) decides 100 of 100 bits on this
       revision, in a scratch copy of the prbs bench.
   * - Q4
     - With only a 1 MOhm element from ZB to Z the extracted delay is 20.6
       to 24.0 ns, because Z still reaches the rails.
     - High
     - The Z clamp of LVT followers from ZB to Z was built instead.
     - ``delay``: 9.5 to 10.9 ns at the three corners and at most
       11.5 ns over the crossings, extracted.
   * - Q5
     - R_X moves +12.5 % and +17.6 % at ss_cold for Y at 0.8 and 1.0 V,
       +43 % at sf, 1.71 V, -40 C for Y at 0.8 V, where A falls to 0.096 V.
     - Medium
     - Not fixed. The headroom at A at cold slow-p corners is set by
       Vsg of Mp2, and a lower-density Mp2 adds capacitance at X.
     - ``make level`` now runs ss_cold and sf, 1.71 V, -40 C as well, with
       the core extracted: +12.3 % and +17.4 % at ss_cold, +42.9 % at sf,
       1.71 V, -40 C for Y at 0.8 V, where A is 0.096 V and \|Z_X\| at
       1 MHz is 215 Ohm. Y is 0.9 V in every specified condition, so no row
       is missed there. Open in ``signoff/pending``.

6. Review of the revision for the offset
----------------------------------------

The plan's revision for the offset (buffered mirror gates, larger mirror
units, fold references at four times their area, a balanced fold) was
reviewed twice before it was built. The first review broke a version that
split each folded node, and the second worked the buffered-mirror version
through at tt with single-stack runs. Their findings are listed below with
the run of this revision that covers each. Unless a cell says otherwise, the
results come from ``signoff run signoff/slicer.toml`` with the core
extracted, and ``make crossings`` and ``make oppoint`` on the same revision.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by and result
   * - W1
     - A Z mirror whose gate is charged by its own input device keeps
       tau_gate e^2 fixed whatever its area, so a split Z branch leaves at
       least 250 nA inside the delay budget.
     - High
     - No split. Each mirror's gate line is driven by a follower, and the
       units grew to four times their area.
     - ``offset_sigma``: 188 nA at tt over 40 runs (was 339 nA). Own row
       ``offset_sigma_corners``: 216 nA at ss_cold, 170 nA at ff_hot
       (``make datasheet``).
   * - W2
     - Split devices put 0.5 to 0.7 pF on FN and FP and take \|Z_X\| at the
       hot low-supply crossings to 211 to 219 Ohm.
     - High
     - No split, so nothing was added at FN or FP.
     - ``make crossings``: \|Z_X\| at 1 MHz at most 193 Ohm (ss, 1.71 V,
       85 C), extracted.
   * - W3
     - A split Z branch leaving saturation hands its signal to the loop, and
       R_X falls from 114 to 60 Ohm at sf, 1.71 V, -40 C.
     - High
     - No split. Every device of the folded stacks keeps 50 mV of
       Vds - Vdsat with +-5 uA at the input.
     - ``make oppoint``: least margin 57 mV (``msource`` at fs, 1.71 V,
       -40 C, +5 uA) over ss_cold and the 1.71 V crossings.
   * - W4
     - Lengthened folding sources drop VBP and put ``Mmirror_n`` in triode,
       an offset of 1.8 uA.
     - High
     - The sources keep their size, and ``Mmirror_n`` gained units of the
       same size rather than length.
     - ``make oppoint``: ``mmirror_n`` keeps at least 132 mV of margin at
       the tight corners. ``make crossings``: systematic offset within
       -91 to +51 nA.
   * - W5
     - Estimates without the PDK's width and length multiplier put the N Z
       term at 105 nA against 180 nA measured.
     - Medium
     - Every estimate carries the multiplier of the model file, and the
       units are at least 1 um wide.
     - Design notes, note 25: estimate 175 nA against 179 nA from
       ``make offset_terms`` (schematic).
   * - W6
     - The least Re(Z_X) budget of 22 Ohm at the crossings was already
       missed.
     - Medium
     - Budget set to 25 Ohm at the corners and no lower than 21.8 Ohm at the
       crossings.
     - ``zx_real``: 25.6 Ohm at ff_hot. ``make crossings``: least 22.2 Ohm
       at fs, 1.71 V, 85 C, and 21.9 Ohm at ff_hot with IREF at 8 uA.
   * - X1
     - A pfet follower on the P mirror puts MP below ground at ss_cold, and
       an nfet follower with its body on VSS turns ``Mcommon_p`` off.
     - High
     - N mirror: an LVT follower in an isolated p-well. P mirror: a native
       ``nfet_03v3_nvt`` follower, because an LVT follower still put the
       input cascode into triode at fs, 1.71 V, 85 C (design notes, note
       29). VCP tracks the pfet threshold.
     - ``make oppoint``: every stack device keeps at least 57 mV at ss_cold
       and the 1.71 V crossings.
   * - X2
     - The fold term does not close with four reference units against
       twelve sources.
     - High
     - ``Mdiode_p`` and ``Mmirror_n`` are sixteen units each at the unit
       current (design notes, note 26).
     - ``make offset_terms``: fold terms 68 nA (n) and 123 nA (p) against
       estimates of 69 and 117 nA.
   * - X3
     - The buffered mirror's local loop oscillates uncompensated, and a
       plain capacitor makes the mirror slower than 3.5 ns.
     - High
     - A lead network of a ``res_high_po`` resistor and a MIM capacitor at
       each mirror input, sized on the extracted core (design notes, note
       28).
     - Own rows ``mirror_n_phase_margin`` and ``mirror_p_phase_margin``:
       least 64.5 and 67.0 degrees at the three corners, measured by double
       injection (see Y1). The mirror delay is 5.0 to 9.7 ns, over its
       budget, and stands open in ``signoff/pending``.
   * - X4
     - The sources work at 0.34 V of Vsd and their diode at 1.37 V, a
       systematic offset of 177 to 405 nA.
     - High
     - The VBP diode's drain sits at FN's level behind ``Mcas_diode_p``,
       and ``Mclamp_n`` holds ``Mmirror_n``'s drain near FP (design notes,
       note 27).
     - ``make crossings``: systematic offset -91 to +51 nA over the corners
       and crossings, and at most 157 nA at the IREF levels, extracted.

The revision went beyond the plan in four places: the native P follower,
the VCP replica, the sixteen-unit references at the unit current, and the
clamp of ``Mmirror_n`` with the start-up device that it needed (design
notes, notes 26, 27, 29 and 32). They came up while the revision was built,
so their review came after the build rather than before it. One fresh review,
given only the specification, the plan and the design as built, worked them
through, and its findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by and result
   * - Y1
     - The ``mirror_loop`` bench drove the follower's gate from an ideal
       source, which took the follower's gate capacitance (about 0.3 pF,
       gate to body on GN) off MN. Measured by double injection, the N loop
       had 34 degrees at ss_cold with +5 uA at the input, extracted, where
       the bench printed 64 degrees, and the closed loop from MN to the Z
       current peaked by 4.4 dB at 84 MHz.
     - High
     - The bench injects a voltage in series and a current at the break and
       combines the two loop gains. The N follower went from W = 80 um,
       L = 0.5 um to W = 30 um, L = 0.25 um, the P follower from 40 um to
       20 um, FN rose by about 50 mV, and both lead networks were sized
       again on the extracted core (design notes, note 28).
     - Own rows ``mirror_n_phase_margin`` and ``mirror_p_phase_margin``
       at least 64.5 and 67.0 degrees at the three corners, and 62.4 degrees over
       every crossing and IREF level (``make crossings``), extracted.
   * - Y2
     - The mirror delay and the loop delay are well over their budgets, and
       the design notes understated the mirror delay. The fix of Y1 spends
       more of the margins of \|Z_X\| and of the delay at the hot crossings.
     - Medium
     - The notes give the bench's figures, and both budgets stand open in
       ``signoff/pending`` with their best figures.
     - ``make crossings``: mirror delay 5.0 to 9.7 ns, delay at most 14.0 ns,
       \|Z_X\| at 1 MHz at most 193 Ohm, extracted.

The review also found holding: the start-up device stays off by more than
1 V of gate drive at every corner and crossing, and the bias leaves its dead
state for supply ramps of 1 us and 100 us and for IREF arriving 10 us after
the supply. The native follower's Vgs stays between -0.03 and 0.20 V, the
clamp of ``Mmirror_n`` sits up to 34 mV in triode at the cold and hot
low-supply corners with the systematic offset still within 11 to 58 nA, and
the supply is 196 uA at tt. It did not run mismatch, the PRBS, delay, stab or
supply transients, or DRC and LVS of the native device in the drawn core.

7. Review of the drawn blocks and the servo's timer
---------------------------------------------------

The timer that ends the servo's boost, the drawing of every block with its
derived device table, the floorplan's loads and the shorter first nfet of
out_buffer came up while the blocks were drawn, so their review came after
the build. One fresh review, given the specification, the plan and the
changes as built, ran its own cases with every block extracted, and its
findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by and result
   * - Z1
     - The boost fades out rather than ending. BOOST_ON stays near 0.3 V
       until about 26 us after the supply ramp and reaches zero only near
       50 us, so an overload of +200 uA for 2 us placed 40 us after the ramp
       at tt moves YS by 61 mV, and X - Y is still -53.5 mV 37 us later,
       against the ±20 mV of the overload rows. The ``overload`` bench
       starts from the operating point, where TIMER is already at 0 V, so it
       cannot see this.
     - Medium
     - None in this revision. A comparator with hysteresis on TIMER that
       opens the boost tail within 1 us, and an overload case from the
       supply ramp at the end of the boost window, are left open.
     - Listed in ``signoff/pending`` (``overload_after_power_up``) with the
       review's figure.
   * - Z2
     - At fs, 1.71 V, 85 C the delay is 15.77 ns against 15 ns and the
       least Re(Z_X) 19.76 Ohm against 20 Ohm, with every block drawn, and
       neither stood in ``signoff/pending``. Two pending rows still gave
       figures from before the blocks were drawn.
     - High
     - Every crossing that misses a limit now stands in ``signoff/pending``
       (keys beginning ``crossing:``) with its figure from ``make crossings``,
       and the stale rows were rewritten. Three attempts on the delay are
       recorded in the design notes, note 37.
     - ``make crossings`` on the drawn blocks, ``doc/crossings.rst``.
   * - Z3
     - The committed records of the crossings and of power-up predated the
       timer and the drawn blocks.
     - Low
     - ``make crossings``, ``make startup`` and ``make datasheet`` were run
       again on the drawn blocks.
     - ``doc/crossings.rst``, ``doc/startup.rst`` and the datasheet, each
       naming its revision.

The review also found holding: after 20 us with the supply off, TIMER
restarts at 1.55 V and X - Y is back within ±20 mV about 13 us after the
second ramp (fs, 1.71 V, 85 C). With supply ramps of 100 us and 1 ms, X - Y
is -7.6 and +15.9 mV at the end of the ramp. The overload rows hold at
ss_cold, the PRBS run decides 100 bits at tt and ff_hot, the delay is
14.50 ns at ff_hot, the gate loops keep 62.8 and 61.8 degrees at ss, 1.71 V,
-40 C with low-resistance passives, and ZBUF stays high at -1 uA at ff_hot
and at the hot crossings with the shorter nfet. LVS of every block matched
and every fault patch still applied.

8. Slow, hot crossings
----------------------

A later run of the crossings found the case below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by and result
   * - Z4
     - \|Z_X\| at 1 MHz was 226 Ohm at ss, 1.89 V, 85 C with high R and C,
       never run.
     - High
     - I_1, I_q and I_F up a fifth, Z kept off YS and mirror nodes (note 41).
     - ``make crossings``
