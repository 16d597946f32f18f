# ==============================================================================
# test_prbs.py    Tests of the PRBS7 stimulus and bit check
# ==============================================================================

import re

import numpy as np
import pytest

import prbs
import waves
from conftest import bit_output

RATE = 2e6
START = 2e-6
VDD = 1.8


# ------------------------------------------------------------------------------
# Sequence
# ------------------------------------------------------------------------------

def test_sequence_is_prbs7():
    bits = prbs.sequence(400)
    assert bits[:7] == [0, 0, 0, 0, 0, 0, 1]
    assert all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(7, 400))
    assert bits[:127] == bits[127:254]
    assert sum(bits[:127]) == 64
    windows = {tuple(bits[n:n + 7]) for n in range(127)}
    assert len(windows) == 127


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def read_stimulus(path):
    text = path.read_text()
    element = re.search(r"^(\S+) (\S+) (\S+) PWL\((.*?)\)", text.replace("\n+", " "), re.M | re.S)
    numbers = np.array(element[4].split(), dtype=float).reshape(-1, 2)
    return text.splitlines()[0], element.group(1, 2, 3), numbers[:, 0], numbers[:, 1]


def test_stimulus_defaults(script, tmp_path):
    path = tmp_path / "prbs.inc"
    result = script("prbs.py", "stimulus", "--out", path)
    assert result.code == 0, result.stderr
    first, element, time, current = read_stimulus(path)
    assert "generated" in first.lower() and "scripts/prbs.py" in first and "do not edit" in first.lower()
    assert first.startswith("*")
    assert element == ("isig", "nsrc", "x")
    assert np.all(np.diff(time) > 0)

    bits = np.array(prbs.sequence(100))
    centres = START + (np.arange(100) + 0.5) / RATE
    assert np.interp(centres, time, current) == pytest.approx(np.where(bits == 1, 5e-6, -5e-6))
    assert np.interp([0.0, START - 0.6e-9], time, current) == pytest.approx([-5e-6, -5e-6])

    # ramps of 1 ns centred on the boundaries
    previous = np.concatenate([[0], bits[:-1]])
    changes = np.flatnonzero(bits != previous)
    boundaries = START + changes / RATE
    assert time.size == 1 + 2 * changes.size
    assert np.interp(boundaries, time, current) == pytest.approx(np.zeros(changes.size), abs=1e-12)
    quarter = np.interp(boundaries + 0.25e-9, time, current)
    assert quarter == pytest.approx(np.where(bits[changes] == 1, 2.5e-6, -2.5e-6))
    assert np.interp(boundaries + 0.5e-9, time, current) == pytest.approx(np.where(bits[changes] == 1, 5e-6, -5e-6))


def test_stimulus_options(script, tmp_path):
    path = tmp_path / "prbs.inc"
    result = script("prbs.py", "stimulus", "--out", path, "--bits", 20, "--rate", 1e6, "--amplitude", 2e-6,
                    "--edge", 4e-9, "--start", 1e-6, "--name", "iprbs", "--nodes", "a b")
    assert result.code == 0, result.stderr
    _, element, time, current = read_stimulus(path)
    assert element == ("iprbs", "a", "b")
    bits = np.array(prbs.sequence(20))
    centres = 1e-6 + (np.arange(20) + 0.5) / 1e6
    assert np.interp(centres, time, current) == pytest.approx(np.where(bits == 1, 2e-6, -2e-6))
    assert time[1] == pytest.approx(1e-6 + 6 / 1e6 - 2e-9)
    assert time[2] == pytest.approx(1e-6 + 6 / 1e6 + 2e-9)


@pytest.mark.parametrize("arguments", [
    ["--edge", 600e-9],
    ["--edge", 0],
    ["--start", 0],
    ["--bits", 0],
    ["--amplitude", -5e-6],
    ["--nodes", "x"],
    ["--name", "rsig"],
    ["--rate", "fast"],
])
def test_stimulus_refuses_bad_options(script, tmp_path, arguments):
    path = tmp_path / "prbs.inc"
    result = script("prbs.py", "stimulus", "--out", path, *arguments)
    assert result.failed()
    assert not path.exists()


# ------------------------------------------------------------------------------
# Bit check
# ------------------------------------------------------------------------------

def test_check_all_correct(script, wrdata):
    path = wrdata({"v(out)": bit_output(prbs.sequence(100), 20e-9), "v(vdd)": VDD})
    result = script("prbs.py", "check", path)
    assert result.code == 0, result.stderr
    assert result.figures == {"bits_correct": 100, "bits_wrong": 0}


def test_check_counts_a_wrong_bit(wrdata):
    bits = prbs.sequence(100)
    bits[37] ^= 1
    path = wrdata({"v(out)": bit_output(bits, 20e-9), "v(vdd)": VDD})
    data = waves.read(path, ["v(out)", "v(vdd)"])
    assert prbs.decide(data, 100, RATE, START, 0.75) == {"bits_correct": 99, "bits_wrong": 1}


def test_check_inverted_output(script, wrdata):
    inverted = [1 - bit for bit in prbs.sequence(100)]
    path = wrdata({"v(out)": bit_output(inverted, 20e-9), "v(vdd)": VDD})
    assert script("prbs.py", "check", path).figures == {"bits_correct": 0, "bits_wrong": 100}


def test_check_sample_point(wrdata):
    bits = prbs.sequence(100)
    path = wrdata({"v(out)": bit_output(bits, 300e-9), "v(vdd)": VDD})
    data = waves.read(path, ["v(out)", "v(vdd)"])
    assert prbs.decide(data, 100, RATE, START, 0.75)["bits_correct"] == 100
    changes = sum(bit != previous for bit, previous in zip(bits, [0] + bits[:-1]))
    assert prbs.decide(data, 100, RATE, START, 0.5)["bits_wrong"] == changes


def test_check_threshold_follows_supply(wrdata):
    bits = prbs.sequence(100)
    high_enough = waves.read(wrdata({"v(out)": bit_output(bits, 20e-9, high=1.0), "v(vdd)": 1.8}, "a.txt"),
                             ["v(out)", "v(vdd)"])
    too_low = waves.read(wrdata({"v(out)": bit_output(bits, 20e-9, high=1.0), "v(vdd)": 2.4}, "b.txt"),
                         ["v(out)", "v(vdd)"])
    assert prbs.decide(high_enough, 100, RATE, START, 0.75)["bits_correct"] == 100
    assert prbs.decide(too_low, 100, RATE, START, 0.75)["bits_correct"] == 100 - sum(bits)


def test_check_fails_on_a_short_record(script, wrdata):
    corners = [(time, level) for time, level in bit_output(prbs.sequence(100), 20e-9) if time < 51e-6]
    path = wrdata({"v(out)": corners + [(51.8e-6, corners[-1][1])], "v(vdd)": VDD})
    assert script("prbs.py", "check", path).failed()


def test_check_fails_without_supply_column(script, wrdata):
    path = wrdata({"v(out)": bit_output(prbs.sequence(100), 20e-9)})
    assert script("prbs.py", "check", path).failed()


def test_check_fails_on_a_garbled_row(script, wrdata):
    path = wrdata({"v(out)": bit_output(prbs.sequence(100), 20e-9), "v(vdd)": VDD})
    lines = path.read_text().splitlines()
    lines[40] = lines[40][:20]
    path.write_text("\n".join(lines) + "\n")
    assert script("prbs.py", "check", path).failed()
