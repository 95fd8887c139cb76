"""Logic lines for benches: a source into two inverters of kit devices, as a logic output would arrive."""

import os

LEG_SCHEMATIC = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "spice", "ring_osc.spice")
LEG_COPY = "ring_osc_leg_copy"
# the legs' cascode gate bias in vi.spice (vdd vss vgp vcas), for decks that hold the ring without vi
CASCODE = "vi_cascode"


class LegError(ValueError):
    pass

DRIVER = """
.subckt bench_driver vdd vss in out
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bench_driver
"""


def driver(pin, source, out=None, supply="vdd"):
    """The driver from node source to the pin (or to out)."""
    return f"xd_{pin} {supply} 0 {source} {out or pin} bench_driver"


def line(pin, value, out=None, supply="vdd"):
    """Source vs_PIN of the given value or waveform, then its driver. Two inversions keep the level."""
    return f"vs_{pin} s_{pin} 0 {value}\n" + driver(pin, f"s_{pin}", out, supply)


def leg_copy(path=LEG_SCHEMATIC, name="ring_osc_leg", copy=LEG_COPY):
    """The ring's source leg from its schematic, as subckt LEG_COPY (or another subckt of the ring as copy).

    The extracted ring is flat, so benches that need the source legs on their own (noise into a held
    core node, the preset's load, the source's saturation margin) take the leg's devices from here.
    """
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise LegError(f"cannot read the ring's schematic: {error}")
    body, inside = [], False
    for line in text.splitlines():
        fields = line.lower().split()
        if fields[:2] == [".subckt", name]:
            inside = True
            body.append(" ".join([".subckt", copy] + line.split()[2:]))
        elif inside and fields[:1] == [".subckt"]:
            raise LegError(f"subckt {name} in {path} has no .ends before the next subckt")
        elif inside and fields[:1] == [".ends"]:
            if fields[1:2] not in ([], [name]):
                raise LegError(f"subckt {name} in {path} ends as {fields[1]}")
            body.append(f".ends {copy}")
            break
        elif inside and fields and not line.lstrip().startswith("*"):
            body.append(line.split("$")[0].rstrip())
    if not body or body[-1] != f".ends {copy}":
        raise LegError(f"no whole subckt {name} in {path}")
    if len(body) < 3:
        raise LegError(f"subckt {name} in {path} has no devices")
    return "\n".join(body)


def leg_device(name, path=LEG_SCHEMATIC):
    """Model and parameters of one device of the leg, such as xmsrc, for a copy of it alone."""
    for line in leg_copy(path).splitlines()[1:-1]:
        fields = line.split()
        if fields[0].lower() == name.lower():
            if len(fields) < 7:
                raise LegError(f"device {fields[0]} of the leg in {path} has no model")
            return " ".join(fields[5:])
    raise LegError(f"the leg in {path} has no device {name}")


def reg_load(supply="vdd", node="i_reg", label="XMreg_load"):
    """A PMOS diode on the bias's vreg unit current, as vreg's input mirror loads it, for decks without vreg."""
    return (f"{label} {node} {node} {supply} {supply} sky130_fd_pr__pfet_01v8 W=20 L=2 "
            "ad=5.8 as=5.8 pd=40.58 ps=40.58  $ as vi's XMref")


# vreg's devices on vgp, VRING and i_ref, as they sit with en low. Nothing else in vreg moves with en
# low, yet its 140-odd MOSFETs cost a ring deck 1.5 to 3 times its CPU, so the current-mode decks hold
# these devices alone, copied from the schematic when the deck is written. Their other nodes go where
# the whole block's operating point puts them (tt, and ff at 125 C, 1.71 V): enb and the idle copy drain
# at vdd, the fold node fa within 40 mV of vdd. The tail node tm sits at 1.4 V, above VRING, and is tied
# to vdd as well because XM1a is off either way. vo stays parked on i_ref through XMpark, cb on XMcs.
VREG_SCHEMATIC = os.path.join(os.path.dirname(LEG_SCHEMATIC), "vreg.spice")
VREG_PORT_LOAD = "vreg_port_load"
VREG_PORT_DEVICES = (
    "XMin", "XMcopy", "XMpark", "XMo_n", "XMo_p", "cwire_vo",
    "XCdec1", "XCdec2", "XCdec3", "XCdec4", "XMcs", "cwire_cb", "XM1a",
)
VREG_PORT_NETS = ("vdd", "vss", "i_ref", "vring", "vgp")
VREG_TIED = {"en": "vss", "enb": "vdd", "copy": "vdd", "fa": "vdd", "tm": "vdd"}
VREG_INNER = ("vo", "cb")


