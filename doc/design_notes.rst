.. ==============================================================================
.. design_notes.rst    Design failures met, with cause and fix
.. ==============================================================================

Design notes
============

Each failure below was met while the first cut was sized at typical. Figures
come from ngspice runs of the schematic (typical corner unless stated) with the
estimated wire loads of the time.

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
