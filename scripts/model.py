#!/usr/bin/env python3
# ==============================================================================
# model.py    Model parameters from block runs, delay check
# ==============================================================================

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

import delay
import offset
import spice
import waves

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
OSDI = ROOT / "build" / "model" / "slicer_model.osdi"

# Frequencies of the fit
F_RX = 100e3
F_RP = 10e6
F_CZ = 10e6
F_DELAY = 1e6

# Steps of the delay runs, and the smaller steps that set the clamps' softness
STEP = 5e-6
SMALL_STEP = 2e-6


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def simulate(name, folder, values):
    """Run the model deck NAME from its template in folder, and return its figures."""
    return spice.simulate(DECKS / f"{name}.sp", folder, values)


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def x_branch(re_100k, im_100k, re_10meg, im_10meg):
    """R_X and L_X at 100 kHz, and the R_P that damps L_X at 10 MHz."""
    r_x = re_100k
    l_x = im_100k / (2 * math.pi * F_RX)
    if l_x <= 0:
        raise waves.WaveError(f"X is not inductive at 100 kHz (Im = {im_100k:.4g} ohm)")
    rest = complex(re_10meg - r_x, im_10meg)
    conductance = (1 / rest).real if rest != 0 else 0.0
    if conductance <= 0:
        raise waves.WaveError(f"no damping resistance fits Z_X at 10 MHz ({re_10meg:.4g} + j{im_10meg:.4g} ohm)")
    return r_x, l_x, 1 / conductance


def threshold_width(z_below, z_above):
    """Width of the tanh threshold whose 75 % and 25 % points lie at these Z levels."""
    spread = z_above - z_below
    if spread <= 0:
        raise waves.WaveError(f"OUT does not fall as Z rises ({z_below:.4g} V to {z_above:.4g} V)")
    return spread / (2 * math.atanh(0.5))


def clamp_softness(z_in_5u, z_in_2u, z_out_5u, z_out_2u):
    """Volts per e-fold of the Z clamps, from Z held at 5 uA and 2 uA on each side."""
    below = (z_in_2u - z_in_5u) / math.log(STEP / SMALL_STEP)
    above = (z_out_5u - z_out_2u) / math.log(STEP / SMALL_STEP)
    if below <= 0 or above <= 0:
        raise waves.WaveError("Z does not move toward the threshold as the input current falls")
    return (below + above) / 2


def output_delay(t_out, slope, v_wide, points=4001):
    """Delay from Z crossing the threshold to the model's OUT at mid-rail, Z as a ramp.

    The threshold is integrated through the first-order output stage exactly for
    each step of a piecewise-linear drive.
    """
    span = 12 * v_wide / slope + 12 * t_out
    time = np.linspace(-6 * v_wide / slope, span, points)
    drive = 0.5 * (1 + np.tanh(slope * time / v_wide))
    state = np.empty_like(drive)
    state[0] = drive[0]
    step = time[1] - time[0]
    decay = math.exp(-step / t_out) if t_out > 0 else 0.0
    for index in range(1, time.size):
        # Exact response to a drive that is linear over the step
        ramp = (drive[index] - drive[index - 1]) / step
        previous = state[index - 1] - drive[index - 1] + ramp * t_out
        state[index] = drive[index] - ramp * t_out + previous * decay
    crossing = waves.crossings(time, state, 0.5, "rising")
    if not crossing.size:
        raise waves.WaveError("the model's output stage never reached mid-rail")
    return float(crossing[0])


def fit_t_out(target, slope, v_wide):
    """Output time constant whose ramp delay equals target, by bisection."""
    if target <= 0:
        raise waves.WaveError(f"OUT moved {-target * 1e9:.3g} ns before Z crossed the threshold")
    low, high = 0.0, 4 * target
    while output_delay(high, slope, v_wide) < target:
        high *= 2
        if high > 1e-6:
            raise waves.WaveError("no output time constant gives the measured delay")
    for _ in range(60):
        middle = (low + high) / 2
        if output_delay(middle, slope, v_wide) < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def card(parameters):
    """Model card of the Verilog-A slicer."""
    lines = [f"+ {name:<6} = {value:.6g}" for name, value in parameters.items()]
    return "\n".join([".model slicer_model slicer_model"] + lines) + "\n"


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def environment():
    """Corner, folder and files that signoff gives a command bench, and the built model."""
    folder, vdd = spice.bench_environment()
    if not OSDI.is_file():
        raise waves.WaveError(f"{OSDI.relative_to(ROOT)} is not built")
    return folder, vdd


