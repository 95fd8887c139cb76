"""Buffer bench: duty cycle of clk_out at 750 MHz, with the ring fed by bias and VI as in the loop."""

import os
import re
import sys

import numpy as np

BENCHES = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, BENCHES)
sys.path.insert(0, os.path.join(os.path.dirname(BENCHES), "model"))

import measure  # noqa: E402
import modelfit  # noqa: E402
import pumpdiode  # noqa: E402
import ring  # noqa: E402
import spicerun  # noqa: E402
import stimulus  # noqa: E402

DIVIDE = modelfit.N_RANGE[-1]
TARGET_HZ = DIVIDE * modelfit.F_REF
TOLERANCE = 0.005

# The short runs stop within 1% of 750 MHz, and the final run aims from all of them
SEARCH_TOLERANCE = 0.01
SEARCH_RUNS = 6
FINAL_RUNS = 3

# d ln f / d vctrl near 750 MHz, for a step from one point. The first runs of this bench measured 0.75
# to 0.94 per volt at ff, tt and ss, and the ring bench's rough estimate gives 0.54.
PRIOR_SLOPE = 0.8

# A lone short run near 750 MHz gets a partner this far off, for the slope, since a closer one would
# read mostly time-step noise (about 0.05% a run)
SLOPE_STEP = 0.03

# The ring's frequency at one vctrl goes about as (4 + band) ** 0.85 (ring bench, bands 0 and 15 at vmid)
BAND_EXPONENT = 0.85

# The buffer's coupling capacitor settles with a time constant of 7 to 10 periods (tt and ss), so the
# duty is read over DUTY_CYCLES periods after SETTLE_CYCLES. Both halves of that window must agree.
SETTLE_CYCLES = 32
DUTY_CYCLES = 16
DRIFT_PCT = 0.05

# The rough estimate was 1.37 times low at ff, so the first run gets a finer step and a longer stop
FIRST_MARGIN = (1.2, 1.4)

# The ring runs about 1% slow until the coupling capacitor has settled, so every run starts with tap
# held at its mean in the run before. The first run takes about half of VRING at 750 MHz (0.52 V at tt).
TAP_START_SHARE = 0.29

VECTORS = ("v(tap)", "v(clk_out)", "v(clk_div)")
OPTIONS = ".options method=trap reltol=1e-3"

# The runs' nodesets, from one op of the deck a sample
OP_KEY = "buffer bench deck"

# supply currents with en low, by the names that the off deck echoes
OFF_CURRENTS = ("buffer", "divider")


