#!/usr/bin/env python3
# ==============================================================================
# delay.py    Input crossing to output mid-rail delay
# ==============================================================================

import numpy as np

import waves

COLUMNS = ["i(vsense)", "v(out)", "v(vdd)"]
WORDS = {1: "rising", -1: "falling"}


def matched_edges(data):
    """Pair every input crossing with the first OUT crossing of half the supply in the same direction.

    Returns (input times, output times, directions). The OUT crossing must come before
    the next input crossing (or the end of the record), otherwise OUT missed a step.
    """
    time = data["time"]
    inputs, directions = waves.edges(time, data["i(vsense)"])
    for direction, word in WORDS.items():
        if not (directions == direction).any():
            raise waves.WaveError(f"the stimulus has no {word} crossing of 0 A")

    half = data["v(vdd)"] / 2
    outputs = {direction: waves.crossings(time, data["v(out)"], half, word) for direction, word in WORDS.items()}
    limits = np.append(inputs[1:], np.inf)
    found = np.empty(inputs.size)
    for index, (start, limit, direction) in enumerate(zip(inputs, limits, directions)):
        candidates = outputs[direction]
        first = np.searchsorted(candidates, start)
        if first == candidates.size or candidates[first] >= limit:
            raise waves.WaveError(f"OUT missed the {WORDS[direction]} input step at {start * 1e9:.6g} ns")
        found[index] = candidates[first]
    return inputs, found, directions


def delays(data):
    inputs, outputs, directions = matched_edges(data)
    delay = outputs - inputs
    rise = float(delay[directions > 0].max())
    fall = float(delay[directions < 0].max())
    return {
        "tpd_rise_ns": rise * 1e9,
        "tpd_fall_ns": fall * 1e9,
        "tpd_ns":      max(rise, fall) * 1e9,
        "edges":       int(inputs.size),
    }


def main(argv):
    parser = waves.Parser(prog="delay.py")
    parser.add_argument("file")
    arguments = parser.parse_args(argv)
    waves.report(delays(waves.read(arguments.file, COLUMNS)))


if __name__ == "__main__":
    waves.run(main)
