"""Mode comparison: the current feed against the voltage-fed fallback mode on one ring and one loop at 750 MHz."""

import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES))
sys.path.insert(0, str(BENCHES.parent / "model"))

import jitter  # noqa: E402
import measure  # noqa: E402
import modelfit  # noqa: E402
import phasenoise  # noqa: E402
import pumpdiode  # noqa: E402
import spicerun  # noqa: E402
import stimulus  # noqa: E402

F_OUT = 750e6
DIVIDE = 15
OFFSETS = {"100k": 100e3, "1m": 1e6}
LOW_HZ = 10.0
RIPPLE_HZ = jitter.RIPPLE_HZ

# In vmode every source leg is on and vreg's own band inputs pick VRING
VMODE_RING_BAND = 15

# ring runs
START = jitter.START
SENSE_CYCLES = 20
SENSE_STEPS = 100
SEARCH_CYCLES = 12
SEARCH_STEPS = 50
VCTRL_STEP = 0.01
VDD_STEP = 0.01
VRING_STEP = 0.01
SEARCH_RUNS = 5
SEARCH_TOLERANCE = 0.002
NEAR_ENOUGH = 0.01

# First guesses of VRING for 750 MHz at band 15 (extracted ring), and the slopes of the first secant steps
VRING_GUESS = {"tt": 1.08, "ss": 1.03, "ff": 1.09}
RING_SLOPE_HZ_PER_V = 4.6e9
VMODE_KVCO_HZ_PER_V = 0.12 * RING_SLOPE_HZ_PER_V

# Slowest and fastest ring that a vmid run of the vmode search can meet, for its length and step
SEARCH_SLOWEST = 250e6
SEARCH_FASTEST = 2.3e9

# VRING sits on vreg's decoupling capacitor behind the regulation loop, whose answer to a kick lasts some
# 40 ns, so the vmode kicks are spaced further apart than the current mode's and settle longer. Half as
# many points of the cycle keep the run near 100,000 time points.
VMODE_KICK_SPACING = 34
VMODE_KICK_SETTLE = 28
VMODE_KICK_PHASES = 16

# A regulated ring started from its operating point takes some 80 ns to settle within 0.1%, because the
# metastable ring of the operating point draws another current than the running one; 60 ns leaves about
# 0.4%, which a band count can't see. Started with VRING and vgp at a nearby run's values it settles
# within a few cycles.
VMODE_START = 60e-9
VMODE_IC_START = 30e-9

# the ring's own node capacitance on VRING, an estimate from the extraction (about 0.7 to 1.3 pF)
RING_NODE_CAP = "1p"
CLK_DIV_LOAD = jitter.CLK_DIV_LOAD
OPTIONS = jitter.OPTIONS

# vreg's reference by device label: its bias lines, the diode and ladder, the tap tree, the buffer and
# filter, and the k reference. Every other device of vreg counts as the OTA.
LADDER_DEVICE = re.compile(r"x(mi_\w+|min|mcopy(_sw)?|mnb(_off)?|mpb(_feed|_off)?|mref_\d+|md|rtop|rl\d+|mlad_\d+"
                           r"|ms\d+_\d+_[hl][np]|mbuf_\w+|cbuf|rf\d+|cf|mfast_[np]|mkref_\w+|mkd|rk|mksink|rkf\d+|ck)",
                           re.I)

CURRENT_SOURCES = ("ring_flicker", "ring_white", "bias", "vi_source", "pump", "resistor")
VMODE_SOURCES = ("ring_flicker", "ring_white", "bias", "vi_source", "regulator", "ladder", "pump", "resistor")
FREE_RUNNING = {"pump", "resistor"}


class CompareError(RuntimeError):
    pass


def progress(text):
    print(f"# progress: {text} ({spicerun.bench_cpu_seconds():.0f} CPU-s)", flush=True)


# decks

def netlist_subckts():
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path or not os.path.isfile(path):
        raise CompareError("SIGNOFF_NETLIST is not set or missing (run through signoff sim)")
    names = set()
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            names.add(words[1].lower())
    return names


def logic_level(value):
    return "hi" if value else "lo"


def feed_lines(vdd, feed, subckts):
    """The instances of bias, vi, vreg and ring for a feed, and the bench's held nodes.

    feed holds mode ('current' or 'voltage'), band (the ring's in current mode, vreg's in vmode),
    vctrl, and held: None, ('vring', V) for VRING held by a source, or ('current', A) for a fixed
    current into VRING. A held node has the legs off (vgp held at vdd) and vreg off.
    """
    mode, held = feed["mode"], feed.get("held")
    if mode not in ("current", "voltage"):
        raise CompareError(f"mode {mode!r} is neither current nor voltage")
    regulating = mode == "voltage" and held is None
    has_vreg = "vreg" in subckts
    if regulating and not has_vreg:
        raise CompareError("the netlist has no vreg, so vmode can't be run")

    ring_band = feed["band"] if mode == "current" else VMODE_RING_BAND
    nets = {"vdd": "vdd", "vss": "0", "en": "hi", "fast": "lo", "vmode": logic_level(mode == "voltage" or held is not None),
            "i_vi": "i_vi", "i_cp": "i_cp", "i_reg": "i_reg", "vmid": "vmid", "vctrl": "vctrl", "vgp": "vgp",
            "vcas": "vcas"}
    ring_nets = {"vdd": "vdd_ring", "vss": "0", "en": "en", "vgp": "vgp", "vcas": "vcas", "vring": "vring",
                 "tap": "tap"}
    ring_nets |= {name: logic_level(level) for name, level in jitter.band_bits(ring_band).items()}
    lines = [
        jitter.instance("xbias", "bias", nets),
        "* the pump's input diode",
        *pumpdiode.diode_lines(),
        jitter.instance("xvi", "vi", nets | {"en": "en"}),
        jitter.instance("xring", "ring_osc", ring_nets),
    ]
    if has_vreg:
        reg_nets = {"vdd": "vdd", "vss": "0", "en": logic_level(regulating), "fast": "lo", "i_ref": "i_reg",
                    "vctrl": "vctrl", "vring": "vring", "vgp": "vgp"}
        reg_bits = jitter.band_bits(feed["band"] if mode == "voltage" else 0)
        reg_nets |= {name: logic_level(level) for name, level in reg_bits.items()}
        lines.append(jitter.instance("xreg", "vreg", reg_nets))
    else:
        lines += ["* vreg's input diode on i_reg", stimulus.reg_load()]

    if held is not None:
        kind, value = held
        lines.append("* bench-held feed: the legs are off with vgp at vdd")
        lines.append(f"vgp_held vgp 0 {vdd}")
        if kind == "vring":
            lines.append(f"vheld vring 0 {value:.5f}")
        elif kind == "current":
            lines.append(f"iheld vdd vring dc {value:.6e}")
        else:
            raise CompareError(f"held node {kind!r} is neither vring nor current")
    return lines


