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


def vreg_off(fast="fast", vctrl="vctrl", vring="vring", vgp="vgp", node="i_reg", supply="vdd", label="xreg"):
    """vreg as current mode leaves it: en and its band inputs held low, on i_reg, vctrl, the core node and vgp."""
    return f"{label} {supply} 0 0 {fast} 0 0 0 0 {node} {vctrl} {vring} {vgp} vreg"