def deck(vdd, temp, includes, band, vctrl, step, stop, name, tap_start):
    """One run of ring, buffer and divider load from a settled operating point."""
    # The ring starts from ring1 at 0 V. With tap held at its running mean as well, the coupling
    # capacitor starts near its settled charge and the duty settles some 20 ns sooner.
    start = f"v(xring.ring1)=0 v(tap)={tap_start:.4f}"

    lines = [
        "* buffer bench",
        includes,
        stimulus.DRIVER,
        f".temp {temp}",
        f"vdd vdd 0 {vdd}",
        f"vctrl vctrl 0 {vctrl:.4f}",
        stimulus.line("en_bias", vdd),
        stimulus.line("fast", 0),
        stimulus.line("en", vdd),
    ]
    lines += [stimulus.line(pin, vdd if (band >> bit) & 1 else 0) for bit, pin in enumerate(("b0", "b1", "b2", "b3"))]
    lines += [
        "xbias vdd 0 en_bias fast i_vi i_cp i_reg vmid bias",
        "* the pump's input diode, so the bias sees its usual load on i_cp",
        *pumpdiode.diode_lines(),
        "* vreg with en low on i_reg, vgp and VRING",
        stimulus.vreg_off(),
        "xvi vdd 0 en fast 0 i_vi vctrl vgp vcas vi",
        "cwire_vgp vgp 0 10f",
        "xring vdd 0 en b3 b2 b1 b0 vgp vcas vring tap ring_osc",
        "xbuffer vdd 0 en tap clk_out clk_div buffer",
        "cload_clk_out clk_out 0 100f",
        "* first cell of the divider chain, dividing by 2",
        "xdiv1 vdd 0 clk_div 0 0 div_modout div_out div23",
        f".ic {start}",
        ".save " + " ".join(VECTORS),
        OPTIONS,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {step:.3e} {stop:.3e} 0 {step:.3e}",
        f"wrdata {name}.txt " + " ".join(VECTORS),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def off_deck(vdd, temp, includes):
    """Operating point of the buffer and the whole divider chain with en low, each on a supply of its own."""
    lines = [
        "* buffer and divider with en low",
        includes,
        stimulus.DRIVER,
        f'.include "{ring.DIV_NETLIST}"',
        f".temp {temp}",
        f"vdd vdd 0 {vdd}",
        stimulus.line("en", 0),
        stimulus.line("nsel", 0),
        "* the stopped ring holds tap near 0 V",
        "vtap tap_source 0 0",
        "rtap tap_source tap 1k",
        "vbuffer vdd_buffer vdd 0",
        "vdivider vdd_divider vdd 0",
        "xbuffer vdd_buffer 0 en tap clk_out clk_div buffer",
        "cload_clk_out clk_out 0 100f",
        "xdiv vdd_divider 0 clk_div nsel nsel nsel fb div",
        ".control",
        "op",
        *[f"let {name}_current = -i(v{name})" for name in OFF_CURRENTS],
        *[f'echo "off {name} $&{name}_current"' for name in OFF_CURRENTS],
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def off_figures(log_text):
    """Supply currents (A) that the off deck echoed, one of each name exactly."""
    currents = {}
    for name in OFF_CURRENTS:
        found = re.findall(rf"^off {name} (\S+)\s*$", log_text, re.M)
        if len(found) != 1:
            raise measure.MeasureError(f"the off run's log has {len(found)} values of the {name} current")
        currents[name] = measure._scalar(found[0], f"the {name} current")
    return currents


def off_currents(vdd, temp, folder, includes):
    return off_figures(spicerun.run(off_deck(vdd, temp, includes), folder, "off"))


def analyse(data, vdd, step, skip):
    """Frequency, duties and tap mean over the whole clk_out periods after skip rising edges."""
    time = data["time"]
    half = 0.5 * vdd
    rises = measure.crossings(time, data["v(clk_out)"], half, "rise")
    if rises.size < skip + 2:
        raise measure.MeasureError(f"clk_out has {rises.size} rising edges, need {skip + 2}")
    start, stop = rises[skip], rises[-1]

    duties = measure.period_duties(time, data["v(clk_out)"], half, start)
    frequency = duties.size / (stop - start)
    return {
        "f": frequency,
        "cycles": duties.size,
        "steps_per_cycle": 1.0 / (frequency * measure._scalar(step, "time step")),
        "duties": duties,
        "duty": float(np.mean(duties)),
        "div_duty": measure.duty_pct(time, data["v(clk_div)"], half, start, duties.size - 1),
        "drift": drift_pct(duties),
        "tap_mean": measure.average(time, data["v(tap)"], start, stop),
        "skip": skip,
    }


def drift_pct(duties):
    """Duty of the second half of the periods less that of the first half, in points."""
    duties = measure._vector(duties, "period duties", 2)
    half = duties.size // 2
    return float(np.mean(duties[-half:]) - np.mean(duties[:half]))


class Runs:
    """The bench's ngspice runs at one corner and sample, one after another, with a record of each."""

    def __init__(self, vdd, temp, folder, includes):
        self.vdd, self.temp, self.folder, self.includes = vdd, temp, folder, includes
        self.log = []
        self.level = None

    def vmid(self):
        """The bias's vmid, from the op whose node voltages every run of this sample starts from."""
        if self.level is None:
            guess = deck(self.vdd, self.temp, self.includes, 0, modelfit.VMID_RATIO * self.vdd, 1e-12, 1e-11, "op",
                         TAP_START_SHARE * self.vdd)
            voltages = spicerun.operating_point(guess, self.folder, "op", key=OP_KEY)
            self.level = ring.checked_vmid(voltages, self.vdd, "op")
        return self.level

    def run(self, name, band, vctrl, tap_start, estimate, skip=ring.SKIP_CYCLES, cycles=ring.CYCLES,
            margin=(1.0, 1.0)):
        """Run one (band, vctrl) point for skip + cycles periods and analyse it.

        A run that counted too few periods or took too few steps a period is run once more, sized from
        its own frequency.
        """
        slow, fast = margin
        for attempt in range(2):
            run_name = name if attempt == 0 else name + "_again"
            # run_length counts the ring bench's own skip in
            step, stop = ring.run_length(estimate, skip - ring.SKIP_CYCLES + cycles, slow, fast)
            text = deck(self.vdd, self.temp, self.includes, band, vctrl, step, stop, run_name, tap_start)
            # The runs differ from the op's deck only in vctrl, the band and tap's start, so its node
            # voltages are a close guess for each of their operating points
            spicerun.run(spicerun.with_nodesets(text, self.folder, "op", key=OP_KEY), self.folder, run_name)
            data = spicerun.read_wrdata(os.path.join(self.folder, run_name + ".txt"), VECTORS)
            result = analyse(data, self.vdd, step, skip)
            if result["cycles"] >= cycles and result["steps_per_cycle"] >= ring.STEPS_PER_CYCLE:
                self.log.append((band, vctrl, result))
                return result
            estimate, slow, fast = result["f"], 1.2, 1.0
        raise measure.MeasureError(f"{name}: band {band} at {vctrl:.4f} V counted {result['cycles']} periods at "
                                   f"{result['steps_per_cycle']:.0f} steps a period after a rerun")


def error(frequency):
    return frequency / TARGET_HZ - 1.0


def search_band(at_vmid):
    """The band that the logic's search picks for N = 15 from the frequencies at vmid."""
    return modelfit.search_path(DIVIDE - 8, at_vmid)


def scaled_band(band, frequency):
    """Frequencies at the same vctrl in every band, scaled from one measured band."""
    return lambda other: frequency * ((4 + other) / (4 + band)) ** BAND_EXPONENT


def nearest_first(known):
    return sorted(known, key=lambda item: abs(np.log(item[1]["f"] / TARGET_HZ)))


def local_slope(known):
    """d ln f / d vctrl through the two points nearest 750 MHz, or PRIOR_SLOPE with fewer."""
    if len(known) < 2:
        return PRIOR_SLOPE
    (v_one, r_one), (v_two, r_two) = nearest_first(known)[:2]
    slope = np.log(r_two["f"] / r_one["f"]) / (v_two - v_one)
    if not slope > 0:
        raise measure.MeasureError(f"frequency does not rise with vctrl from {v_one:.4f} to {v_two:.4f} V")
    return float(slope)


def step_from(vctrl, frequency, slope, vdd):
    """vctrl for 750 MHz on a straight line of ln f, kept inside the compliance range."""
    low, high = modelfit.VCTRL_LOW, vdd - modelfit.HEADROOM
    return float(np.clip(vctrl + np.log(TARGET_HZ / frequency) / slope, low, high))


def next_vctrl(known, vdd, guess=None):
    """vctrl to try next for 750 MHz, from the measured (vctrl, result) points of one band.

    Inside a bracket the ring bench's search step is taken. Outside it, a straight step is taken from
    the point nearest the target (or from a guess (vctrl, f) before the first), with the slope through
    the two nearest points. A band that can't reach 750 MHz inside the compliance range fails.
    """
    known = sorted(known, key=lambda item: item[0])
    if any(result["f"] <= TARGET_HZ for _, result in known) and any(result["f"] > TARGET_HZ for _, result in known):
        return ring.next_vctrl(known, TARGET_HZ)

    if known:
        vctrl, result = nearest_first(known)[0]
        frequency = result["f"]
    elif guess is not None:
        vctrl, frequency = guess
    else:
        raise measure.MeasureError("no point to step from")
    target = step_from(vctrl, frequency, local_slope(known), vdd)
    edge = [item for item in known if item[0] == target]
    if edge:
        raise measure.MeasureError(f"the band reaches only {edge[0][1]['f'] / 1e6:.1f} MHz at vctrl = {target:.3f} V")
    return target


def slope_partner(point, vdd):
    """A second vctrl SLOPE_STEP beyond a lone point near 750 MHz, on the target's side where the range allows."""
    vctrl, result = point
    step = SLOPE_STEP if result["f"] < TARGET_HZ else -SLOPE_STEP
    if not modelfit.VCTRL_LOW <= vctrl + step <= vdd - modelfit.HEADROOM:
        step = -step
    return vctrl + step


def search(runs):
    """The band that the logic picks for N = 15, and the short runs in it up to one within 1% of 750 MHz.

    Returns the band and its measured (vctrl, result) points.
    """
    vdd = runs.vdd
    vmid = runs.vmid()

    # first band from the rough estimate, then the search on its measured frequency scaled to the others
    first = search_band(lambda band: ring.expected_frequency(band, vmid, vdd))
    result = runs.run("search0", first, vmid, TAP_START_SHARE * vdd, ring.expected_frequency(first, vmid, vdd),
                      margin=FIRST_MARGIN)
    band = search_band(scaled_band(first, result["f"]))

    known, guess = [], None
    if band == first:
        known.append((vmid, result))
    else:
        guess = (vmid, scaled_band(first, result["f"])(band))

    # Two points at least, so that the final run steps on a measured slope
    while len(known) < 2 or abs(error(nearest_first(known)[0][1]["f"])) >= SEARCH_TOLERANCE:
        if len(runs.log) >= SEARCH_RUNS:
            raise measure.MeasureError(f"no short run within {100 * SEARCH_TOLERANCE:g}% of "
                                       f"{TARGET_HZ / 1e6:g} MHz after {SEARCH_RUNS} runs")
        if len(known) == 1 and abs(error(known[0][1]["f"])) < SEARCH_TOLERANCE:
            vctrl = slope_partner(known[0], vdd)
        else:
            vctrl = next_vctrl(known, vdd, guess)
        result = runs.run(f"search{len(runs.log)}", band, vctrl, runs.log[-1][2]["tap_mean"], TARGET_HZ)
        known.append((vctrl, result))
    return band, known


def final_run(runs, band, known):
    """Long runs at the vctrl that the points give for 750 MHz, until clk_out is within 0.5% and settled."""
    settle = SETTLE_CYCLES
    nearest = nearest_first(known)[0]
    vctrl = step_from(nearest[0], nearest[1]["f"], local_slope(known), runs.vdd)
    tap_start = min(known, key=lambda item: abs(item[0] - vctrl))[1]["tap_mean"]
    for attempt in range(FINAL_RUNS):
        result = runs.run(f"final{attempt}", band, vctrl, tap_start, TARGET_HZ, settle, DUTY_CYCLES)
        tap_start = result["tap_mean"]
        if abs(error(result["f"])) > TOLERANCE:
            # Stepped from on its own, because the short runs need not agree with the settled ring exactly
            vctrl = step_from(vctrl, result["f"], local_slope(known), runs.vdd)
        elif abs(result["drift"]) > DRIFT_PCT:
            # still settling, so the same point again with twice the periods before the window
            settle *= 2
        else:
            return vctrl, result
    raise measure.MeasureError(f"no final run within {100 * TOLERANCE:g}% of {TARGET_HZ / 1e6:g} MHz "
                               f"and settled to {DRIFT_PCT:g} points after {FINAL_RUNS} runs")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("buffer bench: SIGNOFF_DIR is not set (run it through signoff sim)")
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    runs = Runs(vdd, temp, folder, spicerun.include_lines())

    band, known = search(runs)
    vctrl, result = final_run(runs, band, known)
    off = off_currents(vdd, temp, folder, runs.includes)

    for run_band, run_vctrl, run in runs.log:
        print(f"# band {run_band:2d} at {run_vctrl:.4f} V: {run['f'] / 1e6:7.2f} MHz over {run['cycles']} periods, "
              f"clk_out duty {run['duty']:.2f}%")
    print(f"# duty read over {result['cycles']} periods after the first {result['skip']}, "
          f"its second half {result['drift']:+.3f} points from its first")
    print(f"duty_pct = {result['duty']:.2f}")
    print(f"f_out_mhz = {result['f'] / 1e6:.2f}")
    print(f"band = {band}")
    print(f"vctrl_v = {vctrl:.4f}")
    print(f"div_duty_pct = {result['div_duty']:.2f}")
    print(f"off_current_ua = {1e6 * off['buffer']:.4g}")
    print(f"div_off_current_ua = {1e6 * off['divider']:.4g}")
    print(f"cpu_s = {spicerun.bench_cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, measure.MeasureError) as failure:
        raise SystemExit(f"buffer bench failed: {failure}")
