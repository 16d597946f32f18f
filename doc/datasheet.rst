.. ==============================================================================
.. datasheet.rst    Datasheet of the tourmaline-slicer data slicer
.. ==============================================================================

tourmaline-slicer datasheet
===========================

1. Description
--------------

tourmaline-slicer is the data slicer of a SKY130 OOK receiver. It is a
continuous-time current comparator that decides the envelope detector's ±5 µA
baseband current at 2 Mb/s and drives a logic bit, with no offset trim. The
input X is held by a class AB translinear second-generation current conveyor of
low-threshold devices, wrapped in current positive feedback that lowers the X
resistance from about 1.07 kΩ to about 117 Ω. Each loop device is a composite
of two stacked devices on one gate, so the loop gain is held by device ratios.
The fold carries the push and pull currents of the loop into an N and a P
mirror. Each mirror's input, Z and feedback units share a gate line that a
follower drives from the mirror input, so the gate line no longer loads the
input current, and the units are large enough to match. A lead network at
each mirror input stabilises the follower's local loop. A slow servo holds X
at Y through YS, the common gate of the Y followers. The conveyor copies the
input current to the high-impedance node Z. LVT followers
from ZB hold Z near the threshold of the inverter gain stage (z_gain), and an
output buffer turns ZB into a logic level.

The blocks are connected as shown below. The conveyor core is drawn in Magic,
and the other blocks are xschem schematics.

::

                       IREF 10 uA
                           |
                        [ bias ] --- VBN VBP VCN VCP VFN VFP ------------------+
                                                                               |
    0.9 V from bench Y ------------+                                           |
                               +---------+                                     |
                        +------| servo   |  integrates X - Y, about 1.2 kHz    |
                        |      +---------+                                     |
                        |           | YS                                       |
    Norton source    X  |  +--------------------------+  FN FP MN MP  +------+ |
    100k || 0.2p ---+---+--| conveyor_core (drawn)    |===============| fold |-+
    to 0.9 V               | composite loop, gates    |               +------+
                           | of Mn1 and Mp1 on YS     |  Z   +--------+   +------------+  OUT
                           | P and N mirrors          |------| z_gain |---| out_buffer |------> inv_1 load
                           +--------------------------+      +--------+   +------------+

2. Ports
--------

The slicer has the following ports.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD
     - supply
     - 1.71 V to 1.89 V, nominal 1.8 V
   * - VSS
     - ground
     - 0 V
   * - X
     - input
     - current input
   * - Y
     - input
     - 0.9 V reference
   * - IREF
     - input
     - 10 µA reference current into the pin
   * - OUT
     - output
     - logic level, high while current flows into X

3. Operating conditions
-----------------------

The slicer is specified under the conditions below.

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply
     - 1.71 V to 1.89 V, nominal 1.8 V
   * - Temperature
     - −40 °C to 85 °C
   * - Input source
     - Norton source of ±5 µA in parallel with 100 kΩ and 0.2 pF, referred to 0.9 V, 1 ns edges, 2 Mb/s
   * - Load on OUT
     - one ``sky130_fd_sc_hd__inv_1``
   * - Reference
     - 10 µA into IREF from the bench, not counted in the supply current
   * - Y
     - 0.9 V from the bench

Every figure is judged at the three corners below. R and C are the corners of
the PDK's resistors and capacitors, which set the estimated wire loads and the
extracted capacitance.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - R and C
   * - tt
     - tt
     - 1.8 V
     - 27 °C
     - typical
   * - ss_cold
     - ss
     - 1.71 V
     - −40 °C
     - high
   * - ff_hot
     - ff
     - 1.89 V
     - 85 °C
     - low

4. Results
----------

The limits are those of ``signoff/slicer.limits.toml``, the copy of the
specification's locked rows, and of the project's own rows in
``signoff/slicer.toml``. The tables of this section, and of sections 6 to 8,
are written into this page by ``scripts/datasheet.py`` in ``make datasheet``.
Each generated table sits between a ``.. begin`` and a ``.. end`` comment,
with a comment that names the revision it ran on, and is rewritten by the next
run. Every bench of ``signoff/slicer.toml`` is run once at each
corner through ``signoff sim`` in two views. In the extracted view the
conveyor core comes from its layout (Magic, capacitance only) and the other
blocks from their schematics with estimated wire loads. In the schematic view
(``--schematic``) every block is a schematic. Note that the sign-off tool
labels both views "on the schematic", because the configuration is of kind
``models`` and some blocks stay schematic. The specification's rows are judged
on the extracted view.

