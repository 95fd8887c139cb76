"""Ring bench: band table, vmid reach and source headroom at 940 and 750 MHz."""

import os
import re
import sys

import numpy as np

BENCHES = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, BENCHES)

import measure  # noqa: E402
import pumpdiode  # noqa: E402
import spicerun  # noqa: E402
import stimulus  # noqa: E402

ROOT = os.path.dirname(BENCHES)
DIV_NETLIST = os.path.join(ROOT, "spice", "div.spice")

BANDS = range(16)
VCTRL_LOW = 0.45
HEADROOM_MHZ = 940.0
OUTPUT_MHZ = 750.0
SEARCH_RUNS = 4
SKIP_CYCLES = 3
CYCLES = 6
STEPS_PER_CYCLE = 50

# The ring starts from an operating point with en high and every other node settled, held off its
# metastable point by ring1 at 0 V. Its period is within 0.15% of the settled one from the third cycle.
START_NODE = "xring.ring1"

# reltol is pinned at 1e-3 here. At 1e-4 the step control takes about 140 steps a cycle, three
# times the bench's CPU budget, against about 55 at 1e-3 for a 0.1% move in frequency.
OPTIONS = "\n.options method=trap reltol=1e-3\n"

# The extracted ring keeps no leg's inner node, so the source's margin comes from a copy of one leg
# at the run's mean vgp and VRING
COLUMNS = ["v(tap)", "v(vring)", "v(vdd)", "v(vgp)"]


def deck_head(vdd, temp, includes, vreg="ports"):
    lines = [
        "* ring bench",
        includes,
        stimulus.DRIVER,
        f'.include "{DIV_NETLIST}"',
        f".temp {temp}",
        f"vdd vdd 0 {vdd}",
        "vctrl vctrl 0 0.9",
        stimulus.line("en_bias", vdd),
        stimulus.line("fast", 0),
        stimulus.line("en", vdd),
        stimulus.line("b0", 0),
        stimulus.line("b1", 0),
        stimulus.line("b2", 0),
        stimulus.line("b3", 0),
        stimulus.line("nsel", 0),
        "xbias vdd 0 en_bias fast i_vi i_cp i_reg vmid bias",
        "* the pump's input diode, so the bias sees its usual load on i_cp",
        *pumpdiode.diode_lines(),
        "* vreg with en low on i_reg, vgp and VRING (its port load or the whole block), or its input diode alone",
        stimulus.reg_load() if vreg == "diode" else stimulus.vreg_off(whole=vreg == "whole"),
        "xvi vdd 0 en fast 0 i_vi vctrl vgp vcas vi",
        "xring vdd 0 en b3 b2 b1 b0 vgp vcas vring tap ring_osc",
        "xbuffer vdd 0 en tap clk_out clk_div buffer",
        "cload_clk_out clk_out 0 100f",
        "xdiv vdd 0 clk_div nsel nsel nsel fb div",
        "cwire_vgp vgp 0 10f",
        f".ic v({START_NODE})=0",
        f".save {' '.join(COLUMNS)}",
    ]
    return "\n".join(lines)


def checked_vmid(voltages, vdd, name):
    """vmid from an operating point's node voltages, which must lie near mid-supply."""
    if "vmid" not in voltages:
        raise measure.MeasureError(f"{name}: the operating point has no vmid")
    vmid = measure._scalar(voltages["vmid"], "vmid")
    if not 0.3 * vdd < vmid < 0.7 * vdd:
        raise measure.MeasureError(f"{name}: vmid of {vmid:.4f} V is far from mid-supply")
    return vmid


def bias_vmid(vdd, temp, folder, includes=None, name="vmid"):
    """The bias's own vmid at the operating point of this bench's deck.

    It is read from the op that the ring runs of the same deck take their nodesets from, so the
    bench pays for one cold operating point instead of two.
    """
    if includes is None:
        includes = spicerun.include_lines()
    deck = deck_head(vdd, temp, includes) + OPTIONS + ".control\n.endc\n.end\n"
    return checked_vmid(spicerun.operating_point(deck, folder, name + "_op"), vdd, name)


