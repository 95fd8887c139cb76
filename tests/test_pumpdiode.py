import re

import pytest

import pumpdiode


def test_copy_holds_the_pumps_own_diode():
    lines = pumpdiode.diode_copy().splitlines()
    assert lines[0] == ".subckt cp_input_diode_copy vdd i_cp"
    assert lines[-1] == ".ends cp_input_diode_copy"
    devices = lines[1:-1]
    with open(pumpdiode.CP_SCHEMATIC) as handle:
        netlist = handle.read()
    expected = re.findall(r"^(\S+) i_cp i_cp vdd vdd ", netlist, re.M)
    assert len(devices) == len(expected) >= 4
    for line in devices:
        assert re.search(r" i_cp i_cp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ", line)
        assert "$" not in line


def test_instance_names_the_copy():
    lines = pumpdiode.diode_lines("xmcp_load")
    assert lines[-1] == "xmcp_load vdd i_cp cp_input_diode_copy"


NETLIST = """* pump
.subckt cp vdd vss i_cp vctrl
xmdio1 i_cp i_cp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xmdio2 i_cp i_cp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmu i_cp_out i_cp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends cp
"""


def test_copy_takes_only_the_diode_devices(tmp_path):
    path = tmp_path / "cp.spice"
    path.write_text(NETLIST)
    devices = pumpdiode.diode_copy(str(path)).splitlines()[1:-1]
    assert [line.split()[0] for line in devices] == ["xmdio1", "xmdio2"]


@pytest.mark.parametrize("text", [
    "",
    NETLIST.replace(".ends cp\n", ""),
    NETLIST.replace("xmdio1 i_cp i_cp", "xmdio1 i_cp x").replace("xmdio2 i_cp i_cp", "xmdio2 i_cp x"),
    NETLIST.replace("xmdio2 i_cp i_cp vdd vdd sky130_fd_pr__pfet", "xmdio2 i_cp i_cp 0 0 sky130_fd_pr__nfet"),
    NETLIST.replace(".subckt cp vdd vss i_cp", ".subckt cp vdd vss icp"),
])
def test_garbled_netlist_fails(tmp_path, text):
    path = tmp_path / "cp.spice"
    path.write_text(text)
    with pytest.raises(pumpdiode.DiodeError):
        pumpdiode.diode_copy(str(path))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(pumpdiode.DiodeError):
        pumpdiode.diode_copy(str(tmp_path / "none.spice"))
