# ==============================================================================
# test_startup.py    Tests of the settling of X - Y after power-up
# ==============================================================================

import numpy as np
import pytest

import startup

END = 1e-3


def record(start, tau, offset=0.0, end=END, ringing=None):
    """X - Y decaying from start with time constant tau towards offset, YS moving against it."""
    time = np.linspace(0.0, end, 20001)
    error = offset + (start - offset) * np.exp(-time / tau)
    if ringing:
        error = error + ringing * np.sin(2 * np.pi * time / 50e-6)
    return {"time": time, "v(x)": 0.9 + error, "v(y)": 0.9, "v(xdut.ys)": 0.9 - 0.5 * error, "v(vdd)": 1.8}


def test_falling_decay(script, wrdata):
    result = script("startup.py", wrdata(record(-0.4, 100e-6, offset=-1e-3)))
    assert result.code == 0, result.stderr
    expected = 100 * np.log(0.399 / 0.019)
    assert result.figures["settle_us"] == pytest.approx(expected, rel=1e-3)
    assert result.figures["x_minus_y_5us_mv"] == pytest.approx(-1 - 399 * np.exp(-0.05), rel=1e-4)
    assert result.figures["x_minus_y_55us_mv"] == pytest.approx(-1 - 399 * np.exp(-0.55), rel=1e-4)
    assert result.figures["x_minus_y_end_mv"] == pytest.approx(-1 - 399 * np.exp(-10), rel=1e-4)
    assert result.figures["ys_minus_y_end_mv"] == pytest.approx(0.5 + 199.5 * np.exp(-10), rel=1e-4)


def test_rising_decay(script, wrdata):
    result = script("startup.py", wrdata(record(0.2, 50e-6)))
    assert result.figures["settle_us"] == pytest.approx(50 * np.log(10), rel=1e-3)
    assert result.figures["x_minus_y_5us_mv"] > 0


def test_band_option(script, wrdata):
    path = wrdata(record(-0.4, 100e-6))
    assert script("startup.py", path, "--band", 40e-3).figures["settle_us"] == pytest.approx(100 * np.log(10), rel=1e-3)
    assert script("startup.py", path).figures["settle_us"] == pytest.approx(100 * np.log(20), rel=1e-3)


def test_last_exit_counts():
    data = record(-0.4, 20e-6)
    late = (data["time"] > 400e-6) & (data["time"] < 410e-6)
    data["v(x)"] = np.where(late, data["v(x)"] + 30e-3, data["v(x)"])
    assert startup.settling(data)["settle_us"] == pytest.approx(410, abs=0.1)


def test_settled_from_the_start():
    assert startup.settling(record(5e-3, 100e-6))["settle_us"] == 0.0


def test_unsettled_record_fails(script, wrdata):
    assert script("startup.py", wrdata(record(-0.4, 400e-6))).failed()


def test_ringing_at_the_end_fails(script, wrdata):
    assert script("startup.py", wrdata(record(-0.4, 50e-6, ringing=25e-3))).failed()


def test_short_record_fails(script, wrdata):
    assert script("startup.py", wrdata(record(-0.4, 1e-6, end=40e-6))).failed()


def test_missing_ys_fails(script, wrdata):
    columns = record(-0.4, 100e-6)
    del columns["v(xdut.ys)"]
    assert script("startup.py", wrdata(columns)).failed()


def test_garbled_file_fails(script, tmp_path):
    path = tmp_path / "startup.txt"
    path.write_text(" time v(x) v(y) v(xdut.ys) v(vdd)\n 0 0.5 0.9 zero 1.8\n")
    assert script("startup.py", path).failed()