# The ring's current is 4 units plus 1, 2, 4 and 8 for the DAC bits, and its frequency goes about
# as the 0.85 power of the current
BASE_UNITS = 4
CURRENT_EXPONENT = 0.85

# band 0 and one band for each DAC bit, run first so that later runs are sized from the bits' weights
PROBE_BANDS = (0, 1, 2, 4, 8)


def expected_frequency(band, vctrl, vdd):
    """Rough ring frequency, only to size each run's length and time step."""
    # I_unit over the compliance range, 0.72 to 1.47 of its vmid value, as the noise bench prints it
    x = (vctrl - VCTRL_LOW) / (vdd - 0.5 - VCTRL_LOW)
    share = 1.04 * (0.717 + 0.379 * x + 0.374 * x * x)
    return 750e6 * ((BASE_UNITS + band) * share / 14.0) ** CURRENT_EXPONENT


def band_speeds(measured):
    """Measured over rough frequency for every band, from that ratio at a few bands {band: ratio}.

    Band 0 sets the scale, and each DAC bit's band gives that bit's weight in units, so a bit that is
    weaker than drawn (a missing leg) slows every band that holds it. A bit not measured keeps its
    drawn weight. Without band 0 the mean ratio scales every band.
    """
    ratios = {int(band): measure._scalar(ratio, f"band {band} speed") for band, ratio in measured.items()}
    if not ratios or not all(ratio > 0 for ratio in ratios.values()) or not all(0 <= band < 16 for band in ratios):
        raise measure.MeasureError(f"band speeds {measured!r} are not usable")
    if 0 not in ratios:
        scale = float(np.exp(np.mean(np.log(list(ratios.values())))))
        return [scale] * 16
    scale = ratios[0]
    weights = []
    for bit in range(4):
        band = 1 << bit
        if band in ratios:
            units = (BASE_UNITS + band) * (ratios[band] / scale) ** (1 / CURRENT_EXPONENT)
            weights.append(max(units - BASE_UNITS, 0.0))
        else:
            weights.append(float(band))
    speeds = []
    for band in range(16):
        units = BASE_UNITS + sum(weight for bit, weight in enumerate(weights) if (band >> bit) & 1)
        speeds.append(scale * (units / (BASE_UNITS + band)) ** CURRENT_EXPONENT)
    return speeds


def run_length(estimate, cycles=CYCLES, slow=1.0, fast=1.0):
    """Time step and stop time for a run whose ring is expected near estimate (Hz), or up to fast times it."""
    step = 1.0 / (STEPS_PER_CYCLE * 1.1 * fast * estimate)
    stop = slow * (SKIP_CYCLES + cycles + 1) / (0.9 * estimate)
    return step, stop


class BandDeck:
    """The ring bench's own deck, with a point's band and vctrl set by alter.

    Another deck for run_points gives the same members: its circuit (head), the alters of one point,
    a rough frequency to size the run, the vectors it writes and the figures read from them.
    """

    columns = COLUMNS

    def key(self, vdd, temp):
        return (vdd, temp)

    def head(self, vdd, temp, includes):
        return deck_head(vdd, temp, includes)

    def alters(self, point, vdd):
        band, vctrl = point
        commands = [f"alter vs_{pin} dc={vdd if (band >> bit) & 1 else 0}"
                    for bit, pin in enumerate(("b0", "b1", "b2", "b3"))]
        return commands + [f"alter vctrl dc={vctrl:.4f}"]

    def expected(self, point, vdd):
        return expected_frequency(*point, vdd)

    def analyse(self, data, step):
        return analyse(data, self.columns, step)


BAND_DECK = BandDeck()


def point_commands(name, index, point, vdd, step, stop, deck=BAND_DECK):
    return deck.alters(point, vdd) + [
        f"tran {step:.3e} {stop:.3e} 0 {step:.3e}",
        f"wrdata {name}_{index}.txt {' '.join(deck.columns)}",
        "destroy all",
    ]


