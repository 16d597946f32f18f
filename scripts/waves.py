# ==============================================================================
# waves.py    Waveform reading and threshold crossings
# ==============================================================================

import argparse
import math
import sys
from pathlib import Path

import numpy as np

DIRECTIONS = ("rising", "falling", "either")


class WaveError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    """Argument parser whose errors take a single line on stderr."""

    def error(self, message):
        fail(f"{self.prog}: {message}", code=2)


def fail(message, code=1):
    print(" ".join(str(message).split()), file=sys.stderr)
    sys.exit(code)


# ------------------------------------------------------------------------------
# Reading wrdata files
# ------------------------------------------------------------------------------

def read(path, names, scale="time"):
    """Columns of a wrdata file as {name: array}, for the names asked for (the scale always)."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines()]
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error.strerror or error}") from None
    except UnicodeDecodeError:
        raise WaveError(f"{path} is not a text file") from None
    numbered = [(number, fields) for number, fields in enumerate(lines, 1) if fields]
    if not numbered:
        raise WaveError(f"{path} is empty")

    # header
    header = [name.lower() for name in numbered[0][1]]
    if header[0] != scale:
        raise WaveError(f"{path} does not begin with a header line naming {scale} first")
    if len(set(header)) != len(header):
        raise WaveError(f"{path} names a column twice in its header")
    wanted = [scale] + [name.lower() for name in names if name.lower() != scale]
    missing = [name for name in wanted if name not in header]
    if missing:
        raise WaveError(f"{path} has no column {', '.join(missing)}")

    # rows
    rows = numbered[1:]
    if not rows:
        raise WaveError(f"{path} has a header but no rows")
    table = np.empty((len(rows), len(header)))
    for row, (number, fields) in enumerate(rows):
        if len(fields) != len(header):
            raise WaveError(f"{path} line {number} has {len(fields)} fields, not {len(header)}")
        try:
            table[row] = [float(field) for field in fields]
        except ValueError:
            raise WaveError(f"{path} line {number} is not a row of numbers") from None
    bad = ~np.isfinite(table)
    if bad.any():
        row, column = np.argwhere(bad)[0]
        raise WaveError(f"{path} line {rows[row][0]} holds {rows[row][1][column]} in column {header[column]}")

    # scale order
    backwards = np.flatnonzero(np.diff(table[:, 0]) < 0)
    if backwards.size:
        raise WaveError(f"{path} line {rows[backwards[0] + 1][0]} goes back in {scale}")
    return {name: table[:, header.index(name)] for name in wanted}


def read_log(path):
    """Text of a simulator log, read whole."""
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error.strerror or error}") from None


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def crossings(time, values, level=0.0, direction="either"):
    """Times at which values cross level (a number or an array like values), by linear interpolation.

    A sample exactly on the level counts as above it.
    """
    if direction not in DIRECTIONS:
        raise ValueError(f"direction must be one of {', '.join(DIRECTIONS)}")
    time = np.asarray(time, dtype=float)
    distance = np.asarray(values, dtype=float) - level
    above = distance >= 0
    change = np.flatnonzero(above[:-1] != above[1:])
    if direction == "rising":
        change = change[above[change + 1]]
    elif direction == "falling":
        change = change[~above[change + 1]]
    before, after = distance[change], distance[change + 1]
    return time[change] + (time[change + 1] - time[change]) * before / (before - after)


def edges(time, values, level=0.0):
    """Crossings of either direction as (times, directions), +1 for rising and -1 for falling."""
    rising = crossings(time, values, level, "rising")
    falling = crossings(time, values, level, "falling")
    times = np.concatenate([rising, falling])
    directions = np.concatenate([np.ones(rising.size, int), -np.ones(falling.size, int)])
    order = np.argsort(times, kind="stable")
    return times[order], directions[order]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def report(figures):
    """Print figures as 'name = number' lines, or fail before printing any if one is not a finite number."""
    for name, value in figures.items():
        if isinstance(value, float) and not math.isfinite(value):
            raise WaveError(f"figure {name} came out as {value}")
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, (int, np.integer)) else f"{name} = {value:.6g}")


def run(main):
    """Run a script's main, turning any failure into a single line on stderr and exit code 1."""
    script = Path(sys.argv[0]).name
    try:
        main(sys.argv[1:])
    except WaveError as error:
        fail(f"{script}: {error}")
    except Exception as error:
        fail(f"{script}: {type(error).__name__}: {error}")