def subckt_devices(path, name):
    """Port list and device lines {instance: line} of one subckt, comments and continuations resolved."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise LegError(f"cannot read {path}: {error}")
    lines = []
    for raw in text.splitlines():
        stripped = raw.split("$")[0].rstrip()
        if stripped.lstrip().startswith("+") and lines:
            lines[-1] += " " + stripped.lstrip()[1:].strip()
        elif stripped.strip() and not stripped.lstrip().startswith("*"):
            lines.append(stripped.strip())
    ports, devices, inside, ended = None, {}, False, False
    for line in lines:
        fields = line.split()
        key = fields[0].lower()
        if key == ".subckt" and len(fields) > 1 and fields[1].lower() == name:
            ports, inside = [field.lower() for field in fields[2:]], True
        elif inside and key == ".subckt":
            raise LegError(f"subckt {name} in {path} has no .ends before the next subckt")
        elif inside and key == ".ends":
            ended = True
            break
        elif inside:
            if key in devices:
                raise LegError(f"subckt {name} in {path} holds {fields[0]} twice")
            devices[key] = line
    if ports is None or not ended:
        raise LegError(f"no whole subckt {name} in {path}")
    return ports, devices


def device_nets(line):
    """The nets of one device line: a kit subckt's up to its model, a plain R or C's first two."""
    fields = line.split()
    kind = fields[0][0].lower()
    if kind == "x":
        for index, field in enumerate(fields[1:], 1):
            if field.lower().startswith("sky130_fd_pr__"):
                return [net.lower() for net in fields[1:index]]
        raise LegError(f"{fields[0]} has no kit model")
    if kind in "rc" and len(fields) >= 4:
        return [net.lower() for net in fields[1:3]]
    raise LegError(f"cannot read the nets of {fields[0]}")


def vreg_port_load(path=VREG_SCHEMATIC, name=VREG_PORT_LOAD):
    """Subckt NAME (vdd vss i_ref vring vgp): vreg's devices on those nets with en low, from its schematic."""
    ports, devices = subckt_devices(path, "vreg")
    missing = [net for net in VREG_PORT_NETS + ("en",) if net not in ports]
    if missing:
        raise LegError(f"vreg in {path} has no port {', '.join(missing)}")
    wanted = {device.lower() for device in VREG_PORT_DEVICES}
    loose = [line.split()[0] for key, line in devices.items()
             if key not in wanted and set(device_nets(line)) & {"i_ref", "vring", "vgp"}]
    if loose:
        raise LegError(f"vreg in {path} has {', '.join(loose)} on its ports outside the port load")
    body = [f".subckt {name} {' '.join(VREG_PORT_NETS)}"]
    for device in VREG_PORT_DEVICES:
        line = devices.get(device.lower())
        if line is None:
            raise LegError(f"vreg in {path} has no device {device}")
        fields = line.split()
        nets = device_nets(line)
        mapped = []
        for net in nets:
            if net in VREG_PORT_NETS or net in VREG_INNER:
                mapped.append(net)
            elif net in VREG_TIED:
                mapped.append(VREG_TIED[net])
            else:
                raise LegError(f"{device} in {path} sits on {net}, which the port load does not place")
        body.append(" ".join([fields[0]] + mapped + fields[1 + len(nets):]))
    body.append(f".ends {name}")
    return "\n".join(body)


def vreg_off(fast="fast", vctrl="vctrl", vring="vring", vgp="vgp", node="i_reg", supply="vdd", label="xreg",
             whole=False):
    """vreg as current mode leaves it on i_reg, the core node and vgp: its port load, or the whole block
    with en and its band inputs held low (also on fast and vctrl)."""
    if whole:
        return f"{label} {supply} 0 0 {fast} 0 0 0 0 {node} {vctrl} {vring} {vgp} vreg"
    return vreg_port_load() + f"\n{label} {supply} 0 {node} {vring} {vgp} {VREG_PORT_LOAD}"
