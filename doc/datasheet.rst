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
resistance from about 0.93 kΩ to about 104 Ω. Each loop device is a composite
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

The blocks are connected as shown below. Every block is an xschem schematic
and is drawn in Magic.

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
    100k || 0.2p ---+---+--| conveyor_core            |===============| fold |-+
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
corner through ``signoff sim`` in two views. In the extracted view every block
comes from its layout (Magic, capacitance only), and the top level adds the
floorplan's loads on the nets between blocks (section 11.1). In the schematic
view (``--schematic``) every block is a schematic, with the same loads between
blocks. Note that the sign-off tool labels both views "on the schematic",
because the configuration is of kind ``models`` and the top level and the
load inverter stay SPICE. The specification's rows are judged on the extracted
view.

4.1 Rows
~~~~~~~~

.. begin rows

.. Written by scripts/datasheet.py in ``make datasheet`` on revision 69b9acf.

Every row of ``signoff/slicer.toml`` and of the limits file that it includes is
listed below. Rows of the specification come from the locked limits, and the
project's own rows from the configuration itself. A stretch row is printed and
gates nothing.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Measures
     - Origin
     - Runs
     - Gates
   * - ``offset_sigma``
     - ``offset.offset_na``
     - input-referred current offset, toggle point under slow ramps, sigma of 40 mismatch runs
     - specification
     - 40 mismatch runs, sigma
     - yes
   * - ``offset_sigma_stretch``
     - ``offset.offset_na``
     - stretch goal for the offset sigma
     - specification
     - 40 mismatch runs, sigma
     - no, stretch
   * - ``zx_1mhz``
     - ``zx.mag_1mhz_ohm``
     - X input impedance magnitude at 1 MHz, source removed
     - specification
     - nominal
     - yes
   * - ``zx_1mhz_stretch``
     - ``zx.mag_1mhz_ohm``
     - stretch goal for the X input impedance at 1 MHz
     - specification
     - nominal
     - no, stretch
   * - ``zx_real``
     - ``zx.real_min_ohm``
     - least real part of the X impedance from 10 kHz to 1 GHz, source removed
     - specification
     - nominal
     - yes
   * - ``zx_real_mismatch``
     - ``zx.real_min_ohm``
     - least real part of the X impedance in each of 40 mismatch runs
     - specification
     - 40 mismatch runs
     - yes
   * - ``delay``
     - ``delay.tpd_ns``
     - input crossing to output mid-rail for steps of +-5 uA from the specified source, worst edge
     - specification
     - nominal
     - yes
   * - ``prbs``
     - ``prbs.bits_correct``
     - 100 PRBS bits at 2 Mb/s and +-5 uA from the specified source, each decided correctly
     - specification
     - nominal
     - yes
   * - ``prbs_tt``
     - ``prbs.bits_correct``
     - 100 PRBS bits at typical
     - specification
     - nominal
     - yes
   * - ``stability``
     - ``stab.x_ripple_mv``
     - peak-to-peak X voltage over the last 100 ns of each 250 ns step from the specified source
     - specification
     - nominal
     - yes
   * - ``supply``
     - ``supply.idd_ua``
     - mean supply current without the bench reference, worst of the static states and a 1010 pattern
     - specification
     - nominal
     - yes
   * - ``model_delay``
     - ``model.delay_error_pct``
     - magnitude of the Verilog-A model's delay error against the transistors
     - specification
     - nominal
     - yes
   * - ``zx_real_mismatch_corners``
     - ``zx.real_min_ohm``
     - least real part of the X impedance in each of 40 mismatch runs at ss_cold and ff_hot
     - own
     - 40 mismatch runs
     - yes
   * - ``offset_sigma_corners``
     - ``offset.offset_na``
     - input-referred current offset, sigma of 40 mismatch runs at ss_cold and ff_hot
     - own
     - 40 mismatch runs, sigma
     - yes
   * - ``servo_phase_margin``
     - ``servo.phase_margin_deg``
     - phase margin of the X - Y servo loop, broken at YS
     - own
     - nominal
     - yes
   * - ``servo_bandwidth``
     - ``servo.unity_hz``
     - unity-gain frequency of the X - Y servo loop, broken at YS
     - own
     - nominal
     - yes
   * - ``x_minus_y``
     - ``zx.x_minus_y_mv``
     - X - Y with the servo settled
     - own
     - nominal
     - yes
   * - ``headroom_a``
     - ``zx.headroom_a_v``
     - voltage at node A, room for the feedback units and the follower sink
     - own
     - nominal
     - yes
   * - ``headroom_b``
     - ``zx.headroom_b_v``
     - VDD minus node B, room for the feedback units and the follower source
     - own
     - nominal
     - yes
   * - ``mirror_n_phase_margin``
     - ``mirror_loop.n_phase_margin_deg``
     - least phase margin of the N mirror's gate loop, quiescent and at +-5 uA
     - own
     - nominal
     - yes
   * - ``mirror_p_phase_margin``
     - ``mirror_loop.p_phase_margin_deg``
     - least phase margin of the P mirror's gate loop, quiescent and at +-5 uA
     - own
     - nominal
     - yes
   * - ``model_rx``
     - ``model.r_x_ohm``
     - R_X of the Verilog-A model, read at 100 kHz from the transistors
     - own
     - nominal
     - yes
   * - ``z_current_gain``
     - ``zpath.z_current_gain``
     - current gain from X to Z with Z held at mid-rail
     - own
     - nominal
     - yes
   * - ``overload_bits``
     - ``overload.bits_correct``
     - alternating bits of +-5 uA decided after overloads of +200 and -200 uA for 2 us, 44 bits
     - own
     - nominal
     - yes
   * - ``overload_x_minus_y_positive``
     - ``overload.x_minus_y_positive_1us_mv``
     - X - Y 1 us after an overload of +200 uA for 2 us
     - own
     - nominal
     - yes
   * - ``overload_x_minus_y_negative``
     - ``overload.x_minus_y_negative_1us_mv``
     - X - Y 1 us after an overload of -200 uA for 2 us
     - own
     - nominal
     - yes

.. end rows

4.2 Figures at each corner
~~~~~~~~~~~~~~~~~~~~~~~~~~

.. begin results

.. Written by scripts/datasheet.py in ``make datasheet`` on revision 69b9acf.

