# ==============================================================================
# spice.py    Batch ngspice runs and their log checks
# ==============================================================================

import os
import subprocess
from pathlib import Path

import waves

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