def deck(vdd, temp, feed, body, title, subckts=None):
    """The ring with its feed, the buffer on its tap and the divider's input as a load, around body."""
    subckts = netlist_subckts() if subckts is None else subckts
    held = feed.get("held")
    lines = [
        f"* {title}",
        spicerun.include_lines(),
        stimulus.DRIVER,
        f".temp {temp}",
        f"vdd vdd 0 {vdd}",
        "* the ring's own supply current is I_core, the feed of every source leg",
        "vcore vdd vdd_ring 0",
        f"vctrl vctrl 0 {feed['vctrl']:.5f}",
        stimulus.line("hi", vdd),
        stimulus.line("lo", 0),
        stimulus.line("en", vdd),
        *feed_lines(vdd, feed, subckts),
        "xbuffer vdd 0 hi tap clk_out clk_div buffer",
        "cload_clk_out clk_out 0 100f",
        f"cload_clk_div clk_div 0 {CLK_DIV_LOAD}  $ the first divider cell's clock gates",
        "cwire_vgp vgp 0 10f",
        ".ic v(xring.ring1)=0" + "".join(f" v({node})={value:.5f}" for node, value in feed.get("start", {}).items()),
        OPTIONS,
        body,
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ring runs

def cycle_mean(time, rises, values):
    """Mean of values over the whole cycles from the first to the last rise."""
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(time))))
    return float((np.interp(rises[-1], time, charge) - np.interp(rises[0], time, charge)) / (rises[-1] - rises[0]))


def run_figures(data, held=False, start=START):
    """Frequency, VRING, vgp, I_core, the supply current and the held node's current over whole cycles after start."""
    time = measure._vector(data["time"], "time", 2)
    settled = time >= start
    if np.count_nonzero(settled) < 2:
        raise CompareError(f"the run ends before {start:g} s")
    level = 0.5 * float(np.mean(data["v(vring)"][settled]))
    rises = measure.crossings(time, data["v(tap)"], level, "rise")
    rises = rises[rises >= start]
    if rises.size < 5:
        raise CompareError(f"only {rises.size} ring cycles after {start:g} s")
    result = {
        "f": (rises.size - 1) / (rises[-1] - rises[0]),
        "vring": cycle_mean(time, rises, data["v(vring)"]),
        "vgp": cycle_mean(time, rises, data["v(vgp)"]),
        "i_core": cycle_mean(time, rises, data["i(vcore)"]),
        "i_supply": -cycle_mean(time, rises, data["i(vdd)"]),
        "cycles": int(rises.size - 1),
    }
    if held:
        result["i_held"] = -cycle_mean(time, rises, data["i(vheld)"])
    if not result["i_supply"] > 0:
        raise CompareError(f"the supply delivers {result['i_supply']:g} A")
    return result


def ring_runs(folder, vdd, temp, feed, points, name, f_guess=F_OUT, steps=SENSE_STEPS, cycles=SENSE_CYCLES,
              subckts=None):
    """One deck with one transient a point. points maps a label to what moves there: vdd, vctrl,
    vring (the held VRING) and current (the held current)."""
    held = feed.get("held")
    holds_vring = held is not None and held[0] == "vring"
    start = run_start(feed)
    step = 1.0 / (f_guess * steps)
    stop = start + (cycles + 3) * 1.1 / f_guess
    vectors = "v(tap) v(vring) v(vgp) i(vcore) i(vdd)" + (" i(vheld)" if holds_vring else "")
    control = [".control", "set wr_singlescale", "set wr_vecnames"]
    for label, moves in points.items():
        unknown = set(moves) - {"vdd", "vctrl", "vring", "current"}
        if unknown:
            raise CompareError(f"point {label} moves {', '.join(sorted(unknown))}")
        supply = moves.get("vdd", vdd)
        control += [f"alter vdd dc={supply:.5f}", f"alter vs_hi dc={supply:.5f}", f"alter vs_en dc={supply:.5f}",
                    f"alter vctrl dc={moves.get('vctrl', feed['vctrl']):.5f}"]
        if held is not None:
            control.append(f"alter vgp_held dc={supply:.5f}")
        if holds_vring:
            control.append(f"alter vheld dc={moves.get('vring', held[1]):.5f}")
        elif held is not None:
            control.append(f"alter iheld dc={moves.get('current', held[1]):.6e}")
        control += [f"tran {step:.4e} {stop:.4e} 0 {step:.4e}", f"wrdata {name}_{label}.txt {vectors}", "destroy all"]
    control += ["rusage all", ".endc"]
    text = deck(vdd, temp, feed, "\n".join(control), f"ring runs {name}", subckts)

    # Every op after an alter starts cold, so a deck of several runs starts them from nodesets
    if len(points) > 1:
        text = spicerun.with_nodesets(text, folder, name + "_op")
    spicerun.run(text, folder, name)

    results = {}
    for label in points:
        data = spicerun.read_wrdata(os.path.join(folder, f"{name}_{label}.txt"), vectors.split())
        results[label] = run_figures(data, holds_vring, start)
    return results