Every row is listed below at each corner that it applies to, on the schematic
and with the every block extracted side by side. Each figure comes from
``signoff sim signoff/slicer.toml BENCH --corner CORNER --samples 0 -j 1``,
once with every block extracted (build/datasheet/extracted) and once with
``--schematic`` (build/datasheet/schematic), run by ``make datasheet`` on
revision 69b9acf. Mismatch rows come from ``--samples 40`` with every block
extracted (build/datasheet/mismatch) and are not run on the schematic. The
margin is the distance of the extracted figure inside the limit, in the limit's
unit, and is negative where the row is missed. 'pending' marks a row that
``signoff/pending`` lists with its reason.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Limit
     - Schematic
     - Extracted
     - Margin
     - Status
   * - ``offset_sigma``
     - tt
     - at most 250 nA
     - not run
     - 208.4
     - +41.61
     - met
   * - ``offset_sigma_stretch``
     - tt
     - at most 100 nA
     - not run
     - 208.4
     - -108.4
     - missed, stretch
   * - ``zx_1mhz``
     - tt
     - at most 200 Ω
     - 129.6
     - 142.7
     - +57.34
     - met
   * - ``zx_1mhz``
     - ss_cold
     - at most 200 Ω
     - 126.3
     - 130.5
     - +69.49
     - met
   * - ``zx_1mhz``
     - ff_hot
     - at most 200 Ω
     - 140.3
     - 149.7
     - +50.27
     - met
   * - ``zx_1mhz_stretch``
     - tt
     - at most 50 Ω
     - 129.6
     - 142.7
     - -92.66
     - missed, stretch
   * - ``zx_1mhz_stretch``
     - ss_cold
     - at most 50 Ω
     - 126.3
     - 130.5
     - -80.51
     - missed, stretch
   * - ``zx_1mhz_stretch``
     - ff_hot
     - at most 50 Ω
     - 140.3
     - 149.7
     - -99.73
     - missed, stretch
   * - ``zx_real``
     - tt
     - at least 20 Ω
     - 51.15
     - 26.61
     - +6.613
     - met
   * - ``zx_real``
     - ss_cold
     - at least 20 Ω
     - 53.39
     - 28.64
     - +8.639
     - met
   * - ``zx_real``
     - ff_hot
     - at least 20 Ω
     - 48.93
     - 25.16
     - +5.159
     - met
   * - ``zx_real_mismatch``
     - tt
     - at least 20 Ω
     - not run
     - 26.37
     - +6.37
     - met
   * - ``delay``
     - tt
     - at most 15 ns
     - 9.609
     - 13.06
     - +1.939
     - met
   * - ``delay``
     - ss_cold
     - at most 15 ns
     - 8.769
     - 12.63
     - +2.367
     - met
   * - ``delay``
     - ff_hot
     - at most 15 ns
     - 10.57
     - 14.12
     - +0.8833
     - met
   * - ``prbs``
     - tt
     - 100 bits
     - 100
     - 100
     - +0
     - met
   * - ``prbs``
     - ss_cold
     - 100 bits
     - 100
     - 100
     - +0
     - met
   * - ``prbs``
     - ff_hot
     - 100 bits
     - 100
     - 100
     - +0
     - met
   * - ``prbs_tt``
     - tt
     - 100 bits
     - 100
     - 100
     - +0
     - met
   * - ``stability``
     - tt
     - at most 1 mV
     - 0.02304
     - 0.02782
     - +0.9722
     - met
   * - ``stability``
     - ss_cold
     - at most 1 mV
     - 0.03632
     - 0.03996
     - +0.96
     - met
   * - ``stability``
     - ff_hot
     - at most 1 mV
     - 0.02581
     - 0.03099
     - +0.969
     - met
   * - ``supply``
     - tt
     - at most 300 µA
     - 214.6
     - 214.8
     - +85.22
     - met
   * - ``model_delay``
     - tt
     - at most 20 %
     - 11.8
     - 9.106
     - +10.89
     - met
   * - ``zx_real_mismatch_corners``
     - ss_cold
     - at least 20 Ω
     - not run
     - 28.36
     - +8.362
     - met
   * - ``zx_real_mismatch_corners``
     - ff_hot
     - at least 20 Ω
     - not run
     - 24.94
     - +4.937
     - met
   * - ``offset_sigma_corners``
     - ss_cold
     - at most 250 nA
     - not run
     - 241
     - +8.981
     - met
   * - ``offset_sigma_corners``
     - ff_hot
     - at most 250 nA
     - not run
     - 196.6
     - +53.41
     - met
   * - ``servo_phase_margin``
     - tt
     - at least 60°
     - 89.63
     - 89.58
     - +29.58
     - met
   * - ``servo_phase_margin``
     - ss_cold
     - at least 60°
     - 89.67
     - 89.63
     - +29.63
     - met
   * - ``servo_phase_margin``
     - ff_hot
     - at least 60°
     - 89.62
     - 89.57
     - +29.57
     - met
   * - ``servo_bandwidth``
     - tt
     - at most 3000 Hz
     - 1205
     - 1149
     - +1851
     - met
   * - ``servo_bandwidth``
     - ss_cold
     - at most 3000 Hz
     - 1232
     - 1182
     - +1818
     - met
   * - ``servo_bandwidth``
     - ff_hot
     - at most 3000 Hz
     - 1212
     - 1148
     - +1852
     - met
   * - ``x_minus_y``
     - tt
     - -20 to 20 mV
     - -0.913
     - -0.9132
     - +19.09
     - met
   * - ``x_minus_y``
     - ss_cold
     - -20 to 20 mV
     - -1.404
     - -1.399
     - +18.6
     - met
   * - ``x_minus_y``
     - ff_hot
     - -20 to 20 mV
     - -0.4744
     - -0.4793
     - +19.52
     - met
   * - ``headroom_a``
     - tt
     - at least 0.15 V
     - 0.4689
     - 0.469
     - +0.319
     - met
   * - ``headroom_a``
     - ss_cold
     - at least 0.15 V
     - 0.2409
     - 0.24
     - +0.08996
     - met
   * - ``headroom_a``
     - ff_hot
     - at least 0.15 V
     - 0.673
     - 0.6742
     - +0.5242
     - met
   * - ``headroom_b``
     - tt
     - at least 0.15 V
     - 0.3992
     - 0.3993
     - +0.2493
     - met
   * - ``headroom_b``
     - ss_cold
     - at least 0.15 V
     - 0.2398
     - 0.2394
     - +0.08936
     - met
   * - ``headroom_b``
     - ff_hot
     - at least 0.15 V
     - 0.5505
     - 0.5511
     - +0.4011
     - met
   * - ``mirror_n_phase_margin``
     - tt
     - at least 60°
     - 73.57
     - 67.17
     - +7.166
     - met
   * - ``mirror_n_phase_margin``
     - ss_cold
     - at least 60°
     - 71.31
     - 65.78
     - +5.782
     - met
   * - ``mirror_n_phase_margin``
     - ff_hot
     - at least 60°
     - 69.16
     - 62.8
     - +2.804
     - met
   * - ``mirror_p_phase_margin``
     - tt
     - at least 60°
     - 77.67
     - 70.52
     - +10.52
     - met
   * - ``mirror_p_phase_margin``
     - ss_cold
     - at least 60°
     - 76.1
     - 70.24
     - +10.24
     - met
   * - ``mirror_p_phase_margin``
     - ff_hot
     - at least 60°
     - 72.15
     - 65.49
     - +5.488
     - met
   * - ``model_rx``
     - tt
     - at least 20 Ω
     - 103.8
     - 100.3
     - +80.28
     - met
   * - ``model_rx``
     - ss_cold
     - at least 20 Ω
     - 102.1
     - 102.4
     - +82.41
     - met
   * - ``model_rx``
     - ff_hot
     - at least 20 Ω
     - 105.4
     - 105.5
     - +85.52
     - met
   * - ``z_current_gain``
     - tt
     - 0.95 to 1.05
     - 0.9674
     - 0.9668
     - +0.01683
     - met
   * - ``z_current_gain``
     - ss_cold
     - 0.95 to 1.05
     - 0.9644
     - 0.9637
     - +0.01373
     - met
   * - ``z_current_gain``
     - ff_hot
     - 0.95 to 1.05
     - 0.9639
     - 0.9633
     - +0.01331
     - met
   * - ``overload_bits``
     - tt
     - 44 bits
     - 44
     - 44
     - +0
     - met
   * - ``overload_bits``
     - ss_cold
     - 44 bits
     - 44
     - 44
     - +0
     - met
   * - ``overload_bits``
     - ff_hot
     - 44 bits
     - 44
     - 44
     - +0
     - met
   * - ``overload_x_minus_y_positive``
     - tt
     - -20 to 20 mV
     - -2.404
     - -2.194
     - +17.81
     - met
   * - ``overload_x_minus_y_positive``
     - ss_cold
     - -20 to 20 mV
     - -2.76
     - -2.556
     - +17.44
     - met
   * - ``overload_x_minus_y_positive``
     - ff_hot
     - -20 to 20 mV
     - -2.138
     - -1.917
     - +18.08
     - met
   * - ``overload_x_minus_y_negative``
     - tt
     - -20 to 20 mV
     - 0.2899
     - -0.3009
     - +19.7
     - met
   * - ``overload_x_minus_y_negative``
     - ss_cold
     - -20 to 20 mV
     - 0.1962
     - -0.2222
     - +19.78
     - met
   * - ``overload_x_minus_y_negative``
     - ff_hot
     - -20 to 20 mV
     - 0.5929
     - -0.0751
     - +19.92
     - met

