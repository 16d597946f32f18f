# ==============================================================================
# test_datasheet.py    Tests of the datasheet tables
# ==============================================================================

from pathlib import Path

import pytest

import datasheet
import sweep
import waves
from conftest import rows

ROOT = Path(__file__).resolve().parents[1]
CASES = Path("tests/cases/datasheet")
CONFIG = CASES / "demo.toml"
RUNS = ROOT / CASES / "runs"


@pytest.fixture
def results(monkeypatch):
    """Lines of the results table of the test case, keyed by (row, corner)."""
    monkeypatch.chdir(ROOT)
    name, corners, specs = datasheet.configuration(CONFIG)
    pending = datasheet.pending_rows(CASES / "pending", name)
    table = rows(datasheet.results_table(RUNS, specs, corners, pending))
    assert table[0] == ["Row", "Corner", "Limit", "Schematic", "Extracted", "Margin", "Status"]
    return {(line[0].strip("`"), line[1]): line[2:] for line in table[1:]}


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

def test_rows_of_both_files_in_order(monkeypatch):
    monkeypatch.chdir(ROOT)
    name, corners, specs = datasheet.configuration(CONFIG)
    assert name == "demo"
    assert corners == ["tt", "ss_cold", "ff_hot"]
    assert [row["name"] for row in specs] == ["gain_low", "delay_high", "offset_sigma", "delay_stretch",
                                              "x_window", "supply_typical", "real_worst"]
    assert [row["origin"] for row in specs] == ["specification"] * 4 + ["own"] * 3


def test_pending_keeps_rows_of_this_configuration():
    assert datasheet.pending_rows(ROOT / CASES / "pending", "demo") == {"delay_high"}
    assert datasheet.pending_rows(ROOT / CASES / "pending", "other") == set()
    assert datasheet.pending_rows(ROOT / CASES / "no_such_file", "demo") == set()


def test_missing_include_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "broken.toml").write_text('include = "nowhere.limits.toml"\n')
    with pytest.raises(waves.WaveError, match="cannot read nowhere.limits.toml"):
        datasheet.configuration("broken.toml")


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

def test_margins_of_min_and_max_rows_in_both_signs(results):
    assert results["gain_low", "tt"] == ["at least 10", "13", "12", "+2", "met"]
    assert results["gain_low", "ss_cold"] == ["at least 10", "9", "8", "-2", "missed"]
    assert results["delay_high", "tt"] == ["at most 15 ns", "7.7", "9.7", "+5.3", "met"]
    assert results["delay_high", "ss_cold"] == ["at most 15 ns", "7.5", "16", "-1", "missed, pending"]
    assert results["x_window", "tt"] == ["-20 to 20 mV", "-18", "-19", "+1", "met"]
    assert results["x_window", "ss_cold"] == ["-20 to 20 mV", "21", "25", "-5", "missed"]


def test_missing_figure_reads_no_figure(results):
    # The extracted run printed gain before its error, which must not count.
    assert results["gain_low", "ff_hot"] == ["at least 10", "no figure", "no figure", "no figure", "no figure"]
    assert results["delay_high", "ff_hot"][1] == "no figure"
    assert results["supply_typical", "tt"] == ["at most 300 µA", "125", "129", "+171", "met"]


def test_corners_of_a_row_are_the_only_ones_shown(results):
    assert [corner for row, corner in results if row == "supply_typical"] == ["tt"]
    assert [corner for row, corner in results if row == "offset_sigma"] == ["tt"]
    assert [corner for row, corner in results if row == "real_worst"] == ["ss_cold", "ff_hot"]
    assert [corner for row, corner in results if row == "gain_low"] == ["tt", "ss_cold", "ff_hot"]


def test_mismatch_rows(results):
    # sigma of 100, 300, 500 and 700 nA with n - 1 in the denominator
    assert results["offset_sigma", "tt"] == ["at most 250 nA", "not run", "258.2", "-8.199", "missed"]
    assert results["real_worst", "ss_cold"] == ["at least 20 Ω", "not run", "21", "+1", "met"]
    # one of the four runs at ff_hot printed nothing
    assert results["real_worst", "ff_hot"][2:] == ["no figure", "no figure", "no figure"]


def test_stretch_row_gates_nothing(results):
    assert results["delay_stretch", "tt"] == ["at most 5 ns", "7.7", "9.7", "-4.7", "missed, stretch"]


def test_unknown_statistic_fails():
    with pytest.raises(waves.WaveError, match="3sigma"):
        datasheet.statistic({"name": "spread", "max": 1, "statistic": "3sigma"}, [1.0, 2.0])