def run_start(feed):
    """Where a run's measurement starts: late for a regulated ring started from its operating point."""
    if feed["mode"] != "voltage" or feed.get("held") is not None:
        return START
    return VMODE_IC_START if feed.get("start") else VMODE_START


def secant(evaluate, start, slope, target, bounds, runs=SEARCH_RUNS, tolerance=SEARCH_TOLERANCE):
    """x with evaluate(x) within tolerance of target, by secant steps from start, or the nearest run
    within NEAR_ENOUGH of it. Returns (x, value)."""
    known = []
    x = start
    for attempt in range(runs):
        value = evaluate(x, attempt)
        known.append((x, value))
        if abs(value / target - 1) < tolerance:
            return x, value
        if len(known) == 1:
            x = x + (target - value) / slope
        else:
            (x1, v1), (x2, v2) = known[-2], known[-1]
            if v2 == v1:
                break
            x = x2 + (target - v2) * (x2 - x1) / (v2 - v1)
        if not bounds[0] <= x <= bounds[1]:
            break
    best = min(known, key=lambda point: abs(point[1] / target - 1))
    if abs(best[1] / target - 1) < NEAR_ENOUGH:
        return best
    raise CompareError(f"no setting gives {target:g} (nearest {best[1]:g} at {best[0]:.4f})")


def nearest(values, target):
    """Key of the value nearest to target; a tie goes to the first in key order."""
    if not values:
        raise CompareError("nothing to choose from")
    return min(sorted(values), key=lambda key: abs(values[key] - target))


# spectra

def error_transfer(freq, loop):
    return np.abs(phasenoise.transfers(freq, loop)["vco"]) ** 2


def free_running(freq, spectra, loop):
    """The oscillator's own spectra without the loop: each closed-loop spectrum over the error transfer."""
    error = error_transfer(freq, loop)
    if np.any(error <= 0):
        raise CompareError("the loop's error transfer is zero somewhere on the grid")
    return {name: np.asarray(values, dtype=float) / error for name, values in spectra.items()
            if name not in FREE_RUNNING}


def offset_figures(freq, free, feeds):
    """L (dBc/Hz) of the free-running ring at each offset, in all and from the ring's devices, and the feed's share (%)."""
    figures = {}
    for label, offset in OFFSETS.items():
        parts = {name: phasenoise.density_at(freq, values, offset) for name, values in free.items()}
        total = sum(parts.values())
        if not total > 0:
            raise CompareError(f"no phase noise at {offset:g} Hz")
        feed = sum(parts[name] for name in feeds)
        ring = parts["ring_white"] + parts["ring_flicker"]
        figures[f"l{label}_dbc"] = 10 * math.log10(total / 2)
        figures[f"l{label}_ring_dbc"] = 10 * math.log10(ring / 2)
        figures[f"l{label}_feed_pct"] = 100 * feed / total
    return figures


def jitter_figures(freq, spectra, feeds):
    """rms jitter (ps, 10 kHz to 25 MHz) of each source, the ring, the feed, pump and filter, and the total."""
    each = {name: 1e12 * phasenoise.rms_jitter(freq, values, F_OUT, jitter.F_LOW, jitter.F_HIGH)
            for name, values in spectra.items()}
    groups = {"ring": math.hypot(each["ring_white"], each["ring_flicker"]),
              "feed": math.sqrt(sum(each[name] ** 2 for name in feeds)),
              "pump_filter": math.hypot(each["pump"], each["resistor"]),
              "divider": jitter.DIVIDER_ALLOWANCE_PS}
    total, _ = phasenoise.shares(groups)
    figures = {f"rj_{name}_ps": value for name, value in each.items()}
    figures |= {f"rj_{name}_ps": value for name, value in groups.items()}
    figures["rj_ps"] = total
    return figures


def check_record(record, sources=CURRENT_SOURCES):
    """A current-mode estimate as jitter.save_spectra writes it, with its loop; garbled ones fail."""
    if not isinstance(record, dict):
        raise CompareError("the current-mode estimate is not a record")
    missing = [key for key in ("corner", "freq", "spectra", "figures", "loop") if key not in record]
    if missing:
        raise CompareError(f"the current-mode estimate has no {', '.join(missing)}")
    try:
        freq, _ = phasenoise.spectrum(record["freq"], np.ones(len(record["freq"])), "estimate")
        spectra = {name: phasenoise.spectrum(freq, record["spectra"][name], name)[1] for name in sources}
    except KeyError as error:
        raise CompareError(f"the current-mode estimate has no spectrum {error}")
    except measure.MeasureError as error:
        raise CompareError(f"the current-mode estimate is garbled: {error}")
    try:
        jitter.check_loop(record["loop"])
    except jitter.EstimateError as error:
        raise CompareError(f"the current-mode estimate's loop: {error}")
    for key in ("rj_ps", "supply_sensitivity_per_v", "i_core_ma", "vring_v", "alpha", "kvdd_path_1mhz_mhz_per_v"):
        value = record["figures"].get(key)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CompareError(f"the current-mode estimate's {key} is {value!r}")
    return freq, spectra


