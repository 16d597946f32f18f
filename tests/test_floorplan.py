# ==============================================================================
# test_floorplan.py    Tests of the floorplan's net lengths
# ==============================================================================

import pytest

import floorplan

GAP = floorplan.GAP_UM


def block(name, width, height, ports):
    return {"name": name, "width": width, "height": height, "ports": ports}


def test_columns_stand_left_to_right():
    a, b = block("a", 50, 20, {"N": (50, 5)}), block("b", 30, 40, {"M": (0, 15)})
    size = floorplan.place([[[a]], [[b]]])
    assert [a["x"], b["x"]] == [0, 50 + GAP]
    assert size == (80 + GAP, 40)


def test_neighbour_raised_to_line_up():
    a = block("a", 50, 20, {"N": (50, 5), "VDD": (0, 1), "P": (10, 10)})
    b = block("b", 30, 40, {"N": (0, 15), "VDD": (0, 2)})
    floorplan.place([[[a, b]]], {"VDD"})
    assert [a["y"], b["y"]] == [10, 0]
    assert [a["x"], b["x"]] == [0, 50 + GAP]
    nets = floorplan.nets_between([a, b], {"VDD"})
    assert [net["net"] for net in nets] == ["N"]
    assert nets[0]["length"] == pytest.approx(GAP)


def test_blocks_line_up_with_the_anchor():
    a = block("a", 20, 20, {"N": (20, 30)})
    core = block(floorplan.ANCHOR, 50, 60, {"N": (0, 40)})
    floorplan.place([[[a]], [[core]]])
    assert [a["y"], core["y"]] == [10, 0]


def test_entries_of_a_column_are_stacked():
    low = block("low", 40, 30, {"N": (40, 5)})
    high = block("high", 10, 10, {"M": (10, 5)})
    core = block(floorplan.ANCHOR, 50, 60, {"N": (0, 10), "M": (0, 20)})
    floorplan.place([[[low], [high]], [[core]]])
    assert low["y"] == 5
    assert high["y"] == 5 + 30 + GAP
    assert high["x"] == 30


def test_first_entry_keeps_its_place():
    first = block("first", 40, 30, {"N": (40, 15)})
    second = block("second", 40, 30, {"M": (40, 5)})
    core = block(floorplan.ANCHOR, 50, 60, {"N": (0, 40), "M": (0, 35)})
    floorplan.place([[[first], [second]], [[core]]])
    assert first["y"] == 25
    assert second["y"] == 25 + 30 + GAP
