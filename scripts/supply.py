#!/usr/bin/env python3
# ==============================================================================
# supply.py    Worst mean supply current from a log
# ==============================================================================

import math
import re

import waves

NAMES = ("idd_high_ua", "idd_low_ua", "idd_pattern_ua")
LINE = re.compile(r"\s*(?:(?:const|[a-z]+\d+)\.)?(\w+)\s*=\s*(\S*)", re.IGNORECASE)


def currents(text):
    """The three mean supply currents that the testbench printed, in uA."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = LINE.match(line)
        if not match or match[1].lower() not in NAMES:
            continue
        name = match[1].lower()
        try:
            value = float(match[2])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise waves.WaveError(f"line {number} gives {name} as '{match[2]}', not a number")
        if found.setdefault(name, value) != value:
            raise waves.WaveError(f"{name} is given twice, as {found[name]:g} and {value:g}")

    missing = [name for name in NAMES if name not in found]
    if missing:
        raise waves.WaveError(f"no value for {', '.join(missing)}")

    # A negative mean means the testbench measured with the wrong sign, and the
    # largest of three negative numbers would pass any limit.
    negative = [name for name in NAMES if found[name] < 0]
    if negative:
        raise waves.WaveError(f"{', '.join(negative)} is negative, check the sign of the supply measure")
    return found


def main(argv):
    parser = waves.Parser(prog="supply.py")
    parser.add_argument("log")
    arguments = parser.parse_args(argv)
    waves.report({"idd_ua": max(currents(waves.read_log(arguments.log)).values())})


if __name__ == "__main__":
    waves.run(main)