4.1 Rows
~~~~~~~~

.. begin rows
.. end rows

4.2 Figures at each corner
~~~~~~~~~~~~~~~~~~~~~~~~~~

.. begin results
.. end results

4.3 Summary over the corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. begin summary
.. end summary

4.4 Operating currents
~~~~~~~~~~~~~~~~~~~~~~

I_q is the quiescent current of the output followers Mn2 and Mp2, I_F the
current of each folding source and I_M the current into each mirror input,
I_F - I_q. The specification describes a loop near 10 µA, but I_q is 26 µA,
because the margin of the loop sets it. R_X / sigma(R_X) = (1 - L) / sigma(L)
does not depend on R0, so the margin needs 1 - L near 0.1. R_X near 110 Ω
then needs R0 near 1.1 kΩ, which the loop reaches near weak inversion at
26 µA. A lower I_q would shrink the fold's offset term with I_F, but R0 would
rise and R_X with it. The currents are listed below at each corner.

.. begin currents
.. end currents

One row of the specification is missed. The sigma of the input offset over 40
mismatch runs at tt is 339 nA against a limit of 250 nA (extracted core,
``signoff sim signoff/slicer.toml offset --corner tt --samples 40 -j 1`` in
``make datasheet``). The row stands in ``signoff/pending`` with its reason and
its three recorded attempts, and section 7 gives the spread. The two stretch
rows (\|Z_X\| at 1 MHz of at most 50 Ω and an offset sigma of at most 100 nA)
are missed as well and gate nothing. Every other row is met at every corner
that it applies to, with the core extracted.

5. X impedance and decision
---------------------------

The X impedance of the extracted slicer is plotted in Figure 1 from 10 kHz to
1 GHz with the Norton source removed. The curves come from
``signoff sim sweeps/datasheet.toml zcurve --corner CORNER --samples 0 -j 1``,
whose deck repeats the AC run of the zx bench and writes Z_X at every point.
``sweeps/datasheet.toml`` includes ``signoff/slicer.toml`` and adds the two
plotting benches, so CI does not run them. The real part is least at 1 GHz,
where the wells on X and the wiring of the extracted core add capacitance.

.. figure:: datasheet_impedance.png

   Figure 1. \|Z_X\| and Re(Z_X) against frequency, extracted core, from the
   zcurve bench at tt, ss_cold and ff_hot.

One decision is shown in Figure 2 at the corner whose decision run has the
longest delay, on its slower edge. The run is
``signoff sim sweeps/datasheet.toml decision --corner CORNER --samples 0 -j 1``
with the delay bench's stimulus cut to one rising and one falling step. X rises
by about 15 mV within 4 ns of the crossing and settles within about 15 ns. Z waits at its upper clamp, about 30 mV above the
threshold of z_gain, so it reaches the threshold without slewing from a rail.
ZB swings through the threshold of the buffer, and OUT follows.

.. figure:: datasheet_decision.png

   Figure 2. X, Z, ZB and OUT on the slowest ±5 µA edge, extracted core, from
   the decision bench.

6. Corner crossings
-------------------

The crossings of process, supply, temperature and passives that the
specification's ranges allow are run by ``make crossings`` on the zx, delay and
prbs benches. Figures marked '(out)' lie outside a budget of the architecture,
such as R_X of 100 Ω to 160 Ω, or outside a limit of the specification.

.. begin crossings
.. end crossings

Power-up is recorded by ``make startup`` at the same corners and crossings.
Its deck ramps the supply from 0 V in 1 µs with Y already held, starts with no
operating point and leaves the Norton source at rest for 1.5 ms. The servo
starts at zero correction and nulls X - Y through YS. Its boost carries up to
about 1 µA into YS while \|X - Y\| exceeds about 14 mV, so X - Y reaches its
settled value within about 10 µs. Within the first 55 µs the boost holds X - Y
near the edge of its dead zone (about -10 mV, an input current of 0.1 µA)
while the main pair of the servo recovers. The figures below are copied from
``doc/startup.rst``, which names the revision that it ran on. A receiver
should allow 15 µs after the supply reaches its level before it relies on
the first bit.

.. begin startup
.. end startup

YS - Y is marked '(out)' at fs, 85 °C, where the settled correction passes
the servo's design range of 0.3 V. X - Y is still held within 3 mV there, and
the budget stands open in ``signoff/pending``.

7. Mismatch
-----------

Mismatch runs use 40 fixed seeds of the PDK's threshold mismatch on the
extracted view. The zx bench is run with ``--samples 40`` at every corner and
the offset bench at tt. The offset of a run is the mean of the toggle points of
a slow ramp up and down through zero.

