#!/usr/bin/env python3
# ==============================================================================
# plots.py    Plots of the datasheet from its runs
# ==============================================================================

import io
import statistics
from pathlib import Path

import numpy as np

import datasheet
import delay
import waves

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}

OFFSET_LIMIT_NA = 250
REAL_LIMIT_OHM = 20
MAGNITUDE_LIMIT_OHM = 200
MODEL_CORNER = "tt"

# Window about the input crossing, in ns
BEFORE_NS = 5
AFTER_NS = 25


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def read_curve(path, names):
    """Columns of an AC wrdata file as {name: array}, frequency always, which must rise."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise waves.WaveError(f"cannot read {path}: {error.strerror or error}") from None
    except UnicodeDecodeError:
        raise waves.WaveError(f"{path} is not a text file") from None
    if not lines:
        raise waves.WaveError(f"{path} is empty")
    header = [name.lower() for name in lines[0]]
    if header[0] != "frequency":
        raise waves.WaveError(f"{path} does not begin with a header line naming frequency first")
    wanted = ["frequency"] + [name.lower() for name in names]
    missing = [name for name in wanted if name not in header]
    if missing:
        raise waves.WaveError(f"{path} has no column {', '.join(missing)}")
    if len(lines) < 3:
        raise waves.WaveError(f"{path} holds fewer than two points")
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(header):
            raise waves.WaveError(f"{path} row {number} has {len(fields)} fields, not {len(header)}")
    try:
        table = np.array([[float(field) for field in fields] for fields in lines[1:]])
    except ValueError:
        raise waves.WaveError(f"{path} holds a row that is not numbers") from None
    if not np.isfinite(table).all():
        raise waves.WaveError(f"{path} holds a value that is not finite")
    if (table[:, 0] <= 0).any() or (np.diff(table[:, 0]) <= 0).any():
        raise waves.WaveError(f"{path} has frequencies that do not rise from above zero")
    return {name: table[:, header.index(name)] for name in wanted}


def impedance_curves(root, corners=CORNERS):
    curves = {}
    for corner in corners:
        path = datasheet.run_folder(root, "curves", "zcurve", corner) / "zcurve.txt"
        data = read_curve(path, ["zre", "zim"])
        curves[corner] = (data["frequency"], data["zre"], np.hypot(data["zre"], data["zim"]))
    return curves


def offsets(root, corner="tt", count=datasheet.SAMPLES):
    """Offset of each of the mismatch runs, in nA. Every run must have printed it."""
    values = datasheet.sample_values(root, "offset", corner, "offset_na", count)
    if len(values) != count:
        raise waves.WaveError(f"{len(values)} of {count} offset runs at {corner} printed offset_na")
    return np.array(values)


def decision(root, corners=CORNERS):
    """Waves of the decision run at the corner with the longest delay, its worst edge first."""
    worst = None
    for corner in corners:
        figure = datasheet.figure(root, "curves", "decision", corner, "tpd_ns")
        if figure is None:
            raise waves.WaveError(f"the decision run at {corner} printed no tpd_ns")
        if worst is None or figure > worst[1]:
            worst = (corner, figure)
    corner = worst[0]
    path = datasheet.run_folder(root, "curves", "decision", corner) / "decision.txt"
    data = waves.read(path, ["i(vsense)", "v(x)", "v(xdut.z)", "v(xdut.zb)", "v(out)", "v(vdd)"])
    inputs, outputs, _ = delay.matched_edges(data)
    slowest = int(np.argmax(outputs - inputs))
    return corner, data, inputs[slowest], outputs[slowest]


def model_edges(root, corner=MODEL_CORNER):
    """Waves of the transistors and of the model on the same stimulus, and the edge to show."""
    folder = datasheet.run_folder(root, "extracted", "model", corner)
    if not (folder / "slicer_model.inc").is_file():
        raise waves.WaveError(f"{folder} holds no slicer_model.inc, so the model bench did not fit a card")
    transistor = waves.read(folder / "edge_transistor.txt", ["i(vsense)", "v(out)"])
    model = waves.read(folder / "edge_model.txt", ["i(vsense)", "v(out)"])
    times, directions = waves.edges(transistor["time"], transistor["i(vsense)"])
    if not times.size:
        raise waves.WaveError(f"{folder / 'edge_transistor.txt'} has no input crossing")

    # Worst edge of the transistors, OUT taken to half its swing
    out = transistor["v(out)"]
    half = (out.max() + out.min()) / 2
    delays = []
    for start, direction in zip(times, directions):
        after = waves.crossings(transistor["time"], out, half, "rising" if direction > 0 else "falling")
        after = after[after > start]
        delays.append(after[0] - start if after.size else -np.inf)
    if max(delays) == -np.inf:
        raise waves.WaveError(f"OUT of the transistors never follows an input step in {folder}")
    return transistor, model, times[int(np.argmax(delays))]


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def figure_with(rows, title, subtitle):
    from matplotlib.figure import Figure
    figure = Figure(figsize=(6.4, 1.4 + 2.2 * rows), dpi=100, layout="constrained")
    axes = figure.subplots(rows, 1, sharex=True, squeeze=False)[:, 0]
    figure.suptitle(f"{title}\n{subtitle}", fontsize=9)
    return figure, axes


def window(time, start):
    """Samples from BEFORE_NS before start to AFTER_NS after, and their time in ns from start."""
    relative = (time - start) * 1e9
    keep = (relative >= -BEFORE_NS) & (relative <= AFTER_NS)
    return keep, relative[keep]


def impedance_plot(root, revision):
    curves = impedance_curves(root)
    figure, (magnitude, real) = figure_with(
        2, "X input impedance against frequency, blocks extracted",
        f"signoff sim sweeps/datasheet.toml zcurve --corner {{{', '.join(CORNERS)}}}, revision {revision}")
    for corner, (frequency, resistance, size) in curves.items():
        magnitude.loglog(frequency, size, color=COLOURS[corner], label=corner)
        real.semilogx(frequency, resistance, color=COLOURS[corner], label=corner)
    magnitude.plot([1e6], [MAGNITUDE_LIMIT_OHM], "kv", label=f"limit at 1 MHz, {MAGNITUDE_LIMIT_OHM} Ω")
    lowest = min(float(resistance.min()) for _, resistance, _ in curves.values())
    real.set_ylim(bottom=min(0.0, lowest * 1.1))
    real.axhline(REAL_LIMIT_OHM, color="k", linestyle="--", linewidth=1, label=f"limit, {REAL_LIMIT_OHM} Ω")
    magnitude.set_ylabel("|Z_X| (Ω)")
    real.set_ylabel("Re(Z_X) (Ω)")
    real.set_xlabel("frequency (Hz)")
    for axis in (magnitude, real):
        axis.grid(True, which="both", linewidth=0.3)
        axis.legend(fontsize=7)
    return figure


def decision_plot(root, revision):
    corner, data, start, end = decision(root)
    keep, time = window(data["time"], start)
    figure, (input_axis, nodes) = figure_with(
        2, f"Decision on the slowest ±5 µA edge at {corner}, blocks extracted",
        f"signoff sim sweeps/datasheet.toml decision --corner {corner}, revision {revision}")
    input_axis.plot(time, 1e3 * (data["v(x)"][keep] - 0.9), color="tab:blue", label="X - 0.9 V (mV)")
    input_axis.plot(time, 1e6 * data["i(vsense)"][keep], color="tab:gray", label="source current (µA)")
    input_axis.set_ylabel("X (mV), input (µA)")
    for name, colour in (("v(xdut.z)", "tab:orange"), ("v(xdut.zb)", "tab:green"), ("v(out)", "tab:red")):
        nodes.plot(time, data[name][keep], color=colour, label=name[2:-1].removeprefix("xdut.").upper())
    delay_ns = (end - start) * 1e9
    nodes.axvline(delay_ns, color="k", linestyle=":", linewidth=1, label=f"OUT at mid-rail, {delay_ns:.3g} ns")
    nodes.set_ylabel("V")
    nodes.set_xlabel("time from the input crossing (ns)")
    for axis in (input_axis, nodes):
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=7, loc="center right")
    return figure


def offset_plot(root, revision):
    values = np.sort(offsets(root))
    normal = statistics.NormalDist()
    quantiles = np.array([normal.inv_cdf((index + 0.5) / values.size) for index in range(values.size)])
    mean, sigma = float(values.mean()), float(values.std(ddof=1))
    figure, (axis,) = figure_with(
        1, f"Input offset of {values.size} mismatch runs at tt, blocks extracted",
        f"signoff sim signoff/slicer.toml offset --corner tt --samples {values.size}, revision {revision}")
    axis.plot(quantiles, values, "o", markersize=3, color="tab:blue", label="runs, sorted")
    axis.plot(quantiles, mean + sigma * quantiles, color="tab:blue", linewidth=1,
              label=f"mean {mean:.3g} nA, sigma {sigma:.3g} nA")
    axis.plot(quantiles, mean + OFFSET_LIMIT_NA * quantiles, color="k", linestyle="--", linewidth=1,
              label=f"sigma at the limit, {OFFSET_LIMIT_NA} nA")
    axis.set_xlabel("normal quantile")
    axis.set_ylabel("offset (nA)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    return figure


def model_plot(root, revision):
    transistor, model, start = model_edges(root)
    figure, (output,) = figure_with(
        1, f"Model against transistors on the slower edge at {MODEL_CORNER}, model and extracted blocks",
        f"signoff sim signoff/slicer.toml model --corner {MODEL_CORNER}, revision {revision}")
    source = output.twinx()
    keep, time = window(transistor["time"], start)
    source.plot(time, 1e6 * transistor["i(vsense)"][keep], color="tab:gray", linewidth=1)
    source.set_ylabel("source current (µA), grey")
    for name, data, colour in (("transistors", transistor, "tab:blue"), ("model", model, "tab:orange")):
        keep, time = window(data["time"], start)
        out = data["v(out)"][keep]
        crossing = waves.crossings(time, out, (out.max() + out.min()) / 2)
        label = f"{name}, {crossing[0]:.3g} ns to mid-rail" if crossing.size else name
        output.plot(time, out, color=colour, label=label)
    output.set_ylabel("OUT (V)")
    output.set_xlabel("time from the input crossing (ns)")
    output.grid(True, linewidth=0.3)
    output.legend(fontsize=7, loc="center right")
    return figure


PLOTS = {
    "datasheet_impedance": impedance_plot,
    "datasheet_decision":  decision_plot,
    "datasheet_offset":    offset_plot,
    "datasheet_model":     model_plot,
}


def no_figure(name, reason):
    from matplotlib.figure import Figure
    figure = Figure(figsize=(6.4, 1.2), dpi=100)
    figure.text(0.5, 0.5, f"{name}: no figure\n{reason}", ha="center", va="center", fontsize=8, wrap=True)
    return figure


def save(figure, path):
    """PNG of a figure on a palette of 64 colours, which keeps each plot small."""
    from PIL import Image
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    buffer.seek(0)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(colors=64).save(path, format="PNG", optimize=True)


def main(argv):
    parser = waves.Parser(prog="plots.py")
    parser.add_argument("root", help="folder of the datasheet runs")
    parser.add_argument("--out", required=True)
    parser.add_argument("--revision", required=True)
    parser.add_argument("plots", nargs="*", help=f"some of {', '.join(PLOTS)}; all by default")
    arguments = parser.parse_intermixed_args(argv)
    unknown = [name for name in arguments.plots if name not in PLOTS]
    if unknown:
        parser.error(f"no plot named {', '.join(unknown)}")

    # A plot that cannot be made is replaced by a 'no figure' picture, so that no
    # stale plot outlives its runs, and the script then fails.
    failed = []
    for name in arguments.plots or PLOTS:
        try:
            figure = PLOTS[name](arguments.root, arguments.revision)
        except waves.WaveError as error:
            failed.append(f"{name} ({error})")
            figure = no_figure(name, str(error))
        save(figure, Path(arguments.out) / f"{name}.png")
    if failed:
        raise waves.WaveError(f"no figure for {'; '.join(failed)}")

if __name__ == "__main__":
    waves.run(main)