# current mode

def current_estimate(folder, vdd, temp, corner):
    """The model bench's estimate at this corner if it left one for these netlists and sources, or
    the same estimate at the operating point of the search fit. Returns (record, where it came from)."""
    values = (vdd, temp, corner)
    try:
        record = modelfit.shared_record("estimate", values)
    except modelfit.FitError as error:
        raise CompareError(str(error))
    if record is not None:
        return record, "model bench"

    progress("no model bench estimate for these netlists, so the search fit's operating point is estimated")
    data = modelfit.search_fit(folder, vdd, temp, corner, DIVIDE)
    fit = modelfit.Fit(data)
    point = fit.operating_point(DIVIDE - 8)
    loop = {"f_out": F_OUT, "n": DIVIDE, "band": point["band"], "vctrl": point["vctrl"],
            "kvco_hz_per_v": point["kvco"], "icp_a": point["icp"], "icp_code": point["icp_code"],
            "r_ohm": fit.r, "c1_f": fit.c1, "c2_f": fit.c2, "pfd_reset_s": fit.reset}
    result = jitter.estimate(str(folder / "current"), vdd, temp, loop)
    record = jitter.save_spectra(folder / "current" / "phase_noise.json", result, corner,
                                 f"compare bench at {corner}", loop)
    return record, "search fit"


def supply_response(folder, vdd, temp, loop, vring):
    """I_core's complex answer to vdd (A/V) at LOW_HZ and RIPPLE_HZ, the current path free and VRING held."""
    lines = jitter.current_path_circuit(vdd, temp, loop, vring) + [
        ".control", "op", "alter vctrl acmag=0", "alter vdd acmag=1"]
    lines += complex_echoes("i(vheld)") + [".endc", ".end"]
    log = spicerun.run("\n".join(lines) + "\n", folder, "path_supply")
    return echoed_complex(log)


def complex_echoes(vector):
    """Control lines of an .ac at LOW_HZ and RIPPLE_HZ, each echoing the vector's real and imaginary parts."""
    lines = []
    for label, f in (("low", LOW_HZ), ("ripple", RIPPLE_HZ)):
        lines += [f"ac lin 1 {f:g} {f:g}", f"let {label}_re = real({vector})", f"let {label}_im = imag({vector})",
                  f'echo "fig {label}_re $&{label}_re"', f'echo "fig {label}_im $&{label}_im"']
    return lines


def echoed_complex(log):
    return {label: complex(jitter.echoed(log, f"{label}_re"), jitter.echoed(log, f"{label}_im"))
            for label in ("low", "ripple")}


def supply_figure(direct, feed_gain):
    """|d ln f/d vdd| from the feed's complex gain (1/V, into ln f) and the ring's own term (1/V)."""
    return abs(complex(feed_gain) + float(direct))


def current_mode(folder, vdd, temp, corner, subckts):
    record, source = current_estimate(folder, vdd, temp, corner)
    freq, spectra = check_record(record)
    loop = record["loop"]
    figures = record["figures"]
    progress(f"current mode: estimate from the {source}, band {loop['band']}, vctrl {loop['vctrl']:.4f} V")
    work = folder / "current"
    work.mkdir(parents=True, exist_ok=True)

    # supply current, and the ring at a fixed current moved by vdd alone
    feed = {"mode": "current", "band": int(loop["band"]), "vctrl": float(loop["vctrl"])}
    run = ring_runs(work, vdd, temp, feed, {"op": {}}, "power", subckts=subckts)["op"]
    fixed = dict(feed, held=("current", figures["i_core_ma"] * 1e-3))
    pair = ring_runs(work, vdd, temp, fixed, {"low": {"vdd": vdd - VDD_STEP}, "high": {"vdd": vdd + VDD_STEP}},
                     "fixed_current", subckts=subckts)
    direct = math.log(pair["high"]["f"] / pair["low"]["f"]) / (2 * VDD_STEP)
    progress("current mode: power and the fixed-current supply pair")

    answer = supply_response(work, vdd, temp, loop, figures["vring_v"])
    i_core = figures["path_i_core_ma"] * 1e-3 if "path_i_core_ma" in figures else figures["i_core_ma"] * 1e-3
    gains = {label: figures["alpha"] * value / i_core for label, value in answer.items()}

    feeds = ("bias", "vi_source")
    free = free_running(freq, spectra, loop)
    result = {
        "source": source, "loop": loop, "freq": freq, "spectra": spectra, "free": free, "feeds": feeds,
        "figures": {
            "f_ring_mhz": run["f"] / 1e6, "vring_v": run["vring"], "i_core_ma": run["i_core"] * 1e3,
            "power_mw": run["i_supply"] * vdd * 1e3,
            "supply_dc_per_v": figures["supply_sensitivity_per_v"],
            "supply_low_per_v": supply_figure(direct, gains["low"]),
            "supply_1mhz_per_v": supply_figure(direct, gains["ripple"]),
            "ring_direct_per_v": direct,
            "kvco_mhz_per_v": loop["kvco_hz_per_v"] / 1e6, "band": loop["band"], "vctrl_v": loop["vctrl"],
            "estimate_rj_ps": figures["rj_ps"],
        },
    }
    result["figures"] |= jitter_figures(freq, spectra, feeds)
    result["figures"] |= offset_figures(freq, free, feeds)
    return result


