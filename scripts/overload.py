#!/usr/bin/env python3
# ==============================================================================
# overload.py    Bits and X - Y after each overload
# ==============================================================================

import numpy as np

import prbs
import waves

COLUMNS = ["i(vsense)", "v(x)", "v(y)", "v(out)", "v(vdd)"]

# Overload ends and the bits that follow, as in benches/overload.sp
BIT_TIME  = 0.5e-6
WINDOWS   = {"positive": (7.0e-6, 18.5e-6), "negative": (20.5e-6, 31.0e-6)}
SETTLE    = (1e-6, 10e-6)
SAMPLE    = 0.75


def bits_after(data, start, stop):
    """Bits from start to stop sampled at SAMPLE of each bit, as (correct, total)."""
    count = int(round((stop - start) / BIT_TIME))
    if count < 1:
        raise waves.WaveError("a window holds no bit")
    instants = start + (np.arange(count) + SAMPLE) * BIT_TIME
    high = prbs.out_high(data, instants)
    current = np.interp(instants, data["time"], data["i(vsense)"])
    if np.any(np.abs(current) < 1e-6):
        raise waves.WaveError("the source carries no bit at a sampling instant")
    return int(np.count_nonzero(high == (current > 0))), count


def figures(data):
    time = data["time"]
    x_minus_y = data["v(x)"] - data["v(y)"]
    result = {}
    correct = total = 0
    for name, (start, stop) in WINDOWS.items():
        good, count = bits_after(data, start, stop)
        correct += good
        total += count
        for delay in SETTLE:
            if start + delay > time[-1]:
                raise waves.WaveError(f"the record ends before {start + delay:g} s")
            value = float(np.interp(start + delay, time, x_minus_y)) * 1e3
            result[f"x_minus_y_{name}_{delay * 1e6:.0f}us_mv"] = value
    result["bits_correct"] = correct
    result["bits_wrong"] = total - correct
    return result


def main(argv):
    parser = waves.Parser(prog="overload.py")
    parser.add_argument("file")
    arguments = parser.parse_args(argv)
    waves.report(figures(waves.read(arguments.file, COLUMNS)))


if __name__ == "__main__":
    waves.run(main)
