# ==============================================================================
# test_plots.py    Tests of the datasheet plot readers
# ==============================================================================

import shutil
from pathlib import Path

import numpy as np
import pytest

import datasheet
import plots
import waves

CURVE = Path(__file__).parent / "cases" / "datasheet" / "zcurve.txt"


def folder(root, view, bench, corner):
    path = datasheet.run_folder(root, view, bench, corner)
    path.mkdir(parents=True, exist_ok=True)
    return path


def steps(rise_delay, fall_delay, vdd=1.8):
    """Input steps up at 100 ns and down at 200 ns, with OUT following after the given delays (ns)."""
    edge = 1e-9
    return {
        "i(vsense)": [(0, -5e-6), (100e-9, -5e-6), (100e-9 + edge, 5e-6), (200e-9, 5e-6), (200e-9 + edge, -5e-6), (300e-9, -5e-6)],
        "v(out)": [(0, 0), (100.5e-9 + rise_delay * 1e-9, 0), (100.5e-9 + rise_delay * 1e-9 + edge, vdd),
                   (200.5e-9 + fall_delay * 1e-9, vdd), (200.5e-9 + fall_delay * 1e-9 + edge, 0), (300e-9, 0)],
    }


# ------------------------------------------------------------------------------
# Impedance curves
# ------------------------------------------------------------------------------

def test_curve_columns():
    data = plots.read_curve(CURVE, ["zre", "zim"])
    assert list(data["frequency"]) == [1e4, 1e6, 1e9]
    assert list(data["zre"]) == [120, 120, 25]
    assert list(data["zim"]) == [5, 50, -200]


def test_impedance_magnitude_and_real_part(tmp_path):
    for corner in plots.CORNERS:
        shutil.copy(CURVE, folder(tmp_path, "curves", "zcurve", corner) / "zcurve.txt")
    frequency, real, magnitude = plots.impedance_curves(tmp_path)["ff_hot"]
    assert list(real) == [120, 120, 25]
    assert magnitude[1] == pytest.approx(130)
    assert magnitude[2] == pytest.approx(np.hypot(25, 200))


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    ("", "is empty"),
    (" time zre zim\n 1 2 3\n 2 3 4\n", "naming frequency first"),
    (" frequency zre\n 1e4 1\n 1e5 2\n", "no column zim"),
    (" frequency zre zim\n 1e4 1 2\n 1e5 x 3\n", "not numbers"),
    (" frequency zre zim\n 1e4 1 2\n 1e5 3\n", "row 3 has 2 fields, not 3"),
    (" frequency zre zim\n 1e4 1 2\n 1e5 nan 3\n", "not finite"),
    (" frequency zre zim\n 1e5 1 2\n 1e4 2 3\n", "do not rise"),
    (" frequency zre zim\n 1e4 1 2\n", "fewer than two points"),
])
def test_missing_or_garbled_curve_fails(tmp_path, text, message):
    path = tmp_path / "zcurve.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(waves.WaveError, match=message):
        plots.read_curve(path, ["zre", "zim"])


# ------------------------------------------------------------------------------
# Decision
# ------------------------------------------------------------------------------

def write_decision(root, corner, wrdata, rise_delay, fall_delay, tpd=None):
    path = folder(root, "curves", "decision", corner)
    columns = steps(rise_delay, fall_delay) | {"v(x)": 0.9, "v(xdut.z)": 0.9, "v(xdut.zb)": 0.9, "v(vdd)": 1.8}
    shutil.move(wrdata(columns, name=f"decision_{corner}.txt"), path / "decision.txt")
    (path / "run.log").write_text("No. of Data Rows : 6\n")
    if tpd is not None:
        (path / "post.log").write_text(f"tpd_ns = {tpd}\n")