# Measured over expected frequency, by the deck's key (vdd and temp for the band deck), from the first
# run of this bench process
_speed = {}


def simulate(points, lengths, vdd, temp, folder, name, includes, deck=BAND_DECK):
    control = [".control", "set wr_singlescale", "set wr_vecnames"]
    for index, (point, (step, stop)) in enumerate(zip(points, lengths)):
        control += point_commands(name, index, point, vdd, step, stop, deck)
    control += [".endc", ".end"]
    text = deck.head(vdd, temp, includes) + OPTIONS + "\n".join(control) + "\n"
    spicerun.run(spicerun.with_nodesets(text, folder, name + "_op"), folder, name)

    results = []
    for index, (step, _) in enumerate(lengths):
        data = spicerun.read_wrdata(os.path.join(folder, f"{name}_{index}.txt"), deck.columns)
        results.append(deck.analyse(data, step))
    return results


def run_points(points, vdd, temp, folder, name, slow=1.0, includes=None, cycles=CYCLES, by_bits=False,
               deck=BAND_DECK):
    """Start the ring at every (band, vctrl) point, in one deck, and measure at least cycles periods.

    The first call at a supply and temperature runs the first point alone and sizes the rest from it.
    With by_bits it runs the first point of the lowest band in PROBE_BANDS alone, then the first
    point of each other probe band sized from it, and sizes the rest from the DAC bits' weights they
    give. A run that counted fewer periods, or took fewer than STEPS_PER_CYCLE steps a period, is
    rerun once sized from its own frequency. deck sets the circuit and what a point is, the band
    deck unless given.
    """
    if includes is None:
        includes = spicerun.include_lines()
    points = list(points)

    # The first run, on the rough estimate alone, scales the probes of the other DAC bits (if any),
    # and those size every later run
    key = deck.key(vdd, temp)
    results = [None] * len(points)
    if key not in _speed:
        probes = [0]
        if by_bits:
            probes = sorted({next(index for index, point in enumerate(points) if point[0] == band)
                             for band in PROBE_BANDS if any(point[0] == band for point in points)}) or [0]
        guesses = {index: deck.expected(points[index], vdd) for index in probes}
        lead = probes[0]
        results[lead] = simulate([points[lead]], [run_length(guesses[lead], cycles, slow)], vdd, temp, folder,
                                 name + "_first", includes, deck)[0]
        scale = results[lead]["f"] / guesses[lead]
        bits = probes[1:]
        if bits:
            found = simulate([points[index] for index in bits],
                             [run_length(scale * guesses[index], cycles, slow) for index in bits],
                             vdd, temp, folder, name + "_bits", includes, deck)
            for index, result in zip(bits, found):
                results[index] = result
        _speed[key] = band_speeds({points[index][0]: results[index]["f"] / guesses[index] for index in probes})
    rest = [index for index, result in enumerate(results) if result is None]
    if rest:
        lengths = [run_length(_speed[key][points[index][0]] * deck.expected(points[index], vdd), cycles, slow)
                   for index in rest]
        found = simulate([points[index] for index in rest], lengths, vdd, temp, folder, name, includes, deck)
        for index, result in zip(rest, found):
            results[index] = result

    retry = [index for index, result in enumerate(results)
             if result["cycles"] < cycles or result["steps_per_cycle"] < STEPS_PER_CYCLE]
    if retry:
        lengths = [run_length(results[index]["f"], cycles, 1.2 * slow) for index in retry]
        again = simulate([points[index] for index in retry], lengths, vdd, temp, folder, name + "_again", includes,
                         deck)
        for index, result in zip(retry, again):
            if result["cycles"] < cycles or result["steps_per_cycle"] < STEPS_PER_CYCLE:
                raise measure.MeasureError(f"{name}: band {points[index][0]} at {points[index][1]:.3f} V counted "
                                           f"{result['cycles']} periods at {result['steps_per_cycle']:.0f} steps "
                                           "a period after a rerun")
            results[index] = result
    return results