.. end results

4.3 Summary over the corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. begin summary

.. Written by scripts/datasheet.py in ``make datasheet`` on revision 69b9acf.

The least, typical (tt) and greatest figures over tt, ss_cold, ff_hot are
listed below, with every block extracted. Min and Max read 'no figure' unless
every corner gave one.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - Min
     - Typ
     - Max
   * - R_X at 100 kHz
     - Ω
     - 100.3
     - 100.3
     - 105.5
   * - \|Z_X\| at 1 MHz
     - Ω
     - 130.5
     - 142.7
     - 149.7
   * - Least Re(Z_X)
     - Ω
     - 25.16
     - 26.61
     - 28.64
   * - X - Y
     - mV
     - -1.399
     - -0.9132
     - -0.4793
   * - Delay, worst edge
     - ns
     - 12.63
     - 13.06
     - 14.12
   * - Offset, no mismatch
     - nA
     - -107.3
     - -9.003
     - 66.01
   * - N mirror loop phase margin
     - °
     - 62.8
     - 67.17
     - 67.17
   * - P mirror loop phase margin
     - °
     - 65.49
     - 70.52
     - 70.52
   * - N mirror delay
     - ns
     - 6.108
     - 6.636
     - 7.044
   * - P mirror delay
     - ns
     - 6.165
     - 7.117
     - 7.659
   * - Supply current
     - µA
     - 207.4
     - 214.8
     - 225.9

.. end summary

4.4 Operating currents
~~~~~~~~~~~~~~~~~~~~~~

I_q is the quiescent current of the output followers Mn2 and Mp2, I_F the
current of each folding source and I_M the current into each mirror input,
I_F - I_q. The specification describes a loop near 10 µA, but I_q is 31 µA,
because the margin of the loop and the impedance at 85 °C set it.
R_X / sigma(R_X) = (1 - L) / sigma(L) does not depend on R0, so the margin
needs 1 - L near 0.1. R0 rises with temperature near weak inversion, and
31 µA holds it near 0.93 kΩ at tt and 1.05 kΩ at 85 °C, where \|Z_X\| at
1 MHz is largest (design notes, note 41). A lower I_q would shrink the fold's offset term with I_F, but R0 would
rise and R_X with it. The currents are listed below at each corner.

.. begin currents

.. Written by scripts/datasheet.py in ``make datasheet`` on revision 69b9acf.

The currents of the conveyor, R0 and the loop gain are listed below at each
corner, from ``signoff sim sweeps/crossings.toml oppoint --schematic --corner
CORNER`` (build/datasheet/schematic/oppoint).

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - tt
     - ss_cold
     - ff_hot
   * - I_q, in Mn2 and Mp2
     - µA
     - 30.85
     - 30.41
     - 31.12
   * - I_F, each folding source
     - µA
     - 34.63
     - 34.41
     - 34.72
   * - I_M, N mirror input
     - µA
     - 3.788
     - 3.998
     - 3.6
   * - I_M, P mirror input
     - µA
     - 3.788
     - 4.074
     - 3.584
   * - R0
     - Ω
     - 925.6
     - 785.7
     - 1051
   * - Loop gain L
     - 
     - 0.8879
     - 0.8701
     - 0.8997

.. end currents

Every row of the specification is met at tt, ss_cold and ff_hot wherever it
applies, with every block extracted. Of the crossings outside CI (section 6),
only fs, 1.71 V, 85 °C misses a row, the delay, with 15.47 ns. The offset
sigma over 40 mismatch runs is 208 nA at tt against 250 nA (``signoff sim
signoff/slicer.toml offset --corner tt --samples 40 -j 1`` in ``make
datasheet``), and the own row holds 241 nA at ss_cold and 197 nA at ff_hot. The two stretch rows (\|Z_X\| at 1 MHz of at
most 50 Ω and an offset sigma of at most 100 nA) are missed and gate nothing.
The model's delay error is printed at ss_cold and ff_hot without a limit.

5. X impedance and decision
---------------------------

The X impedance of the extracted slicer is plotted in Figure 1 from 10 kHz to
1 GHz with the Norton source removed. The curves come from
``signoff sim sweeps/datasheet.toml zcurve --corner CORNER --samples 0 -j 1``,
whose deck repeats the AC run of the zx bench and writes Z_X at every point.
``sweeps/datasheet.toml`` includes ``signoff/slicer.toml`` and adds the two
plotting benches, so CI does not run them. The real part is least at 1 GHz,
where the wells on X and the wiring of the extracted blocks add capacitance.

.. figure:: datasheet_impedance.png

   Figure 1. \|Z_X\| and Re(Z_X) against frequency, every block extracted, from the
   zcurve bench at tt, ss_cold and ff_hot.

One decision is shown in Figure 2 at the corner whose decision run has the
longest delay, on its slower edge. The run is
``signoff sim sweeps/datasheet.toml decision --corner CORNER --samples 0 -j 1``
with the delay bench's stimulus cut to one rising and one falling step. On the
slowest edge, the falling one at ff_hot, X moves by about 13 mV within 4 ns of
the crossing and recovers over about 25 ns. Z waits at its lower clamp, about
60 mV below the threshold of z_gain, so it reaches the threshold without
slewing from a rail.
ZB swings through the threshold of the buffer, and OUT follows.

.. figure:: datasheet_decision.png

   Figure 2. X, Z, ZB and OUT on the slowest ±5 µA edge, every block extracted, from
   the decision bench.

5.1 Recovery from overload
~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``overload`` bench starts from the operating point, drives alternating
±5 µA bits from the Norton source, and adds +200 µA for 2 µs and later
-200 µA for 2 µs. Each overload ends where the next bit takes the opposite
sign. With every block extracted all 44 bits after the two overloads are
decided correctly at tt, ss_cold and ff_hot, and X - Y 1 µs after the
overloads is -2.2 and -0.3 mV at tt, -2.6 and -0.2 mV at ss_cold and -1.9 and
-0.1 mV at ff_hot, and within 3 mV 10 µs after them (``make datasheet``,
revision 69b9acf). The servo's boost, which would move YS at about 50 mV/µs
while X is driven past its rails, acts only in the first 30 µs or so after the
supply ramp, so an overload moves YS only through the slow main pair. An
overload inside that window still moves YS (``signoff/pending``,
``overload_after_power_up``).

6. Corner crossings
-------------------

