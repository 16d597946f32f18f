#!/usr/bin/env python3
# ==============================================================================
# sweep.py    Tables of the corner sweeps outside CI
# ==============================================================================

import re
from pathlib import Path

import oppoint
import waves

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")

# Figures of each bench that the tables show, with the limit or budget they meet
COLUMNS = {
    "oppoint": [("r0_ohm", "R0", None), ("loop_gain", "L", None),
                ("rx_100k_ohm", "R_X", None), ("headroom_a_v", "A", (0.15, None)),
                ("headroom_b_v", "VDD - B", (0.15, None)), ("i_q_ua", "I_q (uA)", None),
                ("i_f_ua", "I_F (uA)", None), ("i_mn_ua", "I_M N (uA)", None), ("i_mp_ua", "I_M P (uA)", None),
                ("stack_margin_min_v", "least stack margin", (0.05, None))],
    "zx":      [("rx_100k_ohm", "R_X", (100, 160)), ("re_1mhz_ohm", "Re 1 MHz", None),
                ("im_1mhz_ohm", "Im 1 MHz", None), ("mag_1mhz_ohm", "abs 1 MHz", (None, 200)),
                ("real_min_ohm", "least Re", (20, None)), ("x_minus_y_mv", "X - Y", (-20, 20))],
    "delay":   [("tpd_ns", "delay", (None, 12.5))],
    "prbs":    [("bits_correct", "bits", (100, 100))],
    "offset":  [("offset_na", "systematic offset (nA)", (-200, 200)), ("hysteresis_na", "hysteresis (nA)", None)],
    "mirror_loop": [("n_phase_margin_deg", "N margin", (60, None)), ("p_phase_margin_deg", "P margin", (60, None)),
                    ("n_unity_quiescent_mhz", "N unity (MHz)", None), ("p_unity_quiescent_mhz", "P unity (MHz)", None),
                    ("n_delay_ns", "N delay", (None, 3.5)), ("p_delay_ns", "P delay", (None, 3.5))],
    "startup": [("settle_us", "settled after (us)", None), ("x_minus_y_5us_mv", "X - Y at 5 us", None),
                ("x_minus_y_55us_mv", "X - Y at 55 us", None), ("x_minus_y_end_mv", "X - Y settled", (-20, 20)),
                ("ys_minus_y_end_mv", "YS - Y settled", (-300, 300))],
}


def figures(folder):
    """Figures that a run printed in its deck log and post log, or a command bench in its log."""
    folder = Path(folder)
    found = {}
    for name in ("run.log", "post.log", "command.log"):
        path = folder / name
        if not path.exists():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if not match:
                continue
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                pass
    return found


def cell(value, bounds):
    """A table cell, marked when the value lies outside its bounds."""
    if value is None:
        return "no figure"
    text = f"{value:.4g}"
    if bounds:
        low, high = bounds
        if (low is not None and value < low) or (high is not None and value > high):
            text += " (out)"
    return text


def table(root, bench, corners):
    """reST list-table of one bench over the corners, one row a corner."""
    columns = COLUMNS[bench]
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Corner"]
    lines += [f"     - {title}" for _, title, _ in columns]
    for corner in corners:
        folder = Path(root) / bench / corner / "spec" / bench / corner
        values = figures(folder) if folder.is_dir() else {}
        lines.append(f"   * - {corner}")
        lines += [f"     - {cell(values.get(key), bounds)}" for key, _, bounds in columns]
    return "\n".join(lines)


DEVICES = [name for name, _ in oppoint.DEVICES]
AT_A_AND_B = ["mn_fb", "mp_fb", "mbias_a", "mbias_b"]


def device_table(root, corner):
    """Id, gm, gds, Vds and Vds - Vdsat of every shown device at one corner (arrays summed)."""
    values = figures(Path(root) / "oppoint" / corner / "spec" / "oppoint" / corner)
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Device", "     - Id (uA)", "     - gm (uS)", "     - gds (uS)", "     - Vds (V)", "     - Vds - Vdsat (V)"]
    for device in DEVICES:
        lines.append(f"   * - {device}")
        for quantity in ("id_ua", "gm_us", "gds_us", "vds_v", "margin_v"):
            value = values.get(f"{device}_{quantity}")
            lines.append(f"     - {'no figure' if value is None else f'{value:.4g}'}")
    return "\n".join(lines)