def test_worst_sample_against_each_limit():
    for values in ([3.0, -7.0, 5.0], [5.0, -7.0, 3.0]):
        assert datasheet.statistic({"name": "low", "min": 0}, values) == -7
        assert datasheet.statistic({"name": "high", "max": 0}, values) == 5
        assert datasheet.statistic({"name": "both", "min": -10, "max": 6}, values) == 5


# ------------------------------------------------------------------------------
# Spreads and figures
# ------------------------------------------------------------------------------

def test_spreads_count_the_runs_found():
    spreads = [("alpha", "real_min_ohm", "Least Re(Z_X)", "ohm", ("tt", "ss_cold", "ff_hot"))]
    table = {line[1]: line[2:] for line in rows(datasheet.spread_table(RUNS, spreads, count=4))[1:]}
    assert table["ss_cold"] == ["28", "4 of 4", "25", "3.742", "21", "30"]
    assert table["ff_hot"] == ["no figure", "3 of 4", "25.67", "4.041", "22", "30"]
    assert table["tt"] == ["26", "0 of 4"] + ["no figure"] * 4


def test_failed_run_has_no_figures():
    assert datasheet.figures(RUNS / "extracted" / "alpha" / "ff_hot" / "spec" / "alpha" / "ff_hot") is None
    assert datasheet.figures(RUNS / "schematic" / "alpha" / "ff_hot" / "spec" / "alpha" / "ff_hot") is None


def test_figures_of_deck_and_post_logs():
    values = datasheet.figures(RUNS / "extracted" / "alpha" / "tt" / "spec" / "alpha" / "tt")
    assert values == {"gain": 12, "x_mv": -19, "idd_ua": 129, "real_min_ohm": 26}
    assert datasheet.figure(RUNS, "extracted", "beta", "ss_cold", "tpd_ns") == 16


def test_garbled_figure_line_fails():
    with pytest.raises(waves.WaveError, match="tpd_ns as '9.7.1'"):
        datasheet.figures(ROOT / CASES / "garbled" / "extracted" / "beta" / "tt" / "spec" / "beta" / "tt")


def test_garbled_run_fails_the_script(script, tmp_path):
    page = tmp_path / "page.rst"
    page.write_text((ROOT / CASES / "page.rst").read_text())
    result = script("datasheet.py", CASES / "garbled", "--config", CONFIG, "--pending", CASES / "pending",
                    "--command", "make datasheet", "--revision", "abc123", "--page", page)
    assert result.failed()
    assert "9.7.1" in result.stderr
    assert page.read_text() == (ROOT / CASES / "page.rst").read_text()


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def test_page_blocks_rewritten_with_command_and_revision(script, tmp_path):
    page = tmp_path / "page.rst"
    page.write_text((ROOT / CASES / "page.rst").read_text())
    result = script("datasheet.py", CASES / "runs", "--config", CONFIG, "--pending", CASES / "pending",
                    "--crossings", tmp_path / "none.rst", "--startup", tmp_path / "none.rst",
                    "--command", "make datasheet", "--revision", "abc123-dirty", "--page", page)
    assert result.code == 0, result.stderr
    text = page.read_text()
    assert "old rows table" not in text
    assert "Hand-written text before the block." in text and "Hand-written text after the blocks." in text
    for label in ("rows", "results", "summary", "currents", "spreads", "model", "agreement", "crossings", "startup"):
        begin, end = text.index(f".. begin {label}"), text.index(f".. end {label}")
        assert "Written by scripts/datasheet.py in ``make datasheet`` on revision abc123-dirty" in text[begin:end]
    assert "none.rst`` is missing or names no revision" in " ".join(text.split())

    # a second run rewrites the blocks in place
    before = text
    assert script("datasheet.py", CASES / "runs", "--config", CONFIG, "--pending", CASES / "pending",
                  "--crossings", tmp_path / "none.rst", "--startup", tmp_path / "none.rst",
                  "--command", "make datasheet", "--revision", "abc123-dirty", "--page", page).code == 0
    assert page.read_text() == before


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(".. end results\n", ""), "no '.. end results'"),
    (lambda text: text.replace(".. begin startup\n.. end startup\n", ""), "no markers for startup"),
    (lambda text: text + "\n.. begin noise\n.. end noise\n", "block 'noise'"),
])
def test_page_with_broken_markers_fails(change, message):
    page = change((ROOT / CASES / "page.rst").read_text())
    found = {label: "table" for label in ("rows", "results", "summary", "currents", "spreads", "model", "agreement",
                                          "crossings", "startup")}
    with pytest.raises(waves.WaveError, match=message):
        datasheet.fill(page, found, "make datasheet", "abc123")


