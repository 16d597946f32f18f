# ==============================================================================
# test_floorplan.py    Tests of the floorplan's net lengths
# ==============================================================================

import pytest

import floorplan


def block(name, width, height, ports):
    return {"name": name, "width": width, "height": height, "ports": ports}


def test_blocks_stand_in_a_row():
    blocks = [block("a", 50, 20, {"N": (50, 5)}), block("b", 30, 40, {"M": (0, 15)})]
    size = floorplan.place(blocks)
    assert [item["x"] for item in blocks] == [0, 50 + floorplan.GAP_UM]
    assert size == (80 + floorplan.GAP_UM, 40)


def test_neighbour_raised_to_line_up():
    blocks = [block("a", 50, 20, {"N": (50, 5), "VDD": (0, 1), "P": (10, 10)}),
              block("b", 30, 40, {"N": (0, 15), "VDD": (0, 2)})]
    floorplan.place(blocks, {"VDD"})
    assert [item["y"] for item in blocks] == [10, 0]
    nets = floorplan.nets_between(blocks, {"VDD"})
    assert [net["net"] for net in nets] == ["N"]
    assert nets[0]["length"] == pytest.approx(floorplan.GAP_UM)
    assert nets[0]["cap"] == pytest.approx(nets[0]["length"] * floorplan.C_PER_UM_FF)


def test_blocks_line_up_with_the_anchor():
    blocks = [block("a", 20, 20, {"N": (20, 30)}), block(floorplan.ANCHOR, 50, 60, {"N": (0, 40)})]
    floorplan.place(blocks)
    assert [item["y"] for item in blocks] == [10, 0]


def test_anchor_stays_put():
    blocks = [block("a", 20, 20, {"N": (20, 5)}), block(floorplan.ANCHOR, 50, 60, {"N": (0, 40)}),
              block("c", 20, 20, {"M": (0, 5)})]
    floorplan.place(blocks)
    assert [item["y"] for item in blocks] == [35, 0, 0]
