.. ==============================================================================
.. design_notes.rst    Design failures met, with cause and fix
.. ==============================================================================

Design notes
============

Notes 1 to 8 were met while the first cut was sized at typical, and notes 9
onward while the loop was revised, the servo and the Z clamp were added and the
core was drawn. Figures come from ngspice runs (typical corner unless stated),
on the schematic with the estimated wire loads of the time unless a note says
that the core was extracted.

1. Latched operating point with X held
--------------------------------------

An early operating point with X tied to 0.9 V by a voltage source settled with
Mn2 at 1 uA and Mp2 at 20 uA, the P mirror empty and the feedback units in
triode. With X held, nothing forces I_n2 = I_p2, and the positive feedback
finds this state. With X free the balanced point is the only one. Every bench
therefore drives X with a current (the Norton source, or the AC test current in
the zx bench) and never with a voltage.

2. P mirror cut off by its cascode bias
---------------------------------------

With the P cascode gate at 0.9 V the P mirror carried 0.3 uA in place of
5.4 uA. The threshold of ``pfet_01v8`` is near 1.0 V at typical, not 0.5 V,
so the cascode was off. VCP now sits near 0.06 V (two n units in triode in the
bias cell) and puts the input cascode's source level with node B.

3. Loop gain short of the mirror ratio
--------------------------------------

With k = 13/14 and equal loop devices the loop gain was 0.58 to 0.80, not the
0.93 that the ratio promises. Two causes were found by AC probing of the loop.
Mn1 and Mp1 work at about 1.3 V of drain voltage against 0.5 V for Mn2 and
Mp2, so I_q fell to 0.68 of the follower current and the gm ratios with it.
And the drain conductance of Mp2 (14 uS at L = 0.5 um) against the fold node
(7 kOhm) loses about 9 % of each current change before it reaches the P
mirror, 6 % on the N side. The output followers are now 1.4 times the width of
the input followers and k is 15/14, which gives an effective loop gain near
0.92. Mp2's width is the last trim of R_X. Because the drain conductance does
not cancel between corners as the mirror ratio does, the loop gain now moves
with the corners more than the plan assumed.

4. Decision delay set by the mirror pole
----------------------------------------

With 1 um2 mirror units the delay was 14 ns. The mirror gates swing between
2.9 and 7.9 uA of class AB current, and at the low end the gate bus of 43
units settles slowly. Units of 0.5 um2 (W = 0.5 um, L = 1 um) bring the delay to
11 ns at typical. The cost is mirror matching, which shows in the offset and
in the spread of R_X.

5. Real part of Z_X dipping near 5 MHz
--------------------------------------

With the bias cell in place of ideal gate voltages, Re(Z_X) fell from 136 Ohm
at DC to 94 Ohm at 5 MHz, and to 16.5 Ohm in the worst of 40 mismatch runs.
Z has no defined level with no input, and its swing coupled through the
Z-side cascodes into VCN and VCP, which the input cascodes share. That closed a
second path into the loop. MOS capacitors of about 0.5 pF now decouple VCN and
VCP in the core and VFN and VFP in the fold. The least real part is then set
by the X node capacitance at 1 GHz (110 Ohm), and the worst mismatch run gives
48 Ohm.

6. Stability window reaching into the next edge
-----------------------------------------------

The first stability figure was 2.3 mV. Each window ended at the next input
crossing and so held half of the next ramp, and the last window held the start
of a ramp at the end of the record. Windows now end half an edge before the
next crossing, and the record stops before the next ramp. X then settles to
microvolts.

7. Offset ramp too short
------------------------

Ramps between -1 uA and +1 uA left 3 of 40 mismatch runs with no toggle,
because the mean offset was about -0.4 uA and its sigma about 0.3 uA (with
ideal cascode and fold gate voltages at the time). The ramps now run between
-2 uA and +2 uA at the same 20 nA/us. With the transistor bias the 40 toggle
points lie between -1.34 uA and +0.14 uA.

8. X - Y not nulled at typical
------------------------------

X - Y is -66 mV at typical, a standing input current of 0.66 uA. The headroom
at B at ss_cold asks for a wide, short Mp1 (Vsg 0.39 V at typical), while
``nfet_01v8_lvt`` at 15 uA keeps a Vgs of 0.42 V or more at any practical
size. The null and the headroom cannot both be met with this loop, so the null
is left open for the corner work.

9. Loop gain set by drain voltages
----------------------------------