The crossings of process, supply, temperature and passives that the
specification's ranges allow are run by ``make crossings`` on the zx, delay,
prbs, offset and mirror_loop benches, together with the three corners at an
IREF of 8 µA and 12 µA. The offset bench without mismatch gives the
systematic offset. Figures marked '(out)' lie outside a budget of the
architecture, such as R_X of 100 Ω to 160 Ω or a delay of 12.5 ns, or outside
a limit of the specification.

The crossings are the skewed corners at both supplies and temperatures, ss
and ff against the other supply and temperature with typical passives and with
their own corner's passives, tt at both supplies and temperatures, and the
slow and fast corners with the passives of the other one. Every crossing
decides all 100 PRBS bits, also at IREF of 8 µA and 12 µA. \|Z_X\| at 1 MHz
is at most 186.1 Ω (fs, 1.71 V, 85 °C) and 182.8 Ω at ss, 1.89 V, 85 °C with
high R and C, and the least Re(Z_X) is at least 21.97 Ω (fs, 1.71 V, 85 °C).
The delay misses the limit of 15 ns at one crossing, with 15.47 ns at fs,
1.71 V, 85 °C on the falling edge, and meets it at fs, 1.89 V, 85 °C with
14.9998 ns, at the limit. The miss stands open in ``signoff/pending``
(``crossing:delay_hot``), and the attempts on it are in the design notes,
notes 37 and 41. The systematic offset lies within -214 nA to +66 nA, beyond
the budget of ±200 nA at fs, 1.89 V, 85 °C. With IREF at 8 µA every current
of the slicer falls with the reference, and the delay reaches 19.1 ns at tt,
17.1 ns at ss_cold and 21.9 ns at ff_hot, beyond the limit that the
specification sets at 10 µA, while \|Z_X\| stays within 199.0 Ω and the
least Re(Z_X) above 21.5 Ω. At 12 µA every figure is within its limit.

.. begin crossings

.. Written by scripts/datasheet.py in ``make datasheet`` on revision 69b9acf.

The corner crossings are copied below from ``doc/crossings.rst``, which ``make
crossings`` wrote on revision 4226bb6. Every figure there comes from the
extracted blocks, one bench at one corner, and '(out)' marks a figure outside
its limit or budget.

The figures of the zx bench at each crossing are listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - R_X
     - Re 1 MHz
     - Im 1 MHz
     - abs 1 MHz
     - least Re
     - X - Y
   * - tt
     - 100.3
     - 117.9
     - 80.27
     - 142.7
     - 26.61
     - -0.9132
   * - ss_cold
     - 102.4
     - 117.7
     - 56.45
     - 130.5
     - 28.64
     - -1.399
   * - ff_hot
     - 105.5
     - 120.8
     - 88.51
     - 149.7
     - 25.16
     - -0.4793
   * - sf_cold_low
     - 96.74 (out)
     - 117
     - 59.17
     - 131.1
     - 30.46
     - -0.8286
   * - sf_cold_high
     - 91.23 (out)
     - 109.3
     - 58.64
     - 124
     - 30.88
     - 0.5884
   * - sf_hot_low
     - 127.8
     - 144.1
     - 87.48
     - 168.5
     - 25.37
     - -0.3015
   * - sf_hot_high
     - 125.2
     - 140.4
     - 87.83
     - 165.6
     - 25.56
     - 1.136
   * - fs_cold_low
     - 84.9 (out)
     - 97.95
     - 55.62
     - 112.6
     - 29.02
     - -2.8
   * - fs_cold_high
     - 77.86 (out)
     - 87.48
     - 54.64
     - 103.1
     - 29.37
     - -1.511
   * - fs_hot_low
     - 94.68 (out)
     - 148.2
     - 112.5
     - 186.1
     - 21.97
     - -2.448
   * - fs_hot_high
     - 117.3
     - 133.5
     - 95.25
     - 164
     - 22.15
     - -1.1
   * - ss_cold_high
     - 91.25 (out)
     - 103.1
     - 52.75
     - 115.8
     - 28.98
     - -0.06631
   * - ss_hot_low
     - 134.4
     - 150.4
     - 86.47
     - 173.5
     - 22.42
     - -0.9238
   * - ff_hot_low
     - 109.4
     - 127.5
     - 96.3
     - 159.8
     - 24.97
     - -1.883
   * - ff_cold_high
     - 76.28 (out)
     - 86.78
     - 57.82
     - 104.3
     - 32.94
     - -0.9453
   * - ss_hot_high
     - 130.5
     - 147.7
     - 92.56
     - 174.3
     - 22.6
     - 0.4485
   * - ss_cold_high_slow_rc
     - 95.75 (out)
     - 108
     - 55.11
     - 121.2
     - 29
     - -0.06631
   * - ss_hot_low_slow_rc
     - 140.6
     - 157.5
     - 90.9
     - 181.9
     - 22.43
     - -0.9238
   * - ss_hot_high_slow_rc
     - 136.9
     - 155.1
     - 96.84
     - 182.8
     - 22.61
     - 0.4485
   * - ff_hot_low_fast_rc
     - 101.6
     - 118.7
     - 91.8
     - 150
     - 24.95
     - -1.883
   * - ff_cold_high_fast_rc
     - 70.53 (out)
     - 80.62
     - 55.49
     - 97.87
     - 32.92
     - -0.9453
   * - tt_cold_low
     - 89.16 (out)
     - 101.3
     - 53.51
     - 114.5
     - 30.67
     - -1.853
   * - tt_cold_high
     - 83.34 (out)
     - 92.97
     - 53.08
     - 107.1
     - 31.09
     - -0.5049
   * - tt_hot_low
     - 120.9
     - 137.9
     - 92.69
     - 166.2
     - 23.6
     - -1.399
   * - tt_hot_high
     - 121.6
     - 136.7
     - 90.22
     - 163.8
     - 23.79
     - -0.0119
   * - ss_cold_low_rc
     - 92.58 (out)
     - 107.2
     - 52.11
     - 119.2
     - 28.61
     - -1.399
   * - ff_hot_high_rc
     - 119.5
     - 136.8
     - 97.87
     - 168.2
     - 25.19
     - -0.4793
   * - tt_iref_ua_8.0
     - 124.1
     - 144.5
     - 108.2
     - 180.5
     - 22.78
     - -0.8748
   * - tt_iref_ua_12.0
     - 89.84 (out)
     - 98.92
     - 52.21
     - 111.9
     - 30
     - -0.9406
   * - ss_cold_iref_ua_8.0
     - 124.1
     - 144.9
     - 80.85
     - 166
     - 24.49
     - -1.377
   * - ss_cold_iref_ua_12.0
     - 89.05 (out)
     - 101.4
     - 43.19
     - 110.2
     - 32.29
     - -1.413
   * - ff_hot_iref_ua_8.0
     - 125.9
     - 149.7
     - 131.2
     - 199
     - 21.53
     - -0.4293
   * - ff_hot_iref_ua_12.0
     - 92.17 (out)
     - 103
     - 64.8
     - 121.7
     - 28.37
     - -0.5176