.. begin spreads
.. end spreads

The least real part of Z_X barely moves under mismatch, because it lies at
1 GHz, where the loop no longer acts and the capacitance at X sets it. R_X at
100 kHz carries the spread of the loop gain, and \|Z_X\| at 1 MHz follows it.
The largest \|Z_X\| at 1 MHz of the 40 runs at ff_hot is 197 Ω, close to the
200 Ω limit, which the specification sets on the nominal run only. The mean
offset of the 40 runs (213 nA) lies above the offset of the run without
mismatch (168 nA), and the upper tail reaches 0.96 µA, as Figure 3 shows.

.. figure:: datasheet_offset.png

   Figure 3. Offset of the 40 mismatch runs at tt against the normal quantile,
   extracted core, from ``signoff sim signoff/slicer.toml offset --corner tt
   --samples 40 -j 1``. The slope of the fitted line is the sigma, and the
   dashed line has the slope of the 250 nA limit.

8. Behavioural model
--------------------

``model/slicer_model.va`` is a Verilog-A model of the slicer for OpenVAF, with the
slicer's ports and no event functions. X is R_X in series with L_X, which R_P
damps, to a buffered copy of Y. The current into X, less the offset i_os,
passes three equal lags of t_z in all and, times gain_z, charges an internal
node Z of capacitance C_Z between soft exponential clamps, which fall to zero
at the threshold, as the followers that clamp Z do. A tanh threshold at
v_th of width v_wide and a first-order output stage of time constant t_out
give OUT. The model draws idd from VDD and loads IREF with a resistor.

The command bench ``model`` of ``signoff/slicer.toml`` fits the card at each
corner from block runs on transistors, then compares the model with the
transistors. No parameter comes from the delay run that the model is compared
with. The block run behind each parameter is listed below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block run
   * - ``r_x``, ``l_x``, ``r_p``
     - AC current into X of the slicer, source removed. R_X is Re(Z_X) at
       100 kHz, L_X is Im(Z_X) at 100 kHz over ω, and R_P damps L_X to match
       Z_X at 10 MHz.
   * - ``idd``
     - operating point of the same run
   * - ``v_th``, ``v_wide``
     - DC sweep of Z into z_gain with out_buffer and the inverter load. V_TH
       puts OUT at mid-rail, and the width comes from the Z levels at a
       quarter and three quarters of the supply.
   * - ``gain_z``, ``c_z``, ``t_z``
     - slicer with Z held at V_TH for DC and free above a few hertz. gain_z is
       the current gain from X to Z, C_Z is read at 10 MHz, and t_z is the
       delay of the current from X to Z at 1 MHz, which the model splits into
       three equal lags.
   * - ``v_hi``, ``v_lo``, ``v_soft``
     - the same run with ±5 µA and ±2 µA held at the input, which gives the
       clamp levels and their softness
   * - ``t_out``
     - Z ramped through the threshold of z_gain with out_buffer at the slope
       that a 5 µA step gives it, and t_out set so that the model's output
       stage gives the same delay
   * - ``i_os``
     - slow ramps of the offset bench, no mismatch

The card fitted at each corner is listed below.

.. begin model
.. end model

.. begin agreement
.. end agreement

The model's delay is held to the transistors' at tt by the row ``model_delay``
(section 4.2). At ss_cold and ff_hot its error is printed and gates nothing.
The model's \|Z_X\| at 1 MHz stays within 2 Ω of the transistors' at every
corner. The fitted R_X (``r_x``, read at 100 kHz from the transistors) is the
figure of the own row ``model_rx``, and the R_X of the card in an AC run of the
model alone agrees with it within 0.1 Ω. Figure 4 shows the edge at tt.

.. figure:: datasheet_model.png

   Figure 4. OUT of the model and of the transistors on the slower edge at tt,
   from ``signoff sim signoff/slicer.toml model --corner tt --samples 0 -j 1``.
   The transistors are the slicer with the extracted core, and the model is
   the card fitted in the same run.

9. Long records on the model
----------------------------