# voltage mode, ring terms with VRING held

def held_point(folder, vdd, temp, corner, subckts):
    """VRING held for 750 MHz at band 15, and the ring's answers to VRING and vdd there."""
    feed = {"mode": "voltage", "band": 0, "vctrl": 0.9}

    def frequency(vring, attempt):
        held = dict(feed, held=("vring", vring))
        run = ring_runs(folder, vdd, temp, held, {"run": {}}, f"vring_search{attempt}", steps=SEARCH_STEPS,
                        cycles=SEARCH_CYCLES, subckts=subckts)["run"]
        progress(f"held VRING {vring:.4f} V gives {run['f'] / 1e6:.2f} MHz")
        return run["f"]

    vring, _ = secant(frequency, VRING_GUESS.get(corner, VRING_GUESS["tt"]), RING_SLOPE_HZ_PER_V, F_OUT,
                      (0.5, vdd - 0.2))
    held = dict(feed, held=("vring", vring))
    points = {"op": {}, "vring_low": {"vring": vring - VRING_STEP}, "vring_high": {"vring": vring + VRING_STEP},
              "vdd_low": {"vdd": vdd - VDD_STEP}, "vdd_high": {"vdd": vdd + VDD_STEP}}
    runs = ring_runs(folder, vdd, temp, held, points, "held", subckts=subckts)
    return {
        "feed": held, "vring": vring, "runs": runs,
        "kring": (runs["vring_high"]["f"] - runs["vring_low"]["f"]) / (2 * VRING_STEP),
        "conductance": (runs["vring_high"]["i_held"] - runs["vring_low"]["i_held"]) / (2 * VRING_STEP),
        "body_current": (runs["vdd_high"]["i_held"] - runs["vdd_low"]["i_held"]) / (2 * VDD_STEP),
        "body": math.log(runs["vdd_high"]["f"] / runs["vdd_low"]["f"]) / (2 * VDD_STEP),
    }


def ring_terms(folder, vdd, temp, feed, f_ring, spacing=jitter.KICK_SPACING, settle=jitter.SETTLE_PERIODS,
               phases=jitter.RING_KICKS, subckts=None):
    """Free-running white and flicker S_phi of the ring's devices, from kicks and frozen devices in this feed."""
    isf, stats = jitter.isf_run(str(folder), vdd, temp, feed["band"], feed["vctrl"], f_ring,
                                deck=lambda body, title: deck(vdd, temp, feed, body, title, subckts),
                                spacing=spacing, settle=settle, phases=phases)
    noise = jitter.device_noise(str(folder), vdd, temp, isf["node"]["bias"], isf["pair"]["bias"])
    white, flicker = jitter.ring_phase_noise(noise["freq"], F_OUT, isf, noise)
    node_dc, _ = phasenoise.isf_stats(isf["node"]["phase"], isf["node"]["h"])
    pair_dc, _ = phasenoise.isf_stats(isf["pair"]["phase"], isf["pair"]["h"])
    return {"freq": noise["freq"], "ring_white": white, "ring_flicker": flicker, "isf_vring_dc": node_dc - pair_dc,
            "linearity": isf["linearity"], "residual_ps": 1e12 * isf["residual_s"], "steps": stats["steps"]}


# voltage mode, regulated

def bias_vmid(folder, vdd, temp, subckts):
    """The bias's vmid in the vmode deck's operating point."""
    feed = {"mode": "voltage", "band": 0, "vctrl": 0.9}
    body = "\n".join([".control", "op", 'echo "fig vmid $&v(vmid)"', ".endc"])
    log = spicerun.run(deck(vdd, temp, feed, body, "vmid", subckts), folder, "vmid")
    vmid = jitter.echoed(log, "vmid")
    if not 0.3 * vdd < vmid < 0.7 * vdd:
        raise CompareError(f"vmid of {vmid:.4f} V is far from mid-supply")
    return vmid


def guess_frequency(known, band):
    """A vmid frequency for band from the bands run so far, on a line through the nearest two."""
    if not known:
        return F_OUT * (1 + 0.08 * (band - 8))
    if len(known) == 1:
        (other, f), = known.items()
        return f * (1 + 0.08 * (band - other))
    first, second = sorted(known, key=lambda other: abs(other - band))[:2]
    slope = (known[second] - known[first]) / (second - first)
    return max(known[first] + slope * (band - first), SEARCH_SLOWEST)


def sized_run(folder, vdd, temp, feed, name, guess, subckts):
    """A short run sized for a ring near guess (Hz), rerun once from its own frequency if it ran too fast
    for its steps or counted too few periods."""
    run = ring_runs(folder, vdd, temp, feed, {"run": {}}, name, f_guess=guess, steps=SEARCH_STEPS,
                    cycles=SEARCH_CYCLES, subckts=subckts)["run"]
    if run["f"] > 1.25 * guess or run["cycles"] < SEARCH_CYCLES:
        run = ring_runs(folder, vdd, temp, feed, {"run": {}}, name + "_again", f_guess=run["f"],
                        steps=SEARCH_STEPS, cycles=SEARCH_CYCLES, subckts=subckts)["run"]
    return run


