# ==============================================================================
# test_supply.py    Tests of the worst supply current
# ==============================================================================

from pathlib import Path

import pytest

import supply
import waves

LOG = (Path(__file__).parent / "cases" / "supply.log").read_text()


def with_values(high, low, pattern):
    text = LOG.replace("1.874000e+02", f"{high:e}").replace("1.652000e+02", f"{low:e}")
    return text.replace("1.791000e+02", f"{pattern:e}")


def test_case_log(script):
    result = script("supply.py", "tests/cases/supply.log")
    assert result.code == 0, result.stderr
    assert result.figures == {"idd_ua": pytest.approx(187.4)}


@pytest.mark.parametrize("values", [(150.0, 120.0, 90.0), (90.0, 150.0, 120.0), (120.0, 90.0, 150.0)])
def test_largest_wins_in_any_position(values):
    assert max(supply.currents(with_values(*values)).values()) == 150.0


def test_print_output_is_read():
    text = LOG.replace("idd_low_ua          =  1.652000e+02 from=  3.000000e-06 to=  4.000000e-06",
                       "idd_low_ua = 1.952000e+02")
    assert supply.currents(text)["idd_low_ua"] == pytest.approx(195.2)


def test_repeat_with_the_same_value_is_accepted():
    line = "idd_low_ua          =  1.652000e+02 from=  3.000000e-06 to=  4.000000e-06\n"
    assert supply.currents(LOG + line)["idd_low_ua"] == pytest.approx(165.2)


@pytest.mark.parametrize("change", [
    ("idd_pattern_ua      =  1.791000e+02", "Error: measure  idd_pattern_ua  :"),
    ("idd_high_ua         =  1.874000e+02", "idd_high_ua         =  failed"),
    ("idd_low_ua          =  1.652000e+02", "idd_low_ua          =  1.65.2e+02"),
    ("idd_low_ua          =  1.652000e+02", "idd_low_ua          =  nan"),
    ("idd_high_ua         =  1.874000e+02", "idd_high_ua         =  -1.874000e+02"),
])
def test_bad_values_fail(change):
    with pytest.raises(waves.WaveError):
        supply.currents(LOG.replace(*change))


def test_repeat_with_another_value_fails(script, tmp_path):
    path = tmp_path / "supply.log"
    path.write_text(LOG + "idd_high_ua         =  1.900000e+02 from=  1.000000e-06 to=  2.000000e-06\n")
    assert script("supply.py", path).failed()


def test_missing_value_fails(script, tmp_path):
    path = tmp_path / "supply.log"
    path.write_text("\n".join(line for line in LOG.splitlines() if not line.startswith("idd_low_ua")))
    assert script("supply.py", path).failed()


def test_missing_log_fails(script, tmp_path):
    assert script("supply.py", tmp_path / "absent.log").failed()
