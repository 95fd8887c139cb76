"""Temperature bench: the ring's own speed-up at a fixed current, and a band held from one temperature extreme to the other."""

import math
import os
import sys

import numpy as np

BENCHES = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, BENCHES)

import measure  # noqa: E402
import ring  # noqa: E402
import spicerun  # noqa: E402
import stimulus  # noqa: E402

COLD = -40.0
HOT = 125.0
TARGETS = {8: 400e6, 15: 750e6}
SCAN_BANDS = (2, 9)
CHECK_ROUNDS = 4

# Each chain run measures 5 periods, against 6 on the ring bench, because 0.2% is plenty here
CHAIN_CYCLES = 5
HEADROOM_BELOW_VDD = 0.5

# vctrl search
SEARCH_RUNS = 6
SEARCH_TOLERANCE = 0.002
SEARCH_REACH = 0.1
GUESS_ALPHA = 0.8
GUESS_SPAN = 0.3

# ring at a fixed current
FIXED_BAND = 10
FIXED_CORE_CURRENTS = (0.55e-3, 1.1e-3)


# band search, as the logic does it at vmid

def search_band(table, target):
    """Band chosen by the MSB-first search and the compare with the band above; also the bands that decided it."""
    frequencies = measure._vector(table, "band table", 16)
    if frequencies.size != 16:
        raise measure.MeasureError(f"band table has {frequencies.size} entries, not 16")
    if np.any(frequencies <= 0):
        raise measure.MeasureError("band table holds a frequency of zero or less")
    target = measure._scalar(target, "target")
    if target <= 0:
        raise measure.MeasureError("target must be positive")

    # a count below 32 is slow, so the bit stays set
    band = 0
    for bit in (8, 4, 2, 1):
        if frequencies[band | bit] < target:
            band |= bit
    deciding = (band,) if band == 15 else (band, band + 1)

    # the count nearer 32 wins, and a tie keeps the lower band
    if band < 15 and abs(frequencies[band + 1] - target) < abs(frequencies[band] - target):
        band += 1
    return band, deciding


def interpolate_bands(known):
    """All 16 bands at vmid from a few, with ln f linear in ln(4 + band) between and beyond them."""
    if len(known) < 2:
        raise measure.MeasureError(f"{len(known)} bands known, need 2 to interpolate")
    bands = sorted(known)
    if bands[0] < 0 or bands[-1] > 15 or any(int(band) != band for band in bands):
        raise measure.MeasureError(f"bands must be whole numbers from 0 to 15, not {bands}")
    x = np.log(4.0 + np.array(bands, dtype=float))
    y = np.log(measure._vector([known[band] for band in bands], "band frequencies", 2))
    if np.any(np.diff(y) <= 0):
        raise measure.MeasureError("band frequencies at vmid do not rise with the band")

    every = np.log(4.0 + np.arange(16.0))
    table = np.interp(every, x, y)
    low, high = every < x[0], every > x[-1]
    table[low] = y[0] + (every[low] - x[0]) * (y[1] - y[0]) / (x[1] - x[0])
    table[high] = y[-1] + (every[high] - x[-1]) * (y[-1] - y[-2]) / (x[-1] - x[-2])
    return np.exp(table)


def choose_band(known, target, simulate, rounds=CHECK_ROUNDS):
    """The search's band at vmid, simulating the bands that decide it until all of them are known."""
    known = dict(known)
    for _ in range(rounds):
        band, deciding = search_band(interpolate_bands(known), target)
        missing = [item for item in deciding if item not in known]
        if not missing:
            return band, known
        known.update(simulate(missing))
    raise measure.MeasureError(f"band search for {target / 1e6:.0f} MHz did not settle in {rounds} rounds")


def count_alternative(known, band, deciding, target):
    """The other band of the deciding pair when the two sit within one count (1/32) of the same distance."""
    other = [item for item in deciding if item != band]
    if not other:
        return None
    step = abs(abs(known[other[0]] - target) - abs(known[band] - target))
    return other[0] if step < target / 32 else None


# vctrl that holds the target in a given band

