# ==============================================================================
# test_mirror_loop.py    Tests of the buffered mirror loop figures
# ==============================================================================

import math

import numpy as np
import pytest

import mirror_loop
import waves

FREQUENCY = np.logspace(5, 10, 401)


def two_poles(gain, first, second, sign=1.0):
    s = 1j * FREQUENCY
    return sign * gain / ((1 + s / first) * (1 + s / second))


def exact_margin(gain, first, second):
    """Unity frequency and phase margin of a two-pole loop, solved in closed form."""
    # |T|^2 = 1 is a quadratic in f^2
    a, b, c = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - gain ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return unity, 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))


def write(path, frequency, values, names=("loop_re", "loop_im")):
    lines = [" frequency " + " ".join(names)]
    lines += [f" {f:.8e} {v.real:.8e} {v.imag:.8e}" for f, v in zip(frequency, values)]
    path.write_text("\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------------------
# Phase margin
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("second", [30e6, 300e6])
def test_margin_of_a_two_pole_loop(second):
    unity, phase = mirror_loop.margin(FREQUENCY, two_poles(200, 1e6, second))
    expected_unity, expected_phase = exact_margin(200, 1e6, second)
    assert unity == pytest.approx(expected_unity, rel=0.01)
    assert phase == pytest.approx(expected_phase, abs=0.5)


def test_nearer_second_pole_gives_less_margin():
    _, near = mirror_loop.margin(FREQUENCY, two_poles(200, 1e6, 30e6))
    _, far = mirror_loop.margin(FREQUENCY, two_poles(200, 1e6, 300e6))
    assert near < far - 20


def test_dominant_pole_below_the_sweep_is_not_positive_feedback():
    s = 1j * FREQUENCY
    loop = 2e4 / ((1 + s / 1e3) * (1 + s / 3e5) * (1 + s / 1e9))
    unity, phase = mirror_loop.margin(FREQUENCY, loop)
    assert 0 < phase < 90


def test_positive_feedback_fails():
    with pytest.raises(waves.WaveError, match="positive feedback"):
        mirror_loop.margin(FREQUENCY, two_poles(200, 1e6, 300e6, sign=-1))


def test_loop_that_never_falls_through_unity_fails():
    with pytest.raises(waves.WaveError, match="stays above 1"):
        mirror_loop.margin(FREQUENCY, two_poles(1e6, 1e9, 1e12))


def test_loop_below_unity_from_the_start_fails():
    with pytest.raises(waves.WaveError, match="not above 1"):
        mirror_loop.margin(FREQUENCY, two_poles(0.5, 1e6, 1e8))


# ------------------------------------------------------------------------------
# Double injection
# ------------------------------------------------------------------------------

def loaded_loop():
    """A loop whose driving side (gain A behind Z_D) is loaded by a capacitive Z_L at the break."""
    s = 2j * math.pi * FREQUENCY
    gain = 200 / ((1 + s / (2 * math.pi * 1e6)) * (1 + s / (2 * math.pi * 300e6)))
    drive = 1 / (1 / 20e3 + s * 0.2e-12)
    load = 1 / (s * 0.1e-12)
    voltage = gain + drive / load
    current = (1 + gain) * load / drive
    return gain * load / (load + drive), voltage, current


def test_double_injection_gives_the_loaded_loop():
    true, voltage, current = loaded_loop()
    assert np.allclose(mirror_loop.loop_gain(voltage, current), true, rtol=1e-9)


def test_voltage_injection_alone_overstates_the_margin_of_a_loaded_break():
    true, voltage, current = loaded_loop()
    _, exact = mirror_loop.margin(FREQUENCY, true)
    _, combined = mirror_loop.margin(FREQUENCY, mirror_loop.loop_gain(voltage, current))
    _, voltage_only = mirror_loop.margin(FREQUENCY, voltage)
    assert combined == pytest.approx(exact, abs=0.1)
    assert voltage_only > exact + 5


def test_runs_on_different_frequencies_fail(tmp_path):
    run_folder(tmp_path, dict(zip(mirror_loop.INPUTS, (30e6, 300e6, 100e6))))
    write(tmp_path / "current_in.txt", FREQUENCY * 2, np.ones(FREQUENCY.shape, complex), ("current_re", "current_im"))
    with pytest.raises(waves.WaveError, match="different frequencies"):
        mirror_loop.figures(tmp_path, "n")


# ------------------------------------------------------------------------------
# Mirror delay
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_delay_of_a_pure_lag_either_sign(sign):
    frequency = np.array([100e3, 1e6])
    gain = sign * 0.98 * np.exp(-2j * math.pi * frequency * 3e-9)
    assert mirror_loop.delay(frequency, gain) == pytest.approx(3e-9 * 0.9, rel=1e-6)


# ------------------------------------------------------------------------------
# Netlist cut
# ------------------------------------------------------------------------------

NETLIST = """* cells
.subckt fold VDD VSS MN GN
XMother VDD MN GN GN sky130_fd_pr__nfet_01v8_lvt L=0.15 W=80
.ends
.subckt conveyor_core VDD VSS MN MP
XMfollow_n VDD MN GN GN sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40
+ nf=4
XMfollow_n2 gn mn VDD gn sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40
XMn_in[1] DNI GN VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1
XMcas_n_in MN VCN DNI VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2
.ends
"""


def test_cut_moves_every_follower_gate_and_nothing_else():
    text = mirror_loop.cut(NETLIST, "MN", "GN")
    lines = text.splitlines()
    assert lines[2] == "XMother VDD MN GN GN sky130_fd_pr__nfet_01v8_lvt L=0.15 W=80"
    assert lines[5].split()[:4] == ["XMfollow_n", "VDD", "MN_LOOP", "GN"]
    assert lines[6] == "+ nf=4"
    assert lines[7].split()[:4] == ["XMfollow_n2", "gn", "MN_LOOP", "VDD"]
    assert lines[8].split()[2] == "GN"
    assert lines[9].split()[1] == "MN"


def test_cut_without_the_follower_fails():
    with pytest.raises(waves.WaveError, match="gate on MP"):
        mirror_loop.cut(NETLIST, "MP", "GP")


def test_cut_without_the_core_fails():
    with pytest.raises(waves.WaveError, match="no subcircuit"):
        mirror_loop.cut(NETLIST.replace("conveyor_core", "core"), "MN", "GN")


# ------------------------------------------------------------------------------
# Figures of a run
# ------------------------------------------------------------------------------

def run_folder(folder, seconds):
    """Runs whose current loop gain is so large that the loop gain is the voltage loop gain."""
    for case, second in seconds.items():
        write(folder / f"voltage_{case}.txt", FREQUENCY, two_poles(200, 1e6, second), ("voltage_re", "voltage_im"))
        write(folder / f"current_{case}.txt", FREQUENCY, np.full(FREQUENCY.shape, 1e12 + 0j), ("current_re", "current_im"))
    frequency = np.array([100e3, 1e6])
    write(folder / "delay.txt", frequency, -np.exp(-2j * math.pi * frequency * 2e-9), ("gain_re", "gain_im"))


@pytest.mark.parametrize("order", [(30e6, 300e6, 100e6), (300e6, 100e6, 30e6)])
def test_worst_margin_of_the_three_inputs_in_either_order(tmp_path, order):
    run_folder(tmp_path, dict(zip(mirror_loop.INPUTS, order)))
    found = mirror_loop.figures(tmp_path, "n")
    worst = min(found[f"n_margin_{case}_deg"] for case in mirror_loop.INPUTS)
    assert found["n_phase_margin_deg"] == worst == pytest.approx(exact_margin(200, 1e6, 30e6)[1], abs=0.5)
    assert found["n_delay_ns"] == pytest.approx(1.8, rel=1e-6)


def test_missing_run_file_fails(tmp_path):
    run_folder(tmp_path, dict(zip(mirror_loop.INPUTS, (30e6, 300e6, 100e6))))
    (tmp_path / "current_out.txt").unlink()
    with pytest.raises(waves.WaveError, match="current_out"):
        mirror_loop.figures(tmp_path, "n")


def test_garbled_run_file_fails(tmp_path):
    run_folder(tmp_path, dict(zip(mirror_loop.INPUTS, (30e6, 300e6, 100e6))))
    (tmp_path / "voltage_in.txt").write_text(" frequency voltage_re voltage_im\n 1e5 nan 0\n")
    with pytest.raises(waves.WaveError):
        mirror_loop.figures(tmp_path, "n")


def test_bench_without_its_environment_fails(script):
    assert script("mirror_loop.py").failed()
