#!/usr/bin/env python3
# ==============================================================================
# oppoint.py    Device table from the operating-point log
# ==============================================================================

import re

import spice
import waves

# Devices in the order that the deck shows them at rest, with the parallel
# units of each
DEVICES = [
    ("mn1", 1), ("mn1c", 1), ("mp1", 1), ("mp1c", 1),
    ("mn2", 1), ("mn2c", 1), ("mp2", 1), ("mp2c", 1),
    ("mn_fb", 19), ("mn_in", 20), ("mp_fb", 19), ("mp_in", 20),
    ("mbias_a", 12), ("mbias_b", 12), ("mfollow_n", 1), ("mfollow_p", 1),
    ("msource", 14), ("msink", 14),
]

# Devices of the folded stacks, the followers and the fold references, shown
# again with +5 uA and then -5 uA into X
STACK = [
    "msource", "mcommon_p", "mcas_n_in", "mn_in", "mcas_n_z", "mn_z", "mn_fb", "mfollow_n", "mbias_gn",
    "msink", "mcommon_n", "mcas_p_in", "mp_in", "mcas_p_z", "mp_z", "mp_fb", "mfollow_p", "msink_gp",
    "mdiode_p", "mcas_diode_p", "mmirror_n", "mclamp_n",
]
INPUTS = ("in", "out")

# Mclamp_n only limits the drain of Mmirror_n at the high supply, and may sit
# in triode where VBP falls to FP, so it is shown but not held to the margin.
CLAMPS = ("mclamp_n",)

QUANTITIES = ("id", "gm", "gds", "vds", "vdsat")
LINE = re.compile(r"^\s*(id|gm|gds|vds|vdsat)\s+(\S+)\s*$")


def shown_name(line):
    """Instance name of a 'device' line, and whether ngspice printed it whole."""
    parts = line.split()[-1].split(".")
    if len(parts) < 4 or not parts[3].startswith("x"):
        raise waves.WaveError(f"unreadable device line '{line.strip()}'")
    name = parts[3][1:].lower()
    whole = len(parts) > 4 or "[" in name
    return name.split("[")[0], whole


def blocks(text):
    """The name and quantities of each 'show' block, in order of appearance."""
    found, current = [], None
    for line in text.splitlines():
        if line.strip().startswith("device "):
            name, whole = shown_name(line)
            current = {"name": name, "whole": whole}
            found.append(current)
            continue
        match = LINE.match(line)
        if match and current is not None:
            try:
                current[match.group(1)] = float(match.group(2))
            except ValueError:
                raise waves.WaveError(f"unreadable value in '{line.strip()}'") from None
    return found


def check(values, name, quantities):
    shown = values["name"]
    if shown != name if values["whole"] else not name.startswith(shown):
        raise waves.WaveError(f"the log shows {values['name']} where {name} was expected")
    missing = [quantity for quantity in quantities if quantity not in values]
    if missing:
        raise waves.WaveError(f"{name} lacks {', '.join(missing)}")


def table(text):
    found = blocks(text)
    expected = len(DEVICES) + len(INPUTS) * len(STACK)
    if len(found) != expected:
        raise waves.WaveError(f"the log shows {len(found)} devices, not {expected}")
    figures = {}

    # at rest
    for (name, units), values in zip(DEVICES, found):
        check(values, name, QUANTITIES)
        figures[f"{name}_id_ua"] = abs(values["id"]) * units * 1e6
        figures[f"{name}_gm_us"] = values["gm"] * units * 1e6
        figures[f"{name}_gds_us"] = values["gds"] * units * 1e6
        figures[f"{name}_vds_v"] = abs(values["vds"])
        figures[f"{name}_margin_v"] = abs(values["vds"]) - abs(values["vdsat"])
    figures["i_q_ua"] = figures["mn2_id_ua"]
    figures["i_f_ua"] = figures["msource_id_ua"]
    figures["i_mn_ua"] = figures["mn_in_id_ua"]
    figures["i_mp_ua"] = figures["mp_in_id_ua"]

    # folded stacks at +-5 uA
    rest = found[len(DEVICES):]
    for number, case in enumerate(INPUTS):
        for name, values in zip(STACK, rest[number * len(STACK):(number + 1) * len(STACK)]):
            check(values, name, ("vds", "vdsat"))
            figures[f"{name}_margin_{case}_v"] = abs(values["vds"]) - abs(values["vdsat"])
    figures["stack_margin_min_v"] = min(figures[f"{name}_margin_{case}_v"]
                                        for name in STACK if name not in CLAMPS for case in INPUTS)

    # loop gain from R_X and R0
    rx, r0 = spice.need(spice.figures_of(text), ["rx_100k_ohm", "r0_ohm"], "the operating-point log")
    figures["loop_gain"] = 1 - rx / r0
    return figures


def main(argv):
    parser = waves.Parser(prog="oppoint.py")
    parser.add_argument("log")
    arguments = parser.parse_args(argv)
    waves.report(table(waves.read_log(arguments.log)))


if __name__ == "__main__":
    waves.run(main)
