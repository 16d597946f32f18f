# ==============================================================================
# test_waves.py    Tests of the waveform reader and crossings
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

import waves

CASES = Path(__file__).parent / "cases"
HEADER = " time            i(vsense)       v(out)\n"


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def test_reads_an_ngspice_file():
    data = waves.read(CASES / "wrdata_ramp.txt", ["i(vsense)", "v(out)", "v(vdd)"])
    assert set(data) == {"time", "i(vsense)", "v(out)", "v(vdd)"}
    assert data["time"].size == 59
    assert data["time"][-1] == pytest.approx(2e-9)
    assert data["i(vsense)"][0] == pytest.approx(-5e-6)
    assert np.all(data["v(vdd)"] == 1.8)


def test_ngspice_file_crossings():
    data = waves.read(CASES / "wrdata_ramp.txt", ["i(vsense)", "v(out)", "v(vdd)"])
    rising = waves.crossings(data["time"], data["i(vsense)"], 0.0, "rising")
    assert rising == pytest.approx([1e-9], abs=1e-15)
    out = waves.crossings(data["time"], data["v(out)"], data["v(vdd)"] / 2, "either")
    assert out == pytest.approx([1e-9], abs=1e-15)


@pytest.mark.parametrize("text, words", [
    ("", "empty"),
    (HEADER, "no rows"),
    (" i(vsense) time\n 1 0\n", "time first"),
    (" time i(vsense) i(vsense)\n 0 1 1\n", "twice"),
    (" time i(vsense)\n 0 1\n", "no column v(out)"),
    (HEADER + " 0 1 2\n 1e-9 1\n", "line 3 has 2 fields"),
    (HEADER + " 0 1 2\n 1e-9 1 two\n", "line 3 is not a row of numbers"),
    (HEADER + " 0 1 2\n 1e-9 nan 2\n", "nan in column i(vsense)"),
    (HEADER + " 0 1 2\n 1e-9 1 inf\n", "inf in column v(out)"),
    (HEADER + " 2e-9 1 2\n 1e-9 1 2\n", "back in time"),
])
def test_bad_files_raise(tmp_path, text, words):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(waves.WaveError, match=words.replace("(", r"\(").replace(")", r"\)")):
        waves.read(path, ["i(vsense)", "v(out)"])


def test_missing_file_raises(tmp_path):
    with pytest.raises(waves.WaveError, match="cannot read"):
        waves.read(tmp_path / "absent.txt", ["v(out)"])


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def test_crossings_by_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([-1.0, 3.0, 3.0, -3.0, 1.0])
    assert waves.crossings(time, values, 0.0, "rising") == pytest.approx([0.25, 3.75])
    assert waves.crossings(time, values, 0.0, "falling") == pytest.approx([2.5])
    assert waves.crossings(time, values, 0.0, "either") == pytest.approx([0.25, 2.5, 3.75])
    assert waves.crossings(time, values, 2.0, "rising") == pytest.approx([0.75])


def test_crossing_of_a_moving_level():
    time = np.array([0.0, 1.0])
    assert waves.crossings(time, [0.0, 1.0], [1.0, 0.0], "rising") == pytest.approx([0.5])
    assert waves.crossings(time, [0.5, 1.0], [1.0, 2.0], "either").size == 0


def test_sample_on_the_level_counts_as_above():
    time = np.arange(4.0)
    assert waves.crossings(time, [-1.0, 0.0, 1.0, 2.0], 0.0, "either") == pytest.approx([1.0])


def test_edges_are_sorted_with_directions():
    times, directions = waves.edges(np.arange(5.0), [-1.0, 1.0, -1.0, 1.0, -1.0])
    assert times == pytest.approx([0.5, 1.5, 2.5, 3.5])
    assert list(directions) == [1, -1, 1, -1]


def test_unknown_direction_is_refused():
    with pytest.raises(ValueError):
        waves.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "up")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_report_format(capsys):
    waves.report({"edges": 4, "tpd_ns": 8.123456789})
    assert capsys.readouterr().out == "edges = 4\ntpd_ns = 8.12346\n"


def test_report_refuses_nan_before_printing(capsys):
    with pytest.raises(waves.WaveError):
        waves.report({"edges": 4, "tpd_ns": float("nan")})
    assert capsys.readouterr().out == ""