def analyse(data, columns, step):
    """Frequency over the whole periods after SKIP_CYCLES rises, the means of VRING and vgp over them,
    and the first and last rise of those periods."""
    time = measure._vector(data["time"], "time", 2)
    tap, vring, supply, vgp = (measure._vector(data[column], column, time.size) for column in columns)
    late = time >= 0.5 * time[-1]
    if np.count_nonzero(late) < 2:
        raise measure.MeasureError("run too short to set the crossing level")
    rises = measure.crossings(time, tap, 0.5 * float(np.mean(vring[late])), "rise")
    if rises.size < SKIP_CYCLES + 2:
        raise measure.MeasureError(f"{rises.size} rising crossings, need {SKIP_CYCLES + 2}")
    first, last = rises[SKIP_CYCLES], rises[-1]
    cycles = rises.size - 1 - SKIP_CYCLES
    frequency = cycles / (last - first)
    window = (time >= first) & (time <= last)
    return {"f": frequency, "cycles": cycles, "vring": float(np.mean(vring[window])),
            "vgp": float(np.mean(vgp[window])), "vdd": float(np.mean(supply[window])),
            "steps_per_cycle": 1.0 / (frequency * measure._scalar(step, "time step")),
            "first": float(first), "last": float(last)}


def margin_deck(vdd, temp, vgp, vring, includes):
    """One source leg, switch on at the ring's cascode bias, between vdd and a held VRING with its gate at vgp."""
    model = stimulus.leg_device("xmsrc").split()[0]
    return "\n".join([
        "* source leg at the ring's operating point",
        includes,
        stimulus.leg_copy(),
        f".temp {temp}",
        f"vdd vdd 0 {vdd:.5f}",
        f"vgp vgp 0 {vgp:.5f}",
        f"vring vring 0 {vring:.5f}",
        f"xcascode vdd 0 vgp vcas {stimulus.CASCODE}",
        f"xleg vdd vgp vcas vring {stimulus.LEG_COPY}",
        ".control",
        "op",
        'echo "fig mid $&v(xleg.mid)"',
        f'echo "fig vdsat $&@m.xleg.xmsrc.m{model}[vdsat]"',
        ".endc",
        ".end",
    ]) + "\n"


def source_margin(result, temp, folder, name, includes=None):
    """V_SD - |V_DSAT| of the source device in a copy of one leg at the run's mean vgp and VRING (V)."""
    if includes is None:
        includes = spicerun.include_lines()
    log = spicerun.run(margin_deck(result["vdd"], temp, result["vgp"], result["vring"], includes), folder, name)
    figures = {}
    for label in ("mid", "vdsat"):
        found = re.findall(rf"^fig {label} (\S+)", log, re.M)
        if len(found) != 1:
            raise measure.MeasureError(f"{name}: the log has {len(found)} values of {label}")
        figures[label] = measure._scalar(float(found[0]), label)
    return result["vdd"] - figures["mid"] - abs(figures["vdsat"])


# vreg's load on VRING with en low, read at 10 MHz on the held core node
LOAD_HZ = 10e6


def vring_load_deck(vdd, temp, includes, vctrl, vring, regulator):
    """Band 15 with VRING held at vring and driven with 1 V of AC; the whole of vreg off, or its input diode alone."""
    control = [f"alter vs_{pin} dc={vdd}" for pin in ("b0", "b1", "b2", "b3")]
    control += [
        f"alter vctrl dc={vctrl:.4f}",
        f"ac lin 1 {LOAD_HZ:g} {LOAD_HZ:g}",
        f"let load = imag(-i(vhold)) / (2 * pi * {LOAD_HZ:g})",
        'echo "fig load $&load"',
    ]
    return "\n".join([
        deck_head(vdd, temp, includes, "whole" if regulator else "diode"),
        f"vhold vring 0 dc {vring:.4f} ac 1",
        ".save i(vhold)",
        OPTIONS,
        ".control",
        *control,
        ".endc",
        ".end",
    ]) + "\n"


