# ==============================================================================
# test_offset_terms.py    Tests of the offset split by device group
# ==============================================================================

import pytest

import offset_terms
import waves

NETLIST = """* cells
.subckt conveyor_core VDD VSS GN DNZ
XMn_z[1] DNZ GN VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1
+ sa=0 mult=1 m=1
XMn_fb[1] A GN VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 mult=1 m=1
XMp_in[1] DPI GP VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1
.ends
.subckt servo VDD VSS X Y YS
XMin_x A X T VSS sky130_fd_pr__nfet_01v8 L=8 W=1 mult=1
.ends
"""


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def test_only_the_group_is_matched():
    text, count = offset_terms.match(NETLIST, "n_mirror")
    found = devices(text)
    assert count == 1
    assert "mult=1e12" in found["XMn_z[1]"] and "m=1" in found["XMn_z[1]"]
    assert "mult=1e12" not in found["XMn_fb[1]"] and "mult=1e12" not in found["XMin_x"]


def test_a_device_without_mult_gets_one():
    text, _ = offset_terms.match(NETLIST, "p_mirror")
    assert devices(text)["XMp_in[1]"].endswith("mult=1e12")


def test_rest_takes_what_no_group_names():
    text, count = offset_terms.match(NETLIST, "rest")
    assert count == 1
    assert "mult=1e12" in devices(text)["XMn_fb[1]"]


def test_servo_group_takes_every_servo_device():
    _, count = offset_terms.match(NETLIST, "servo")
    assert count == 1


def test_a_group_with_no_device_fails():
    with pytest.raises(waves.WaveError, match="fold_p"):
        offset_terms.match(NETLIST, "fold_p")


def test_bench_without_its_environment_fails(script):
    assert script("offset_terms.py").failed()


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def write_samples(root, values):
    for index, terms in enumerate(values, 1):
        folder = root / "spec" / "offset_terms" / f"tt_sample_{index}"
        folder.mkdir(parents=True)
        names = [*offset_terms.GROUPS, offset_terms.REST]
        lines = [f"term_{name}_na = {value}" for name, value in zip(names, terms)]
        lines.append(f"offset_na = {sum(terms)}")
        (folder / "command.log").write_text("ngspice noise\n" + "\n".join(lines) + "\n")


def test_sigma_of_each_term_and_their_root_sum(tmp_path):
    # n_mirror swings 100 nA either way, fold_p 200 nA, the rest not at all
    write_samples(tmp_path, [[100, 0, 0, 200, 0, 0], [-100, 0, 0, -200, 0, 0], [100, 0, 0, -200, 0, 0],
                             [-100, 0, 0, 200, 0, 0]])
    sigma = offset_terms.spreads(offset_terms.sample_figures(tmp_path))
    scale = (4 / 3) ** 0.5
    assert sigma["term_n_mirror_na"] == pytest.approx(100 * scale)
    assert sigma["term_fold_p_na"] == pytest.approx(200 * scale)
    assert sigma["term_servo_na"] == 0
    assert sigma["root_sum_na"] == pytest.approx(scale * (100 ** 2 + 200 ** 2) ** 0.5)


def test_samples_are_read_in_number_order(tmp_path):
    write_samples(tmp_path, [[float(index), 0, 0, 0, 0, 0] for index in range(1, 12)])
    values = [sample["term_n_mirror_na"] for sample in offset_terms.sample_figures(tmp_path)]
    assert values == [float(index) for index in range(1, 12)]


def test_a_sample_missing_a_term_fails(tmp_path):
    write_samples(tmp_path, [[1, 2, 3, 4, 5, 6], [1, 2, 3, 4, 5, 6]])
    log = tmp_path / "spec" / "offset_terms" / "tt_sample_2" / "command.log"
    log.write_text(log.read_text().replace("term_servo_na", "term_serv_na"))
    with pytest.raises(waves.WaveError, match="tt_sample_2 printed no term_servo_na"):
        offset_terms.sample_figures(tmp_path)


def test_no_sample_run_fails(tmp_path):
    with pytest.raises(waves.WaveError, match="no sample run"):
        offset_terms.sample_figures(tmp_path)
