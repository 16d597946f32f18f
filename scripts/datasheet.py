#!/usr/bin/env python3
# ==============================================================================
# datasheet.py    Generated tables of the datasheet
# ==============================================================================

import math
import re
import statistics
import textwrap
import tomllib
from pathlib import Path

import waves

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)")
SIMULATOR_ERROR = re.compile(r"^\s*error\b", re.IGNORECASE)
REVISION = re.compile(r"on revision (\S+?)\.?\s")

NO_FIGURE = "no figure"
UNITS = {"ohm": "Ω", "uA": "µA", "nA": "nA", "deg": "°", "uH": "µH", "fF": "fF", "": ""}

# Mismatch runs: bench, figure, label, unit and the corners run with 40 samples
SPREADS = [
    ("zx",     "real_min_ohm", "Least Re(Z_X)",       "ohm", ("tt", "ss_cold", "ff_hot")),
    ("zx",     "rx_100k_ohm",  "R_X at 100 kHz",      "ohm", ("tt", "ss_cold", "ff_hot")),
    ("zx",     "mag_1mhz_ohm", "\\|Z_X\\| at 1 MHz", "ohm", ("tt", "ss_cold", "ff_hot")),
    ("offset", "offset_na",    "Offset",              "nA",  ("tt", "ss_cold", "ff_hot")),
]
SAMPLES = 40

# Model card, as the model bench prints it
MODEL_PARAMETERS = [
    ("r_x_ohm",   "``r_x``",    "ohm"),
    ("l_x_uh",    "``l_x``",    "uH"),
    ("r_p_ohm",   "``r_p``",    "ohm"),
    ("i_os_na",   "``i_os``",   "nA"),
    ("gain_z",    "``gain_z``", ""),
    ("t_z_ns",    "``t_z``",    "ns"),
    ("c_z_ff",    "``c_z``",    "fF"),
    ("v_hi_v",    "``v_hi``",   "V"),
    ("v_lo_v",    "``v_lo``",   "V"),
    ("v_soft_mv", "``v_soft``", "mV"),
    ("v_th_v",    "``v_th``",   "V"),
    ("v_wide_mv", "``v_wide``", "mV"),
    ("t_out_ns",  "``t_out``",  "ns"),
    ("idd_ua",    "``idd``",    "uA"),
]
MODEL_AGREEMENT = [
    ("model_mag_1mhz_ohm", "\\|Z_X\\| at 1 MHz, model",       "ohm"),
    ("mag_1mhz_ohm",       "\\|Z_X\\| at 1 MHz, transistors", "ohm"),
    ("model_rx_ohm",       "R_X, model",                      "ohm"),
    ("r_x_ohm",            "R_X, transistors",                "ohm"),
    ("tpd_model_ns",       "Delay, model",                    "ns"),
    ("tpd_transistor_ns",  "Delay, transistors",              "ns"),
    ("delay_error_pct",    "Delay error",                     "%"),
]

CROSSING_BENCHES = ("zx", "delay", "prbs", "offset", "mirror_loop")

# Currents and loop of the operating point, schematic
CURRENTS = [
    ("i_q_ua",    "I_q, in Mn2 and Mp2",       "uA"),
    ("i_f_ua",    "I_F, each folding source",  "uA"),
    ("i_mn_ua",   "I_M, N mirror input",       "uA"),
    ("i_mp_ua",   "I_M, P mirror input",       "uA"),
    ("r0_ohm",    "R0",                        "ohm"),
    ("loop_gain", "Loop gain L",               ""),
]

# Figures of the Min/Typ/Max table, every block extracted
SUMMARY = [
    ("zx",          "rx_100k_ohm",        "R_X at 100 kHz",              "ohm"),
    ("zx",          "mag_1mhz_ohm",       "\\|Z_X\\| at 1 MHz",           "ohm"),
    ("zx",          "real_min_ohm",       "Least Re(Z_X)",               "ohm"),
    ("zx",          "x_minus_y_mv",       "X - Y",                       "mV"),
    ("delay",       "tpd_ns",             "Delay, worst edge",           "ns"),
    ("offset",      "offset_na",          "Offset, no mismatch",         "nA"),
    ("mirror_loop", "n_phase_margin_deg", "N mirror loop phase margin",  "deg"),
    ("mirror_loop", "p_phase_margin_deg", "P mirror loop phase margin",  "deg"),
    ("mirror_loop", "n_delay_ns",         "N mirror delay",              "ns"),
    ("mirror_loop", "p_delay_ns",         "P mirror delay",              "ns"),
    ("supply",      "idd_ua",             "Supply current",              "uA"),
]
TYPICAL = "tt"


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