def solve_vctrl(evaluate, target, start, second, low, high, runs=SEARCH_RUNS, tolerance=SEARCH_TOLERANCE):
    """vctrl in [low, high] where evaluate(vctrl) meets target, by secant steps from a known (vctrl, f) point.

    Returns (vctrl, inside), with vctrl interpolated between the two runs either side of the target.
    inside is False when the target lies beyond the window, and vctrl is then that edge.
    """
    target = measure._scalar(target, "target")
    if not low < high:
        raise measure.MeasureError(f"search window {low:g} to {high:g} V is empty")
    if len(start) != 2:
        raise measure.MeasureError("the known point must be (vctrl, frequency)")
    points = [(measure._scalar(start[0], "known vctrl"), measure._scalar(start[1], "known frequency"))]

    vctrl = float(np.clip(second, low, high))
    while len(points) <= runs and abs(points[-1][1] / target - 1.0) >= tolerance:
        if any(abs(vctrl - value) < 1e-6 for value, _ in points):
            # the secant pinned at an edge it has already tried means the target is out of reach
            if vctrl in (low, high):
                break
            vctrl = 0.5 * (vctrl + points[-1][0])
        frequency = measure._scalar(evaluate(vctrl), f"frequency at {vctrl:.3f} V")
        points.append((vctrl, frequency))
        (v0, f0), (v1, f1) = points[-2], points[-1]
        # where the transconductor is off the curve is flat, so the search goes straight to the edge
        if f1 == f0:
            vctrl = low if target < f1 else high
        else:
            vctrl = float(np.clip(v1 + (target - f1) * (v1 - v0) / (f1 - f0), low, high))

    points.sort()
    voltages = [value for value, _ in points]
    frequencies = [frequency for _, frequency in points]
    for (v0, f0), (v1, f1) in zip(points[:-1], points[1:]):
        if f0 <= target <= f1 and f0 < f1:
            return v0 + (target - f0) * (v1 - v0) / (f1 - f0), True

    # a point within tolerance without a bracket: a short linear step from the two nearest points
    nearest = sorted(points, key=lambda point: abs(point[1] - target))
    if abs(nearest[0][1] / target - 1.0) < tolerance:
        if len(nearest) < 2 or nearest[0][1] == nearest[1][1]:
            return nearest[0][0], True
        (v0, f0), (v1, f1) = nearest[:2]
        return v0 + (target - f0) * (v1 - v0) / (f1 - f0), True
    if target < min(frequencies) and voltages[0] == low:
        return low, False
    if target > max(frequencies) and voltages[-1] == high:
        return high, False
    raise measure.MeasureError(f"no vctrl for {target / 1e6:.1f} MHz after {len(points)} points "
                               f"({min(frequencies) / 1e6:.1f} to {max(frequencies) / 1e6:.1f} MHz)")


def first_guess(f_vmid, target, vmid, vdd):
    """A second vctrl for the secant, from f going as I_unit^0.8 and I_unit moving 30% over half the range."""
    slope = GUESS_SPAN / (vdd - HEADROOM_BELOW_VDD - vmid)
    return vmid + ((target / f_vmid) ** (1.0 / GUESS_ALPHA) - 1.0) / slope


def hold_margin_mv(vctrls, low, high):
    """Least distance in mV of the vctrl values inside [low, high]; negative for one outside."""
    values = measure._vector(vctrls, "vctrl values", 1)
    low = measure._scalar(low, "low edge")
    high = measure._scalar(high, "high edge")
    if not low < high:
        raise measure.MeasureError(f"compliance range {low:g} to {high:g} V is empty")
    return 1e3 * float(np.min(np.minimum(values - low, high - values)))


# ring at a fixed current

def fixed_deck(vdd, temp, includes, currents):
    """The ring, buffer and divider with the gate line set by a bench current into a copy of the gate-line diode."""
    band_lines = [stimulus.line(pin, vdd if (FIXED_BAND >> bit) & 1 else 0)
                  for bit, pin in enumerate(("b0", "b1", "b2", "b3"))]
    unit = stimulus.leg_device("xmsrc")
    diode = [f"XMd{index} vgp vgp vdd vdd {unit}" for index in range(1, 5)]
    lines = [
        "* temperature bench, ring at a fixed current",
        includes,
        stimulus.DRIVER,
        f'.include "{ring.DIV_NETLIST}"',
        f".temp {temp:g}",
        f"vdd vdd 0 {vdd}",
        "* the ring's own supply, so its current is I_core",
        f"vcore vdd_core 0 {vdd}",
        stimulus.line("en", vdd),
        *band_lines,
        stimulus.line("nsel", 0),
        "* bench current into four source units in place of the bias and VI",
        *diode,
        "isink vgp 0 dc 100u",
        f"xcascode vdd 0 vgp vcas {stimulus.CASCODE}",
        "xring vdd_core 0 en b3 b2 b1 b0 vgp vcas vring tap ring_osc",
        "xbuffer vdd 0 en tap clk_out clk_div buffer",
        "cload_clk_out clk_out 0 100f",
        "xdiv vdd 0 clk_div nsel nsel nsel fb div",
        "cwire_vgp vgp 0 10f",
        f".ic v({ring.START_NODE})=0",
    ]
    control = [".control", "set wr_singlescale", "set wr_vecnames"]
    for index, current in enumerate(currents):
        estimate = 750e6 * (current / 1.1e-3) ** 0.85
        step = 1.0 / (ring.STEPS_PER_CYCLE * 1.2 * estimate)
        stop = (ring.SKIP_CYCLES + CHAIN_CYCLES + 2) / (0.8 * estimate)
        diode_current = current * 4 / (4 + FIXED_BAND)
        control += [
            f"alter isink dc={diode_current:.4e}",
            f"tran {step:.3e} {stop:.3e} 0 {step:.3e}",
            f"wrdata fixed_{index}.txt v(tap) v(vring) i(vcore)",
            "destroy all",
        ]
    control += [".endc", ".end"]
    return "\n".join(lines) + ring.OPTIONS + "\n".join(control) + "\n"


