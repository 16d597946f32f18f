<!-- ==============================================================================
     README.md    tourmaline-slicer, SKY130 data slicer
     ============================================================================== -->

# tourmaline-slicer

tourmaline-slicer is the data slicer of a SKY130 OOK receiver. It is a
continuous-time current comparator that turns the envelope detector's ±5 µA
baseband current into a logic bit at 2 Mb/s, with no offset trim. Its input X
is held by a class AB translinear second-generation current conveyor of
low-threshold devices, wrapped in current positive feedback. The feedback
lowers the X resistance from R0 of about 0.93 kΩ to about 104 Ω at a loop gain
near 0.89 (`make oppoint`, schematic, tt). Each loop device is a composite of
two stacked devices on one gate, so the loop gain is held by device ratios
rather than by drain voltages. The fold carries the conveyor's push and pull
currents into two mirrors, whose shared gate lines are driven by followers
with lead-compensated local loops, so the mirror units match by area without
slowing the mirror gate. A slow servo holds X at Y through YS, the common
gate of the Y followers, and a boost that acts only on large errors lets it
settle within about 10 µs of power-up. A timer ends the boost about 30 µs
after the supply ramp, so that an overload at the input no longer moves YS. The conveyor copies the input current
to a high-impedance node Z, which LVT followers from ZB hold near the
threshold of the inverter gain stage, and an output buffer turns ZB into a
logic level.

```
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
```

## 1. Ports

The slicer has the following ports.

| Port | Direction | Description |
|------|-----------|-------------|
| VDD  | supply    | 1.71 V to 1.89 V, nominal 1.8 V |
| VSS  | ground    | 0 V |
| X    | input     | current input |
| Y    | input     | 0.9 V reference |
| IREF | input     | 10 µA reference current into the pin, not counted in the supply current |
| OUT  | output    | high while current flows into X |

## 2. Results

The table below comes from the runs of `make datasheet` on revision 69b9acf,
which repeat every bench of `signoff/slicer.toml` one corner at a time, with
the same 40 fixed seeds for the mismatch rows. CI runs the same benches through
`signoff run` and leaves its table in `build/signoff/slicer/spec/table.md`.
Every block is simulated from its layout, extracted in the same run (Magic,
capacitance only), and the top level carries the loads of the nets between
blocks from the floorplan's lengths. The corners are tt (1.8 V, 27 °C),
ss_cold (1.71 V, −40 °C) and ff_hot (1.89 V, 85 °C).

| Row | Limit | Worst | Where | Status |
|-----|-------|-------|-------|--------|
| Offset, sigma of 40 runs | at most 250 nA | 208 nA | tt | met |
| Offset, sigma of 40 runs at ss_cold and ff_hot (own row) | at most 250 nA | 241 nA | ss_cold | met |
| \|Z_X\| at 1 MHz | at most 200 Ω | 150 Ω | ff_hot (tt 143 Ω) | met |
| Least Re(Z_X), 10 kHz to 1 GHz | at least 20 Ω | 25.2 Ω | ff_hot, at 1 GHz | met |
| Least Re(Z_X), 40 mismatch runs | at least 20 Ω | 26.4 Ω | tt | met |
| Least Re(Z_X), 40 runs at ss_cold and ff_hot (own row) | at least 20 Ω | 24.9 Ω | ff_hot | met |
| Delay, worst edge | at most 15 ns | 14.1 ns | ff_hot (tt 13.1 ns) | met |
| PRBS, 100 bits at 2 Mb/s | 100 bits | 100 | every corner | met |
| X ripple after a step | at most 1 mV | 0.040 mV | ss_cold | met |
| Supply current | at most 300 µA | 215 µA | tt | met |
| Model delay error | at most 20 % | 9.1 % | tt (ss_cold 36.7 %, ff_hot 2.5 %, not gated) | met |
| Model R_X (own row) | at least 20 Ω | 100 Ω | tt | met |
| N mirror gate loop, phase margin (own row) | at least 60° | 62.8° | ff_hot | met |
| P mirror gate loop, phase margin (own row) | at least 60° | 65.5° | ff_hot | met |
| Servo phase margin (own row) | at least 60° | 89.6° | ff_hot | met |
| Servo unity gain (own row) | at most 3 kHz | 1.2 kHz | ss_cold | met |
| X − Y, servo settled (own row) | within ±20 mV | −1.4 mV | ss_cold | met |
| Node A (own row) | at least 0.15 V | 0.24 V | ss_cold | met |
| VDD − B (own row) | at least 0.15 V | 0.24 V | ss_cold | met |
| Current gain X to Z (own row) | 0.95 to 1.05 | 0.963 | ff_hot | met |
| Bits after ±200 µA overloads (own row) | 44 of 44 | 44 | every corner | met |
| X − Y 1 µs after +200 µA (own row) | within ±20 mV | −2.6 mV | ss_cold | met |
| X − Y 1 µs after −200 µA (own row) | within ±20 mV | −0.30 mV | tt | met |