def configuration(path, root=Path(".")):
    """Name, corners and rows of a sign-off configuration, following its includes.

    Rows of a locked limits file (*.limits.toml) are the specification's, the others the project's own.
    """
    root = Path(root)
    corners, rows = [], []

    def load(file):
        try:
            data = tomllib.loads((root / file).read_text())
        except OSError as error:
            raise waves.WaveError(f"cannot read {file}: {error.strerror or error}") from None
        except tomllib.TOMLDecodeError as error:
            raise waves.WaveError(f"{file} is not valid TOML: {error}") from None
        includes = data.get("include", [])
        for included in [includes] if isinstance(includes, str) else includes:
            load(included)
        corners.extend(corner["name"] for corner in data.get("corner", []))
        origin = "specification" if str(file).endswith(".limits.toml") else "own"
        for row in data.get("spec", []):
            if "figure" not in row or "." not in row["figure"]:
                raise waves.WaveError(f"row {row.get('name', '?')} of {file} has no BENCH.NAME figure")
            if "min" not in row and "max" not in row:
                raise waves.WaveError(f"row {row['name']} of {file} has no limit")
            rows.append(dict(row, origin=origin))
        return data

    top = load(path)
    if not corners:
        raise waves.WaveError(f"{path} and its includes name no corner")
    return top.get("name", Path(path).name.removesuffix(".toml")), corners, rows


def pending_rows(path, name):
    """Names of the rows that signoff/pending lists for configuration name."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        return set()
    prefix = f"{name}:spec:"
    keys = (line.split()[0] for line in text.splitlines() if line.strip() and not line.startswith("#"))
    return {key[len(prefix):] for key in keys if key.startswith(prefix)}


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def run_folder(root, view, bench, corner):
    return Path(root) / view / bench / corner / "spec" / bench / corner


def sample_folders(root, bench, corner, count=SAMPLES):
    base = Path(root) / "mismatch" / bench / corner / "spec" / bench
    return [base / f"{corner}_sample_{number}" for number in range(1, count + 1)]


def figures(folder):
    """Figures of a run, or None where the run failed or never ran.

    A deck bench leaves the simulator's run.log, in which an error line voids the
    run. A command bench leaves command.log, and a post script post.log, which
    hold nothing but figure lines when the script succeeds, so any other line
    there voids the run. A figure line whose value is not a finite number
    raises, because a garbled log must never pass as a missing figure.
    """
    folder = Path(folder)
    deck, command, post = folder / "run.log", folder / "command.log", folder / "post.log"
    logs = [deck, post] if deck.is_file() else [command] if command.is_file() else []
    if not logs:
        return None
    found = {}
    for path in logs:
        if not path.is_file():
            continue
        for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
            if path == deck and SIMULATOR_ERROR.match(line):
                return None
            match = FIGURE.match(line)
            if not match:
                if path != deck and line.strip():
                    return None
                continue
            name, text = match.group(1).lower(), match.group(2)
            try:
                value = float(text)
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise waves.WaveError(f"{path} line {number} gives {name} as '{text}'")
            found[name] = value
    return found


def figure(root, view, bench, corner, name):
    values = figures(run_folder(root, view, bench, corner))
    return None if values is None else values.get(name)


def sample_values(root, bench, corner, name, count=SAMPLES):
    """The figure of every mismatch run that printed it."""
    found = []
    for folder in sample_folders(root, bench, corner, count):
        values = figures(folder)
        if values is not None and name in values:
            found.append(values[name])
    return found


# ------------------------------------------------------------------------------
# Rows, limits and margins
# ------------------------------------------------------------------------------

def margin(row, value):
    """Distance of value inside the row's limits, negative when it misses."""
    distances = []
    if "min" in row:
        distances.append(value - row["min"])
    if "max" in row:
        distances.append(row["max"] - value)
    return min(distances)