def core_point(data):
    """Frequency, mean I_core and mean VRING over the whole cycles after the ring's first SKIP_CYCLES."""
    time, tap, vring = data["time"], data["v(tap)"], data["v(vring)"]
    current = -data["i(vcore)"]
    late = time >= 0.5 * time[-1]
    if np.count_nonzero(late) < 2:
        raise measure.MeasureError("run too short to set the crossing level")
    level = 0.5 * float(np.mean(vring[late]))
    rises = measure.crossings(time, tap, level, "rise")[ring.SKIP_CYCLES:]
    if rises.size < 3:
        raise measure.MeasureError(f"{rises.size} rising crossings after the skip, need 3")
    inside = (time >= rises[0]) & (time <= rises[-1])
    span, flow = time[inside], current[inside]
    charge = np.sum(0.5 * (flow[1:] + flow[:-1]) * np.diff(span))
    return {"f": (rises.size - 1) / (rises[-1] - rises[0]),
            "i_core": float(charge / (span[-1] - span[0])),
            "vring": float(np.mean(vring[inside]))}


def speedup_at_fixed_current(cold, hot):
    """Hot over cold frequency at one I_core, and alpha = d ln f / d ln I, from two (I_core, f) points each."""
    slopes, lines = [], []
    for points in (cold, hot):
        if len(points) != 2:
            raise measure.MeasureError(f"{len(points)} fixed-current points, need 2")
        (i0, f0), (i1, f1) = points
        for value in (i0, f0, i1, f1):
            measure._scalar(value, "fixed-current point")
        if min(i0, f0, i1, f1) <= 0 or i0 == i1:
            raise measure.MeasureError("fixed-current points need two distinct positive currents")
        slope = math.log(f1 / f0) / math.log(i1 / i0)
        slopes.append(slope)
        lines.append((slope, math.log(f0) - slope * math.log(i0)))
    reference = math.exp(np.mean([math.log(i) for i, _ in cold + hot]))
    frequency = [math.exp(offset + slope * math.log(reference)) for slope, offset in lines]
    return frequency[1] / frequency[0], float(np.mean(slopes)), reference


def run_fixed(vdd, temp, folder, includes):
    name = f"fixed_{'m' if temp < 0 else ''}{abs(temp):g}"
    deck = fixed_deck(vdd, temp, includes, FIXED_CORE_CURRENTS)
    sub = os.path.join(folder, name)
    spicerun.run(deck, sub, name)
    columns = ["v(tap)", "v(vring)", "i(vcore)"]
    return [core_point(spicerun.read_wrdata(os.path.join(sub, f"fixed_{index}.txt"), columns))
            for index in range(len(FIXED_CORE_CURRENTS))]


# runs of the whole chain through ring.py's deck

class Chain:
    def __init__(self, vdd, folder, includes):
        self.vdd = vdd
        self.folder = folder
        self.includes = includes
        self.runs = 0
        self.levels = {}

    def frequencies(self, points, temp):
        self.runs += 1
        name = f"chain{self.runs:02d}"
        results = ring.run_points(points, self.vdd, temp, self.folder, name, includes=self.includes,
                                  cycles=CHAIN_CYCLES)
        return [result["f"] for result in results]

    def vmid(self, temp):
        if temp not in self.levels:
            self.levels[temp] = ring.bias_vmid(self.vdd, temp, self.folder, self.includes, f"vmid_{label(temp)}")
        return self.levels[temp]

    def vmid_bands(self, bands, temp):
        vmid = self.vmid(temp)
        return dict(zip(bands, self.frequencies([(band, vmid) for band in bands], temp)))


