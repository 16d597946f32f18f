# ==============================================================================
# test_overload.py    Tests of the overload recovery figures
# ==============================================================================

import numpy as np
import pytest

VDD = 1.8
END = 31e-6


def bench(wrong=(), x_minus_y=lambda t: 0.0, end=END):
    """Alternating bits and the overloads of benches/overload.sp, OUT right except at the wrong instants."""
    time = np.arange(0.0, end + 1e-9, 5e-9)
    current = np.where(((time - 0.5e-6) % 1e-6) < 0.5e-6, 5e-6, -5e-6)
    current[time < 0.5e-6] = -5e-6
    current[(time >= 5e-6) & (time < 7e-6)] = 200e-6
    current[(time >= 18.5e-6) & (time < 20.5e-6)] = -200e-6
    out = np.where(current > 0, VDD, 0.0)
    for instant in wrong:
        out[np.abs(time - instant) < 0.1e-6] = VDD - out[np.abs(time - instant) < 0.1e-6]
    x = 0.9 + np.array([x_minus_y(t) for t in time])
    return {"time": time, "i(vsense)": current, "v(x)": x, "v(y)": 0.9, "v(out)": out, "v(vdd)": VDD}


def test_every_bit_right(script, wrdata):
    result = script("overload.py", wrdata(bench()))
    assert result.code == 0, result.stderr
    assert result.figures["bits_correct"] == 44
    assert result.figures["bits_wrong"] == 0


def test_wrong_bits_counted(script, wrdata):
    # Samples fall at 3/4 of each bit, so 7.375 us is the first bit after the
    # positive overload and 20.875 us the first after the negative one.
    result = script("overload.py", wrdata(bench(wrong=(7.375e-6, 20.875e-6))))
    assert result.figures["bits_correct"] == 42
    assert result.figures["bits_wrong"] == 2


def test_x_minus_y_after_each_overload(script, wrdata):
    def offset(t):
        return -0.05 * np.exp(-(t - 7e-6) / 2e-6) if 7e-6 <= t < 18.5e-6 else (0.03 if t >= 20.5e-6 else 0.0)

    figures = script("overload.py", wrdata(bench(x_minus_y=offset))).figures
    assert figures["x_minus_y_positive_1us_mv"] == pytest.approx(-50 * np.exp(-0.5), rel=1e-3)
    assert figures["x_minus_y_positive_10us_mv"] == pytest.approx(-50 * np.exp(-5), abs=1e-2)
    assert figures["x_minus_y_negative_1us_mv"] == pytest.approx(30, abs=1e-6)


def test_short_record_fails(script, wrdata):
    assert script("overload.py", wrdata(bench(end=25e-6))).failed()