The crossings of `make crossings` on revision 4226bb6 (24 crossings of
process, supply, temperature and passives, every block extracted) keep
\|Z_X\| at 1 MHz at or below 186 Ω (fs, 1.71 V, 85 °C) and the least
Re(Z_X) at or above 22.0 Ω, and every one decides all 100 PRBS bits. The delay
misses 15 ns at fs, 1.71 V, 85 °C with 15.47 ns, and meets it at fs, 1.89 V,
85 °C with 14.9998 ns. That miss stands open in `signoff/pending`
(`crossing:delay_hot`).

Every block is drawn, and each has its own configuration `signoff/NAME.toml`,
which runs DRC (KLayout and Magic), LVS, extraction and one locked row on that
block alone, with the other blocks as schematics. The blocks are listed below,
with their areas and LVS counts from `signoff run --only drc,lvs`. DRC finds
no error in any of them.

| Block | Area | Devices in LVS | Own row |
|-------|------|----------------|---------|
| bias | 11,338 µm² | 81 | 100 PRBS bits decided (`bias_prbs`) |
| servo | 33,003 µm² | 79 | least Re(Z_X) of at least 20 Ω (`servo_zx_real`) |
| fold | 7,283 µm² | 32 | delay of at most 15 ns (`fold_delay`) |
| conveyor_core | 29,455 µm² | 184 | least Re(Z_X) of at least 20 Ω (`core_zx_real`) |
| z_gain | 144 µm² | 4 | delay of at most 15 ns (`z_gain_delay`) |
| out_buffer | 128 µm² | 4 | delay of at most 15 ns (`out_buffer_delay`) |

The floorplan of the six blocks (`doc/floorplan.rst`) is 619 µm by 327 µm.
The top level carries the loads of the nets between blocks from its lengths.
Both planted circuit faults are caught with every block extracted, and the
planted layout fault fails LVS of the core. The feedback-units fault is caught
twice, by the least Re(Z_X) of the transistors and by the R_X of the fitted
model, so it moves a figure of the model.

The drawn slicer is set against its schematic below. Both columns come from
the zx, delay, supply and mirror_loop benches of `make datasheet` on revision
69b9acf (the schematic with `--schematic`, which keeps the floorplan's loads
between blocks). Drawing the blocks adds wiring at X, at the folded nodes and
at Z, which slows the mirrors and the output stage and lowers the least
Re(Z_X), which lies at 1 GHz.

| Figure | tt | ss_cold | ff_hot |
|--------|----|---------|--------|
| R_X at 100 kHz: schematic / all drawn | 104 / 100 Ω | 102 / 102 Ω | 105 / 106 Ω |
| \|Z_X\| at 1 MHz | 130 / 143 Ω | 126 / 131 Ω | 140 / 150 Ω |
| Im(Z_X) at 1 MHz | 62 / 80 Ω | 51 / 56 Ω | 77 / 89 Ω |
| Least Re(Z_X) | 51.2 / 26.6 Ω | 53.4 / 28.6 Ω | 48.9 / 25.2 Ω |
| Delay | 9.6 / 13.1 ns | 8.8 / 12.6 ns | 10.6 / 14.1 ns |
| Supply current | 214.6 / 214.8 µA | 207.3 / 207.4 µA | 225.3 / 225.9 µA |
| N and P gate loop margins | 74 and 78° / 67 and 71° | 71 and 76° / 66 and 70° | 69 and 72° / 63 and 65° |

The datasheet, `doc/datasheet.rst`, gives every row at each corner with every
block extracted and as a schematic side by side, the mismatch spreads, the
model's parameters and its agreement with the transistors, the planted faults,
the layout and the main curves.