def limit_text(row):
    unit = UNITS.get(row.get("unit", ""), row.get("unit", ""))
    unit = f" {unit}" if unit and unit != "°" else unit
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{number(low)}{unit}" if low == high else f"{number(low)} to {number(high)}{unit}"
    if low is not None:
        return f"at least {number(low)}{unit}"
    return f"at most {number(high)}{unit}"


def number(value):
    return NO_FIGURE if value is None else f"{value:.4g}"


def row_corners(row, corners):
    return [corner for corner in corners if corner in row.get("corners", corners)]


def statistic(row, values):
    """The figure that a mismatch row judges, from the values of its runs."""
    kind = row.get("statistic")
    if kind == "sigma":
        return statistics.stdev(values)
    if kind == "mean":
        return statistics.mean(values)
    if kind is None:
        return min(values, key=lambda value: margin(row, value))
    raise waves.WaveError(f"row {row['name']} asks for statistic '{kind}', which the datasheet does not compute")


def row_figure(root, view, row, corner):
    """Figure of a row at one corner in one view: a number, None (no figure), or 'not run'."""
    bench, name = row["figure"].split(".", 1)
    if "samples" not in row:
        return figure(root, view, bench, corner, name)
    if view != "extracted":
        return "not run"
    values = sample_values(root, bench, corner, name, row["samples"])
    return statistic(row, values) if len(values) == row["samples"] else None


def status(row, value, pending):
    if not isinstance(value, float):
        text = NO_FIGURE
    else:
        text = "met" if margin(row, value) >= 0 else "missed"
    if row.get("stretch"):
        return f"{text}, stretch"
    if text != "met" and row["name"] in pending:
        return f"{text}, pending"
    return text


def cell(value):
    return value if isinstance(value, str) else number(value)


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def list_table(header, lines):
    text = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + lines:
        text.append(f"   * - {cells[0]}")
        text += [f"     - {value}" for value in cells[1:]]
    return "\n".join(text)


def rows_table(rows):
    lines = []
    for row in rows:
        gates = "no, stretch" if row.get("stretch") else "yes"
        runs = f"{row['samples']} mismatch runs" if "samples" in row else "nominal"
        if row.get("statistic"):
            runs += f", {row['statistic']}"
        lines.append([f"``{row['name']}``", f"``{row['figure']}``", row.get("about", ""),
                      row["origin"], runs, gates])
    return list_table(["Row", "Figure", "Measures", "Origin", "Runs", "Gates"], lines)


def results_table(root, rows, corners, pending):
    lines = []
    for row in rows:
        for corner in row_corners(row, corners):
            schematic = row_figure(root, "schematic", row, corner)
            extracted = row_figure(root, "extracted", row, corner)
            room = margin(row, extracted) if isinstance(extracted, float) else None
            lines.append([f"``{row['name']}``", corner, limit_text(row), cell(schematic), cell(extracted),
                          NO_FIGURE if room is None else f"{room:+.4g}", status(row, extracted, pending)])
    return list_table(["Row", "Corner", "Limit", "Schematic", "Extracted", "Margin", "Status"], lines)


def spread_table(root, spreads=SPREADS, count=SAMPLES):
    """Spread of each figure over its mismatch runs, beside the nominal run of the same corner."""
    lines = []
    for bench, name, label, unit, corners in spreads:
        for corner in corners:
            values = sample_values(root, bench, corner, name, count)
            if values:
                sigma = statistics.stdev(values) if len(values) > 1 else None
                numbers = [statistics.mean(values), sigma, min(values), max(values)]
            else:
                numbers = [None] * 4
            nominal = figure(root, "extracted", bench, corner, name)
            lines.append([f"{label} ({UNITS[unit]})", corner, number(nominal), f"{len(values)} of {count}"]
                         + [number(value) for value in numbers])
    return list_table(["Figure", "Corner", "Nominal", "Runs", "Mean", "Sigma", "Least", "Largest"], lines)


def model_values(root, corners):
    folders = {corner: run_folder(root, "extracted", "model", corner) for corner in corners}
    return {corner: figures(folder) or {} for corner, folder in folders.items()}


