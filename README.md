<!-- ==============================================================================
     README.md    tourmaline-slicer, SKY130 data slicer
     ============================================================================== -->

# tourmaline-slicer

tourmaline-slicer is the data slicer of a SKY130 OOK receiver. It is a
continuous-time current comparator that turns the envelope detector's ±5 µA
baseband current into a logic bit at 2 Mb/s, with no offset trim. Its input X
is held by a class AB translinear second-generation current conveyor of
low-threshold devices, wrapped in current positive feedback, which lowers the X
resistance from 1.7 kΩ to about 140 Ω while the loop gain stays near 0.92. The
conveyor copies the input current to a high-impedance node Z, and an inverter
gain stage and an output buffer turn the swing at Z into a logic level.

```
                     IREF 10 uA
                         |
                      [ bias ] --- VBN VBP VCN VCP VFN VFP ---------------+
                                                                          |
  Norton source    X  +--------------------------+  FN FP MN MP  +------+ |
  100k || 0.2p ---+---| conveyor_core            |===============| fold |-+
  to 0.9 V        Y --| translinear loop         |               +------+
  0.9 V from bench    | P and N mirrors          |  Z   +--------+   +------------+  OUT
                      | feedback to gates A, B   |------| z_gain |---| out_buffer |------> inv_1 load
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

The table below is the first cut, from `signoff run signoff/slicer.toml` on
this revision. Every figure comes from the schematic, simulated with the kit's
junction areas and estimated wire loads. No block is drawn yet. CI repeats the
run and leaves the same table in `build/signoff/slicer/spec/table.md`. The
corners are tt (1.8 V, 27 °C), ss_cold (1.71 V, −40 °C) and ff_hot (1.89 V,
85 °C). Mismatch rows use 40 fixed-seed runs.

| Row | Limit | Worst | Where | Status |
|-----|-------|-------|-------|--------|
| Offset, sigma of 40 runs | at most 250 nA | 346 nA | tt | missed |
| \|Z_X\| at 1 MHz | at most 200 Ω | 222 Ω | ss_cold (tt 162 Ω) | missed |
| Least Re(Z_X), 10 kHz to 1 GHz | at least 20 Ω | 62.7 Ω | ff_hot | met |
| Least Re(Z_X), 40 mismatch runs | at least 20 Ω | 48.0 Ω | tt | met |
| Least Re(Z_X), 40 mismatch runs (own row) | at least 20 Ω | 2.5 Ω | ff_hot (ss_cold 112 Ω) | missed |
| Delay, worst edge | at most 15 ns | 14.7 ns | ff_hot (tt 11.1 ns) | met |
| PRBS, 100 bits at 2 Mb/s | 100 bits | 100 | every corner | met |
| X ripple after a step | at most 1 mV | 0.016 mV | ff_hot | met |
| Supply current | at most 300 µA | 80 µA | tt | met |
| Model delay error | at most 20 % | none | no model yet | open |
| Node A (own row) | at least 0.15 V | 0.39 V | ss_cold | met |
| VDD − B (own row) | at least 0.15 V | 0.23 V | ss_cold | met |
| Current gain X to Z (own row) | 0.95 to 1.05 | 0.987 | ss_cold | met |

Every row that is missed or not built stands in `signoff/pending` with its
reason. The design decisions and the failures met on the way are in
`doc/design_notes.rst`, and the review of the plan in `doc/design_review.rst`.

## 3. Use

The main run builds the leaf netlists and the stimulus, and runs the PRBS bench
at typical:

    make

The tests of the measurement scripts and the whole sign-off, followed by the
list of open items:

    make test

`.ci/run` installs what the project uses and calls `make test`.

## 4. Required tools

The sign-off command `signoff` is required and is installed on the machine. Its
last line is the verdict, and only SIGNOFF PASS is signed off. ngspice, xschem
and the SKY130 PDK under `$PDK_ROOT` are required as installed. The scripts need
Python 3 with NumPy, and the tests need pytest.