With single loop devices, the followers work at 1.3 V of drain voltage and the
output devices at about 0.5 V. DIBL of ``pfet_01v8_lvt`` at L = 0.5 um is about
39 mV/V and of ``nfet_01v8_lvt`` about 13 mV/V (single-device sweeps at 15 uA),
so the ratio I_q / I_1, and with it the loop gain, moved with supply, corner and
the level of X. Each loop device is now a composite of a lower device and an
upper device on the same gate (the pfet's upper device at L = 0.35 um). The
composite's DIBL is about 3 mV/V (n) and 6 mV/V (p), and diodes on the followers'
drains bring their composites near the output composites' drain voltage. The
loop gain with YS held then stayed between 0.716 and 0.723 over five corners
and crossings (scratch runs of an earlier sizing), and R_X on the schematic lies
within 87 to 164 Ohm over every corner and crossing.

10. Followers coupling A and B into YS
--------------------------------------

The followers' gate capacitance, much of it gate to body and source on A and B,
couples A and B into YS. With the servo's first capacitor of 10.3 pF, R_X at
100 kHz fell from 118 to 51 Ohm at tt and went to -63 Ohm at ff_hot (servo cell
runs on the first-cut core). A and B move together for an input current, so
the coupling adds to the loop gain and cannot be cancelled between them. The
servo capacitor is now 20.6 pF and the followers were made smaller. The
coupling then adds about 0.1 to the loop gain above the servo band, and the
mirror ratio k = 19/20 is chosen with it counted (L is 0.78 with YS held, 0.89
with the servo, at tt).

11. Real part of Z_X at 1 GHz
-----------------------------

Wide output composites in weak inversion put about 0.8 pF on X, mostly gate to
body, and the least Re(Z_X), at 1 GHz, fell to 17.8 Ohm on the schematic. The
loop devices were made smaller (Mn2 130 um, Mp2 180 um) and run nearer moderate
inversion. X then carries about 0.53 pF on the schematic, and the least Re(Z_X)
is 40 to 60 Ohm on the schematic and 24 to 28 Ohm with the core extracted,
where the wells on X add about 140 fF.

12. Z coupling in the extracted core
------------------------------------

The first extraction read R_X = -7.6 Ohm at ff_hot against 126 Ohm on the
schematic with the same operating point. At the zx operating point Z had no
load but the mirror outputs, and about 1 fF of layout coupling from Z into YS,
A and B carried the large Z swing back into the loop. Loading Z with 20 kOhm in
a scratch copy restored 119 Ohm. The Z clamp (note 13) defines Z near the
z_gain threshold, and the extracted R_X is now 115 to 119 Ohm at the three
corners.

13. Decision delay with Z at the rails
--------------------------------------

With Z swinging to the rails, the Z-side cascodes leave saturation and Z picks up
the source straps of the mirror arrays (about 55 fF each when extracted). The
extracted delay was 25.5 ns at tt. LVT followers from ZB back to Z now clamp Z
within about 0.23 V of the z_gain threshold, and the extracted delay is 9.5 to
10.9 ns at the three corners. A scratch trial of a transmission gate from ZB to
Z, added to define Z at the zx operating point, made the loop of z_gain and the
followers oscillate with no input (Z between 0.52 and 1.28 V), so it was not
used.

14. Offset, three attempts
--------------------------

The offset row is missed. The attempts, each measured with the offset bench at
tt over 40 mismatch runs:

1. First cut: 346 nA (schematic).
2. This revision: 339 nA with the core extracted. An operating-point estimate
   with ideal folding sources gives 275 nA, so the Z mirror units (0.5 um2 at
   about 0.2 uA each, gm/I near 20) carry most of it and the folding sources and
   their bias diodes about 150 nA.
3. Every bias unit (VBN and VBP and each device that mirrors them) given four
   times the area at the same W/L: 278 nA, in a scratch copy. It was not taken,
   because the folding sources' drain capacitance on FN and FP raises the delay
   at ff_hot from 10.9 to 12.8 ns and |Z_X| at 1 MHz from 148 to 174 Ohm.

Mirror units of 1 um2 (L = 2 um) gave 235 nA in an operating-point estimate
but added 40 Ohm to Im(Z_X) at 1 MHz at tt and took |Z_X| to 219 Ohm at the
ss, 1.71 V, 85 C crossing. A lower mirror current (I_F - I_q of 2 uA) gave
185 nA but let the loop gain fall to 0.70 to 0.74, because the fold's
common-gate devices then have too little gm. The row stays open with its best
figure.

15. Offset bench run time
-------------------------

With the extracted core, one 412 us run of the offset bench took about 125 s at
a 10 ns step. A 50 ns step gives -368.0 nA against -367.6 nA at 10 ns on the
same mismatch sample and takes 17 s, so the bench now uses 50 ns.

16. Servo offset and load length
--------------------------------

The servo's first input pair (W = 0.5 um, L = 16 um) gave 2.32 mV of offset
sigma, because the PDK scales threshold mismatch up at narrow widths (by about
1.46 at W = 0.5 um). A pair of the same area at W = 1 um, L = 8 um gives
1.95 mV. A pfet load at L = 32 um failed, since the PDK has no ``pfet_01v8``
model above L = 20.2 um, so the load is W = 4 um, L = 16 um.

17. Z clamp out of rail at ss_cold
----------------------------------

The first clamp used standard-threshold followers (W = 0.42 um, L = 0.15 um).
At ss_cold it left Z 431 mV above the z_gain threshold with ZB already at VSS,
because the pfet follower, with its body on VDD, needs about 1.2 V of Vsg at
5 uA. LVT followers, the pfet at W = 1 um and L = 0.35 um, hold Z within 0.23 V
over the corners and crossings. A wider pfet (1.5 um) held Z closer at sf,
-40 C but raised ZB's low level at fs and ff, 85 C, where the out_buffer then
drew 3.5 uA.

18. Layout table slips
----------------------

The drain diode of Mn1 was first typed into the layout table as ``pfet_01v8``
where the schematic has ``pfet_01v8_lvt``. It was found by an LVS run against a
netlist typed separately from the device list. In the first routing, a strap on
every finger left no room for trunk landings, and the X trunk ran about 60 um
past the array. Source and drain bars with sparse straps put it back beside
the devices.

19. Terms of the spreads
------------------------

The terms below are estimates from device sigma (the PDK's threshold constants)
and gm/I from ``make oppoint`` at tt, set beside the spreads that the CI run
measured over 40 mismatch runs with the core extracted.

.. list-table::
   :header-rows: 1

   * - Spread
     - Term
     - Estimate
     - Measured
   * - sigma of R_X at 100 kHz
     - loop thresholds (1.84 mV around the loop, gm/I near 18)
     - 15.8 Ohm
     - 25.1 Ohm at tt (22.7 at ss_cold, 26.3 at ff_hot)
   * - 
     - mirror ratio k (2.95 % N, 3.70 % P)
     - 22.5 Ohm
     - 
   * - 
     - DC cancel error at A and B (bias units 0.15 % and 0.29 % of I_B)
     - about 1 Ohm
     - 
   * - offset sigma
     - Z mirrors (3.6 and 3.8 uA through 0.5 um2 units)
     - 174 nA
     - 339 nA at tt
   * - 
     - folding sources and their bias diodes
     - about 150 nA
     - 
   * - 
     - servo (1.95 mV through 100 kOhm)
     - 20 nA
     - 

The R_X terms add to 27.5 Ohm against the 25.1 Ohm measured. The offset terms
add to about 232 nA against 339 nA. The folding-source figure comes from a
scratch operating-point estimate with ideal folding sources, which gave
275 nA against 313 nA with the real ones, so the Z path holds more than the
unit estimate shows. The rest was not separated.

20. Loop delay over its budget
------------------------------

Im(Z_X) at 1 MHz is 54 Ohm on the schematic and 61 Ohm extracted at tt, which
with L = 0.888 and R0 = 1071 Ohm gives a loop delay Im / (omega L R0) of 9.0 ns
and 10.2 ns, against the budget of 5 ns on the schematic. Halving the mirror
units' length cut Im by about 20 Ohm in a scratch run, at the cost of the
offset (note 14). |Z_X| at 1 MHz still meets its limit with margin (at most
148 Ohm at the three corners and 188 Ohm over the crossings, extracted)
because R_X is near 120 Ohm, so the budget miss is left open.

21. Model delay from the Z node alone
-------------------------------------

The first fit of the Verilog-A model charged its Z node, 29 fF from an AC run
of Z at the z_gain threshold, with the X current at once. Its delay at tt came
out as 1.7 ns against 9.7 ns on the transistors (an 82 % error), because Z
moves only 37 mV between its clamp and the threshold, so the charge takes
0.2 ns. The transistors' delay is set by the conveyor itself, whose current
gain from X to Z (Z shorted) is flat to 10 MHz but lags by 7.2 ns (phase at
1 MHz). The model now passes the X current through three equal lags whose group
delay is that figure, taken from the same block run of the Z node, and its
delay at tt is 8.7 ns (a 9.9 % error, `signoff sim signoff/slicer.toml model
--corner tt`, extracted core). A single lag of 7.2 ns would lose 60 % of the
gain at 10 MHz, which the transistors keep.

22. Model toggle point off at ss_cold
-------------------------------------

The model's soft clamps first passed their exponential current at every Z
level. At ss_cold the fitted v_soft is 26.4 mV and the threshold lies only
28 mV above v_lo, so the low clamp still passed about 35 % of its 5 uA at the
threshold, and the model's toggle point under a slow sweep came out at
2027 nA against an i_os of 394 nA (`make records`). Its records at ±2 uA and
±1 uA then failed on the card, not on the transistors. In the transistors the
follower that clamps Z turns off as z_gain swings ZB through the threshold, so
each model clamp now falls to zero at v_th. The toggle point is now within
0.5 nA of i_os at the three corners, and the delay error at ss_cold fell from
16.2 % to 7.8 %.

23. X - Y slow to settle after power-up
---------------------------------------

The power-up record (``make startup``, core extracted) showed X - Y at -357 mV
at ff_hot and -422 mV at fs, 1.71 V, 85 C five microseconds after the supply
ramp, a standing input current of up to 4.2 uA against the ±5 uA signal, and
X - Y settled within 20 mV only 112 to 921 us after the ramp. There were two
causes. The servo's 14 nA tail lets YS slew at about 0.7 mV/us. And Y is held
before VDD rises, so the drain of the servo's output pfet on YS, in a well on
VDD, conducted and pulled YS 70 to 165 mV below Y, which nearly doubled the
error that the servo had to remove. The pfets with a drain on YS now sit in
their own n-well, tied to VDD by a pfet whose gate is on VSS, so YS starts
within 9 mV of Y. A second pair, compared against 5/9 of its own tail, mirrors
its excess into YS (up to about 1 uA) once \|X - Y\| passes about 14 mV, and is
off inside that dead zone. X - Y now settles within 20 mV 1.9 to 10.2 us after
the ramp start at every corner and crossing (``make startup``, extracted),
with the servo's unity gain (1.2 kHz) and phase margin (89.6 degrees)
unchanged and 0.7 uA more supply current at tt.

24. Dead zone of the servo boost
--------------------------------

The boost was first a pair of W = 2 um, L = 2 um near moderate inversion with
a 3/5 share, whose onset lay at 22 mV. While the servo's MIRROR node was still
high after power-up, the main pair then dragged X - Y out to -20 mV. A wider
pair deeper in weak inversion (W = 4 um) and a 5/9 share put the onset at
14 mV. Share sources taken from VBP stacks against a tail from VBN stacks moved
the onset from 9 mV at ss_cold to 21 mV at ff_hot, so both now come from VBN
stacks through one pfet mirror, and the onset stays within 13.7 to 14.4 mV. A
share mirror of W = 2 um, L = 8 um gave 2.1 mV of sigma on the dead zone's
width, so it is now L = 16 um in strong inversion (0.9 to 1.2 mV). The boost
gate added 27 fF on X and lowered the least Re(Z_X) by 5 Ohm on the schematic,
so a W = 0.42 um, L = 2 um nfet with its gate on VDD now sits in series with
it. These figures come from the servo's own scratch benches on the schematic.
Over 40 mismatch runs the nearest edge of the dead zone stays at least 7.8 mV
from the balance point at tt (2.7 mV at ss_cold), against under 1 mV of X - Y
from a ±5 uA input.

25. Offset estimate for the buffered mirrors
--------------------------------------------

The revision for the offset was estimated term by term before it was built.
Each term is the threshold mismatch of the two arrays that set a current
ratio, times gm/I of their units, times the current that the ratio carries.
The PDK's models give threshold mismatch only, no current-factor term. A unit
of ``nfet_01v8`` carries the geometry multiplier of its model file, 1.27 at
W = 1 um, L = 2 um and 1.07 at W = 4 um, L = 8 um. The mismatch term of
``pfet_01v8`` carries no multiplier. A 40-run scratch simulation of single
pairs agreed within its own spread (1.40 for the nfet at W = 1 um, L = 2 um,
1.06 at W = 4 um, L = 8 um, 0.98 to 1.09 for the pfets). The gm/I figures come
from ``make oppoint`` at tt on the schematic of this revision. The IREF diode
``Mdiode_n`` feeds both the nfet sinks and ``Mmirror_n``, so it cancels from
the fold term. The estimate, the split that ``make offset_terms`` measured
(schematic, 40 runs at tt, ``doc/offset_terms.rst``), and the split before
this revision are listed below.

.. list-table::
   :header-rows: 1

   * - Term
     - Arrays
     - Unit sigma of Vth
     - gm/I
     - Estimate
     - Measured
     - Before
   * - N Z mirror
     - 20 against 20 units, W = 1 um, L = 2 um, at 3.71 uA
     - 3.02 mV
     - 19.9 /V
     - 71 nA
     - 70 nA
     - 275 nA for both
   * - P Z mirror
     - 20 against 20 units, W = 2 um, L = 1 um, at 3.72 uA
     - 4.14 mV
     - 17.1 /V
     - 83 nA
     - 87 nA
     -
   * - nfet sinks
     - 12 sinks against 16 ``Mmirror_n`` units at 29.7 uA
     - 0.64 mV
     - 9.50 /V
     - 69 nA
     - 68 nA
     - about 150 nA for both
   * - pfet sources
     - 12 sources against 16 ``Mdiode_p`` units at 29.7 uA
     - 1.47 mV
     - 7.03 /V
     - 117 nA
     - 123 nA
     -
   * - servo
     - 1.95 mV through 100 kOhm
     -
     -
     - 20 nA
     - 20 nA
     - 20 nA
   * - every other device
     - loop, feedback units, cascodes, followers, bias
     -
     -
     - near 0
     - 9 nA
     -
   * - offset sigma
     - root sum of the terms
     -
     -
     - 175 nA
     - 179 nA
     - 339 nA

The local loops and the headroom were estimated by hand in the same way,
from single-device operating points at tt and at the tight corners. The
estimates and the figures that the first build measured are listed below
(schematic).

.. list-table::
   :header-rows: 1

   * - Quantity
     - Estimate
     - Measured
   * - N follower pole, 458 uS into 0.7 pF of gate line
     - 104 MHz
     - 28 degrees of lag at 66 MHz (26 estimated)
   * - N third pole, at DNI from junctions and gates alone
     - 830 MHz
     - acts near 124 MHz, from the drain charge of the input units
   * - N phase margin, 7.6 kOhm and 0.17 pF
     - 85 degrees
     - 50 degrees at tt
   * - P phase margin, LVT follower, 7.8 kOhm and 0.17 pF
     - 61 degrees at quiescent, 58 at 6.2 uA
     - 45, 55 and 43 degrees
   * - Mirror delay, (C_lead + C_gate) / gm of the input array
     - 3.5 ns
     - 3.5 ns (N) and 4.3 ns (P) at tt
   * - MN at ss_cold, GN plus the follower's Vgs
     - 1.20 V
     - 1.23 V at +5 uA
   * - Vds - Vdsat of Mcommon_p and Msource at ss_cold
     - about 100 mV each
     - 91 mV and 106 mV at +5 uA
   * - Vsg of the P input units less the follower's Vgs, LVT follower
     - 0.55 V at tt, ss_cold and ff_hot
     - 0.29 V at fs, 1.71 V, 85 C

The two misses changed the design before the final build. The excess phase of
the long input units led to shorter P units and to lead networks sized by
simulation (note 28), and the narrow window at fs, 1.71 V, 85 C led to the
native P follower (note 29).

The feedback units' mismatch sends a DC error current into A and B, which
moves X - Y and is removed by the servo, and each follower's own mismatch
stays inside its local loop, so neither enters the estimate. The Z term now
meets its budget of 120 nA (96 nA estimated, 112 nA measured) and the fold
term its budget of 150 nA (136 nA estimated, 141 nA measured). With the core
extracted the offset bench gives a sigma of 188 nA at tt, 216 nA at ss_cold
and 170 nA at ff_hot over 40 runs (``make datasheet``). The same estimate set the budgets of the local loops, whose
poles came from the oppoint figures (notes 27 and 28), and of the headroom at
FN and MP (note 29).

26. Fold references at four times their area
--------------------------------------------

The first trial took the fold references to four times their area by
doubling W and L of each unit. A scratch run of single diodes at tt, ss_cold,
ff_hot and the 1.71 V crossings showed that this is not a free change. A
pfet diode of W = L = 8 um sits 13 to 24 mV below a unit of W = L = 4 um at
the same current density, and an nfet of W = 8 um, L = 16 um sits 7 to 10 mV
off its unit, through the PDK's bins. At gm/I near 7 and 9.5 /V that is a
systematic fold error of 5 to 17 % of I_F. A stack of two units in series
and two in parallel came 4 to 10 mV off as well, through the body effect of
the upper device. ``Mdiode_p`` and ``Mmirror_n`` are therefore 16 units each,
identical to the units that they feed, at the unit current. The reference
branch now carries 40 uA, so the supply rose by 30 uA.

27. Fold balance and the clamp at Mmirror_n
-------------------------------------------

Holding the drain of ``Mdiode_p`` at FN's level by a cascode on VFP
(``Mcas_diode_p``) brought the systematic offset from 177 nA to -3 nA at tt,
but left -160 nA to -333 nA at seven crossings, worst at ff, 1.89 V, -40 C.
``Mmirror_n`` drove VBP up to 0.27 V above FP at the high supply, so it gave
more current than the sinks at FP. ``Mclamp_n``, a copy of the VFN replica
device for each unit, now holds the drain of ``Mmirror_n`` near FP. A plain
nfet cascode could not be used, because VBP falls to FP at the cold corners.
The systematic offset then lies between -84 nA and +48 nA at every corner and
crossing on the schematic.

28. Local loops of the buffered mirrors
---------------------------------------

A hand trial had put the lead network at 0.17 pF and 7.6 kOhm. Built, the N
loop had 50 degrees at tt and the P loop 43 to 55 degrees. The hand model
placed the third pole at the input cascode's source, but the drain charge of
the long input units acts as an excess phase of about 1.2 ns (W = 1 um,
L = 2 um) in both loops, worth about 28 degrees at the crossover. The P units
are therefore W = 2 um, L = 1 um (0.8 ns). A 1 H break inductor loaded MN and
MP at low frequency and hid the loop gain there. The extracted core then cost
both loops 5 to 10 degrees, mostly through about 45 fF of wiring at DNI and
DPI and 140 fF at GN, and the lead networks were sized again on it.

The first ``mirror_loop`` bench broke each loop by driving the follower's
gate from an ideal source, which took the follower's gate capacitance off the
mirror input. The N follower (W = 80 um, L = 0.5 um) has its body on GN, so
its whole gate capacitance, about 0.3 pF, hangs between MN and GN. A review
of the built design measured the N loop by double injection at 34 degrees at
ss_cold with +5 uA at the input, extracted, where the bench printed 64
degrees, and the closed loop from MN to the Z current peaked by 4.4 dB at
84 MHz. The bench now injects a voltage in series at the follower's gate and
a current at the same point, and combines the two loop gains, so both sides
keep their loads. The N follower is now W = 30 um, L = 0.25 um and the P
follower W = 20 um, L = 0.6 um. The smaller N follower needs more Vgs, so
the FN replica's triode pfet went from L = 1.9 um to 1.5 um to lift FN by
about 50 mV. With the lead networks at about 8 kOhm with 0.45 pF (N) and
8 kOhm with 0.34 pF (P), every corner and crossing holds 60 degrees with the
core extracted (``make crossings``). The price is the mirror delay, which is
now 4.8 to 8.4 ns over the corners and crossings against a budget of 3.5 ns,
and the loop delay. Both budgets stand open in ``signoff/pending``, and the
slicer's delay and \|Z_X\| at the hot crossings carry the cost (note 33).

29. Headroom of the P follower
------------------------------

An ``nfet_01v8_lvt`` follower on the P mirror, even in its own p-well, needs
about 0.52 V of Vgs at fs, 1.71 V, 85 C, where the input units' Vsg is only
0.82 V, and it put the input cascode 121 mV into triode at +5 uA. The P
follower is a native ``nfet_03v3_nvt`` with its body on VSS, whose Vgs is
-0.03 to 0.15 V in this circuit. VCP is now made by a replica of the input
cascode under a triode pfet, so that it tracks the pfet threshold and DPI
sits near VDD - 0.27 V. On the N side the LVT follower at L = 0.5 um had the
lowest Vgs at the cold corners, and FN first did not need to rise. With the
first followers every device of both stacks kept at least 90 mV of
Vds - Vdsat at ss_cold and at the 1.71 V crossings with +-5 uA at the input.
With the smaller N follower of note 28 and FN lifted, the least is 57 mV
(``msource`` at fs, 1.71 V, -40 C, ``make oppoint``).

30. Loop gain with 18 P feedback units
--------------------------------------

The first cut of the P mirror took 18 feedback units, because with the old N
mirror 19 gave L = 0.90 and R_X = 105 Ohm at tt. With both buffered mirrors,
18 units gave L = 0.871 and R_X = 137.5 Ohm at tt, and R_X rose to 182 Ohm
with \|Z_X\| at 1 MHz of 205.5 Ohm at ss, 1.71 V, 85 C (schematic). The P
array is back to 19 units, k = 19/20 on both sides, with R_X of 112.6 Ohm at
tt and 154.5 Ohm at ss, 1.71 V, 85 C.

31. Supply with two followers
-----------------------------

With 20 uA in the N follower, 30 uA in the P follower and 40 uA in the fold
reference branch, the supply at tt was 209.7 uA against the budget of
200 uA. The followers now run at 15 uA and 25 uA, and the lead capacitors
were widened until both loops held 60 degrees again. The supply at tt is
199.7 uA on the schematic.

32. Bias held off at power-up
-----------------------------

The first CI run of the revision decided only 46 to 55 of the 100 PRBS bits
at the three corners, with OUT low throughout. After the supply ramp VBP
stayed at 1.63 V and VFN at 0.13 V (prbs deck with node probes, tt,
schematic). ``Mclamp_n`` passes the current of ``Mmirror_n`` into VBP only
when VFN is up, and VFN is fed by a p unit on VBP, so the bias had a second,
dead operating point, and the fold and both mirrors stayed off with X at
0.41 V. ``Mstart_vfn``, an nfet from VDD to VFN with its gate on VBP, lifts
VFN while VBP sits a threshold above it and is off once the bias settles
(VBP near 0.5 V, VFN near 1.06 V at tt). X reaches 0.90 V within 2 us of the
ramp, and the PRBS run decides 100 of 100 bits at tt, ss_cold and ff_hot with
the core extracted.

33. Cost of the compensation at the hot and cold crossings
----------------------------------------------------------

The lead networks of note 28 hold 60 degrees but slow both mirrors, and the
slicer pays for it where R0 is highest. With the core extracted the delay is
12.1 ns at tt and 13.4 ns at ff_hot, and 14.0 ns at fs, 1.71 V, 85 C, against
a budget of 12.5 ns and the limit of 15 ns. \|Z_X\| at 1 MHz reaches 193 Ohm
at ss, 1.71 V, 85 C against the limit of 200 Ohm, because Im(Z_X) grows with
the loop delay (``make crossings``). At ff, 1.89 V, -40 C the extracted R_X at
100 kHz is 49 Ohm against 86 Ohm on the schematic with the same operating
point. With the fold now balanced, Z rests between its clamps at zero input,
so its impedance is high there, and about 0.2 fF of layout coupling from Z
into YS, MN and MP each closes a second path into the loop (as in note 12).
The least Re(Z_X) there is still 33 Ohm. Shielding Z from those nets in the
layout is the fix, and it is left open with the R_X budget.

34. YS displaced by an overload
-------------------------------

An overload of +-200 uA from the source drives X about 1.7 V past Y, so the
servo's boost pair leaves its dead zone and moves YS at about 50 mV/us for
the whole overload. With the previous servo, X - Y was -79.8 mV 1 us after
a 2 us overload of +200 uA and +63.8 mV after one of -200 uA, and still
-13.4 and +12.8 mV 10 us later, a standing input of up to 0.8 uA through the
source. Every bit was still decided correctly (``overload`` bench at tt,
schematic blocks, before the change). The boost is needed only while the
loop's own X - Y offset is removed after power-up, which takes at most
10.5 us (``make startup``). A timer now ends it. ``Ctimer`` (0.5 pF) holds
TIMER at VDD through the supply ramp, a 13 nA copy of the main tail pulls it
down, and ``Mboost_switch`` opens the boost tail once TIMER falls below about
0.9 V, 31 us after the ramp at fs, 1.71 V, 85 C and 36 us at ss_cold
(scratch startup runs of 100 us with TIMER probed, core extracted). X - Y then
settles within 20 mV 10.5 us after the ramp at fs, 1.71 V, 85 C as before.
After the change an overload moves YS only through the main pair, and X - Y
1 us after it is -2.1 and +0.1 mV at tt, -2.5 and 0.0 mV at ss_cold, and
-1.8 and +0.3 mV at ff_hot, with all 44 bits right (``overload`` bench,
core extracted). TIMER follows VDD down through ``Ctimer`` when the supply
falls, so the timer should restart with the next ramp. No run has ramped the
supply twice.

35. Z port on the core's right edge
-----------------------------------

When the ports were first brought out to the core's edge, Z left on the
right, toward z_gain. Its track then ran the whole width of the N mirror's
channel beside DNI and A, with 16.5 fF into DNI and 5.5 fF into A against
0.3 and 0.1 fF before (extracted core, both drawings compared), and
\|Z_X\| at 1 MHz rose from 149 to 240 Ohm at tt (zx bench with the core
drawn and the other blocks as schematics). Z's trunk runs along the core's
left edge, so Z now leaves on the left, and z_gain and out_buffer stand to
the left of the core below the fold. \|Z_X\| is back at 151 Ohm in the same
run.

36. Delay with every block drawn
--------------------------------

With all six blocks drawn and the floorplan's loads on the nets between
them, the delay at ff_hot was 15.05 ns against the limit of 15 ns (delay
bench). One block drawn at a time over 11.41 ns with every block as a
schematic, the core added about 2.0 ns, the fold 0.71 ns, z_gain 0.34 ns and
out_buffer 0.27 ns, and the floorplan's loads on FN, FP, MN and MP cost
0.39 ns (scratch decks, ff_hot). Probes of Z, ZB and ZBUF on the rising edge
put Z at the threshold after 13.67 ns, ZB at mid-rail after 14.19 ns and
ZBUF only after 14.93 ns, because the first inverter of out_buffer pulled
ZBUF down through an nfet of L=0.6 um. At L=0.3 um the delay is 14.51 ns at
ff_hot (rising edge, the falling edge 14.46 ns) and 13.07 ns at ss_cold, and
the supply at tt is 199.4 uA. Most of the delay is still the path from X to
Z through the two mirrors (note 33), which the budget of 12.5 ns keeps
open.

37. Delay and least Re(Z_X) at the hot skewed crossings
-------------------------------------------------------

With every block drawn, ``make crossings`` found the delay over 15 ns at
four hot skewed crossings (15.78 ns at fs, 1.71 V, 85 C on the falling edge,
15.19 ns at sf, 1.71 V, 85 C on the rising edge) and the least Re(Z_X) just
under 20 Ohm at fs and at ss with 1.71 V and 85 C (19.2 to 19.6 Ohm). Three
changes were tried. The shorter first nfet of out_buffer (note 36) took
0.54 ns off ff_hot and is kept, but the slow edges at the skewed crossings
are set elsewhere. An nfet of L=0.3 um in place of L=0.6 um in z_gain took
the falling edge at fs, 1.71 V, 85 C to 15.15 ns, but moved the threshold of
z_gain down, so the rising edge at ff_hot grew from 14.51 to 14.82 ns and the
supply at tt rose to 201.7 uA. It was not kept. Stacking the servo above the
fold in the floorplan shortened X from 184 to 118 um and its load from 31.5
to 20.2 fF, which raised the least Re(Z_X) by 0.7 Ohm at tt and ff_hot and to
19.8 Ohm at fs, 1.71 V, 85 C, with the delay unchanged. It is kept. Probes of
the decision show that more than 13 ns of each slow edge is the path from X
to Z through the two mirrors, whose lead networks set it (note 33), so these
crossings stay open in ``signoff/pending`` with their figures.

38. Stacks on short single fingers
----------------------------------

The first drawings of z_gain and out_buffer failed the metal 3 spacing rule
(met3.2). On a single finger of L=0.15 um the source and drain strips are only
0.44 um apart, so the two via stacks nearly touched, and on the W=0.42 um
``Mdrive_n`` the drain stack came 0.285 um from the gate stack. The engine now
moves the two stacks of such a finger apart and below the gate stack, each
still on its strip. The core's GDS is unchanged by it (KLayout's LayoutDiff).

39. Grid of MIM units in the servo
----------------------------------

Cint is 16 MIM units of 25 by 25 um. Drawn one by one in a row they made the
servo about 450 um wide, so the kit's generator now draws them as one 4 by 4
grid, and the engine joins its columns, the bottom plates by a sheet of metal
3 and the top plates by a metal 4 bar. The generator leaves the fixed bounding
box of its last unit on the grid, which placed the grid off its slot until the
box was widened to the whole grid. The timer's capacitor first stood in a row
of transistors and failed the spacing of a MIM plate to unrelated metal 3
(capm.11), so it stands in its own group beside the grid.

40. Model's Z node held at a clamp
----------------------------------

The model bench held Z at the threshold of OUT to read C_Z, the current gain
and its delay. With every block drawn and the shorter nfet of note 36, that
threshold lies within 20 mV of the upper clamp at ff_hot, whose follower then
conducts, and C_Z came out as -3.9 fF with 22.9 uS at Z (model bench,
ff_hot), so the fit failed. Holding Z midway between the clamps failed at
ss_cold in the same way (-20 fF), because the clamps follow ZB and are on
wherever ZB has left mid-rail. Z is now held where ZB sits at mid-rail, read
from the same DC run of z_gain and out_buffer, where both followers are off.

41. \|Z_X\| at 1 MHz at the slow, hot crossings
-----------------------------------------------

Run with the slow corner's high R and C, ss at 1.89 V, 85 C gave \|Z_X\| at
1 MHz of 226.2 Ohm against the limit of 200 Ohm (Re 179.3 and Im 137.8 Ohm,
R_X 122.7 Ohm), 216.6 Ohm with typical passives, and ss at 1.71 V, 85 C gave
208.4 Ohm with high R and C (zx bench, every block extracted, revision
c2c0886). The crossings had run ss at 85 C only at 1.71 V and with typical
passives, where it gave 198.7 Ohm. Scratch runs of the zx deck on the
extracted netlists of the same revision, with devices added or coupling
capacitors moved to ground, found two causes.

R0 rises with temperature in a loop near weak inversion, and at ss the loop
gain is lowest, so R_X at 100 kHz reached 161 Ohm at ss, 1.71 V, 85 C. The
inductive part that the loop delay adds grows with R0 as well.

At zero input Z comes to rest between its clamps wherever the systematic
offset is small, and its impedance is then several megohm. X follows YS, so
the 0.21 fF from Z into YS turns Z's swing into a voltage at X. At ss,
1.89 V, 85 C it lowered R_X from 158 to 123 Ohm, but it fades
above Z's pole near 1 MHz, so Re(Z_X) rose from 123 Ohm at 100 kHz to 179 Ohm
at 1 MHz. About 1.3 fF from Z into MN, MP, DNI and DPI added 24 Ohm of
Im(Z_X). Because Z's resting level moves with every change, the same 0.21 fF
set R_X anywhere from 21 to 160 Ohm in the runs below.

Five changes were tried, each in scratch runs at ss, 1.89 V, 85 C with high
R and C first.

1. Lead capacitors of both mirrors at 75 % and 50 % of their area gave
   216.6 and 207.3 Ohm. The lead networks hold only about 40 Ohm of Im, and
   smaller capacitors cost phase margin in the gate loops. Not kept.
2. Twice the follower bias of both mirrors gave 232.0 Ohm. Not kept.
3. I_1 and I_q raised by a tenth (eleven follower sinks and sources,
   thirteen folding sources and sinks) gave 214.3 Ohm, and R_X at ff,
   1.89 V, -40 C fell to 23.6 Ohm, with Re(Z_X) of 21 Ohm at 10 kHz, where Z
   had come to rest between its clamps. Not kept.
4. I_1 and I_q raised by a fifth (twelve and fourteen) gave 179.6 Ohm, and at
   most 181 Ohm at the slow, hot crossings, but R_X fell to 39 Ohm at fs,
   1.71 V, 85 C for the same reason. Not kept alone.
5. The fifth of change 4, with Z kept away from the loop nets in the core.
   Z's trunk now keeps 5 um from the wells, and each track of Z has a free
   slot on each side. Z's coupling into YS fell from 0.21 to 0.045 fF, into
   MN from 0.26 to 0.16 fF, into DNI and DPI from 0.32 and 0.30 to 0.18 and
   0.17 fF, into A and B from 0.10 and 0.14 to 0.03 and 0.05 fF, and into MP
   from 0.48 to 0.44 fF (``signoff extract``). Kept.

With change 5 built (``make crossings``, revision 4226bb6), \|Z_X\| at 1 MHz is
182.8 Ohm at ss, 1.89 V, 85 C with high R and C, 174.3 Ohm with typical
passives and 181.9 Ohm at ss, 1.71 V, 85 C with high R and C, and at most
186.1 Ohm (fs, 1.71 V, 85 C) over every crossing. The least Re(Z_X) is at
least 21.97 Ohm, which lifts the two fs crossings at 85 C over 20 Ohm, and the
delay fell by 0.3 to 0.5 ns at the hot crossings, to 15.47 ns at fs, 1.71 V,
85 C. R_X at 100 kHz lies between 70.5 and 140.6 Ohm. The price is a supply
current of 214.8 uA at tt against 199.4 uA, an offset sigma of 241.0 nA at
ss_cold against 225.6 nA and of 208.4 nA at tt against 194.9 nA (``signoff run
signoff/slicer.toml``, 40 mismatch runs), and about 2,600 um2 more core and
830 um2 more fold.