The figures of the delay bench at each crossing are listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - delay
   * - tt
     - 13.06 (out)
   * - ss_cold
     - 12.63 (out)
   * - ff_hot
     - 14.12 (out)
   * - sf_cold_low
     - 12.97 (out)
   * - sf_cold_high
     - 12
   * - sf_hot_low
     - 14.69 (out)
   * - sf_hot_high
     - 14.48 (out)
   * - fs_cold_low
     - 11.61
   * - fs_cold_high
     - 11.44
   * - fs_hot_low
     - 15.47 (out)
   * - fs_hot_high
     - 15 (out)
   * - ss_cold_high
     - 11.82
   * - ss_hot_low
     - 14.53 (out)
   * - ff_hot_low
     - 14.63 (out)
   * - ff_cold_high
     - 11.37
   * - ss_hot_high
     - 14.29 (out)
   * - ss_cold_high_slow_rc
     - 11.77
   * - ss_hot_low_slow_rc
     - 14.55 (out)
   * - ss_hot_high_slow_rc
     - 14.3 (out)
   * - ff_hot_low_fast_rc
     - 14.37 (out)
   * - ff_cold_high_fast_rc
     - 11.41
   * - tt_cold_low
     - 11.86
   * - tt_cold_high
     - 11.5
   * - tt_hot_low
     - 14.39 (out)
   * - tt_hot_high
     - 14.2 (out)
   * - ss_cold_low_rc
     - 12.55 (out)
   * - ff_hot_high_rc
     - 14.58 (out)
   * - tt_iref_ua_8.0
     - 19.14 (out)
   * - tt_iref_ua_12.0
     - 10.38
   * - ss_cold_iref_ua_8.0
     - 17.07 (out)
   * - ss_cold_iref_ua_12.0
     - 10.64
   * - ff_hot_iref_ua_8.0
     - 21.87 (out)
   * - ff_hot_iref_ua_12.0
     - 11.57

The figures of the prbs bench at each crossing are listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - bits
   * - tt
     - 100
   * - ss_cold
     - 100
   * - ff_hot
     - 100
   * - sf_cold_low
     - 100
   * - sf_cold_high
     - 100
   * - sf_hot_low
     - 100
   * - sf_hot_high
     - 100
   * - fs_cold_low
     - 100
   * - fs_cold_high
     - 100
   * - fs_hot_low
     - 100
   * - fs_hot_high
     - 100
   * - ss_cold_high
     - 100
   * - ss_hot_low
     - 100
   * - ff_hot_low
     - 100
   * - ff_cold_high
     - 100
   * - ss_hot_high
     - 100
   * - ss_cold_high_slow_rc
     - 100
   * - ss_hot_low_slow_rc
     - 100
   * - ss_hot_high_slow_rc
     - 100
   * - ff_hot_low_fast_rc
     - 100
   * - ff_cold_high_fast_rc
     - 100
   * - tt_cold_low
     - 100
   * - tt_cold_high
     - 100
   * - tt_hot_low
     - 100
   * - tt_hot_high
     - 100
   * - ss_cold_low_rc
     - 100
   * - ff_hot_high_rc
     - 100
   * - tt_iref_ua_8.0
     - 100
   * - tt_iref_ua_12.0
     - 100
   * - ss_cold_iref_ua_8.0
     - 100
   * - ss_cold_iref_ua_12.0
     - 100
   * - ff_hot_iref_ua_8.0
     - 100
   * - ff_hot_iref_ua_12.0
     - 100

The figures of the offset bench at each crossing are listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - systematic offset (nA)
     - hysteresis (nA)
   * - tt
     - -9.003
     - 10.01
   * - ss_cold
     - 66.01
     - 13.98
   * - ff_hot
     - -107.3
     - 2.603
   * - sf_cold_low
     - 61.66
     - 13.31
   * - sf_cold_high
     - 17.5
     - 13
   * - sf_hot_low
     - 13.49
     - 10.92
   * - sf_hot_high
     - 5.006
     - 10.01
   * - fs_cold_low
     - -1.503
     - 10.99
   * - fs_cold_high
     - -9.502
     - 11
   * - fs_hot_low
     - -196.1
     - 2.689
   * - fs_hot_high
     - -213.8 (out)
     - 2.824
   * - ss_cold_high
     - 20
     - 14
   * - ss_hot_low
     - 17.05
     - 10.1
   * - ff_hot_low
     - -101.4
     - 2.69
   * - ff_cold_high
     - -8.488
     - 10.98
   * - ss_hot_high
     - 5.002
     - 10.01
   * - ss_cold_high_slow_rc
     - 20
     - 14
   * - ss_hot_low_slow_rc
     - 17.5
     - 10.99
   * - ss_hot_high_slow_rc
     - 5.061
     - 10.12
   * - ff_hot_low_fast_rc
     - -101.5
     - 2.565
   * - ff_cold_high_fast_rc
     - -8.492
     - 10.98
   * - tt_cold_low
     - 18
     - 12
   * - tt_cold_high
     - 3.99
     - 12.02
   * - tt_hot_low
     - -12.56
     - 4.974
   * - tt_hot_high
     - -11.45
     - 5.077
   * - ss_cold_low_rc
     - 65.5
     - 13
   * - ff_hot_high_rc
     - -107.1
     - 2.806
   * - tt_iref_ua_8.0
     - -12.5
     - 11
   * - tt_iref_ua_12.0
     - -1.002
     - 9.996
   * - ss_cold_iref_ua_8.0
     - 16
     - 14
   * - ss_cold_iref_ua_12.0
     - 189.5
     - 13
   * - ff_hot_iref_ua_8.0
     - -105.8
     - 3.019
   * - ff_hot_iref_ua_12.0
     - -106.9
     - 2.303

