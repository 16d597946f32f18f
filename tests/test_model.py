# ==============================================================================
# test_model.py    Tests of the model fit
# ==============================================================================

import math

import numpy as np
import pytest

import model
import spice
import waves


# ------------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------------

def test_figures_take_the_last_value_of_each_name():
    text = "re_100k = 1.2e+02\nnoise line\nre_100k             =  1.166e+02 targ= 2e-06\ni(vdd)[0] = 3\n"
    assert spice.figures_of(text) == {"re_100k": pytest.approx(116.6)}


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
    " meas ac re_100k find zre at=100k failed!",
    "Error: no such vector as zre",
    "ngspice.c: simulation(s) aborted",
])
def test_a_log_with_a_failure_is_refused(line):
    with pytest.raises(waves.WaveError):
        spice.check_log(f"Circuit: model fit\n{line}\nre_100k = 116\n", "x_impedance")


def test_a_clean_log_passes():
    spice.check_log("Circuit: model fit\nWarning: vdd is floating\nre_100k = 116\n", "x_impedance")


def test_a_missing_figure_is_named():
    with pytest.raises(waves.WaveError, match="im_100k"):
        spice.need({"re_100k": 116.0}, ["re_100k", "im_100k"], "x_impedance")


# ------------------------------------------------------------------------------
# X branch
# ------------------------------------------------------------------------------

def branch(r_x, l_x, r_p, frequency):
    reactance = 2j * math.pi * frequency * l_x
    return r_x + reactance * r_p / (reactance + r_p)


def test_the_x_branch_comes_back_from_its_impedance():
    # At 100 kHz a 1.5 kOhm R_P adds a little real part, which R_X keeps.
    low, high = branch(117, 11.6e-6, 1500, 100e3), branch(117, 11.6e-6, 1500, 10e6)
    r_x, l_x, r_p = model.x_branch(low.real, low.imag, high.real, high.imag)
    assert r_x == pytest.approx(117, rel=2e-3)
    assert l_x == pytest.approx(11.6e-6, rel=2e-3)
    assert r_p == pytest.approx(1500, rel=0.02)


def test_a_capacitive_x_is_refused():
    with pytest.raises(waves.WaveError, match="inductive"):
        model.x_branch(117, -8.0, 300, 500)


def test_no_damping_fits_a_falling_real_part():
    with pytest.raises(waves.WaveError, match="damping"):
        model.x_branch(117, 8.0, 90, 500)


# ------------------------------------------------------------------------------
# Threshold, clamps and output stage
# ------------------------------------------------------------------------------

def test_the_threshold_width_matches_a_tanh():
    width = 2e-3
    below = 0.887 - width * math.atanh(0.5)
    above = 0.887 + width * math.atanh(0.5)
    assert model.threshold_width(below, above) == pytest.approx(width)


def test_a_threshold_in_the_wrong_order_is_refused():
    with pytest.raises(waves.WaveError):
        model.threshold_width(0.888, 0.886)


def test_the_clamp_softness_matches_an_exponential():
    soft = 7e-3
    step = soft * math.log(5 / 2)
    assert model.clamp_softness(0.848, 0.848 + step, 0.924, 0.924 - step) == pytest.approx(soft)
    # Unequal sides give their mean, in either order.
    assert model.clamp_softness(0.848, 0.848 + step, 0.924, 0.924 - 3 * step) == pytest.approx(2 * soft)
    assert model.clamp_softness(0.848, 0.848 + 3 * step, 0.924, 0.924 - step) == pytest.approx(2 * soft)


def test_clamps_that_pull_away_from_the_threshold_are_refused():
    with pytest.raises(waves.WaveError):
        model.clamp_softness(0.848, 0.840, 0.924, 0.915)


def test_a_sharp_threshold_gives_the_first_order_delay():
    # A step through a first-order stage reaches half way after tau ln 2.
    tau = 1.5e-9
    assert model.output_delay(tau, slope=1e9, v_wide=1e-6) == pytest.approx(tau * math.log(2), rel=0.01)


def test_a_slow_ramp_gives_the_time_constant():
    # Far slower than the stage, OUT follows the threshold tau behind.
    tau = 1.5e-9
    assert model.output_delay(tau, slope=1e4, v_wide=1e-3) == pytest.approx(tau, rel=0.02)


def test_the_output_time_constant_comes_back_from_its_delay():
    tau = 1.5e-9
    target = model.output_delay(tau, slope=5e6, v_wide=0.2e-3)
    assert model.fit_t_out(target, slope=5e6, v_wide=0.2e-3) == pytest.approx(tau, rel=1e-3)


def test_an_output_ahead_of_its_input_is_refused():
    with pytest.raises(waves.WaveError):
        model.fit_t_out(-0.2e-9, slope=5e6, v_wide=0.2e-3)


def test_the_card_lists_every_parameter():
    text = model.card({"r_x": 116.656, "t_out": 1.5e-9})
    assert text.splitlines() == [".model slicer_model slicer_model", "+ r_x    = 116.656", "+ t_out  = 1.5e-09"]


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def test_the_bench_fails_outside_signoff(script, monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert script("model.py").failed()


def test_the_bench_fails_on_a_missing_header(script, monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert script("model.py").failed()