def main(argv):
    folder, vdd = environment()
    common = {
        "HEADER": os.environ["SIGNOFF_HEADER"], "NETLIST": os.environ["SIGNOFF_NETLIST"],
        "ROOT": str(ROOT), "OSDI": str(OSDI), "VDD": f"{vdd:g}",
        "OUT_MID": f"{vdd / 2:g}", "OUT_LOW": f"{vdd / 4:g}", "OUT_HIGH": f"{3 * vdd / 4:g}",
    }

    # X impedance
    found = simulate("x_impedance", folder, common)
    idd_ua, re_100k, im_100k, re_1meg, im_1meg, re_10meg, im_10meg = spice.need(
        found, ["idd_ua", "re_100k", "im_100k", "re_1meg", "im_1meg", "re_10meg", "im_10meg"], "x_impedance")
    waves.report({"r_x_ohm": re_100k})
    sys.stdout.flush()
    r_x, l_x, r_p = x_branch(re_100k, im_100k, re_10meg, im_10meg)

    # Decision threshold
    found = simulate("z_gain", folder, common)
    v_th, z_below, z_above, z_hold = spice.need(found, ["v_th_v", "z_below_v", "z_above_v", "z_hold_v"], "z_gain")
    v_wide = threshold_width(z_below, z_above)

    # Z node, held where ZB is at mid-rail and both clamps are off. The
    # threshold of OUT can lie close enough to a clamp that its follower
    # conducts there (within 20 mV of the upper clamp at ff_hot).
    found = simulate("z_node", folder, common | {"V_HOLD": f"{z_hold:.6g}", "F_CZ": f"{F_CZ:g}", "F_DELAY": f"{F_DELAY:g}"})
    z_in_5u, z_in_2u, z_out_5u, z_out_2u, gain_z, c_z_ff, t_z_ns = spice.need(
        found, ["z_in_5u", "z_in_2u", "z_out_5u", "z_out_2u", "gain_z", "c_z_ff", "t_z_ns"], "z_node")
    if not 0 < t_z_ns < 100:
        raise waves.WaveError(f"the X to Z current delay came out as {t_z_ns:.4g} ns")
    if c_z_ff <= 0:
        raise waves.WaveError(f"Z node capacitance came out as {c_z_ff:.4g} fF")
    if not z_in_5u < v_th < z_out_5u:
        raise waves.WaveError(f"the threshold {v_th:.4g} V lies outside the clamps {z_in_5u:.4g} V to {z_out_5u:.4g} V")
    v_soft = clamp_softness(z_in_5u, z_in_2u, z_out_5u, z_out_2u)
    c_z = c_z_ff * 1e-15

    # Output stage, Z ramped at the slope that a 5 uA step gives it
    slope = gain_z * STEP / c_z
    ramp = (z_out_5u - z_in_5u) / slope
    if ramp > 150e-9:
        raise waves.WaveError(f"Z takes {ramp * 1e9:.4g} ns between its clamps, longer than the ramp deck allows")
    found = simulate("z_edge", folder, common | {
        "Z_HIGH": f"{z_out_5u:.6g}", "Z_LOW": f"{z_in_5u:.6g}", "V_TH": f"{v_th:.6g}",
        "RAMP_DOWN": f"{100e-9 + ramp:.6g}", "RAMP_UP": f"{300e-9 + ramp:.6g}"})
    t_rise_ns, t_fall_ns = spice.need(found, ["t_rise_ns", "t_fall_ns"], "z_edge")
    t_out = fit_t_out((t_rise_ns + t_fall_ns) / 2 * 1e-9, slope, v_wide)

    # Offset without mismatch
    simulate("offset_ramp", folder, common)
    toggles = offset.toggles(waves.read(folder / "offset.txt", ["i(vsense)", "v(out)", "v(vdd)"]))

    parameters = {
        "r_x": r_x, "l_x": l_x, "r_p": r_p, "i_os": toggles["offset_na"] * 1e-9,
        "gain_z": gain_z, "t_z": t_z_ns * 1e-9, "c_z": c_z, "v_hi": z_out_5u, "v_lo": z_in_5u,
        "i_clip": gain_z * STEP, "v_soft": v_soft, "v_th": v_th, "v_wide": v_wide,
        "t_out": t_out, "idd": idd_ua * 1e-6,
    }
    (folder / "slicer_model.inc").write_text(card(parameters))
    waves.report({
        "l_x_uh": l_x * 1e6, "r_p_ohm": r_p, "i_os_na": toggles["offset_na"],
        "gain_z": gain_z, "t_z_ns": t_z_ns, "c_z_ff": c_z_ff, "v_hi_v": z_out_5u, "v_lo_v": z_in_5u,
        "v_soft_mv": v_soft * 1e3, "v_th_v": v_th, "v_wide_mv": v_wide * 1e3,
        "t_out_ns": t_out * 1e9, "idd_ua": idd_ua,
        "mag_1mhz_ohm": abs(complex(re_1meg, im_1meg)),
    })
    sys.stdout.flush()

    # Delay, transistors against the model
    simulate("delay_transistor", folder, common)
    transistors = delay.delays(waves.read(folder / "edge_transistor.txt", delay.COLUMNS))
    model_card = {"CARD": str(folder / "slicer_model.inc")}
    found = simulate("model_ac", folder, common | model_card)
    model_rx, model_mag = spice.need(found, ["model_rx_ohm", "model_mag_1mhz_ohm"], "model_ac")
    simulate("delay_model", folder, common | model_card)
    model = delay.delays(waves.read(folder / "edge_model.txt", delay.COLUMNS))
    error = abs(model["tpd_ns"] - transistors["tpd_ns"]) / transistors["tpd_ns"] * 100
    waves.report({
        "model_rx_ohm": model_rx, "model_mag_1mhz_ohm": model_mag,
        "tpd_transistor_ns": transistors["tpd_ns"], "tpd_model_ns": model["tpd_ns"],
        "delay_error_pct": error,
    })


if __name__ == "__main__":
    waves.run(main)