The figures of the mirror_loop bench at each crossing are listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - N margin
     - P margin
     - N unity (MHz)
     - P unity (MHz)
     - N delay
     - P delay
   * - tt
     - 67.17
     - 70.52
     - 31.57
     - 32.41
     - 6.636 (out)
     - 7.117 (out)
   * - ss_cold
     - 65.78
     - 70.24
     - 39.54
     - 44.23
     - 6.108 (out)
     - 6.165 (out)
   * - ff_hot
     - 62.8
     - 65.49
     - 26.92
     - 27.65
     - 7.044 (out)
     - 7.659 (out)
   * - sf_cold_low
     - 66.85
     - 67.59
     - 38.65
     - 45.85
     - 5.525 (out)
     - 5.605 (out)
   * - sf_cold_high
     - 66.77
     - 67.29
     - 38.44
     - 45.68
     - 5.527 (out)
     - 5.637 (out)
   * - sf_hot_low
     - 67.8
     - 72.02
     - 27.35
     - 27.33
     - 7.474 (out)
     - 8.136 (out)
   * - sf_hot_high
     - 67.9
     - 71.66
     - 27.3
     - 27.6
     - 7.459 (out)
     - 8.109 (out)
   * - fs_cold_low
     - 65.08
     - 67.79
     - 38.05
     - 42.2
     - 5.753 (out)
     - 5.857 (out)
   * - fs_cold_high
     - 64.69
     - 67.43
     - 37.74
     - 42.13
     - 5.771 (out)
     - 5.911 (out)
   * - fs_hot_low
     - 67.02
     - 71.75
     - 26.55
     - 25.73
     - 7.809 (out)
     - 8.429 (out)
   * - fs_hot_high
     - 67.28
     - 71.36
     - 26.57
     - 26.16
     - 7.747 (out)
     - 8.337 (out)
   * - ss_cold_high
     - 65.38
     - 66.33
     - 38.14
     - 45.03
     - 5.497 (out)
     - 5.629 (out)
   * - ss_hot_low
     - 66.74
     - 70.73
     - 27.42
     - 27.51
     - 7.358 (out)
     - 7.935 (out)
   * - ff_hot_low
     - 68.15
     - 73.02
     - 26.3
     - 25.33
     - 7.898 (out)
     - 8.585 (out)
   * - ff_cold_high
     - 64.88
     - 68.33
     - 38.55
     - 42.36
     - 5.797 (out)
     - 5.921 (out)
   * - ss_hot_high
     - 66.91
     - 70.37
     - 27.48
     - 27.91
     - 7.336 (out)
     - 7.912 (out)
   * - ss_cold_high_slow_rc
     - 65.36
     - 69.78
     - 39.95
     - 44.86
     - 6.111 (out)
     - 6.215 (out)
   * - ss_hot_low_slow_rc
     - 70.34
     - 77.09
     - 27.35
     - 25.92
     - 8.166 (out)
     - 8.771 (out)
   * - ss_hot_high_slow_rc
     - 70.44
     - 76.73
     - 27.43
     - 26.36
     - 8.147 (out)
     - 8.751 (out)
   * - ff_hot_low_fast_rc
     - 62.66
     - 65.87
     - 26.88
     - 27.22
     - 7.082 (out)
     - 7.73 (out)
   * - ff_cold_high_fast_rc
     - 62.73
     - 62.57
     - 37.67
     - 43.55
     - 5.19 (out)
     - 5.335 (out)
   * - tt_cold_low
     - 64.97
     - 67.51
     - 39.04
     - 43.8
     - 5.608 (out)
     - 5.735 (out)
   * - tt_cold_high
     - 64.96
     - 67.21
     - 38.6
     - 43.77
     - 5.634 (out)
     - 5.779 (out)
   * - tt_hot_low
     - 67.41
     - 71.84
     - 27.07
     - 26.62
     - 7.606 (out)
     - 8.255 (out)
   * - tt_hot_high
     - 67.55
     - 71.49
     - 26.97
     - 26.89
     - 7.587 (out)
     - 8.212 (out)
   * - ss_cold_low_rc
     - 61.83
     - 60.66
     - 37.45
     - 45.85
     - 4.932 (out)
     - 5.045 (out)
   * - ff_hot_high_rc
     - 70.93
     - 78.91
     - 26.37
     - 24.27
     - 8.724 (out)
     - 9.415 (out)
   * - tt_iref_ua_8.0
     - 67.09
     - 69.83
     - 23.52
     - 24.44
     - 8.245 (out)
     - 8.914 (out)
   * - tt_iref_ua_12.0
     - 65.42
     - 70.16
     - 41.26
     - 41.42
     - 5.59 (out)
     - 5.938 (out)
   * - ss_cold_iref_ua_8.0
     - 69.4
     - 72.36
     - 28.52
     - 32.37
     - 7.475 (out)
     - 7.648 (out)
   * - ss_cold_iref_ua_12.0
     - 62.19
     - 65.51
     - 52.24
     - 60.73
     - 5.268 (out)
     - 5.208 (out)
   * - ff_hot_iref_ua_8.0
     - 60.89
     - 64.52
     - 20.79
     - 21.39
     - 8.834 (out)
     - 9.624 (out)
   * - ff_hot_iref_ua_12.0
     - 63.87
     - 66.05
     - 33.81
     - 34.37
     - 5.881 (out)
     - 6.36 (out)

.. end crossings

Power-up is recorded by ``make startup`` at the same corners and crossings.
Its deck ramps the supply from 0 V in 1 µs with Y already held, starts with no
operating point and leaves the Norton source at rest for 1.5 ms. The servo
starts at zero correction and nulls X - Y through YS. Its boost carries up to
about 1 µA into YS while \|X - Y\| exceeds about 14 mV, so X - Y reaches its
settled value within about 10 µs (11 µs at fs, 1.71 V, 85 °C). Within the
first 55 µs X - Y stays near the edge of the dead zone (-5 to -16 mV, an input
current of up to 0.16 µA), and a timer ends the boost about 30 µs after the
ramp. The main pair alone then brings X - Y within 3 mV after 263 to 302 µs at
the three corners and up to 562 µs at fs, 1.71 V, -40 °C, later than the 240
to 270 µs with the boost always on (``signoff/pending``, ``servo_settling``).
The figures below are copied from ``doc/startup.rst``, which names the
revision that it ran on. ``make startup`` has not been run since I_1, I_q and
I_F were raised by a fifth (design notes, note 41). A receiver
should allow 15 µs after the supply reaches its level before it relies on
the first bit.

.. begin startup

.. Written by scripts/datasheet.py in ``make datasheet`` on revision 69b9acf.

The figures below are copied from ``doc/startup.rst``, which ``make startup``
wrote on revision ffda874, with every block extracted.

.. list-table::
   :header-rows: 1

   * - Corner
     - settled after (us)
     - X - Y at 5 us
     - X - Y at 55 us
     - X - Y settled
     - YS - Y settled
   * - tt
     - 2.814
     - -4.225
     - -13.4
     - -0.9326
     - 74.99
   * - ss_cold
     - 3.063
     - 2.69
     - -9.291
     - -1.415
     - -84.89
   * - ff_hot
     - 5.539
     - -23.24
     - -11.77
     - -0.5002
     - 218.6
   * - sf_cold_low
     - 3.818
     - 10.55
     - -5.248
     - -0.8445
     - -197.4
   * - sf_cold_high
     - 3.716
     - 11.13
     - -4.75
     - 0.5723
     - -197.5
   * - sf_hot_low
     - 1.411
     - 1.087
     - -9.02
     - -0.3198
     - -32.54
   * - sf_hot_high
     - 2.23
     - 1.375
     - -8.31
     - 1.117
     - -33.01
   * - fs_cold_low
     - 4.019
     - -12.68
     - -15.74
     - -2.817
     - 171.8
   * - fs_cold_high
     - 3.667
     - -11.44
     - -13.82
     - -1.528
     - 171.4
   * - fs_hot_low
     - 10.93
     - -105.1
     - -12.75
     - -2.47
     - 335.4 (out)
   * - fs_hot_high
     - 10.7
     - -97.82
     - -11.33
     - -1.123
     - 334.7 (out)
   * - ss_cold_high
     - 2.86
     - 2.545
     - -10.17
     - -0.08187
     - -85.18
   * - ss_hot_low
     - 3.409
     - -7.053
     - -13.83
     - -0.9432
     - 78.58
   * - ff_hot_low
     - 7.149
     - -33.34
     - -12.6
     - -1.904
     - 219.2
   * - ff_cold_high
     - 2.156
     - -1.604
     - -12.89
     - -0.9622
     - 54.39
   * - ss_cold_low_rc
     - 2.835
     - 0.5311
     - -13.31
     - -1.414
     - -84.89
   * - ff_hot_high_rc
     - 8.328
     - -41.04
     - -11.03
     - -0.5022
     - 218.6

.. end startup

YS - Y is marked '(out)' at fs, 85 °C, where the settled correction passes
the servo's design range of 0.3 V. X - Y is still held within 3 mV there, and
the budget stands open in ``signoff/pending``.

7. Mismatch
-----------

Mismatch runs use 40 fixed seeds of the PDK's threshold mismatch on the
extracted view. The zx and offset benches are run with ``--samples 40`` at
every corner. The offset of a run is the mean of the toggle points of a slow
ramp up and down through zero.

.. begin spreads

.. Written by scripts/datasheet.py in ``make datasheet`` on revision 69b9acf.