def test_crossing_tables_copied_with_their_revision(tmp_path):
    page = tmp_path / "crossings.rst"
    page.write_text(sweep.document(ROOT / "tests" / "cases" / "sweep", "Corner crossings", "make crossings",
                                   "abc123", ["zx"], ["tt", "ff_hot"], "crossings"))
    revision, tables = datasheet.sweep_tables(page)
    assert revision == "abc123"
    assert set(tables) == {"zx"}
    table = rows(tables["zx"])
    assert [line[0] for line in table] == ["Corner", "tt", "ff_hot"]
    assert table[2][4] == "110"


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

def test_command_bench_figures():
    values = datasheet.figures(RUNS / "extracted" / "model" / "tt" / "spec" / "model" / "tt")
    assert values["r_x_ohm"] == 116.656 and values["delay_error_pct"] == 9.91706
    # a command that printed R_X and then failed
    assert datasheet.figures(RUNS / "extracted" / "model" / "ss_cold" / "spec" / "model" / "ss_cold") is None


def test_model_tables_per_corner():
    corners = ["tt", "ss_cold", "ff_hot"]
    table = {line[0]: line[1:] for line in rows(datasheet.model_table(RUNS, corners, datasheet.MODEL_PARAMETERS, "Parameter"))}
    assert table["Parameter"] == ["Unit"] + corners
    assert table["``r_x``"] == ["Ω", "116.7", "no figure", "no figure"]
    assert table["``c_z``"] == ["fF", "no figure", "no figure", "no figure"]
    table = {line[0]: line[1:] for line in rows(datasheet.model_table(RUNS, corners, datasheet.MODEL_AGREEMENT, "Figure"))}
    assert table[r"\|Z_X\| at 1 MHz, model"] == ["Ω", "140.5", "no figure", "no figure"]
    assert table[r"\|Z_X\| at 1 MHz, transistors"] == ["Ω", "139.7", "no figure", "no figure"]
    assert table["Delay error"] == [r"\%", "9.917", "no figure", "no figure"]


# ------------------------------------------------------------------------------
# Currents and summary
# ------------------------------------------------------------------------------

def write_run(root, view, bench, corner, values, log="run.log"):
    folder = datasheet.run_folder(root, view, bench, corner)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / log).write_text("".join(f"{name} = {value}\n" for name, value in values.items()))


def test_currents_at_each_corner(tmp_path):
    write_run(tmp_path, "schematic", "oppoint", "tt", {"i_q_ua": 25.97, "i_f_ua": 29.67, "loop_gain": 0.8946})
    write_run(tmp_path, "schematic", "oppoint", "ff_hot", {"i_q_ua": 26.19})
    table = {line[0]: line[1:] for line in rows(datasheet.currents_table(tmp_path, ["tt", "ss_cold", "ff_hot"]))}
    assert table["I_q, in Mn2 and Mp2"] == ["µA", "25.97", "no figure", "26.19"]
    assert table["Loop gain L"] == ["", "0.8946", "no figure", "no figure"]


@pytest.mark.parametrize("order", [("tt", "ss_cold", "ff_hot"), ("ff_hot", "tt", "ss_cold")])
def test_summary_least_typical_greatest_in_either_order(tmp_path, order):
    for corner, value in {"tt": 9.2, "ss_cold": 8.3, "ff_hot": 10.1}.items():
        write_run(tmp_path, "extracted", "delay", corner, {"tpd_ns": value})
    table = {line[0]: line[1:] for line in rows(datasheet.summary_table(tmp_path, list(order)))}
    assert table["Delay, worst edge"] == ["ns", "8.3", "9.2", "10.1"]


def test_summary_without_every_corner_has_no_extremes(tmp_path):
    write_run(tmp_path, "extracted", "mirror_loop", "tt", {"n_phase_margin_deg": 71.6}, log="command.log")
    write_run(tmp_path, "extracted", "mirror_loop", "ff_hot", {"n_phase_margin_deg": 65.1}, log="command.log")
    table = {line[0]: line[1:] for line in rows(datasheet.summary_table(tmp_path, ["tt", "ss_cold", "ff_hot"]))}
    assert table["N mirror loop phase margin"] == ["°", "no figure", "71.6", "no figure"]
