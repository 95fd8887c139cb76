"""Logic lines for benches: a source into two inverters of kit devices, as a logic output would arrive."""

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