The spreads over the mismatch runs are listed below, from ``signoff sim
signoff/slicer.toml zx`` and ``offset`` with ``--samples 40 -j 1`` at each
corner, every block extracted. The sigma is that of a sample (n - 1 in the
denominator), as the sign-off tool takes it. The nominal figure comes from the
run of the same bench and corner without mismatch.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Nominal
     - Runs
     - Mean
     - Sigma
     - Least
     - Largest
   * - Least Re(Z_X) (Ω)
     - tt
     - 26.61
     - 40 of 40
     - 26.61
     - 0.1125
     - 26.37
     - 26.85
   * - Least Re(Z_X) (Ω)
     - ss_cold
     - 28.64
     - 40 of 40
     - 28.65
     - 0.1643
     - 28.36
     - 29.06
   * - Least Re(Z_X) (Ω)
     - ff_hot
     - 25.16
     - 40 of 40
     - 25.16
     - 0.09603
     - 24.94
     - 25.36
   * - R_X at 100 kHz (Ω)
     - tt
     - 100.3
     - 40 of 40
     - 104.6
     - 11.74
     - 83.47
     - 128.3
   * - R_X at 100 kHz (Ω)
     - ss_cold
     - 102.4
     - 40 of 40
     - 103
     - 11.89
     - 78.75
     - 128.5
   * - R_X at 100 kHz (Ω)
     - ff_hot
     - 105.5
     - 40 of 40
     - 106.5
     - 11.93
     - 87.16
     - 129.8
   * - \|Z_X\| at 1 MHz (Ω)
     - tt
     - 142.7
     - 40 of 40
     - 137
     - 9.494
     - 122.5
     - 156.6
   * - \|Z_X\| at 1 MHz (Ω)
     - ss_cold
     - 130.5
     - 40 of 40
     - 131.3
     - 9.844
     - 114.6
     - 151.4
   * - \|Z_X\| at 1 MHz (Ω)
     - ff_hot
     - 149.7
     - 40 of 40
     - 150.3
     - 9.509
     - 137.2
     - 171.7
   * - Offset (nA)
     - tt
     - -9.003
     - 40 of 40
     - -23.97
     - 208.4
     - -417.5
     - 452
   * - Offset (nA)
     - ss_cold
     - 66.01
     - 40 of 40
     - 53.73
     - 241
     - -387.7
     - 621.5
   * - Offset (nA)
     - ff_hot
     - -107.3
     - 40 of 40
     - -136.7
     - 196.6
     - -496.2
     - 270.5

.. end spreads

The least real part of Z_X barely moves under mismatch, because it lies at
1 GHz, where the loop no longer acts and the capacitance at X sets it. R_X at
100 kHz carries the spread of the loop gain, and \|Z_X\| at 1 MHz follows it.
R_X over its sigma is 8.5 at tt, 8.6 at ss_cold and 8.8 at ff_hot against a
budget of 6, with the nominal R_X of the run without mismatch. The largest
\|Z_X\| at 1 MHz of the 40 runs is 172 Ω, at ff_hot. The offset of the
40 runs at tt lies between -418 nA and +452 nA, as Figure 3 shows.

.. figure:: datasheet_offset.png

   Figure 3. Offset of the 40 mismatch runs at tt against the normal quantile,
   every block extracted, from ``signoff sim signoff/slicer.toml offset --corner tt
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

.. begin model

.. Written by scripts/datasheet.py in ``make datasheet`` on revision 69b9acf.

The card of the Verilog-A model fitted at each corner is listed below, as
printed by ``signoff sim signoff/slicer.toml model --corner CORNER --samples 0
-j 1`` with every block extracted (build/datasheet/extracted/model).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit
     - tt
     - ss_cold
     - ff_hot
   * - ``r_x``
     - Ω
     - 100.3
     - 102.4
     - 105.5
   * - ``l_x``
     - µH
     - 15.75
     - 13.03
     - 17.17
   * - ``r_p``
     - Ω
     - 1108
     - 854.3
     - 1464
   * - ``i_os``
     - nA
     - -9.003
     - 66.01
     - -107.3
   * - ``gain_z``
     - 
     - 0.9681
     - 0.9654
     - 0.9662
   * - ``t_z``
     - ns
     - 11.42
     - 10.16
     - 12.46
   * - ``c_z``
     - fF
     - 38.94
     - 37.55
     - 8.981
   * - ``v_hi``
     - V
     - 0.9245
     - 0.8691
     - 1.043
   * - ``v_lo``
     - V
     - 0.8495
     - 0.7447
     - 0.961
   * - ``v_soft``
     - mV
     - 7.013
     - 25.63
     - 8.979
   * - ``v_th``
     - V
     - 0.8909
     - 0.7733
     - 1.019
   * - ``v_wide``
     - mV
     - 0.2034
     - 0.1103
     - 0.5216
   * - ``t_out``
     - ns
     - 3.314
     - 8.61
     - 1.964
   * - ``idd``
     - µA
     - 214.9
     - 204.2
     - 223.7

.. end model

.. begin agreement

.. Written by scripts/datasheet.py in ``make datasheet`` on revision 69b9acf.

The model is set against the transistors below, from the same model runs. The
transistor figures come from the slicer with every block extracted, the model
figures from the fitted card alone.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - tt
     - ss_cold
     - ff_hot
   * - \|Z_X\| at 1 MHz, model
     - Ω
     - 146.7
     - 136.8
     - 156.1
   * - \|Z_X\| at 1 MHz, transistors
     - Ω
     - 142.7
     - 130.5
     - 149.7
   * - R_X, model
     - Ω
     - 100.4
     - 102.5
     - 105.6
   * - R_X, transistors
     - Ω
     - 100.3
     - 102.4
     - 105.5
   * - Delay, model
     - ns
     - 14.25
     - 17.27
     - 13.76
   * - Delay, transistors
     - ns
     - 13.06
     - 12.63
     - 14.12
   * - Delay error
     - \%
     - 9.106
     - 36.7
     - 2.513

.. end agreement

The model's delay is held to the transistors' at tt by the row ``model_delay``
(section 4.2). At ss_cold and ff_hot its error is printed and gates nothing.
The model's \|Z_X\| at 1 MHz stays within 6.4 Ω of the transistors' at
every corner. The fitted R_X (``r_x``, read at 100 kHz from the transistors) is the
figure of the own row ``model_rx``, and the R_X of the card in an AC run of the
model alone agrees with it within 0.1 Ω. Figure 4 shows the edge at tt.

.. figure:: datasheet_model.png

   Figure 4. OUT of the model and of the transistors on the slower edge at tt,
   from ``signoff sim signoff/slicer.toml model --corner tt --samples 0 -j 1``.
   The transistors are the slicer with every block extracted, and the model is
   the card fitted in the same run.

9. Long records on the model
----------------------------

Bit errors over 10^4 PRBS7 bits at 2 Mb/s and the toggle point under a slow
sweep are taken on the model, fitted at each corner, by ``make records``
(``doc/records.rst``, revision ce9ec4c, where only the core was drawn). They
were not run again with every block drawn, nor after I_1, I_q and I_F were
raised by a fifth (design notes, note 41). Gaussian noise is added to the
input current, with the rms of a ``.noise`` run of the transistors (extracted
core, Z held at the threshold of z_gain, 500 Hz to 50 MHz, source resistor
silent).
OUT is read at 0.75 of each bit. The bit errors are listed below.