def vring_capacitance(vdd, temp, folder, vctrl, vring, regulator, includes=None):
    """Capacitance on the held core node (F), read from its AC current."""
    if includes is None:
        includes = spicerun.include_lines()
    name = "vring_load" if regulator else "vring_bare"
    log = spicerun.run(vring_load_deck(vdd, temp, includes, vctrl, vring, regulator), folder, name)
    found = re.findall(r"^fig load (\S+)", log, re.M)
    if len(found) != 1:
        raise measure.MeasureError(f"{name}: the log has {len(found)} values of the load")
    try:
        load = float(found[0])
    except ValueError:
        raise measure.MeasureError(f"{name}: the load is not a number ({found[0]})")
    if not 0 < load < 1e-9:
        raise measure.MeasureError(f"{name}: {load:.4g} F on VRING is not a capacitance")
    return load


def vreg_load(vdd, temp, folder, vctrl, vring, includes=None):
    """Capacitance that vreg adds on the held core node, with the totals with and without it (F)."""
    loaded, bare = (vring_capacitance(vdd, temp, folder, vctrl, vring, regulator, includes)
                    for regulator in (True, False))
    return loaded - bare, loaded, bare


def headroom_band(f_min, f_max, target_mhz=HEADROOM_MHZ):
    """The highest band whose range holds the target (940 MHz unless given), or None."""
    target = target_mhz * 1e6
    inside = [band for band in range(len(f_min)) if f_min[band] <= target < f_max[band]]
    return max(inside) if inside else None


def next_vctrl(known, target):
    """vctrl to try next for the target frequency, from the (vctrl, result) points known so far.

    A quadratic through the two points either side of the target and the next nearest one in vctrl is
    solved inside that bracket, or a secant is taken when it has no root there. The step is kept out
    of the outer tenth of the bracket, so the bracket shrinks even where the curve is flat.
    """
    below = [item for item in known if item[1]["f"] <= target]
    above = [item for item in known if item[1]["f"] > target]
    (v_low, r_low), (v_high, r_high) = below[-1], above[0]
    low, high = sorted((v_low, v_high))
    vctrl = v_low + (target - r_low["f"]) * (v_high - v_low) / (r_high["f"] - r_low["f"])

    others = [item for item in known if item[0] not in (v_low, v_high)]
    if others:
        third = min(others, key=lambda item: min(abs(item[0] - v_low), abs(item[0] - v_high)))
        chosen = [(v_low, r_low), (v_high, r_high), third]
        curve = np.polyfit([v for v, _ in chosen], [result["f"] for _, result in chosen], 2)
        roots = [root.real for root in np.roots(curve - np.array([0.0, 0.0, target]))
                 if abs(root.imag) < 1e-12 and low < root.real < high]
        if roots:
            vctrl = roots[0]
    margin = 0.1 * (high - low)
    return float(np.clip(vctrl, low + margin, high - margin))


