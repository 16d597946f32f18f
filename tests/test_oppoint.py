# ==============================================================================
# test_oppoint.py    Tests of the operating-point table
# ==============================================================================

import pytest

import oppoint

PATHS = {"msource": "xfold", "msink": "xfold", "mcommon_p": "xfold", "mcommon_n": "xfold",
         "mdiode_p": "xbias", "mcas_diode_p": "xbias", "mmirror_n": "xbias", "mclamp_n": "xbias"}
ARRAYS = {"mn_fb", "mn_in", "mp_fb", "mp_in", "mbias_a", "mbias_b", "msource", "msink",
          "mn_z", "mp_z", "mbias_gn", "msink_gp", "mdiode_p", "mcas_diode_p", "mmirror_n", "mclamp_n"}


def device_line(name):
    """The device line as ngspice's show prints it, cut after 28 characters."""
    unit = "[1]" if name in ARRAYS else ""
    return f"     device m.xdut.{PATHS.get(name, 'xcore')}.x{name}{unit}.msky130_fd_pr__nfet_01v8"[:33]


def log(rx=112.5, r0=1070.0, stack_vdsat=None):
    """A log in which the n-th device at rest carries n uA, n*10 uS, n*0.1 uS, n*0.1 V and Vdsat
    n*0.05 V, and the k-th stack device keeps k mV of margin at +5 uA and 2k mV at -5 uA, unless
    stack_vdsat(name, scale) gives its Vdsat against a Vds of 0.5 V."""
    lines = ["x_minus_y_mv = -8.875786357e-01", ""]
    for number, (name, _) in enumerate(oppoint.DEVICES, 1):
        lines += [" BSIM4v5: Berkeley Short Channel IGFET Model-4", device_line(name),
                  f"         id {number * 1e-6:g}", f"         gm {number * 1e-5:g}",
                  f"        gds {number * 1e-7:g}", f"        vds {number * 0.1:g}",
                  f"      vdsat {number * 0.05:g}", ""]
    for scale in (1, 2):
        for number, name in enumerate(oppoint.STACK, 1):
            vdsat = stack_vdsat(name, scale) if stack_vdsat else 0.5 - scale * number * 1e-3
            lines += [" BSIM4v5: Berkeley Short Channel IGFET Model-4", device_line(name),
                      "        vds 0.5", f"      vdsat {vdsat:g}", ""]
    lines += [f"rx_100k_ohm = {rx}", f"r0_ohm = {r0}"]
    return "\n".join(lines) + "\n"


@pytest.fixture
def case(tmp_path):
    path = tmp_path / "oppoint.log"
    path.write_text(log())
    return path


def test_table_of_the_case(script, case):
    result = script("oppoint.py", case)
    assert result.code == 0, result.stderr
    figures = result.figures
    assert figures["mn1_id_ua"] == pytest.approx(1.0)
    assert figures["mp2c_gm_us"] == pytest.approx(80.0)
    assert figures["mn2_vds_v"] == pytest.approx(0.5)
    assert figures["mn2_margin_v"] == pytest.approx(0.25)
    assert figures["loop_gain"] == pytest.approx(1 - 112.5 / 1070)


def test_arrays_are_summed(script, case):
    figures = script("oppoint.py", case).figures
    assert figures["mn_fb_id_ua"] == pytest.approx(9 * 19)
    assert figures["mbias_b_gm_us"] == pytest.approx(140 * 12)
    assert figures["i_f_ua"] == pytest.approx(17 * 14)
    assert figures["i_q_ua"] == pytest.approx(5)


def test_stack_margins_at_both_inputs(script, case):
    figures = script("oppoint.py", case).figures
    assert figures["msource_margin_in_v"] == pytest.approx(0.001)
    assert figures["msource_margin_out_v"] == pytest.approx(0.002)
    assert figures["mclamp_n_margin_out_v"] == pytest.approx(0.044)
    assert figures["stack_margin_min_v"] == pytest.approx(0.001)


def test_the_clamp_is_not_held_to_the_margin(script, tmp_path):
    # every stack device keeps 0.3 V but the clamp, which sits 20 mV in triode
    path = tmp_path / "clamp.log"
    path.write_text(log(stack_vdsat=lambda name, scale: 0.52 if name == "mclamp_n" else 0.2))
    figures = script("oppoint.py", path).figures
    assert figures["mclamp_n_margin_in_v"] == pytest.approx(-0.02)
    assert figures["stack_margin_min_v"] == pytest.approx(0.3)


def test_device_out_of_order_fails(script, tmp_path):
    swapped = tmp_path / "swapped.log"
    swapped.write_text(log().replace("xcore.xmn1c.", "xcore.xmp1c.", 1))
    assert script("oppoint.py", swapped).failed()


def test_missing_block_fails(script, tmp_path):
    text = log()
    cut = tmp_path / "cut.log"
    cut.write_text(text[: text.rindex(" BSIM4v5")])
    assert script("oppoint.py", cut).failed()


def test_missing_quantity_fails(script, tmp_path):
    garbled = tmp_path / "garbled.log"
    garbled.write_text(log().replace("vdsat", "vdxat", 1))
    assert script("oppoint.py", garbled).failed()


def test_missing_resistance_fails(script, tmp_path):
    garbled = tmp_path / "garbled.log"
    garbled.write_text(log().replace("r0_ohm =", "r1_ohm ="))
    assert script("oppoint.py", garbled).failed()


def test_missing_file_fails(script, tmp_path):
    assert script("oppoint.py", tmp_path / "none.log").failed()