def model_table(root, corners, entries, heading):
    values = model_values(root, corners)
    lines = []
    for name, label, unit in entries:
        # A cell holding a lone % would read as a section rule.
        shown = "\\%" if unit == "%" else UNITS.get(unit, unit)
        lines.append([label, shown] + [number(values[corner].get(name)) for corner in corners])
    return list_table([heading, "Unit"] + list(corners), lines)


def currents_table(root, corners):
    """Currents, R0 and the loop gain of the operating-point bench at each corner, schematic."""
    values = {corner: figures(run_folder(root, "schematic", "oppoint", corner)) or {} for corner in corners}
    lines = [[label, UNITS.get(unit, unit)] + [number(values[corner].get(name)) for corner in corners]
             for name, label, unit in CURRENTS]
    return list_table(["Figure", "Unit"] + list(corners), lines)


def summary_table(root, corners):
    """Least, typical and greatest of each summary figure over the corners, every block extracted."""
    lines = []
    for bench, name, label, unit in SUMMARY:
        values = {corner: figure(root, "extracted", bench, corner, name) for corner in corners}
        found = [value for value in values.values() if value is not None]
        whole = len(found) == len(corners)
        least, greatest = (min(found), max(found)) if whole else (None, None)
        lines.append([label, UNITS.get(unit, unit), number(least), number(values.get(TYPICAL)), number(greatest)])
    return list_table(["Figure", "Unit", "Min", "Typ", "Max"], lines)


