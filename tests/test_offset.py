# ==============================================================================
# test_offset.py    Tests of the toggle points under slow ramps
# ==============================================================================

import pytest

import offset
import waves

VDD = 1.8
SLOPE = 2e-6 / 100e-6
COLUMNS = ["i(vsense)", "v(out)", "v(vdd)"]


def bench(up, down, kick=0.0):
    """Ramp from -1 uA to +1 uA over 100 us and back, with OUT toggling at the currents up and down.

    A kick pulls the stimulus back by that much for 2 ns, ending 2 ns before OUT
    reaches mid-rail on the up ramp.
    """
    rise = (up + 1e-6) / SLOPE
    fall = 100e-6 + (1e-6 - down) / SLOPE
    stimulus = [(0.0, -1e-6), (100e-6, 1e-6), (200e-6, -1e-6)]
    if kick:
        corners = [(-5e-9, 0.0), (-4e-9, kick), (-3e-9, kick), (-2e-9, 0.0)]
        stimulus = stimulus[:1] + [(rise + delay, up + delay * SLOPE - back) for delay, back in corners] + stimulus[1:]
    out = [(0.0, 0.0), (rise - 1e-9, 0.0), (rise + 1e-9, VDD), (fall - 1e-9, VDD), (fall + 1e-9, 0.0), (200e-6, 0.0)]
    return {"i(vsense)": stimulus, "v(out)": out, "v(vdd)": VDD}


def test_positive_offset_and_hysteresis(script, wrdata):
    result = script("offset.py", wrdata(bench(120e-9, -80e-9)))
    assert result.code == 0, result.stderr
    expected = {"toggle_up_na": 120.0, "toggle_down_na": -80.0, "offset_na": 20.0, "hysteresis_na": 200.0}
    assert result.figures == pytest.approx(expected, abs=1e-3)


def test_negative_offset_and_hysteresis(wrdata):
    figures = offset.toggles(waves.read(wrdata(bench(-60e-9, 40e-9)), COLUMNS))
    expected = {"toggle_up_na": -60.0, "toggle_down_na": 40.0, "offset_na": -10.0, "hysteresis_na": -100.0}
    assert figures == pytest.approx(expected, abs=1e-3)


def test_kick_at_the_toggle_is_harmless(wrdata):
    figures = offset.toggles(waves.read(wrdata(bench(120e-9, -80e-9, kick=30e-9)), COLUMNS))
    assert figures["toggle_up_na"] == pytest.approx(120.0, abs=1e-3)
    assert figures["toggle_down_na"] == pytest.approx(-80.0, abs=1e-3)


def test_output_that_never_falls_fails(script, wrdata):
    columns = bench(120e-9, -80e-9)
    columns["v(out)"] = columns["v(out)"][:3] + [(200e-6, VDD)]
    assert script("offset.py", wrdata(columns)).failed()


def test_output_that_never_rises_fails(wrdata):
    columns = bench(120e-9, -80e-9)
    columns["v(out)"] = 0.0
    with pytest.raises(waves.WaveError, match="never rose"):
        offset.toggles(waves.read(wrdata(columns), COLUMNS))


def test_down_ramp_first_fails(wrdata):
    columns = bench(120e-9, -80e-9)
    columns["i(vsense)"] = [(time, -current) for time, current in columns["i(vsense)"]]
    with pytest.raises(waves.WaveError):
        offset.toggles(waves.read(wrdata(columns), COLUMNS))


def test_garbled_file_fails(script, tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" time i(vsense) v(out) v(vdd)\n 0 -1e-6 0 1.8\n 1e-6 -0.98e-6 0 1.8 1.8\n")
    assert script("offset.py", path).failed()