@pytest.mark.parametrize("slow", ["ss_cold", "ff_hot"])
def test_decision_takes_the_slowest_corner_and_edge(tmp_path, wrdata, slow):
    for corner in plots.CORNERS:
        fast = corner != slow
        write_decision(tmp_path, corner, wrdata, 3 if fast else 11, 4 if fast else 9, 4 if fast else 11)
    corner, data, start, end = plots.decision(tmp_path)
    assert corner == slow
    assert start == pytest.approx(100.5e-9)
    assert end - start == pytest.approx(11.5e-9, abs=0.1e-9)


def test_decision_takes_the_falling_edge_when_slower(tmp_path, wrdata):
    for corner in plots.CORNERS:
        write_decision(tmp_path, corner, wrdata, 5, 8, 8)
    corner, data, start, end = plots.decision(tmp_path)
    assert start == pytest.approx(200.5e-9)
    assert end - start == pytest.approx(8.5e-9, abs=0.1e-9)


def test_decision_without_a_delay_figure_fails(tmp_path, wrdata):
    for corner in plots.CORNERS:
        write_decision(tmp_path, corner, wrdata, 5, 8, None if corner == "ss_cold" else 8)
    with pytest.raises(waves.WaveError, match="ss_cold printed no tpd_ns"):
        plots.decision(tmp_path)


# ------------------------------------------------------------------------------
# Offset and model
# ------------------------------------------------------------------------------

def test_offsets_need_every_run(tmp_path):
    base = tmp_path / "mismatch" / "offset" / "tt" / "spec" / "offset"
    for number, value in enumerate([100, -50, 300], 1):
        run = base / f"tt_sample_{number}"
        run.mkdir(parents=True)
        (run / "run.log").write_text("No. of Data Rows : 10\n")
        (run / "post.log").write_text(f"offset_na = {value}\n")
    assert list(plots.offsets(tmp_path, count=3)) == [100, -50, 300]
    with pytest.raises(waves.WaveError, match="3 of 4 offset runs"):
        plots.offsets(tmp_path, count=4)


def write_model(root, wrdata, transistor, model, card=True):
    path = folder(root, "extracted", "model", plots.MODEL_CORNER)
    if card:
        (path / "slicer_model.inc").write_text(".model slicer_model slicer_model r_x=117\n")
    for name, delays in (("edge_transistor.txt", transistor), ("edge_model.txt", model)):
        written = wrdata(steps(*delays), name=name)
        shutil.move(written, path / name)


@pytest.mark.parametrize("transistor, start", [((9, 6), 100.5e-9), ((6, 9), 200.5e-9)])
def test_model_edge_is_the_slowest_of_the_transistors(tmp_path, wrdata, transistor, start):
    write_model(tmp_path, wrdata, transistor, (7, 7))
    found_transistor, found_model, edge = plots.model_edges(tmp_path)
    assert edge == pytest.approx(start)
    assert found_model["v(out)"].max() == pytest.approx(1.8)


def test_model_without_its_card_fails(tmp_path, wrdata):
    write_model(tmp_path, wrdata, (9, 6), (7, 7), card=False)
    with pytest.raises(waves.WaveError, match="no slicer_model.inc"):
        plots.model_edges(tmp_path)


def test_model_with_a_garbled_edge_file_fails(tmp_path, wrdata):
    write_model(tmp_path, wrdata, (9, 6), (7, 7))
    path = datasheet.run_folder(tmp_path, "extracted", "model", plots.MODEL_CORNER) / "edge_model.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:3] + [lines[3].replace("e", "x", 1)] + lines[4:]) + "\n")
    with pytest.raises(waves.WaveError, match="not a row of numbers"):
        plots.model_edges(tmp_path)


def test_plot_without_runs_leaves_no_figure_and_fails(script, tmp_path):
    result = script("plots.py", tmp_path / "runs", "--out", tmp_path, "--revision", "abc123", "datasheet_offset")
    assert result.failed()
    assert "no figure for datasheet_offset" in result.stderr.splitlines()[-1]
    assert (tmp_path / "datasheet_offset.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