Bit errors over 10^4 PRBS7 bits at 2 Mb/s and the toggle point under a slow
sweep are taken on the model, fitted at each corner, by ``make records``
(``doc/records.rst``, revision ddd0d80). Gaussian noise is added to the input
current, with the rms of a ``.noise`` run of the transistors (extracted core,
Z held at the threshold of z_gain, 500 Hz to 50 MHz, source resistor silent).
OUT is read at 0.75 of each bit. The results are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Input noise, rms (transistors)
     - 41.7 nA
     - 38.5 nA
     - 43.6 nA
   * - Errors at ±5 µA, ±2 µA and ±1 µA
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
   * - Errors at ±0.5 µA
     - 0
     - 1 (bit 806)
     - 0
   * - Least amplitude run with no error in 10^4 bits
     - ±0.5 µA
     - ±1 µA
     - ±0.5 µA
   * - Toggle point under a slow sweep (model)
     - 168 nA
     - 394 nA
     - 20.7 nA
   * - Toggle point less i_os
     - 0.15 nA
     - 0.27 nA
     - 0.10 nA

The least amplitude is set by the offset of the run without mismatch, which is
largest at ss_cold (394 nA), against an input noise of about 40 nA rms. The
records carry no mismatch, so the offset spread of section 7 comes on top.

10. Planted faults
------------------

Each planted fault is a patch in ``tests/faults/`` applied to a copy of the
project by ``signoff run``, which then rebuilds and reruns the row that must
fail, at every corner. The patches and the rows that catch them are listed
below.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
   * - ``feedback_units.patch``
     - both feedback arrays of the conveyor core get two units too many, which
       lifts the loop gain toward 1. The fitted model's R_X falls from 117 Ω to
       19.8 Ω at tt and from 115 Ω to 4.3 Ω at ff_hot (scratch runs of the
       model bench on the patched copy)
     - ``zx_real`` (least Re(Z_X) of at least 20 Ω), and as the entry
       ``feedback_units_model`` the row ``model_rx`` (R_X of the fitted model of
       at least 20 Ω), in ``signoff/slicer.toml``
   * - ``z_cascode_bias.patch``
     - the gate of the N mirror's Z-side cascode is tied to VCP in place of
       VCN, so the N mirror no longer sinks its share at Z
     - ``z_current_gain`` (current gain from X to Z of 0.95 to 1.05), in
       ``signoff/slicer.toml``
   * - ``mirror_strap.patch``
     - the first Z unit of the N mirror loses its drain strap in the layout
     - LVS, in ``signoff/conveyor_core.toml``

11. Layout
----------

The conveyor core is drawn by ``layout/conveyor_core.tcl`` in Magic from the
PDK's device generators and measures 16,544 µm². The P and N mirrors are
common-centroid arrays of unit devices with dummies, and the loop pairs sit in
their own wells. CI runs DRC (KLayout and Magic), LVS and extraction
(capacitance only) on every landing through
``signoff run signoff/conveyor_core.toml``, and DRC and LVS must be clean. The
last such run on this layout found no DRC error and matched 158 devices and 13
ports in LVS. The core alone must also hold ``core_zx_real`` (least Re(Z_X) of
at least 20 Ω, extracted, with the other blocks as schematics).

.. figure:: conveyor_core.png

   Figure 5. Layout of the conveyor core, made by ``layout/png.py`` from the
   GDS of ``make layout``.

12. Verification scope
----------------------

CI builds the netlists, the layout and the model from source and runs
``signoff run`` on ``signoff/slicer.toml`` and ``signoff/conveyor_core.toml``
at tt, ss_cold and ff_hot, with 40 mismatch runs where a row asks for them.
The tables of this datasheet come from ``make datasheet`` outside CI, which
reruns the same benches one at a time, so its figures can be set against the
tables that CI leaves in ``build/signoff/``. Rows that are missed or not yet
built stand in ``signoff/pending`` with their reason. So do the design budgets
that are missed (keys beginning ``budget:``): R_X of 100 Ω to 160 Ω at the
crossings, R_X of at least seven times its sigma, a loop delay of at most
5 ns, Vdsat of at most 0.1 V at A and B, R_X within 10 % for Y moved by
0.1 V, and the servo's range of 0.3 V. They gate nothing in CI, and every row
of the specification but the offset sigma is met with them missed.

This revision has no digital logic, because no logic acts while the slicer
runs. The specification's logic checks (the reset test in Icarus, the OpenROAD
flow and its slack at the slow and fast corners) therefore do not apply. The
offset is not trimmed, and an offset trim comes in a later revision.

Noise enters only the long records of section 9, because ngspice devices are
silent in transient. Its size there is an estimate from a ``.noise`` run of the
transistors. The model is held to the
transistors on delay at tt only, and its X impedance and its delay at ss_cold
and ff_hot are printed without a limit. Only the conveyor core is drawn, and
the other blocks are judged as schematics with estimated wire loads.
