#!/usr/bin/env python3
# ==============================================================================
# offset.py    Toggle points under slow input ramps
# ==============================================================================

import numpy as np

import waves


def toggles(data):
    time, stimulus, out = data["time"], data["i(vsense)"], data["v(out)"]
    half = data["v(vdd)"] / 2

    # Split at the stimulus peak instead of by the slope of each sample, because
    # X moves when OUT toggles and can nudge i(vsense) backwards for a moment.
    peak = int(np.argmax(stimulus))
    up = waves.crossings(time[:peak + 1], out[:peak + 1], half[:peak + 1], "rising")
    down = waves.crossings(time[peak:], out[peak:], half[peak:], "falling")
    if not up.size:
        raise waves.WaveError("OUT never rose while the stimulus ramped up")
    if not down.size:
        raise waves.WaveError("OUT never fell while the stimulus ramped down")

    toggle_up = float(np.interp(up[0], time, stimulus)) * 1e9
    toggle_down = float(np.interp(down[0], time, stimulus)) * 1e9
    return {
        "toggle_up_na":   toggle_up,
        "toggle_down_na": toggle_down,
        "offset_na":      (toggle_up + toggle_down) / 2,
        "hysteresis_na":  toggle_up - toggle_down,
    }


def main(argv):
    parser = waves.Parser(prog="offset.py")
    parser.add_argument("file")
    arguments = parser.parse_args(argv)
    waves.report(toggles(waves.read(arguments.file, ["i(vsense)", "v(out)", "v(vdd)"])))


if __name__ == "__main__":
    waves.run(main)
