#!/usr/bin/env python3
# ==============================================================================
# floorplan.py    Floorplan of the drawn blocks and their net lengths
# ==============================================================================

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

# Blocks stand in columns with a routing gap between them. A column holds
# entries one above the other, the first listed keeping its place, and an
# entry holds blocks side by side, right aligned to face the core. Each block
# is raised so that its ports line up with those of the same nets on the
# anchor, or on its right neighbour where it shares no net with the anchor.
GAP_UM = 10.0
ANCHOR = "conveyor_core"

# Metal 3 track of 0.3 um over substrate from the PDK's Magic technology
# (12.37 aF/um2 of area, 40.99 aF/um of each edge), doubled because the
# routes run over the blocks' own metal.
C_PER_UM_FF = 2 * (0.3 * 12.37 + 2 * 40.99) / 1000

LABEL_LAYER = (69, 5)


def read_block(path):
    """Width, height and port positions of a block's top cell, in um."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    box = top.dbbox()
    index = layout.find_layer(*LABEL_LAYER)
    ports = {}
    if index is not None:
        for shape in top.shapes(index).each():
            if shape.is_text():
                ports[shape.text.string] = (shape.text.trans.disp.x * layout.dbu - box.left,
                                            shape.text.trans.disp.y * layout.dbu - box.bottom)
    if not ports:
        raise SystemExit(f"floorplan.py: {path} has no port labels")
    return {"name": top.name, "width": box.width(), "height": box.height(), "ports": ports}


def shift_to(block, other, ignore):
    """Raise of block that lines its ports up with other's, or None with no net shared."""
    shifts = sorted(other["y"] + other["ports"][net][1] - y for net, (_, y) in block["ports"].items()
                    if net in other["ports"] and net not in ignore)
    return shifts[len(shifts) // 2] if shifts else None


def place(columns, ignore=()):
    """Block origins from columns of entries of blocks, and the floorplan's width and height."""
    blocks = [block for column in columns for entry in column for block in entry]
    anchor = next((block for block in blocks if block["name"] == ANCHOR), None)
    for block in blocks:
        block["y"] = 0.0

    x = 0.0
    for column in columns:
        width = max(sum(block["width"] for block in entry) + GAP_UM * (len(entry) - 1) for entry in column)
        for entry in column:
            right = x + width
            for index in reversed(range(len(entry))):
                block = entry[index]
                block["x"] = right - block["width"]
                right = block["x"] - GAP_UM
                if block is anchor:
                    continue
                for other in (anchor, entry[index + 1] if index + 1 < len(entry) else None):
                    if other is not None:
                        shift = shift_to(block, other, ignore)
                        if shift is not None:
                            block["y"] = shift
                            break
        x += width + GAP_UM

    # An entry that would overlap one listed before it in its column is moved
    # up above it, so the first entries keep their places.
    for column in columns:
        placed = []
        for entry in column:
            moved = True
            while moved:
                moved = False
                bottom = min(block["y"] for block in entry)
                top = max(block["y"] + block["height"] for block in entry)
                for low, high in placed:
                    if bottom < high + GAP_UM and top + GAP_UM > low:
                        for block in entry:
                            block["y"] += high + GAP_UM - bottom
                        moved = True
                        break
            placed.append((min(block["y"] for block in entry), max(block["y"] + block["height"] for block in entry)))

    low = min(block["y"] for block in blocks)
    for block in blocks:
        block["y"] -= low
    return x - GAP_UM, max(block["y"] + block["height"] for block in blocks)


def nets_between(blocks, ignore):
    """Half-perimeter length of every net with ports on two blocks or more."""
    pins = {}
    for block in blocks:
        for net, (x, y) in block["ports"].items():
            pins.setdefault(net, []).append((block["name"], block["x"] + x, block["y"] + y))
    nets = []
    for net, spots in sorted(pins.items()):
        names = sorted({name for name, _, _ in spots})
        if net in ignore or len(names) < 2:
            continue
        xs = [x for _, x, _ in spots]
        ys = [y for _, _, y in spots]
        length = (max(xs) - min(xs)) + (max(ys) - min(ys))
        nets.append({"net": net, "blocks": names, "length": length, "cap": length * C_PER_UM_FF,
                     "spots": spots})
    return nets


def list_table(header, rows):
    """Lines of a reST list-table."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + rows:
        lines += [f"   * - {cells[0]}"] + [f"     - {cell}" for cell in cells[1:]]
    return lines


def document(blocks, nets, size, command, revision):
    width, height = size
    covered = sum(block["width"] * block["height"] for block in blocks)
    block_rows = [[block["name"], f"{block['x']:.1f}", f"{block['y']:.1f}", f"{block['width']:.1f}",
                   f"{block['height']:.1f}", f"{block['width'] * block['height']:,.0f}"] for block in blocks]
    net_rows = [[net["net"], ", ".join(net["blocks"]), f"{net['length']:.0f}", f"{net['cap']:.1f}"]
                for net in nets]
    lines = [
        "Floorplan",
        "=========",
        "",
        f"Generated by scripts/floorplan.py from the drawn blocks (``{command}``, revision",
        f"{revision}). Do not edit.",
        "",
        "1. Blocks",
        "---------",
        "",
        f"The blocks stand in columns {GAP_UM:g} um apart, all of them to the left of the",
        f"core, and each is raised so that its ports line up with those of the same nets on",
        f"the core or on its right neighbour. The floorplan is {width:.1f} um",
        f"by {height:.1f} um ({width * height:,.0f} um2), and the blocks cover {covered:,.0f} um2.",
        "",
        *list_table(["block", "x (um)", "y (um)", "width (um)", "height (um)", "area (um2)"], block_rows),
        "",
        "2. Nets between blocks",
        "----------------------",
        "",
        "Each net's length is the half perimeter of its ports' box, and its load is",
        f"{C_PER_UM_FF:.3f} fF/um, twice that of a 0.3 um metal 3 track over substrate in the",
        "PDK's Magic technology. The top level carries these loads.",
        "",
        *list_table(["net", "blocks", "length (um)", "load (fF)"], net_rows),
    ]
    return "\n".join(lines) + "\n"


def picture(blocks, nets, size, path):
    width, height = size
    figure, axes = plt.subplots(figsize=(8, 8 * height / width + 0.6))
    for block in blocks:
        axes.add_patch(plt.Rectangle((block["x"], block["y"]), block["width"], block["height"],
                                     fill=False, linewidth=1.2))
        small = block["width"] < 30
        axes.text(block["x"] + block["width"] / 2, block["y"] - 3 if small else block["y"] + block["height"] / 2,
                  block["name"], ha="center", va="top" if small else "center", fontsize=6 if small else 8,
                  rotation=90 if small else 0)
    for net in nets:
        for _, x, y in net["spots"]:
            axes.plot(x, y, ".", color="tab:blue", markersize=3)
    axes.set_xlim(-5, width + 5)
    axes.set_ylim(-5, height + 5)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_ylabel("um")
    figure.tight_layout()
    figure.savefig(path, dpi=100)


def main():
    parser = argparse.ArgumentParser(prog="floorplan.py")
    parser.add_argument("columns", nargs="+", help="left to right, each as ENTRY/ENTRY with ENTRY as BLOCK+BLOCK")
    parser.add_argument("--gds", required=True, help="GDS path with {cell} for the block name")
    parser.add_argument("--ignore", nargs="*", default=["VDD", "VSS"])
    parser.add_argument("--png", required=True)
    parser.add_argument("--command", required=True)
    parser.add_argument("--revision", required=True)
    arguments = parser.parse_args()
    columns = [[[read_block(Path(arguments.gds.format(cell=name))) for name in entry.split("+")]
                for entry in column.split("/")] for column in arguments.columns]
    blocks = [block for column in columns for entry in column for block in entry]
    size = place(columns, set(arguments.ignore))
    nets = nets_between(blocks, set(arguments.ignore))
    print(document(blocks, nets, size, arguments.command, arguments.revision), end="")
    picture(blocks, nets, size, arguments.png)


if __name__ == "__main__":
    main()