def label(temp):
    return f"m{abs(temp):g}c" if temp < 0 else f"{temp:g}c"


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("temperature bench: SIGNOFF_DIR is not set (run it through signoff sim)")
    vdd = float(os.environ["SIGNOFF_VDD"])
    includes = spicerun.include_lines()
    low, high = ring.VCTRL_LOW, vdd - HEADROOM_BELOW_VDD

    # ring alone at a fixed current
    fixed = {temp: run_fixed(vdd, temp, folder, includes) for temp in (COLD, HOT)}
    for temp, points in fixed.items():
        for point in points:
            print(f"# fixed current, {temp:g} C: I_core {point['i_core'] * 1e3:.3f} mA, "
                  f"{point['f'] / 1e6:.1f} MHz, VRING {point['vring']:.3f} V")
    speedup, alpha, reference = speedup_at_fixed_current(
        [(point["i_core"], point["f"]) for point in fixed[COLD]],
        [(point["i_core"], point["f"]) for point in fixed[HOT]])
    print(f"# ring speed-up and alpha at I_core = {reference * 1e3:.3f} mA")
    print(f"ring_speedup_pct = {100 * (speedup - 1):.2f}")
    print(f"ring_alpha = {alpha:.3f}")
    print(f"unit_slope_needed_pct = {100 * (speedup ** (-1.0 / alpha) - 1):.2f}")

    # bands at vmid at both extremes
    chain = Chain(vdd, folder, includes)
    known = {temp: chain.vmid_bands(SCAN_BANDS, temp) for temp in (COLD, HOT)}
    for band in SCAN_BANDS:
        print(f"# band {band} at vmid: {known[COLD][band] / 1e6:.1f} MHz at {COLD:g} C, "
              f"{known[HOT][band] / 1e6:.1f} MHz at {HOT:g} C")
        print(f"vmid_drift_band{band}_pct = {100 * (known[HOT][band] / known[COLD][band] - 1):.2f}")

    window = (low - SEARCH_REACH, high + SEARCH_REACH)

    def hold(band, temp, target):
        if band not in known[temp]:
            known[temp].update(chain.vmid_bands([band], temp))
        f_vmid = known[temp][band]
        second = first_guess(f_vmid, target, chain.vmid(temp), vdd)
        return solve_vctrl(lambda vctrl: chain.frequencies([(band, vctrl)], temp)[0], target,
                           (chain.vmid(temp), f_vmid), second, *window)

    vctrls = []
    for divide, target in TARGETS.items():
        for chosen_at, held_at in ((COLD, HOT), (HOT, COLD)):
            band, known[chosen_at] = choose_band(
                known[chosen_at], target,
                lambda bands, temp=chosen_at: chain.vmid_bands(bands, temp))
            case = f"n{divide}_{label(chosen_at)}_to_{label(held_at)}"

            # within one count the logic may keep either band of the pair, so both are held
            deciding = search_band(interpolate_bands(known[chosen_at]), target)[1]
            other = count_alternative(known[chosen_at], band, deciding, target)
            for kept, suffix in ((band, ""), (other, "_alt")):
                if kept is None:
                    continue
                vctrl, inside = hold(kept, held_at, target)
                vctrls.append(vctrl)
                margin = hold_margin_mv([vctrl], low, high)
                reach = "" if inside else " (target beyond the search window, margin at most this)"
                chosen = "chosen" if kept == band else "within a count of the chosen band"
                print(f"# N = {divide}, {target / 1e6:.0f} MHz: band {kept} {chosen} at {chosen_at:g} C "
                      f"({known[chosen_at][kept] / 1e6:.1f} MHz at vmid), held at {held_at:g} C with "
                      f"vctrl {vctrl:.3f} V, {margin:.0f} mV inside{reach}")
                print(f"band_{case}{suffix} = {kept}")
                print(f"vctrl_{case}{suffix}_v = {vctrl:.4f}")

    print(f"# compliance range {low:.2f} to {high:.2f} V, {chain.runs} chain decks")
    print(f"hold_margin_mv = {hold_margin_mv(vctrls, low, high):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, measure.MeasureError, stimulus.LegError) as error:
        raise SystemExit(f"temperature bench failed: {error}")
