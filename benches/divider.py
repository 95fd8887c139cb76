"""Divider bench: buffer and divider chain counting every modulus at 1.3 times the ring's fastest frequency."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import measure  # noqa: E402
import modelfit  # noqa: E402
import ring  # noqa: E402
import spicerun  # noqa: E402
import stimulus  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# the ring's fastest point, band 15 at the top of the compliance range
FASTEST_BAND = ring.BANDS[-1]
TEST_RATIO = 1.3

RING_HIGH = 1.2
SOURCE_OHMS = 1000
EDGE_SHARE = 0.3
# The source starts at 0 V, so the buffer's coupled input needs about 10 ns at ss to centre on
# its trip point. Counting starts after that.
START = 15e-9
# Every modulus runs in turn in one transient. Each one's first two feedback periods after the code
# changes are left out, as the chain takes up the new code.
SETTLE_PERIODS = 2
FB_PERIODS = 4
STEPS_PER_PERIOD = 50
MODULI = range(8)
CODE_EDGE = 100e-12

# the PFD's input inverter, as fb's load
PFD_INPUT = """
.subckt divider_pfd_input vdd vss in
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends divider_pfd_input
"""

VECTORS = "v(in) v(clk_div) v(fb) i(vbuf) i(vdiv)"


def code_levels(code, vdd):
    return {f"n{bit}": vdd * ((code >> bit) & 1) for bit in (2, 1, 0)}


def fastest_ring_hz(vdd, temp, folder):
    """The ring's frequency in its fastest band at vdd - 0.5 V, from a short run of bias, VI and ring."""
    point = (FASTEST_BAND, vdd - modelfit.HEADROOM)
    return ring.run_points([point], vdd, temp, str(folder), "fastest")[0]["f"]


def segments(period):
    """(code, begin, end) of each modulus in the one transient, for a test clock of the given period."""
    bounds, begin = [], START
    for code in MODULI:
        end = begin + (SETTLE_PERIODS + FB_PERIODS + 1) * (8 + code) * period
        bounds.append((code, begin, end))
        begin = end
    return bounds


def code_wave(bit, vdd, period):
    """PWL of one code bit, changing over CODE_EDGE at the start of each segment."""
    points = [f"0 {code_levels(MODULI[0], vdd)[f'n{bit}']:g}"]
    for code, begin, _ in segments(period)[1:]:
        before = code_levels(code - 1, vdd)[f"n{bit}"]
        points += [f"{begin - CODE_EDGE:.6e} {before:g}", f"{begin:.6e} {code_levels(code, vdd)[f'n{bit}']:g}"]
    return "pwl(" + " ".join(points) + ")"


def deck(vdd, period):
    edge = EDGE_SHARE * period
    flat = period / 2 - edge
    codes = [stimulus.line(f"n{bit}", code_wave(bit, vdd, period)) for bit in (2, 1, 0)]
    stop = segments(period)[-1][2]

    return f"""* divider count at {1e-6 / period:.0f} MHz
{spicerun.include_lines()}
.include "{ROOT / 'spice' / 'div.spice'}"
{stimulus.DRIVER}
{PFD_INPUT}
vsup vdd 0 {vdd}
vbuf vdd_buf vdd 0
vdiv vdd_div vdd 0
{chr(10).join(codes)}

* ring-like input through a source resistance
vring ring 0 pulse(0 {RING_HIGH} 0 {edge:.4g} {edge:.4g} {flat:.4g} {period:.4g})
rsource ring in {SOURCE_OHMS}

xbuffer vdd_buf 0 vdd in clk_out clk_div buffer
cload clk_out 0 100f
xdiv vdd_div 0 clk_div n2 n1 n0 fb div
xpfd_input vdd 0 fb divider_pfd_input
.options method=trap
.control
tran {period / 200:.4g} {stop:.4g} 0 {period / STEPS_PER_PERIOD:.4g}
set wr_singlescale
set wr_vecnames
wrdata count.txt {VECTORS}
.endc
.end
"""


def count_periods(wave, vdd, begin=START, end=np.inf):
    """Clock periods in each whole feedback period from begin to end, the first SETTLE_PERIODS left out."""
    clock = measure.crossings(wave["time"], wave["v(in)"], RING_HIGH / 2, "rise")
    fb = measure.crossings(wave["time"], wave["v(fb)"], vdd / 2, "rise")
    fb = fb[(fb >= begin) & (fb <= end)]
    counts = [int(np.count_nonzero((clock > begin) & (clock <= end)))
              for begin, end in zip(fb[:-1], fb[1:])]
    return counts[SETTLE_PERIODS:]


def main():
    if not all(os.environ.get(name) for name in ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")):
        sys.exit("divider bench: SIGNOFF_DIR, SIGNOFF_VDD and SIGNOFF_TEMP must be set (run it through signoff sim)")
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])

    try:
        f_high = fastest_ring_hz(vdd, temp, folder)
    except (spicerun.SimulationError, measure.MeasureError) as err:
        sys.exit(f"divider bench: ring run failed: {err}")
    period = 1 / (TEST_RATIO * f_high)

    try:
        spicerun.run(deck(vdd, period), folder, "divider")
    except spicerun.SimulationError as err:
        sys.exit(f"divider bench: simulation failed: {err}")

    try:
        wave = spicerun.read_wrdata(folder / "count.txt", VECTORS.split())
    except spicerun.SimulationError as err:
        sys.exit(f"divider bench: {err}")

    miscounts = 0
    currents = []
    for code, begin, end in segments(period):
        expected = 8 + code
        try:
            counts = count_periods(wave, vdd, begin, end)
            currents.append([measure.power_mw(wave["time"], wave[name], vdd, begin, min(end, wave["time"][-1])) / vdd
                             for name in ("i(vbuf)", "i(vdiv)")])
        except (spicerun.SimulationError, measure.MeasureError) as err:
            sys.exit(f"divider bench: modulus {expected}: {err}")

        # too few feedback periods counts as a miss, since a stuck chain gives none
        wrong = [count for count in counts if count != expected]
        if wrong:
            shown = wrong[0]
        elif len(counts) < FB_PERIODS - 1:
            shown = 0
        else:
            shown = expected
        if shown != expected:
            miscounts += 1
        print(f"divide_by_{expected} = {shown}")

    buffer_ma, div_ma = np.mean(currents, axis=0)
    print(f"f_high_mhz = {f_high / 1e6:.1f}")
    print(f"f_test_mhz = {1e-6 / period:.1f}")
    print(f"i_buffer_test_ma = {buffer_ma:.3f}")
    print(f"i_div_test_ma = {div_ma:.3f}")
    print(f"miscounts = {miscounts}")
    print(f"cpu_s = {spicerun.bench_cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
