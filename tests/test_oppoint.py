# ==============================================================================
# test_oppoint.py    Tests of the operating-point table
# ==============================================================================

from pathlib import Path

import pytest

CASE = Path(__file__).parent / "cases" / "oppoint.log"


def test_table_of_the_case(script):
    result = script("oppoint.py", CASE)
    assert result.code == 0, result.stderr
    figures = result.figures
    # The case gives the n-th device n uA, n*10 uS, n*0.1 uS, n*0.1 V and Vdsat n*0.05 V.
    assert figures["mn1_id_ua"] == pytest.approx(1.0)
    assert figures["mp2c_gm_us"] == pytest.approx(80.0)
    assert figures["mn2_vds_v"] == pytest.approx(0.5)
    assert figures["mn2_margin_v"] == pytest.approx(0.25)


def test_arrays_are_summed(script):
    figures = script("oppoint.py", CASE).figures
    assert figures["mn_fb_id_ua"] == pytest.approx(9 * 19)
    assert figures["mbias_b_gm_us"] == pytest.approx(140 * 10)


def test_missing_block_fails(script, tmp_path):
    text = CASE.read_text()
    cut = tmp_path / "cut.log"
    cut.write_text(text[: text.rindex(" BSIM4v5")])
    assert script("oppoint.py", cut).failed()


def test_missing_quantity_fails(script, tmp_path):
    garbled = tmp_path / "garbled.log"
    garbled.write_text(CASE.read_text().replace("vdsat", "vdxat", 1))
    assert script("oppoint.py", garbled).failed()


def test_missing_file_fails(script, tmp_path):
    assert script("oppoint.py", tmp_path / "none.log").failed()
