# ==============================================================================
# spice.py    Batch ngspice runs and their log checks
# ==============================================================================

import os
import re
import subprocess
from pathlib import Path
from string import Template

import waves

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")
ABORTED = ("simulation(s) aborted", "timestep too small", "singular matrix", "no such vector")


def check_log(text, name):
    """Fail on a log that shows an error, an aborted analysis or a failed measure."""
    lowered = text.lower()
    for phrase in ABORTED:
        if phrase in lowered:
            raise waves.WaveError(f"{name}: the simulator says '{phrase}'")
    for line in text.splitlines():
        if line.strip().startswith("meas") and line.rstrip().endswith("failed!"):
            raise waves.WaveError(f"{name}: {line.strip()}")
        if line.lstrip().lower().startswith(("error", "fatal")):
            raise waves.WaveError(f"{name}: {line.strip()}")


def bench_environment():
    """Run folder and supply that signoff gives a command bench, with its header and netlist checked."""
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise waves.WaveError(f"{', '.join(missing)} not set")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise waves.WaveError(f"{name} names no file")
    return Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])


def run(folder, name):
    """Run NAME.sp in folder on one thread, log to NAME.log, and return the checked log."""
    folder = Path(folder)
    log = folder / f"{name}.log"
    done = subprocess.run(["ngspice", "-b", "-o", log.name, f"{name}.sp"], cwd=folder,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True,
                          env=os.environ | {"OMP_NUM_THREADS": "1"})
    if done.returncode != 0:
        raise waves.WaveError(f"ngspice stopped with code {done.returncode} on {name}, see {log}")
    text = waves.read_log(log)
    check_log(text, name)
    return text


def figures_of(text):
    """Figures printed as 'name = number' in a simulator log, the last of each name."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def need(found, names, run):
    """Values of the named figures, failing when one is missing."""
    missing = [name for name in names if name not in found]
    if missing:
        raise waves.WaveError(f"{run} printed no {', '.join(missing)}")
    return [found[name] for name in names]


def simulate(deck, folder, values):
    """Write a deck from its template into folder, run it on one thread, and return its figures."""
    deck, folder = Path(deck), Path(folder)
    try:
        text = Template(deck.read_text()).substitute(values)
    except (OSError, KeyError, ValueError) as error:
        raise waves.WaveError(f"cannot write the {deck.stem} deck: {error}") from None
    (folder / deck.name).write_text(text)
    return figures_of(run(folder, deck.stem))