Sweeps too long for CI are make targets, and each writes its results, misses
too, into `doc/`: `make crossings` (zx, delay, prbs, offset and mirror_loop at
24 crossings and at IREF of 8 and 12 µA, `doc/crossings.rst`), `make offset_terms`
(the offset split by device group, `doc/offset_terms.rst`), `make oppoint` (operating point, R0 and the loop gain at
every corner and crossing, `doc/oppoint.rst`), `make level` (R_X with Y at
0.8 and 1.0 V, `doc/level.rst`), `make startup` (X − Y after the supply
ramp at every corner and crossing, `doc/startup.rst`), `make records` (bit errors over 10^4 PRBS
bits and the toggle point under a slow sweep, on the model, `doc/records.rst`)
and `make datasheet` (every bench at each corner in both views, the tables and
plots of the datasheet). Every row that is missed or not built stands
in `signoff/pending` with its reason, and so does every design budget of the
architecture that is missed (keys beginning `budget:`). The design decisions and the failures met
on the way are in `doc/design_notes.rst`, and the reviews in
`doc/design_review.rst`.

## 3. Model

`model/slicer_model.va` is a behavioural model of the slicer in Verilog-A for
OpenVAF, with the slicer's ports and no event functions. `make` compiles it into
`build/model/slicer_model.osdi`, which a deck loads with `pre_osdi`. Its parameters
come from block runs of the transistors at the same corner, made by the `model`
bench (`scripts/model.py`), which then compares the model's delay with the
transistors' on the same steps. The bench leaves the fitted card
`slicer_model.inc` in its run folder. The parameters and the block run that
gives each are listed in the datasheet.

| Parameter | Meaning | Block run |
|-----------|---------|-----------|
| r_x, l_x, r_p | X resistance, inductance and its damping | AC run of X at 100 kHz and 10 MHz |
| i_os | input offset current | slow ramps, no mismatch |
| gain_z, t_z | current gain and delay from X to Z | Z held at the threshold, DC and AC at 1 MHz |
| c_z | Z node capacitance | AC run of Z at the threshold, 10 MHz |
| v_hi, v_lo, v_soft | Z clamp levels at 5 µA and their softness | DC runs at 5 µA and 2 µA |
| v_th, v_wide | threshold and width of z_gain with out_buffer | DC run of Z |
| t_out | output stage time constant | Z ramped through the threshold, z_gain, out_buffer and inv_1 |
| idd | supply current | operating point |

## 4. Use

`make` builds the leaf netlists, the layout of every block, the model and the
stimulus, and runs the PRBS bench at typical:

    make

`make test` runs the tests of the measurement scripts and the whole sign-off
of every configuration in `signoff/`, and then prints the open items of
`signoff/pending`. `.ci/run` installs what the project uses and calls it:

    make test

One bench at one corner is run by hand through the sign-off command, after
`make build`. The run folder holds the deck, its log and the figures:

    signoff sim signoff/slicer.toml zx --corner tt --samples 0 -j 1 --out build/sim/zx_tt

Add `--schematic` to simulate every block from its schematic rather than its
layout, and `--samples 40` for the mismatch runs of a bench. `make floorplan`
writes the floorplan of the drawn blocks and the lengths of the nets between
them into `doc/floorplan.rst`, and `make pictures` draws each block's layout
into `doc/`.

The repository is laid out as follows.

| Folder | Contents |
|--------|----------|
| `design/` | leaf schematics (`*.sch`, `*.sym`) and the top level `slicer.spice` |
| `layout/` | Magic script and floorplan table of each block, the drawing engine `cell.tcl`, and the script of the pictures |
| `model/` | Verilog-A model `slicer_model.va` |
| `benches/` | one ngspice deck for each bench, and the decks of the model fit under `model/` |
| `scripts/` | Python measurement scripts, stimulus writers and the generators of the records |
| `signoff/` | configurations, the copies of the locked limits, and `pending` |
| `sweeps/` | configurations of the runs outside CI (crossings, datasheet curves, records) |
| `tests/` | tests of the scripts, own inputs in `cases/`, planted faults in `faults/` |
| `doc/` | datasheet, design review, design notes, records and plots |

## 5. Required tools

The sign-off command `signoff` is required and is installed on the machine. Its
last line is the verdict, and only SIGNOFF PASS is signed off. ngspice, xschem,
Magic, OpenVAF, KLayout (for the layout pictures) and the SKY130 PDK under `$PDK_ROOT`
are required as installed. The scripts need Python 3 with NumPy, the plots
matplotlib, the floorplan the `klayout` Python module, and the tests pytest.