def vmode_lock(folder, vdd, temp, subckts):
    """vreg's band from the logic's search at vmid for N = 15, and vctrl for 750 MHz in it."""
    vmid = bias_vmid(folder, vdd, temp, subckts)
    known, runs_at_vmid = {}, {}

    def at_vmid(band):
        if band not in known:
            feed = {"mode": "voltage", "band": band, "vctrl": vmid}
            run = sized_run(folder, vdd, temp, feed, f"search_band{band}", guess_frequency(known, band), subckts)
            known[band] = run["f"]
            runs_at_vmid[band] = run
            progress(f"vmode band {band} at vmid: {run['f'] / 1e6:.1f} MHz")
        return known[band]

    band = modelfit.search_path(DIVIDE - 8, at_vmid)
    runs = {vmid: runs_at_vmid[band]}

    def frequency(vctrl, attempt):
        nearest_run = runs[min(runs, key=lambda known_vctrl: abs(known_vctrl - vctrl))]
        feed = {"mode": "voltage", "band": band, "vctrl": vctrl,
                "start": {"vring": nearest_run["vring"], "vgp": nearest_run["vgp"]}}
        runs[vctrl] = sized_run(folder, vdd, temp, feed, f"vctrl_search{attempt}", F_OUT, subckts)
        progress(f"vmode band {band}, vctrl {vctrl:.4f} V: {runs[vctrl]['f'] / 1e6:.2f} MHz")
        return runs[vctrl]["f"]

    start = vmid + (F_OUT - known[band]) / VMODE_KVCO_HZ_PER_V
    vctrl, _ = secant(frequency, start, VMODE_KVCO_HZ_PER_V, F_OUT, (modelfit.VCTRL_LOW, vdd - modelfit.HEADROOM))
    return {"band": band, "vctrl": vctrl, "vmid": vmid, "at_vmid": known,
            "start": {"vring": runs[vctrl]["vring"], "vgp": runs[vctrl]["vgp"]}}


def feed_circuit(vdd, temp, band, vctrl, load, subckts):
    """bias, vi parked, vreg regulating and the 19 legs into VRING, with the running ring as a noiseless load.

    load holds the ring's current i (A) at vring (V), and its conductances to VRING and to vdd (S),
    from ring runs with VRING held. The ring's switching is far above the feed's frequencies, so
    its mean current is all that the feed sees.
    """
    if "vreg" not in subckts:
        raise CompareError("the netlist has no vreg, so vmode's feed can't be run")
    nets = {"vdd": "vdd", "vss": "0", "en": "hi", "fast": "lo", "vmode": "hi", "i_vi": "i_vi", "i_cp": "i_cp",
            "i_reg": "i_reg", "vmid": "vmid", "vctrl": "vctrl", "vgp": "vgp", "vcas": "vcas"}
    reg_nets = {"vdd": "vdd", "vss": "0", "en": "hi", "fast": "lo", "i_ref": "i_reg", "vctrl": "vctrl",
                "vring": "vring", "vgp": "vgp"}
    reg_nets |= {name: logic_level(level) for name, level in jitter.band_bits(band).items()}
    legs = [f"xleg{k} vdd vgp vcas vring {stimulus.LEG_COPY}" for k in range(jitter.LEGS)]
    offset = load["i"] - load["g"] * load["vring"] - load["g_vdd"] * vdd
    return [
        "* vmode feed into the running ring's mean current",
        spicerun.include_lines(),
        stimulus.DRIVER,
        f".temp {temp}",
        f"vdd vdd 0 {vdd}",
        f"vctrl vctrl 0 dc {vctrl:.5f} ac 1",
        stimulus.line("hi", vdd),
        stimulus.line("lo", 0),
        jitter.instance("xbias", "bias", nets),
        "* the pump's input diode",
        *pumpdiode.diode_lines(),
        jitter.instance("xvi", "vi", nets),
        jitter.instance("xreg", "vreg", reg_nets),
        stimulus.leg_copy(),
        *legs,
        "cwire_vgp vgp 0 30f  $ the ring's and the route's estimates",
        f"cring vring 0 {RING_NODE_CAP}",
        "* the ring as G elements, which add no noise of their own",
        f"gring vring 0 vring 0 {load['g']:.6e}",
        f"gbody vring 0 vdd 0 {load['g_vdd']:.6e}",
        f"iring vring 0 dc {offset:.6e}",
        "iinject 0 vring dc 0",
    ]


def feed_group(name):
    """vmode feed group of a device in the noise tree."""
    dotted = f".{name}"
    if ".xd_" in dotted:
        return "drivers"
    # the pump's input diode stands on the bias's i_cp sink
    if ".xbias." in dotted or ".xmcp_load." in dotted:
        return "bias"
    if ".xreg." in dotted:
        label = dotted.split(".xreg.", 1)[1].split(".")[0]
        return "ladder" if LADDER_DEVICE.fullmatch(label) else "regulator"
    if ".xvi." in dotted or ".xleg" in dotted:
        return "vi_source"
    raise CompareError(f"device {name} of the vmode feed belongs to no group")


def group_noise(devices):
    """Noise power of the vmode feed at VRING (V^2/Hz) by group; every group must have a device.

    The bench's logic drivers hold vreg's and vi's control pins and are not part of the feed, so they
    are left out, and they fail the run if they reach a thousandth of the rest anywhere.
    """
    groups = {}
    for name, device in devices.items():
        group = feed_group(name)
        groups[group] = groups.get(group, 0.0) + device["total"]
    missing = [group for group in ("bias", "regulator", "ladder", "vi_source") if group not in groups]
    if missing:
        raise CompareError(f"no device of the vmode feed falls in {', '.join(missing)}")
    drivers = groups.pop("drivers", 0.0)
    if np.any(drivers > 1e-3 * sum(groups.values())):
        raise CompareError("the bench's logic drivers reach VRING with noise of their own")
    return groups