.. list-table::
   :header-rows: 1

   * - Amplitude
     - tt
     - ss_cold
     - ff_hot
   * - ±5 µA
     - 0 of 10^4
     - 0 of 10^4
     - 0 of 10^4
   * - ±2 µA
     - 0 of 10^4
     - 0 of 10^4
     - 0 of 10^4
   * - ±1 µA
     - 0 of 10^4
     - 0 of 10^4
     - 0 of 10^4
   * - ±0.5 µA
     - 0 of 10^4
     - 0 of 10^4
     - 0 of 10^4

The noise and the toggle points, all in nA, are listed below.

.. list-table::
   :header-rows: 1

   * - Figure (nA)
     - tt
     - ss_cold
     - ff_hot
   * - Input noise, rms (transistors)
     - 44.2
     - 39.9
     - 46.6
   * - Toggle point under a slow sweep (model)
     - -11.1
     - 50.3
     - -31.0
   * - Toggle point less i_os
     - -0.05
     - -0.19
     - 0.01

No amplitude down to ±0.5 µA gives an error, because the offset of the run
without mismatch is at most 50 nA and the input noise about 45 nA rms. The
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
       lifts the loop gain toward 1. The fitted model's R_X falls from
       101.2 Ω to 14.0 Ω at tt and from 110.3 Ω to 0.4 Ω at ff_hot (model
       bench on the patched copy and on the clean design of revision ce9ec4c,
       with only the core drawn)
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

Every block is drawn in Magic from the PDK's device generators by a short
script, ``layout/NAME.tcl``, which reads the block's floorplan from
``layout/NAME_table.tcl`` and draws it through ``layout/cell.tcl``. The sizes
of the devices are never typed there. ``scripts/layout_table.py`` derives the
device table of each block from its schematic's netlist, so a slip in the
schematic is drawn in the layout too. Every port is labelled on metal 2 at the
edge of its block that faces the block it connects to. In the core, the trunk
of Z keeps 5 µm from the wells and each track of Z has a free slot on each
side, because Z swings over most of the supply at rest. Z then couples
0.045 fF into YS, 0.44 fF into MP and at most 0.18 fF into any other net of
the loop (``signoff extract signoff/conveyor_core.toml conveyor_core``). The blocks, their areas
and their checks are listed below, from ``signoff run`` of each block's own
configuration.

.. list-table::
   :header-rows: 1

   * - Block
     - Area (µm²)
     - Devices in LVS
     - Matching drawn
   * - bias
     - 11,338
     - 81
     - the IREF diode with every n unit on its gate, and the VBP diode with
       every p unit on VBP, common-centroid with dummies
   * - servo
     - 33,003
     - 79
     - input pair and boost pair between dummies, Cint as a 4 by 4 grid of
       MIM units
   * - fold
     - 7,283
     - 32
     - nfet sinks and pfet sources common-centroid with dummies, the
       cascodes beside them
   * - conveyor_core
     - 29,455
     - 184
     - P and N mirrors common-centroid with dummies, loop pairs in their own
       wells
   * - z_gain
     - 144
     - 4
     - none, one row of devices
   * - out_buffer
     - 128
     - 4
     - none, one row of devices

DRC (KLayout and Magic) finds no error in any block, and LVS matches every
block with its schematic. Each block's configuration, ``signoff/NAME.toml``,
also runs one bench of the slicer with that block extracted and the others as
schematics, against its own locked row: 100 PRBS bits with the bias drawn, the
delay with the fold, z_gain or out_buffer drawn, and the least Re(Z_X) with
the servo drawn. The gate lines GN and GP
and the servo's well NW carry labels, so the extracted netlists keep their
names for the benches.

11.1 Floorplan
~~~~~~~~~~~~~~

The bias stands at the left, and a column of blocks between it and the core
holds the fold, with z_gain and out_buffer below it and the servo above it.
Each block is raised so that its ports line up with those of the same nets on
the core, the fold first, because its four nets to the core set the mirrors'
speed. The floorplan is 619.1 µm by 326.6 µm, and the blocks cover 81,352 µm².
The top level ``design/slicer.spice`` carries the load of every net between
blocks, from its half-perimeter length at 0.171 fF/µm, twice that of a metal 3
track over substrate. The bias lines carry 3.8 to 51.4 fF, X 20.2 fF and YS
16.6 fF, and the signal nets between the fold, the core and z_gain 1.9 to
12.4 fF. The table of every net is the floorplan record written by
``make floorplan``.

.. figure:: floorplan.png

   Figure 5. Floorplan of the six blocks, with their ports, from
   ``make floorplan``.

.. figure:: conveyor_core.png

   Figure 6. Layout of the conveyor core.

.. figure:: bias.png

   Figure 7. Layout of the bias.

.. figure:: servo.png

   Figure 8. Layout of the servo, with Cint above the devices.

.. figure:: fold.png

   Figure 9. Layout of the fold.

.. figure:: z_gain.png

   Figure 10. Layout of z_gain.

.. figure:: out_buffer.png

   Figure 11. Layout of out_buffer.

The pictures are drawn by ``make pictures`` with ``layout/png.py`` from the GDS
of ``make layout``.

11.2 From schematic blocks to drawn blocks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below set the slicer with every block as a schematic against the
slicer with every block drawn. Both come from the zx, delay and supply
benches of ``make datasheet`` on revision 69b9acf, and the schematic view
keeps the floorplan's loads between blocks.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Schematic blocks
     - Every block drawn
   * - \|Z_X\| at 1 MHz
     - tt / ss_cold / ff_hot
     - 130 / 126 / 140 Ω
     - 143 / 131 / 150 Ω
   * - Least Re(Z_X)
     - tt / ss_cold / ff_hot
     - 51.2 / 53.4 / 48.9 Ω
     - 26.6 / 28.6 / 25.2 Ω
   * - Delay, worst edge
     - tt / ss_cold / ff_hot
     - 9.6 / 8.8 / 10.6 ns
     - 13.1 / 12.6 / 14.1 ns
   * - Supply current
     - tt / ss_cold / ff_hot
     - 214.6 / 207.3 / 225.3 µA
     - 214.8 / 207.4 / 225.9 µA

Drawing the blocks adds wiring at X, at the folded nodes and at Z, which slows
the mirrors and the output stage. The least Re(Z_X) lies at 1 GHz, where the
wells on X and the drawn blocks' wiring add capacitance.

12. Verification scope
----------------------

CI builds the netlists, the layouts and the model from source and runs
``signoff run`` on ``signoff/slicer.toml`` and on the configuration of every
drawn block at tt, ss_cold and ff_hot, with 40 mismatch runs where a row asks
for them. The tables of this datasheet come from ``make datasheet`` outside CI,
which reruns the same benches one at a time, so its figures can be set against
the tables that CI leaves in ``build/signoff/``. Rows that are missed or not yet
built stand in ``signoff/pending`` with their reason. So do the design budgets
that are missed (keys beginning ``budget:``) and the crossings where a limit is
missed (keys beginning ``crossing:``). They gate nothing in CI, and every row
of the specification is met at the three corners with them missed.

This revision has no digital logic, because no logic acts while the slicer
runs. The specification's logic checks (the reset test in Icarus, the OpenROAD
flow and its slack at the slow and fast corners) therefore do not apply. The
offset is not trimmed, and an offset trim comes in a later revision.

Noise enters only the long records of section 9, because ngspice devices are
silent in transient. Its size there is an estimate from a ``.noise`` run of the
transistors. The model is held to the
transistors on delay at tt only, and its X impedance and its delay at ss_cold
and ff_hot are printed without a limit. The routes between blocks are not
drawn, so the top level carries their loads from the floorplan's lengths.
