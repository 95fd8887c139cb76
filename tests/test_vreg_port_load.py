import pathlib
import re

import pytest

import stimulus
from stimulus import LegError

VREG = pathlib.Path(stimulus.VREG_SCHEMATIC)
PORT_NETS = {"i_ref", "vring", "vgp"}


def devices(text, name):
    """{instance: fields} of one subckt, read on its own so that the check does not lean on stimulus."""
    body = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S | re.I)
    assert body, f"no subckt {name}"
    found = {}
    for line in body.group(0).splitlines()[1:-1]:
        line = line.split("$")[0].strip()
        if line and not line.startswith("*"):
            found[line.split()[0].lower()] = line.split()
    return found


def nets_of(fields):
    if fields[0][0].lower() == "x":
        model = next(index for index, field in enumerate(fields) if field.startswith("sky130_fd_pr__"))
        return [field.lower() for field in fields[1:model]]
    return [field.lower() for field in fields[1:3]]


def test_port_load_matches_the_schematic():
    block = devices(VREG.read_text(), "vreg")
    load = devices(stimulus.vreg_port_load(), stimulus.VREG_PORT_LOAD)
    on_ports = {name for name, fields in block.items() if PORT_NETS & set(nets_of(fields))}
    assert on_ports <= set(load), "a device of vreg on vgp, VRING or i_ref is missing from the port load"
    assert {"xmo_n", "xmo_p", "xmpark", "xcdec1", "xmcs", "xm1a", "xmin"} <= set(load)
    tied = {"en": "vss", "enb": "vdd", "copy": "vdd", "fa": "vdd", "tm": "vdd"}
    for name, fields in load.items():
        original = block[name]
        nets = nets_of(original)
        assert fields[len(nets) + 1:] == original[len(nets) + 1:], f"{name} differs in model or size"
        assert nets_of(fields) == [tied.get(net, net) for net in nets], f"{name} sits on other nets"


def test_port_load_ties_the_off_state():
    load = devices(stimulus.vreg_port_load(), stimulus.VREG_PORT_LOAD)
    assert load["xmo_n"][1:5] == ["vo", "vss", "vgp", "vss"]
    assert load["xmo_p"][1:5] == ["vo", "vdd", "vgp", "vdd"]
    assert load["xmpark"][1:5] == ["vo", "vdd", "i_ref", "vss"]
    assert load["xmcs"][1:5] == ["cb", "vss", "vss", "vss"]
    assert load["xm1a"][1:5] == ["vdd", "vring", "vdd", "vss"]
    assert load["xmin"][1:5] == ["i_ref", "i_ref", "vdd", "vdd"]


SMALL_VREG = """* a regulator
.subckt vreg vdd vss en fast b3 b2 b1 b0 i_ref vctrl vring vgp
XMi_en_p enb en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
XMin i_ref i_ref vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=2  $ input
XMcopy copy i_ref vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=2
XMpark vo enb i_ref vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XMo_n vo en vgp vss sky130_fd_pr__nfet_01v8 W=10 L=0.15
XMo_p vo enb vgp vdd sky130_fd_pr__pfet_01v8 W=20
+ L=0.15
cwire_vo vo vss 10f
XCdec1 vring cb sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCdec2 vring cb sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCdec3 vring cb sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCdec4 vring cb sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XMcs cb en vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15
cwire_cb cb vss 150f
XM1a fa vring tm vss sky130_fd_pr__nfet_01v8 W=48 L=0.35
XM1b fb vcf tm vss sky130_fd_pr__nfet_01v8 W=48 L=0.35
.ends vreg
"""


def write(tmp_path, text):
    path = tmp_path / "vreg.spice"
    path.write_text(text)
    return str(path)


def test_a_size_change_reaches_the_port_load(tmp_path):
    path = write(tmp_path, SMALL_VREG.replace("W=10 L=0.15", "W=14 L=0.15"))
    lines = stimulus.vreg_port_load(path).splitlines()
    assert "XMo_n vo vss vgp vss sky130_fd_pr__nfet_01v8 W=14 L=0.15" in lines
    assert "XMo_p vo vdd vgp vdd sky130_fd_pr__pfet_01v8 W=20 L=0.15" in lines
    assert lines[0] == ".subckt vreg_port_load vdd vss i_ref vring vgp" and lines[-1] == ".ends vreg_port_load"
    assert not any("XM1b" in line or "XMi_en" in line for line in lines)


@pytest.mark.parametrize("change", [
    ("XMpark vo", "XMhold vo"),
    ("XCdec4 vring cb", "XCdec5 vring cb"),
    ("XM1a fa vring tm", "XM1a fa vring tail"),
    ("XMo_n vo en vgp vss sky130_fd_pr__nfet_01v8", "XMo_n vo en vgp vss nokit_nfet"),
    (".ends vreg", ""),
    ("i_ref vctrl vring vgp\n", "i_in vctrl vring vgp\n"),
])
def test_a_renamed_or_missing_device_fails(tmp_path, change):
    path = write(tmp_path, SMALL_VREG.replace(*change))
    with pytest.raises(LegError):
        stimulus.vreg_port_load(path)


def test_a_new_device_on_a_port_fails(tmp_path):
    extra = "XMclamp vgp vss vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15\n.ends vreg"
    with pytest.raises(LegError, match="XMclamp"):
        stimulus.vreg_port_load(write(tmp_path, SMALL_VREG.replace(".ends vreg", extra)))


def test_a_missing_schematic_fails(tmp_path):
    with pytest.raises(LegError):
        stimulus.vreg_port_load(str(tmp_path / "none.spice"))


def test_whole_block_stays_on_request():
    assert stimulus.vreg_off(whole=True) == "xreg vdd 0 0 fast 0 0 0 0 i_reg vctrl vring vgp vreg"
    lines = stimulus.vreg_off(vring="core").splitlines()
    assert lines[-1] == "xreg vdd 0 i_reg core vgp vreg_port_load"
    assert lines[0] == ".subckt vreg_port_load vdd vss i_ref vring vgp"