def feed_noise(folder, vdd, temp, band, vctrl, load, subckts):
    """VRING's noise by group with vreg regulating, its answer to vdd, and vreg's output impedance at LOW_HZ."""
    lines = feed_circuit(vdd, temp, band, vctrl, load, subckts) + [
        ".control", "op", 'echo "fig vring $&v(vring)"', 'echo "fig vgp $&v(vgp)"',
        f"noise v(vring) vctrl {jitter.NOISE_SWEEP} 1", "setplot previous", "set filetype=ascii",
        "write feed_noise.raw", "alter vctrl acmag=0", "alter vdd acmag=1",
        *complex_echoes("v(vring)"),
        "alter vdd acmag=0", "alter iinject acmag=1",
        f"ac lin 1 {LOW_HZ:g} {LOW_HZ:g}", "let impedance = real(v(vring))", 'echo "fig impedance $&impedance"',
        ".endc", ".end"]
    log = spicerun.run("\n".join(lines) + "\n", str(folder), "feed_noise")
    vectors = jitter.read_raw(os.path.join(folder, "feed_noise.raw"))
    return {"freq": vectors["frequency"], "groups": group_noise(jitter.noise_tree(vectors)),
            "vring": jitter.echoed(log, "vring"), "vgp": jitter.echoed(log, "vgp"),
            "supply": echoed_complex(log), "impedance": jitter.echoed(log, "impedance")}


def vmode_loop(cmode_loop, point, kvco, blocks):
    """The current mode's loop with vmode's Kvco, lock voltage and the logic's vmode pump code."""
    code = modelfit.logic_icp_code(point["band"], DIVIDE, vmode=True)
    return dict(cmode_loop, band=point["band"], vctrl=point["vctrl"], kvco_hz_per_v=kvco, icp_code=code,
                icp_a=float(blocks["icp_a"][code]))


def voltage_mode(folder, vdd, temp, cmode, held, subckts):
    folder.mkdir(parents=True, exist_ok=True)
    point = vmode_lock(folder, vdd, temp, subckts)
    feed = {"mode": "voltage", "band": point["band"], "vctrl": point["vctrl"], "start": point["start"]}
    points = {"op": {}, "vctrl_low": {"vctrl": point["vctrl"] - VCTRL_STEP},
              "vctrl_high": {"vctrl": point["vctrl"] + VCTRL_STEP},
              "vdd_low": {"vdd": vdd - VDD_STEP}, "vdd_high": {"vdd": vdd + VDD_STEP}}
    runs = ring_runs(folder, vdd, temp, feed, points, "sense", subckts=subckts)
    op = runs["op"]
    kvco = (runs["vctrl_high"]["f"] - runs["vctrl_low"]["f"]) / (2 * VCTRL_STEP)
    progress(f"vmode: band {point['band']}, vctrl {point['vctrl']:.4f} V, Kvco {kvco / 1e6:.1f} MHz/V")

    # the loop, pump and filter as in the current mode
    blocks = modelfit.shared_fit("blocks", (vdd, temp), lambda: modelfit.fit_blocks(folder, vdd, temp))
    loop = vmode_loop(cmode["loop"], point, kvco, blocks)

    # ring devices with VRING regulated and decoupled
    terms = ring_terms(folder, vdd, temp, dict(feed, start={"vring": op["vring"], "vgp": op["vgp"]}), op["f"],
                       VMODE_KICK_SPACING, VMODE_KICK_SETTLE, VMODE_KICK_PHASES, subckts)
    progress("vmode: kicks and frozen devices")
    freq = terms["freq"]

    # the regulator, its ladder, the bias and the legs, through the ring's slope against VRING
    load = {"i": held["runs"]["op"]["i_held"], "vring": held["vring"], "g": held["conductance"],
            "g_vdd": held["body_current"]}
    noise = feed_noise(folder, vdd, temp, point["band"], point["vctrl"], load, subckts)
    if not np.allclose(noise["freq"], freq, rtol=1e-9):
        raise CompareError("the vmode noise runs did not use one frequency grid")
    free = {"ring_white": terms["ring_white"], "ring_flicker": terms["ring_flicker"]}
    free |= {group: held["kring"] ** 2 * density / freq ** 2 for group, density in noise["groups"].items()}
    progress("vmode: feed noise")

    error = error_transfer(freq, loop)
    spectra = {name: values * error for name, values in free.items()}
    pump = jitter.pump_noise(str(folder), vdd, temp, loop)
    duty = float(loop["pfd_reset_s"]) * jitter.F_REF
    move = phasenoise.transfers(freq, loop)
    spectra["pump"] = (pump["white"] * duty + pump["flicker"] * duty ** 2) * np.abs(move["pump"]) ** 2
    spectra["resistor"] = (4 * phasenoise.BOLTZMANN * (temp + 273.15) * float(loop["r_ohm"])
                           * np.abs(move["resistor"]) ** 2)

    feeds = ("bias", "vi_source", "regulator", "ladder")
    gains = {label: held["kring"] * value / op["f"] for label, value in noise["supply"].items()}
    f_c, margin = modelfit.crossover(loop["icp_a"], kvco, DIVIDE, loop["r_ohm"], loop["c1_f"], loop["c2_f"])
    figures = {
        "f_ring_mhz": op["f"] / 1e6, "vring_v": op["vring"], "i_core_ma": op["i_core"] * 1e3,
        "power_mw": op["i_supply"] * vdd * 1e3,
        "supply_dc_per_v": math.log(runs["vdd_high"]["f"] / runs["vdd_low"]["f"]) / (2 * VDD_STEP),
        "supply_low_per_v": supply_figure(held["body"], gains["low"]),
        "supply_1mhz_per_v": supply_figure(held["body"], gains["ripple"]),
        "ring_direct_per_v": held["body"],
        "kvco_mhz_per_v": kvco / 1e6, "band": point["band"], "vctrl_v": point["vctrl"],
        "icp_code": loop["icp_code"], "bw_mhz": f_c / 1e6, "pm_deg": margin,
        "feed_vring_v": noise["vring"], "feed_vgp_v": noise["vgp"],
        "vreg_impedance_ohm": noise["impedance"],
        "isf_vring_dc_s_per_c": terms["isf_vring_dc"],
        "isf_vring_dc_expected_s_per_c": -held["kring"] * noise["impedance"] / op["f"],
        "isf_linearity": terms["linearity"], "isf_fit_residual_ps": terms["residual_ps"],
        "isf_steps": terms["steps"],
    }
    for label, offset in OFFSETS.items():
        total = sum(phasenoise.density_at(freq, noise["groups"][group], offset) for group in noise["groups"])
        figures[f"vring_noise_{label}_nv"] = 1e9 * math.sqrt(total)
    figures |= jitter_figures(freq, spectra, feeds)
    figures |= offset_figures(freq, free, feeds)
    return {"loop": loop, "freq": freq, "spectra": spectra, "free": free, "feeds": feeds, "figures": figures}