def margin_table(root, corners):
    """Vdsat and Vds - Vdsat of the devices at A and B, one row a corner."""
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Corner"]
    lines += [f"     - {device} Vdsat / margin" for device in AT_A_AND_B]
    for corner in corners:
        values = figures(Path(root) / "oppoint" / corner / "spec" / "oppoint" / corner)
        lines.append(f"   * - {corner}")
        for device in AT_A_AND_B:
            vds, margin = values.get(f"{device}_vds_v"), values.get(f"{device}_margin_v")
            if vds is None or margin is None:
                lines.append("     - no figure")
                continue
            vdsat = vds - margin
            marks = (" (out)" if vdsat > 0.1 or margin < 0.05 else "")
            lines.append(f"     - {vdsat:.3f} / {margin:.3f}{marks}")
    return "\n".join(lines)


# Corners where the folded stacks are tightest
STACK_CORNERS = ["ss_cold", "sf_cold_low", "sf_hot_low", "fs_cold_low", "fs_hot_low"]


def stack_table(root, corners):
    """Vds - Vdsat of every stack device at +5 uA and -5 uA, one column a corner."""
    values = {corner: figures(Path(root) / "oppoint" / corner / "spec" / "oppoint" / corner) for corner in corners}
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Device"]
    lines += [f"     - {corner}" for corner in corners]
    for device in oppoint.STACK:
        lines.append(f"   * - {device}")
        for corner in corners:
            margins = [values[corner].get(f"{device}_margin_{case}_v") for case in oppoint.INPUTS]
            if None in margins:
                lines.append("     - no figure")
                continue
            marks = " (out)" if min(margins) < 0.05 and device not in oppoint.CLAMPS else ""
            lines.append(f"     - {margins[0] * 1e3:.0f} / {margins[1] * 1e3:.0f}{marks}")
    return "\n".join(lines)


def document(root, title, command, revision, benches, corners, name="sweeps"):
    """A whole reST page: the run that made it, then a table per bench."""
    ruler = "=" * len(title)
    lines = [f".. {'=' * 78}", f".. {name}.rst    Generated by scripts/sweep.py", f".. {'=' * 78}", "",
             title, ruler, "",
             f"This page is written by ``scripts/sweep.py`` from the runs of ``{command}``",
             f"on revision {revision}. Every figure comes from ngspice through ``signoff sim``,",
             "one bench at one corner. A cell reads 'no figure' where the run failed or printed",
             "nothing, and '(out)' where the figure lies outside its limit or budget.", ""]
    for number, bench in enumerate(benches, 1):
        heading = f"{number}. Bench {bench}"
        lines += [heading, "-" * len(heading), "", f"The figures of the {bench} bench are listed below.", "",
                  table(root, bench, corners), ""]
        if bench == "oppoint":
            lines += ["The devices that feed A and B must keep Vdsat at 0.1 V or less and Vds - Vdsat at",
                      "50 mV or more. Their figures are listed below, marked '(out)' where they miss.", "",
                      margin_table(root, corners), ""]
            tight = [corner for corner in STACK_CORNERS if corner in corners]
            if tight:
                lines += ["Every device of the folded stacks, the followers and the fold references must keep",
                          "50 mV of Vds - Vdsat with +5 uA and with -5 uA at the input. Their margins in mV are",
                          "listed below as +5 uA / -5 uA, marked '(out)' where they miss. The clamp",
                          "``mclamp_n`` only limits the drain of ``mmirror_n`` at the high supply, and sits in",
                          "triode where VBP falls to FP, so it is shown but not held to the margin.", "",
                          stack_table(root, tight), ""]
            for corner in corners[:3]:
                lines += [f"Every device shown by the deck at {corner} is listed below. The lower",
                          "device of each composite runs near triode by design, so its margin is negative.", "",
                          device_table(root, corner), ""]
    return "\n".join(lines)


def main(argv):
    parser = waves.Parser(prog="sweep.py")
    parser.add_argument("root")
    parser.add_argument("--title", required=True)
    parser.add_argument("--command", required=True)
    parser.add_argument("--revision", required=True)
    parser.add_argument("--benches", nargs="+", required=True, choices=sorted(COLUMNS))
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--name", default="sweeps")
    arguments = parser.parse_args(argv)
    print(document(arguments.root, arguments.title, arguments.command, arguments.revision,
                   arguments.benches, arguments.corners, arguments.name))


if __name__ == "__main__":
    waves.run(main)
