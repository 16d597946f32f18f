# ==============================================================================
# test_stab.py    Tests of the X node ripple
# ==============================================================================

import pytest

import stab
import waves

VDD = 1.8
CROSSINGS = (100e-9, 350e-9, 600e-9, 850e-9)
END = 1100e-9


def bench(spikes, latched=False):
    """Steps of 250 ns with a settling bump of 5 mV early in each step and late spikes of given heights.

    Each spike is (time after the crossing, height in volts).
    """
    stimulus, out, x = [(0.0, -5e-6)], [(0.0, 0.0)], [(0.0, -1e-3)]
    for index, crossing in enumerate(CROSSINGS):
        rising = index % 2 == 0
        level = 1e-3 if rising else -1e-3
        stimulus += [(crossing - 0.5e-9, -5e-6 if rising else 5e-6), (crossing + 0.5e-9, 5e-6 if rising else -5e-6)]
        if not (latched and index > 0):
            out += [(crossing + 4e-9, 0.0 if rising else VDD), (crossing + 6e-9, VDD if rising else 0.0)]
        x += [(crossing, -level), (crossing + 20e-9, level + 5e-3), (crossing + 60e-9, level)]
        for after, height in spikes[index]:
            x += [(crossing + after - 1e-9, level), (crossing + after, level + height), (crossing + after + 1e-9, level)]
    return {"i(vsense)": stimulus + [(END, stimulus[-1][1])], "v(out)": out + [(END, out[-1][1])],
            "v(vdd)": VDD, "v(x)": x + [(END, x[-1][1])]}


def test_worst_step_first(script, wrdata):
    result = script("stab.py", wrdata(bench([[(200e-9, 0.7e-3)], [(200e-9, -0.4e-3)], [], []])))
    assert result.code == 0, result.stderr
    assert result.figures == pytest.approx({"x_ripple_mv": 0.7, "steps": 4}, abs=1e-6)


def test_worst_step_last(script, wrdata):
    result = script("stab.py", wrdata(bench([[(200e-9, 0.4e-3)], [], [], [(240e-9, -0.9e-3)]])))
    assert result.figures == pytest.approx({"x_ripple_mv": 0.9, "steps": 4}, abs=1e-6)


def test_settling_before_the_window_is_ignored(wrdata):
    data = waves.read(wrdata(bench([[], [], [], []])), ["i(vsense)", "v(out)", "v(vdd)", "v(x)"])
    assert stab.ripple(data, 100e-9)["x_ripple_mv"] == pytest.approx(0.0, abs=1e-6)
    # The window may reach back to half an edge after the crossing: 7 mV less 0.5 ns of the 20 ns rise.
    assert stab.ripple(data, 249e-9)["x_ripple_mv"] == pytest.approx(6.825, abs=1e-6)


def test_next_ramp_is_not_in_the_window(script, wrdata):
    columns = bench([[], [], [], []])
    split = next(index for index, (time, _) in enumerate(columns["v(x)"]) if time >= CROSSINGS[1])
    level = columns["v(x)"][split - 1][1]
    columns["v(x)"][split:split] = [(CROSSINGS[1] - 0.45e-9, level), (CROSSINGS[1] - 0.25e-9, level + 0.8e-3),
                                    (CROSSINGS[1] - 0.05e-9, level)]
    path = wrdata(columns)
    assert script("stab.py", path).figures["x_ripple_mv"] == pytest.approx(0.0, abs=1e-6)
    assert script("stab.py", path, "--edge", 0).figures["x_ripple_mv"] == pytest.approx(0.8, abs=1e-6)


def test_window_option(script, wrdata):
    path = wrdata(bench([[(200e-9, 0.6e-3), (240e-9, 0.2e-3)], [], [], []]))
    assert script("stab.py", path, "--window", 30e-9).figures["x_ripple_mv"] == pytest.approx(0.2, abs=1e-6)
    assert script("stab.py", path).figures["x_ripple_mv"] == pytest.approx(0.6, abs=1e-6)


def test_latched_output_fails(script, wrdata):
    assert script("stab.py", wrdata(bench([[], [], [], []], latched=True))).failed()


def test_window_longer_than_a_step_fails(script, wrdata):
    assert script("stab.py", wrdata(bench([[], [], [], []])), "--window", 300e-9).failed()


def test_missing_x_fails(script, wrdata):
    columns = bench([[], [], [], []])
    del columns["v(x)"]
    assert script("stab.py", wrdata(columns)).failed()


def test_header_only_fails(script, tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" time i(vsense) v(out) v(vdd) v(x)\n")
    assert script("stab.py", path).failed()
