#!/usr/bin/env python3
# ==============================================================================
# stab.py    X node ripple at the end of each step
# ==============================================================================

import numpy as np

import delay
import waves


def ripple(data, window, edge=1e-9):
    """Worst peak-to-peak of v(x) over the last window of every step.

    A step ends where the next input ramp starts, half an edge before its crossing.
    """
    if window <= 0:
        raise waves.WaveError("--window must be positive")
    if edge < 0:
        raise waves.WaveError("--edge must not be negative")

    # A latched loop settles without ripple, so a missed step must fail here too.
    inputs, _, _ = delay.matched_edges(data)

    time, x = data["time"], data["v(x)"]
    ends = np.append(inputs[1:] - edge / 2, time[-1])
    worst = 0.0
    for start, end in zip(inputs, ends):
        if end - start < window:
            raise waves.WaveError(f"the step at {start * 1e9:.6g} ns lasts {(end - start) * 1e9:.6g} ns, "
                                  f"less than the {window * 1e9:.6g} ns window")
        begin = end - window
        inside = x[(time > begin) & (time < end)]
        values = np.concatenate([np.interp([begin, end], time, x), inside])
        worst = max(worst, float(values.max() - values.min()))
    return {"x_ripple_mv": worst * 1e3, "steps": int(inputs.size)}


def main(argv):
    parser = waves.Parser(prog="stab.py")
    parser.add_argument("file")
    parser.add_argument("--window", type=float, default=100e-9)
    parser.add_argument("--edge", type=float, default=1e-9)
    arguments = parser.parse_args(argv)
    data = waves.read(arguments.file, delay.COLUMNS + ["v(x)"])
    waves.report(ripple(data, arguments.window, arguments.edge))


if __name__ == "__main__":
    waves.run(main)
