# ==============================================================================
# test_delay.py    Tests of the input to output delay
# ==============================================================================

import pytest

import delay
import waves

VDD = 1.8
END = 1100e-9


def bench(delays, crossings=(100e-9, 350e-9, 600e-9, 850e-9), high=VDD):
    """Stimulus and OUT corners for steps alternating from rising, OUT mid-rail at crossing + delay."""
    stimulus, out = [(0.0, -5e-6)], [(0.0, 0.0)]
    for index, (crossing, wait) in enumerate(zip(crossings, delays)):
        rising = index % 2 == 0
        stimulus += [(crossing - 0.5e-9, -5e-6 if rising else 5e-6), (crossing + 0.5e-9, 5e-6 if rising else -5e-6)]
        if wait is not None:
            out += [(crossing + wait - 1e-9, out[-1][1]), (crossing + wait + 1e-9, high if rising else 0.0)]
    return {"i(vsense)": stimulus + [(END, stimulus[-1][1])], "v(out)": out + [(END, out[-1][1])], "v(vdd)": VDD}


def test_worst_rising(script, wrdata):
    result = script("delay.py", wrdata(bench([6e-9, 5e-9, 8e-9, 4e-9])))
    assert result.code == 0, result.stderr
    assert result.figures == pytest.approx({"tpd_rise_ns": 8.0, "tpd_fall_ns": 5.0, "tpd_ns": 8.0, "edges": 4},
                                           abs=1e-4)


def test_worst_falling(script, wrdata):
    result = script("delay.py", wrdata(bench([5e-9, 6e-9, 3e-9, 9e-9])))
    assert result.figures == pytest.approx({"tpd_rise_ns": 5.0, "tpd_fall_ns": 9.0, "tpd_ns": 9.0, "edges": 4},
                                           abs=1e-4)


def test_threshold_is_half_the_supply(wrdata):
    columns = bench([None] * 4)
    columns["v(vdd)"] = 1.6
    columns["v(out)"] = [(0.0, 0.0)]
    for index, crossing in enumerate([100e-9, 350e-9, 600e-9, 850e-9]):
        start, stop = (0.0, 1.8) if index % 2 == 0 else (1.8, 0.0)
        columns["v(out)"] += [(crossing, start), (crossing + 18e-9, stop)]
    figures = delay.delays(waves.read(wrdata(columns), delay.COLUMNS))
    assert figures["tpd_rise_ns"] == pytest.approx(8.0, abs=1e-4)
    assert figures["tpd_fall_ns"] == pytest.approx(10.0, abs=1e-4)


def test_missed_step_fails(script, wrdata):
    assert script("delay.py", wrdata(bench([6e-9, 5e-9, None, None]))).failed()
    assert script("delay.py", wrdata(bench([6e-9, None, 8e-9, 4e-9]))).failed()


def test_late_output_fails(script, wrdata):
    assert script("delay.py", wrdata(bench([6e-9, 260e-9, 20e-9, 4e-9]))).failed()


def test_inverted_output_fails(script, wrdata):
    columns = bench([6e-9, 5e-9, 8e-9, 4e-9])
    columns["v(out)"] = [(time, VDD - level) for time, level in columns["v(out)"]]
    assert script("delay.py", wrdata(columns)).failed()


def test_single_direction_fails(script, wrdata):
    assert script("delay.py", wrdata(bench([6e-9], crossings=[100e-9]))).failed()


def test_no_crossing_fails(script, wrdata):
    assert script("delay.py", wrdata({"i(vsense)": [(0.0, 5e-6), (END, 5e-6)], "v(out)": VDD, "v(vdd)": VDD})).failed()


def test_missing_column_fails(script, wrdata):
    columns = bench([6e-9, 5e-9, 8e-9, 4e-9])
    del columns["v(vdd)"]
    assert script("delay.py", wrdata(columns)).failed()


def test_missing_file_fails(script, tmp_path):
    assert script("delay.py", tmp_path / "absent.txt").failed()


def test_nan_fails(script, wrdata):
    path = wrdata(bench([6e-9, 5e-9, 8e-9, 4e-9]))
    lines = path.read_text().splitlines()
    lines[3] = " ".join(lines[3].split()[:-1] + ["nan"])
    path.write_text("\n".join(lines) + "\n")
    assert script("delay.py", path).failed()


def test_no_argument_fails(script):
    assert script("delay.py").failed()