def sweep_tables(path, benches=CROSSING_BENCHES):
    """Revision of a sweep page and its tables of the benches named, as written there."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        return None, {}
    match = REVISION.search(text)
    tables = {}
    for bench in benches:
        start = text.find(f"The figures of the {bench} bench are listed below.")
        if start < 0:
            continue
        body = text[start:].split("\n\n", 1)[1]
        block = []
        for line in body.splitlines():
            if line and not line.startswith(" ") and not line.startswith(".. list-table::"):
                break
            block.append(line)
        tables[bench] = "\n".join(block).strip("\n")
    return (match.group(1) if match else None), tables


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def part(sentences, table):
    """One generated block: its introducing sentences and its table."""
    text = textwrap.fill(" ".join(sentences), width=79, break_on_hyphens=False, break_long_words=False)
    return f"{text}\n\n{table}"


def blocks(root, config, pending, command, revision, crossings=None, startup=None):
    """Generated blocks of the datasheet, by the label of their markers."""
    name, corners, rows = configuration(config)
    waiting = pending_rows(pending, name)
    view_note = (f"Each figure comes from ``signoff sim {config} BENCH --corner CORNER --samples 0 -j 1``, "
                 f"once with every block extracted ({root}/extracted) and once with ``--schematic`` "
                 f"({root}/schematic), run by ``{command}`` on revision {revision}.")
    mismatch_note = (f"Mismatch rows come from ``--samples {SAMPLES}`` with every block extracted "
                     f"({root}/mismatch) and are not run on the schematic.")
    found = {}

    found["rows"] = part([
        f"Every row of ``{config}`` and of the limits file that it includes is listed below.",
        "Rows of the specification come from the locked limits, and the project's own rows from the",
        "configuration itself. A stretch row is printed and gates nothing."], rows_table(rows))

    found["results"] = part([
        "Every row is listed below at each corner that it applies to, on the schematic and with the",
        f"every block extracted side by side. {view_note} {mismatch_note} The margin is the distance of the",
        "extracted figure inside the limit, in the limit's unit, and is negative where the row is missed. 'pending' marks a",
        "row that ``signoff/pending`` lists with its reason."], results_table(root, rows, corners, waiting))

    found["summary"] = part([
        f"The least, typical ({TYPICAL}) and greatest figures over {', '.join(corners)} are listed below,",
        "with every block extracted. Min and Max read 'no figure' unless every corner gave one."],
        summary_table(root, corners))

    found["currents"] = part([
        "The currents of the conveyor, R0 and the loop gain are listed below at each corner, from",
        f"``signoff sim sweeps/crossings.toml oppoint --schematic --corner CORNER`` ({root}/schematic/oppoint)."],
        currents_table(root, corners))

    found["spreads"] = part([
        f"The spreads over the mismatch runs are listed below, from ``signoff sim {config} zx`` and",
        f"``offset`` with ``--samples {SAMPLES} -j 1`` at each corner, every block extracted. The sigma is",
        "that of a sample (n - 1 in the denominator), as the sign-off tool takes it. The nominal figure",
        "comes from the run of the same bench and corner without mismatch."], spread_table(root))

    found["model"] = part([
        f"The card of the Verilog-A model fitted at each corner is listed below, as printed by",
        f"``signoff sim {config} model --corner CORNER --samples 0 -j 1`` with every block extracted",
        f"({root}/extracted/model)."], model_table(root, corners, MODEL_PARAMETERS, "Parameter"))

    found["agreement"] = part([
        "The model is set against the transistors below, from the same model runs. The transistor",
        "figures come from the slicer with every block extracted, the model figures from the fitted",
        "card alone."], model_table(root, corners, MODEL_AGREEMENT, "Figure"))

    if crossings:
        revision_found, tables = sweep_tables(crossings)
        if revision_found:
            sentences = [f"The corner crossings are copied below from ``{crossings}``, which ``make crossings``",
                         f"wrote on revision {revision_found}. Every figure there comes from the extracted blocks, one",
                         "bench at one corner, and '(out)' marks a figure outside its limit or budget."]
        else:
            sentences = [f"``{crossings}`` is missing or names no revision, so the crossings have no figure."]
        body = []
        for bench in CROSSING_BENCHES:
            body += [f"The figures of the {bench} bench at each crossing are listed below.", "",
                     tables.get(bench, NO_FIGURE) if revision_found else NO_FIGURE, ""]
        found["crossings"] = part(sentences, "\n".join(body).rstrip("\n"))

    if startup:
        revision_found, tables = sweep_tables(startup, ("startup",))
        if revision_found and "startup" in tables:
            sentences = [f"The figures below are copied from ``{startup}``, which ``make startup`` wrote on",
                         f"revision {revision_found}, with every block extracted."]
            table = tables["startup"]
        else:
            sentences = [f"``{startup}`` is missing, names no revision or holds no startup table."]
            table = NO_FIGURE
        found["startup"] = part(sentences, table)
    return found


def fill(page, found, command, revision):
    """The page with the text between each '.. begin LABEL' and '.. end LABEL' marker replaced."""
    lines = page.splitlines()
    text = []
    index = 0
    done = set()
    while index < len(lines):
        line = lines[index]
        text.append(line)
        label = line[len(".. begin "):].strip() if line.startswith(".. begin ") else None
        index += 1
        if label is None:
            continue
        if label not in found:
            raise waves.WaveError(f"the page has a block '{label}' that nothing generates")
        end = next((number for number in range(index, len(lines)) if lines[number] == f".. end {label}"), None)
        if end is None:
            raise waves.WaveError(f"the page has no '.. end {label}' marker")
        text += ["", f".. Written by scripts/datasheet.py in ``{command}`` on revision {revision}.", "",
                 found[label], "", lines[end]]
        done.add(label)
        index = end + 1
    missing = sorted(set(found) - done)
    if missing:
        raise waves.WaveError(f"the page has no markers for {', '.join(missing)}")
    return "\n".join(text) + "\n"


def main(argv):
    parser = waves.Parser(prog="datasheet.py")
    parser.add_argument("root", help="folder of the datasheet runs")
    parser.add_argument("--config", default="signoff/slicer.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--crossings", default="doc/crossings.rst")
    parser.add_argument("--startup", default="doc/startup.rst")
    parser.add_argument("--command", required=True)
    parser.add_argument("--revision", required=True)
    parser.add_argument("--page", required=True, help="datasheet whose marked blocks are rewritten")
    arguments = parser.parse_args(argv)
    found = blocks(arguments.root, arguments.config, arguments.pending, arguments.command,
                   arguments.revision, arguments.crossings, arguments.startup)
    page = Path(arguments.page)
    text = fill(waves.read_log(page), found, arguments.command, arguments.revision)
    page.write_text(text)


if __name__ == "__main__":
    waves.run(main)