def headroom_point(band15, vdd, temp, folder, band=15, target_mhz=HEADROOM_MHZ):
    """Search vctrl for the target (940 MHz unless given) in the band, from the table's points, and
    return the run nearest to it. None when the band can't reach it."""
    known = sorted(band15, key=lambda item: item[0])
    target = target_mhz * 1e6
    runs = []
    for attempt in range(SEARCH_RUNS):
        if not any(item[1]["f"] <= target for item in known) or not any(item[1]["f"] > target for item in known):
            break
        vctrl = next_vctrl(known, target)
        result = run_points([(band, vctrl)], vdd, temp, folder, f"headroom{target_mhz:.0f}_{attempt}")[0]
        runs.append((vctrl, result))
        known = sorted(known + [(vctrl, result)], key=lambda item: item[0])
        if abs(result["f"] / target - 1.0) < 0.005:
            break
    if not runs:
        return None
    return min(runs, key=lambda item: abs(item[1]["f"] / target - 1.0))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("ring bench: SIGNOFF_DIR is not set (run it through signoff sim)")
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    vmid = bias_vmid(vdd, temp, folder)
    vctrl_high = vdd - 0.5

    points = [(band, vctrl) for band in BANDS for vctrl in (VCTRL_LOW, vctrl_high)]
    points += [(0, vmid), (15, vmid)]
    results = run_points(points, vdd, temp, folder, "table", by_bits=True)
    table = dict(zip(points, results))
    f_min = [table[(band, VCTRL_LOW)]["f"] for band in BANDS]
    f_max = [table[(band, vctrl_high)]["f"] for band in BANDS]
    overlap = measure.band_overlap_pct(f_min, f_max)

    band15 = [(VCTRL_LOW, table[(15, VCTRL_LOW)]), (vmid, table[(15, vmid)]),
              (vctrl_high, table[(15, vctrl_high)])]

    def headroom(target_mhz):
        found = headroom_point(band15, vdd, temp, folder, target_mhz=target_mhz)
        # Fast and cold, band 15 can start above the target. The same core current is then set up in the
        # highest band that reaches it, where each source leg carries more, so its margin is the lesser one.
        band = 15
        if found is None:
            band = headroom_band(f_min, f_max, target_mhz)
            if band is not None:
                edges = [(VCTRL_LOW, table[(band, VCTRL_LOW)]), (vctrl_high, table[(band, vctrl_high)])]
                found = headroom_point(edges, vdd, temp, folder, band, target_mhz)
        return band, found

    headroom_in, found = headroom(HEADROOM_MHZ)
    # The slow-and-cold crossing's own rule is at 750 MHz, where band 15 may not reach 940 MHz at all
    band_750, found_750 = headroom(OUTPUT_MHZ)

    for band in BANDS:
        print(f"# band {band:2d}: {f_min[band] / 1e6:7.1f} to {f_max[band] / 1e6:7.1f} MHz")
    print(f"f_low_mhz = {min(f_min) / 1e6:.1f}")
    print(f"f_high_mhz = {max(f_max) / 1e6:.1f}")
    print(f"overlap_pct = {overlap:.1f}")
    print(f"f0_vmid_mhz = {table[(0, vmid)]['f'] / 1e6:.1f}")
    print(f"f15_vmid_mhz = {table[(15, vmid)]['f'] / 1e6:.1f}")

    held = table[(15, vmid)]["vring"]
    added, loaded, bare = vreg_load(vdd, temp, folder, vmid, held)
    print(f"# VRING held at {held:.3f} V, band 15 at vmid: {1e12 * loaded:.3f} pF with vreg, {1e12 * bare:.3f} pF without")
    print(f"vring_load_pf = {1e12 * added:.3f}")

    if found_750 is not None:
        print(f"band_750 = {band_750}")
        print(f"f_750_mhz = {found_750[1]['f'] / 1e6:.1f}")
        print(f"vring_750_v = {found_750[1]['vring']:.3f}")
        print(f"triode_margin_750_v = {source_margin(found_750[1], temp, folder, 'margin750'):.3f}")

    # without a 940 MHz point the headroom rows get no value, so they fail as not measured
    reach = sorted(result["f"] / 1e6 for _, result in band15)
    if found is None:
        print(f"# 940 MHz is outside band 15's reach ({reach[0]:.0f} to {reach[-1]:.0f} MHz): "
              "vring_v and triode_margin_v not measured")
        return
    vctrl_940, headroom = found
    if headroom_in != 15:
        print(f"# 940 MHz is outside band 15's reach ({reach[0]:.0f} to {reach[-1]:.0f} MHz), "
              f"so it is set up in band {headroom_in}")
    print(f"band_940 = {headroom_in}")
    print(f"vctrl_940_v = {vctrl_940:.3f}")
    print(f"f_940_mhz = {headroom['f'] / 1e6:.1f}")
    print(f"vring_v = {headroom['vring']:.3f}")
    print(f"vgp_940_v = {headroom['vgp']:.4f}")
    print(f"triode_margin_v = {source_margin(headroom, temp, folder, 'margin'):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, measure.MeasureError, stimulus.LegError) as error:
        raise SystemExit(f"ring bench failed: {error}")
