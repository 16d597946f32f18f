# ==============================================================================
# test_floorplan.py    Tests of the floorplan's net lengths
# ==============================================================================

import pytest

import floorplan


def block(name, width, height, ports):
    return {"name": name, "width": width, "height": height, "ports": ports}


def test_blocks_stand_in_a_row():
    blocks = [block("a", 50, 20, {"N": (50, 5)}), block("b", 30, 40, {"N": (0, 15)})]
    size = floorplan.place(blocks)
    assert [item["x"] for item in blocks] == [0, 50 + floorplan.GAP_UM]
    assert size == (80 + floorplan.GAP_UM, 40)


def test_half_perimeter_between_blocks():
    blocks = [block("a", 50, 20, {"N": (50, 5), "VDD": (0, 1), "P": (10, 10)}),
              block("b", 30, 40, {"N": (0, 15), "VDD": (0, 2)})]
    floorplan.place(blocks)
    nets = floorplan.nets_between(blocks, {"VDD"})
    assert [net["net"] for net in nets] == ["N"]
    assert nets[0]["length"] == pytest.approx(floorplan.GAP_UM + 10)
    assert nets[0]["cap"] == pytest.approx(nets[0]["length"] * floorplan.C_PER_UM_FF)
