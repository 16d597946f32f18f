#!/usr/bin/env python3
# ==============================================================================
# mirror_loop.py    Phase margin and delay of the buffered mirrors
# ==============================================================================

import math
import os
from pathlib import Path

import numpy as np

import spice
import waves

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "mirror_loop.sp"
CELL = "conveyor_core"

# Mirror input node and gate line, as the core's schematic and layout name them
MIRRORS = {"n": ("MN", "GN"), "p": ("MP", "GP")}
INPUTS = ("quiescent", "in", "out")


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def cut(text, node, gate_line, cell=CELL):
    """The netlist with the gate of every follower from node to gate_line moved to NODE_LOOP.

    An extracted finger may name either end as its drain, so a device with its
    gate on node and either end on gate_line is a follower.
    """
    lines, inside, found, moved = [], False, False, 0
    for line in text.splitlines():
        fields = line.split()
        keyword = fields[0].lower() if fields else ""
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == cell.lower()
            found = found or inside
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[:1] in ("x", "m") and len(fields) >= 6:
            drain, gate, source = fields[1].lower(), fields[2].lower(), fields[3].lower()
            if gate == node.lower() and gate_line.lower() in (drain, source):
                fields[2] = f"{node}_LOOP"
                line = " ".join(fields)
                moved += 1
        lines.append(line)
    if not found:
        raise waves.WaveError(f"the netlist holds no subcircuit {cell}")
    if not moved:
        raise waves.WaveError(f"{cell} has no device with its gate on {node} and an end on {gate_line}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def margin(frequency, loop):
    """Unity-gain frequency and phase margin in degrees of a loop gain, at its first fall through 1."""
    frequency, loop = np.asarray(frequency, float), np.asarray(loop, complex)
    size = np.abs(loop)
    if size[0] <= 1:
        raise waves.WaveError(f"the loop gain is {size[0]:.3g} at {frequency[0]:.3g} Hz, not above 1")
    falls = np.flatnonzero((size[:-1] > 1) & (size[1:] <= 1))
    if not falls.size:
        raise waves.WaveError(f"the loop gain stays above 1 up to {frequency[-1]:.3g} Hz")
    index = falls[0]
    # A dominant pole below the sweep leaves a little more than 90 degrees of
    # lag at its start, so only a lag near 180 degrees reads as the wrong sign.
    phase = np.unwrap(np.angle(loop))
    if abs(phase[0]) > 3 * math.pi / 4:
        raise waves.WaveError(f"the loop gain at {frequency[0]:.3g} Hz has the sign of positive feedback")

    # log-linear interpolation between the samples either side of unity
    low, high = np.log(size[index]), np.log(size[index + 1])
    share = low / (low - high)
    unity = math.exp(math.log(frequency[index]) + share * math.log(frequency[index + 1] / frequency[index]))
    angle = phase[index] + share * (phase[index + 1] - phase[index])
    return unity, 180 + math.degrees(angle)


def delay(frequency, gain):
    """Phase lag over omega at the last frequency, against the phase at the first, in seconds."""
    frequency, gain = np.asarray(frequency, float), np.asarray(gain, complex)
    if frequency.size < 2 or np.abs(gain[0]) == 0:
        raise waves.WaveError("the delay run has too few points or no gain")
    lag = -np.angle(gain[-1] / gain[0])
    return lag / (2 * math.pi * frequency[-1])


def read_complex(path, name):
    data = waves.read(path, [f"{name}_re", f"{name}_im"], scale="frequency")
    return data["frequency"], data[f"{name}_re"] + 1j * data[f"{name}_im"]


def loop_gain(voltage, current):
    """Loop gain from the voltage and current loop gains at one break (double injection)."""
    voltage, current = np.asarray(voltage, complex), np.asarray(current, complex)
    return (voltage * current - 1) / (voltage + current + 2)


def read_loop(folder, case):
    frequency, voltage = read_complex(folder / f"voltage_{case}.txt", "voltage")
    scale, current = read_complex(folder / f"current_{case}.txt", "current")
    if scale.shape != frequency.shape or not np.allclose(scale, frequency):
        raise waves.WaveError(f"the voltage and current runs of {case} have different frequencies")
    return frequency, loop_gain(voltage, current)


def figures(folder, name):
    """Figures of one mirror from the files of its run."""
    found = {}
    margins = []
    for case in INPUTS:
        unity, phase = margin(*read_loop(folder, case))
        found[f"{name}_unity_{case}_mhz"] = unity / 1e6
        found[f"{name}_margin_{case}_deg"] = phase
        margins.append(phase)
    found[f"{name}_phase_margin_deg"] = min(margins)
    found[f"{name}_delay_ns"] = delay(*read_complex(folder / "delay.txt", "gain")) * 1e9
    return found


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main(argv):
    folder, _ = spice.bench_environment()
    netlist = waves.read_log(os.environ["SIGNOFF_NETLIST"])
    common = {"HEADER": os.environ["SIGNOFF_HEADER"], "ROOT": str(ROOT),
              "IREF_UA": os.environ.get("SIGNOFF_IREF_UA", "10")}
    found = {}
    for name, (node, gate_line) in MIRRORS.items():
        run = folder / f"mirror_{name}"
        run.mkdir(exist_ok=True)
        (run / "netlist.spice").write_text(cut(netlist, node, gate_line))
        spice.simulate(DECK, run, common | {
            "NETLIST": str(run / "netlist.spice"),
            "INPUT_NODE": f"xdut.{node.lower()}", "LOOP_NODE": f"xdut.xcore.{node.lower()}_loop"})
        found |= figures(run, name)
    waves.report(found)


if __name__ == "__main__":
    waves.run(main)
