# ==============================================================================
# test_layout_table.py    Tests of the layout table from a netlist
# ==============================================================================

NETLIST = """\
.subckt cell VDD VSS A B
XMsink[1] A G VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=4 nf=1 ad='W' mult=1 m=1
XMsink[2] A G VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=4 nf=1 ad='W' mult=1 m=1
XMstack[1] B G MID[1] VSS sky130_fd_pr__nfet_01v8 L=8 W=4 nf=1 mult=1 m=1
XMstack[2] MID[1] G VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=4 nf=1 mult=1 m=1
XMwide A B VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20
+ nf=4 mult=1 m=1
XRlead B A VSS sky130_fd_pr__res_high_po_0p35 L=7 mult=1 m=1
XClead A VDD sky130_fd_pr__cap_mim_m3_1 W=13 L=13 MF=1 m=1
.ends
"""


def rows(path):
    lines = path.read_text().splitlines()
    body = lines[lines.index("set devices {") + 1:lines.index("}")]
    return {fields[0]: fields[1:] for fields in (line.split() for line in body)}


def test_units_and_stacks(script, tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(NETLIST)
    table = tmp_path / "cell_devices.tcl"
    result = script("layout_table.py", netlist, "--cell", "cell", "--out", table)
    assert result.code == 0, result.stderr
    found = rows(table)
    assert found["Msink"] == ["nfet_01v8", "4", "8", "1", "2", "A", "G", "VSS", "VSS"]
    assert found["Mstack_1"] == ["nfet_01v8", "4", "8", "1", "1", "B", "G", "MID_1", "VSS"]
    assert found["Mstack_2"][5] == "MID_1"
    assert found["Mwide"] == ["pfet_01v8_lvt", "5", "0.5", "4", "1", "A", "B", "VDD", "VDD"]
    assert found["Rlead"] == ["res_high_po_0p35", "0.35", "7", "1", "1", "B", "-", "A", "VSS"]
    assert found["Clead"] == ["cap_mim_m3_1", "13", "13", "1", "1", "A", "-", "VDD", "-"]


def test_shared_copies_refused(script, tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(NETLIST.replace("W=4 nf=1 ad='W' mult=1 m=1\nXMsink[2]", "W=4 nf=1 ad='W' mult=1 m=2\nXMsink[2]"))
    result = script("layout_table.py", netlist, "--cell", "cell", "--out", tmp_path / "out.tcl")
    assert result.failed()


def test_unknown_cell_fails(script, tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(NETLIST)
    assert script("layout_table.py", netlist, "--cell", "nocell", "--out", tmp_path / "out.tcl").failed()
