#!/usr/bin/env python3
# ==============================================================================
# startup.py    Settling of X - Y after the supply ramp
# ==============================================================================

import numpy as np

import waves

COLUMNS = ["v(x)", "v(y)", "v(xdut.ys)", "v(vdd)"]


def settling(data, band=20e-3, samples=(5e-6, 55e-6)):
    """Time after which X - Y stays within the band, with X - Y at the sample times.

    The record must end inside the band and its last tenth must stay there, so a
    run that is still moving when it stops fails rather than reading as settled.
    """
    if band <= 0:
        raise waves.WaveError("--band must be positive")
    time = data["time"]
    error = data["v(x)"] - data["v(y)"]
    correction = data["v(xdut.ys)"] - data["v(y)"]
    end = time[-1]
    for moment in samples:
        if not 0 <= moment <= end:
            raise waves.WaveError(f"the record ends at {end * 1e6:.6g} us, before the sample at {moment * 1e6:.6g} us")

    tail = time >= 0.9 * end
    if np.abs(error[tail]).max() > band:
        raise waves.WaveError(f"X - Y is {error[-1] * 1e3:.4g} mV at the end of the record and has not "
                              f"settled within {band * 1e3:.4g} mV")

    # last instant outside the band
    outside = np.flatnonzero(np.abs(error) > band)
    if outside.size == 0:
        settled = float(time[0])
    else:
        last = outside[-1]
        edge = band if error[last] > 0 else -band
        settled = float(waves.crossings(time[last:last + 2], error[last:last + 2], edge)[0])

    figures = {"settle_us": settled * 1e6}
    for moment in samples:
        figures[f"x_minus_y_{moment * 1e6:.0f}us_mv"] = float(np.interp(moment, time, error)) * 1e3
    figures["x_minus_y_end_mv"] = float(error[-1]) * 1e3
    figures["ys_minus_y_end_mv"] = float(correction[-1]) * 1e3
    return figures


def main(argv):
    parser = waves.Parser(prog="startup.py")
    parser.add_argument("file")
    parser.add_argument("--band", type=float, default=20e-3)
    arguments = parser.parse_args(argv)
    waves.report(settling(waves.read(arguments.file, COLUMNS), arguments.band))


if __name__ == "__main__":
    waves.run(main)