def held_figures(folder, vdd, temp, held, cmode, subckts):
    """The ring's devices voltage-fed with VRING held exactly, against the same devices current-fed."""
    terms = ring_terms(folder, vdd, temp, held["feed"], held["runs"]["op"]["f"], subckts=subckts)
    figures = {"vring_v": held["vring"], "f_ring_mhz": held["runs"]["op"]["f"] / 1e6,
               "kring_mhz_per_v": held["kring"] / 1e6, "ring_conductance_ms": 1e3 * held["conductance"],
               "ring_direct_per_v": held["body"], "isf_vring_dc_s_per_c": terms["isf_vring_dc"],
               "isf_linearity": terms["linearity"]}
    for label, offset in OFFSETS.items():
        ring = sum(phasenoise.density_at(terms["freq"], terms[name], offset) for name in ("ring_white", "ring_flicker"))
        figures[f"l{label}_ring_dbc"] = 10 * math.log10(ring / 2)
        figures[f"l{label}_ring_over_current_db"] = figures[f"l{label}_ring_dbc"] - cmode["figures"][f"l{label}_ring_dbc"]
    return figures


def differences(current, vmode):
    """vmode less the current mode, for the figures that both print."""
    names = ["rj_ps", "rj_ring_ps", "rj_feed_ps", "power_mw", "supply_dc_per_v", "supply_1mhz_per_v"]
    names += [f"l{label}_{part}" for label in OFFSETS for part in ("dbc", "ring_dbc")]
    return {name.replace("_dbc", "_db") if name.endswith("dbc") else name: vmode[name] - current[name]
            for name in names}


def record(corner, modes, figures):
    return {"corner": corner, "run": f"compare bench at {corner}", "f_low": jitter.F_LOW, "f_high": jitter.F_HIGH,
            "freq": [float(f) for f in modes["current"]["freq"]],
            "modes": {name: {"spectra": {source: [float(v) for v in values]
                                         for source, values in mode["spectra"].items()},
                             "figures": mode["figures"]} for name, mode in modes.items()},
            "figures": figures}


def report(prefix, figures):
    for name, value in figures.items():
        print(f"{prefix}{name} = {value:.6g}", flush=True)


def main():
    folder, vdd, temp = modelfit.environment()
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    subckts = netlist_subckts()

    cmode = current_mode(folder, vdd, temp, corner, subckts)
    print(f"# current mode: the estimate comes from the {cmode['source']}", flush=True)
    report("current_", cmode["figures"])

    held = held_point(folder / "held", vdd, temp, corner, subckts)
    progress(f"held VRING for 750 MHz: {held['vring']:.4f} V")
    report("held_", held_figures(folder / "held", vdd, temp, held, cmode, subckts))
    progress("ring devices with VRING held")

    if "vreg" not in subckts:
        raise CompareError("the netlist has no vreg, so the regulated vmode half was not run")
    vmode = voltage_mode(folder / "vmode", vdd, temp, cmode, held, subckts)
    if cmode["freq"].size != vmode["freq"].size or not np.allclose(cmode["freq"], vmode["freq"], rtol=1e-9):
        raise CompareError("the two modes' spectra are on different grids")
    report("vmode_", vmode["figures"])
    difference = differences(cmode["figures"], vmode["figures"])
    report("difference_", difference)

    figures = {f"{mode}_{name}": value for mode, result in (("current", cmode), ("vmode", vmode))
               for name, value in result["figures"].items()}
    figures |= {f"difference_{name}": value for name, value in difference.items()}
    with open(folder / "comparison.json", "w") as handle:
        json.dump(record(corner, {"current": cmode, "vmode": vmode}, figures), handle)
    print(f"cpu_s = {spicerun.bench_cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (CompareError, jitter.EstimateError, spicerun.SimulationError, measure.MeasureError,
            modelfit.FitError, stimulus.LegError) as error:
        sys.exit(f"compare bench failed: {error}")
