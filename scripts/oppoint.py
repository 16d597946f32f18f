#!/usr/bin/env python3
# ==============================================================================
# oppoint.py    Device table from the operating-point log
# ==============================================================================

import re

import waves

# Devices in the order that the deck shows them, with the parallel units of each
DEVICES = [
    ("mn1", 1), ("mn1c", 1), ("mp1", 1), ("mp1c", 1),
    ("mn2", 1), ("mn2c", 1), ("mp2", 1), ("mp2c", 1),
    ("mn_fb", 19), ("mn_in", 20), ("mp_fb", 18), ("mp_in", 20),
    ("mbias_a", 10), ("mbias_b", 10),
]
QUANTITIES = ("id", "gm", "gds", "vds", "vdsat")
LINE = re.compile(r"^\s*(id|gm|gds|vds|vdsat)\s+(\S+)\s*$")


def blocks(text):
    """The quantities of each 'show' block, in order of appearance."""
    found, current = [], None
    for line in text.splitlines():
        if line.strip().startswith("device "):
            current = {}
            found.append(current)
            continue
        match = LINE.match(line)
        if match and current is not None:
            try:
                current[match.group(1)] = float(match.group(2))
            except ValueError:
                raise waves.WaveError(f"unreadable value in '{line.strip()}'") from None
    return found


def table(text):
    found = blocks(text)
    if len(found) != len(DEVICES):
        raise waves.WaveError(f"the log shows {len(found)} devices, not {len(DEVICES)}")
    figures = {}
    for (name, units), values in zip(DEVICES, found):
        missing = [quantity for quantity in QUANTITIES if quantity not in values]
        if missing:
            raise waves.WaveError(f"{name} lacks {', '.join(missing)}")
        figures[f"{name}_id_ua"] = abs(values["id"]) * units * 1e6
        figures[f"{name}_gm_us"] = values["gm"] * units * 1e6
        figures[f"{name}_gds_us"] = values["gds"] * units * 1e6
        figures[f"{name}_vds_v"] = abs(values["vds"])
        figures[f"{name}_margin_v"] = abs(values["vds"]) - abs(values["vdsat"])
    return figures


def main(argv):
    parser = waves.Parser(prog="oppoint.py")
    parser.add_argument("log")
    arguments = parser.parse_args(argv)
    waves.report(table(waves.read_log(arguments.log)))


if __name__ == "__main__":
    waves.run(main)
