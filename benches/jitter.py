"""Random-jitter estimate at 750 MHz from .noise and the ring's impulse sensitivity, and the ripple jitter.

ngspice has no periodic noise analysis and its devices are silent in transient, so every figure
here is an estimate from simulated sensitivities and device noise, never a noisy run.
"""

import json
import math
import os
import re
import resource
import sys

import numpy as np

BENCHES = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, BENCHES)

import measure  # noqa: E402
import phasenoise  # noqa: E402
import pumpdiode  # noqa: E402
import spicerun  # noqa: E402
import stimulus  # noqa: E402

F_REF = 50e6
F_LOW = 10e3
F_HIGH = 25e6
NOISE_SWEEP = "dec 20 1k 100meg"
LEGS = 19

# ring runs
START = 15e-9
SENSE_CYCLES = 20
SENSE_STEPS = 100
VCTRL_STEP = 0.01
VDD_STEP = 0.01
CLK_DIV_LOAD = "20f"

# impulse sensitivity
ISF_STEPS = 100
RING_KICKS = 32
DOUBLE_EVERY = 8
KICK_SPACING = 5
SETTLE_PERIODS = 2
KICK_CHARGE = 4e-15
KICK_EDGE = 4e-12
KICK_TOP = 6e-12
STAGES = 5

# supply ripple, amplitude of the sine
RIPPLE_V = 0.02
RIPPLE_HZ = 1e6

# The divider and buffers are not simulated for noise. Their line of the budget is carried as it stands.
DIVIDER_ALLOWANCE_PS = 2.0

OPTIONS = ".options method=trap reltol=1e-3"


class EstimateError(RuntimeError):
    pass


# netlist helpers

def subckt_ports(name):
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path or not os.path.isfile(path):
        raise EstimateError("SIGNOFF_NETLIST is not set or missing (run through signoff sim)")
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name:
                return [word.lower() for word in words[2:]]
    raise EstimateError(f"no subckt {name} in {path}")


def instance(label, subckt, nets):
    """An instance line that connects the subckt's ports by name, so a changed port order is harmless."""
    ports = subckt_ports(subckt)
    missing = [port for port in ports if port not in nets]
    if missing:
        raise EstimateError(f"{subckt} has ports {', '.join(missing)} that this deck does not drive")
    return f"{label} {' '.join(str(nets[port]) for port in ports)} {subckt}"


def band_bits(band):
    if not 0 <= int(band) <= 15:
        raise EstimateError(f"band {band} is outside 0 to 15")
    return {f"b{bit}": (int(band) >> bit) & 1 for bit in range(4)}


def read_raw(path):
    """Vectors of an ngspice ascii raw file with one real plot."""
    if not os.path.isfile(path):
        raise EstimateError(f"no raw file {path}")
    with open(path) as handle:
        text = handle.read()
    head, marker, body = text.partition("\nValues:\n")
    if not marker:
        raise EstimateError(f"{path}: no Values section")
    if re.search(r"^Flags:.*complex", head, re.M):
        raise EstimateError(f"{path}: complex data, expected real")
    count = re.search(r"^No\. Variables:\s*(\d+)", head, re.M)
    points = re.search(r"^No\. Points:\s*(\d+)", head, re.M)
    if not count or not points:
        raise EstimateError(f"{path}: no variable or point count")
    count, points = int(count.group(1)), int(points.group(1))
    names = re.findall(r"^\s+\d+\s+(\S+)\s+\S+", head.partition("\nVariables:\n")[2], re.M)
    if len(names) != count:
        raise EstimateError(f"{path}: {len(names)} variable names for {count} variables")
    words = body.split()
    if len(words) != points * (count + 1):
        raise EstimateError(f"{path}: {len(words)} values for {points} points of {count} variables")
    try:
        table = np.array(words, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise EstimateError(f"{path}: non-numeric values")
    if not np.all(np.isfinite(table)):
        raise EstimateError(f"{path}: NaN or infinite values")
    return {name: table[:, k] for k, name in enumerate(names)}


def _parent(name, present):
    """The device total that a contribution belongs to, or None for a device total itself."""
    base = name.rsplit(".", 1)[0]
    if base in present:
        return base
    base = name.rsplit("_", 1)[0]
    if base != name and base in present:
        return base
    return None


def noise_tree(vectors):
    """Per-device output noise powers (V^2/Hz) and their flicker parts from a noise1 plot.

    MOS devices appear as onoise.m.NAME with parts NAME.id, NAME.1overf and so on, and resistors
    as onoise_r.NAME with parts NAME_thermal and NAME_1overf.
    """
    names = [name for name in vectors
             if name.startswith(("onoise.", "onoise_")) and name != "onoise_spectrum"
             and not name.startswith("onoise_total")]
    if not names:
        raise EstimateError("the noise plot has no per-device contributions (pts_per_summary not set)")
    present = set(names)
    devices = {}
    for name in names:
        if _parent(name, present) is None:
            devices[name[len("onoise") + 1:]] = {"total": vectors[name] ** 2, "flicker": 0.0 * vectors[name]}
    for name in names:
        parent = _parent(name, present)
        if parent is not None and name[len(parent) + 1:] == "1overf":
            devices[parent[len("onoise") + 1:]]["flicker"] = vectors[name] ** 2

    # Every device must be in the sum, or a group would read low
    if "onoise_spectrum" not in vectors:
        raise EstimateError("the noise plot has no onoise_spectrum")
    total = sum(device["total"] for device in devices.values())
    reference = vectors["onoise_spectrum"] ** 2
    if not np.allclose(total, reference, rtol=0.02, atol=0):
        raise EstimateError("per-device noise does not add up to the total")
    return devices


# decks

def ring_deck(vdd, temp, band, vctrl, body, title):
    """Bias, vi and ring with the real feed, the buffer on the tap and the divider's input as a load."""
    bits = band_bits(band)
    nets = {"vdd": "vdd", "vss": "0", "en": "hi", "fast": "lo", "vmode": "0", "i_vi": "i_vi", "i_cp": "i_cp",
            "i_reg": "i_reg", "vmid": "vmid", "vctrl": "vctrl", "vgp": "vgp", "vcas": "vcas"}
    ring_nets = {"vdd": "vdd_ring", "vss": "0", "en": "en", "vgp": "vgp", "vcas": "vcas", "vring": "vring",
                 "tap": "tap"}
    ring_nets |= {name: ("hi" if level else "lo") for name, level in bits.items()}
    lines = [
        f"* {title}",
        spicerun.include_lines(),
        stimulus.DRIVER,
        f".temp {temp}",
        f"vdd vdd 0 {vdd}",
        "* the ring's own supply current is I_core, the feed of every source leg",
        "vcore vdd vdd_ring 0",
        f"vctrl vctrl 0 {vctrl:.5f}",
        stimulus.line("hi", vdd),
        stimulus.line("lo", 0),
        stimulus.line("en", vdd),
        instance("xbias", "bias", nets),
        "* the pump's input diode, and vreg with en low",
        *pumpdiode.diode_lines(),
        stimulus.vreg_off(fast="lo"),
        instance("xvi", "vi", nets | {"en": "en"}),
        instance("xring", "ring_osc", ring_nets),
        "xbuffer vdd 0 hi tap clk_out clk_div buffer",
        "cload_clk_out clk_out 0 100f",
        f"cload_clk_div clk_div 0 {CLK_DIV_LOAD}  $ the first divider cell's clock gates",
        "cwire_vgp vgp 0 10f",
        "* en high from the operating point, because the cascode bias settles slowly; ring1 starts low",
        ".ic v(xring.ring1)=0",
        OPTIONS,
        body,
        ".end",
    ]
    return "\n".join(lines) + "\n"


def sensitivity_runs(folder, vdd, temp, band, vctrl, f_out):
    """Frequency, I_core and VRING at the operating point and at vctrl and vdd moved either way."""
    points = {
        "op": (vdd, vctrl),
        "vctrl_low": (vdd, vctrl - VCTRL_STEP), "vctrl_high": (vdd, vctrl + VCTRL_STEP),
        "vdd_low": (vdd - VDD_STEP, vctrl), "vdd_high": (vdd + VDD_STEP, vctrl),
    }
    period = 1.0 / f_out
    step = period / SENSE_STEPS
    stop = START + (SENSE_CYCLES + 3) * period * 1.1
    control = [".control", "set wr_singlescale", "set wr_vecnames"]
    for label, (supply, control_v) in points.items():
        control += [f"alter vdd dc={supply:.4f}", f"alter vctrl dc={control_v:.5f}",
                    f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
                    f"wrdata sense_{label}.txt v(tap) v(vring) i(vcore)", "destroy all"]
    control += ["rusage all", ".endc"]
    spicerun.run(ring_deck(vdd, temp, band, vctrl, "\n".join(control), "ring sensitivity runs"),
                 folder, "sense")

    results = {}
    for label in points:
        data = spicerun.read_wrdata(os.path.join(folder, f"sense_{label}.txt"),
                                    ["v(tap)", "v(vring)", "i(vcore)"])
        results[label] = ring_point(data)
    return results


def supply_sensitivity(points):
    """d ln f / d vdd (1/V) from the ring runs at vdd - VDD_STEP and vdd + VDD_STEP."""
    try:
        low, high = points["vdd_low"]["f"], points["vdd_high"]["f"]
    except (KeyError, TypeError):
        raise EstimateError("the supply pair needs vdd_low and vdd_high runs with a frequency each")
    if not all(isinstance(f, (int, float)) and math.isfinite(f) and f > 0 for f in (low, high)):
        raise EstimateError(f"the supply pair's frequencies {low!r} and {high!r} are not usable")
    return math.log(high / low) / (2 * VDD_STEP)


def ring_point(data):
    time = data["time"]
    settled = time >= START
    vring = float(np.mean(data["v(vring)"][settled]))
    rises = measure.crossings(time, data["v(tap)"], 0.5 * vring, "rise")
    rises = rises[rises >= START]
    if rises.size < 5:
        raise EstimateError(f"only {rises.size} ring cycles after {START:g} s")
    frequency = (rises.size - 1) / (rises[-1] - rises[0])

    # Means over whole cycles, from rise to rise. The supply pin also carries the n-well's edge
    # currents, which cancel only when both ends of the window fall at the same point of the cycle.
    def cycle_mean(values):
        charge = np.concatenate(([0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(time))))
        return float((np.interp(rises[-1], time, charge) - np.interp(rises[0], time, charge))
                     / (rises[-1] - rises[0]))

    i_core = cycle_mean(data["i(vcore)"])
    vring = cycle_mean(data["v(vring)"])
    if not i_core > 0:
        raise EstimateError(f"I_core of {i_core:g} A is not positive")
    return {"f": frequency, "i_core": i_core, "vring": vring}


def kick_schedule(period, spacing=KICK_SPACING, phases=RING_KICKS):
    """Kicks into the ring node, each eighth one followed by a doubled kick, then kicks from VRING into it.

    The node kicks stand for the NMOS, whose channel noise flows from the node to ground, and the
    pair kicks for the PMOS, whose channel noise moves charge from VRING into the node.
    """
    plan = []
    for k in range(phases):
        plan.append(("node", KICK_CHARGE, k / phases))
        # a doubled kick right after its single partner, at the same point of the cycle
        if k % DOUBLE_EVERY == 0:
            plan.append(("double", 2 * KICK_CHARGE, k / phases))
    plan += [("pair", KICK_CHARGE, k / phases) for k in range(phases)]
    first = START + 3 * period
    return [{"time": first + (k * spacing + phase) * period, "family": family, "charge": charge}
            for k, (family, charge, phase) in enumerate(plan)]


def kick_source(label, plus, minus, kicks):
    """One PWL current from plus to minus with a trapezoid of the given charge at each kick time."""
    points = ["0 0"]
    for kick in kicks:
        height = kick["charge"] / (KICK_EDGE + KICK_TOP)
        start = kick["time"] - 0.5 * KICK_TOP - KICK_EDGE
        for offset, value in ((0, 0), (KICK_EDGE, height), (KICK_EDGE + KICK_TOP, height),
                              (2 * KICK_EDGE + KICK_TOP, 0)):
            points.append(f"{start + offset:.6e} {value:.6e}")
    # A probe outside the signal path: it carries no current between the kicks
    return f"{label} {plus} {minus} pwl({' '.join(points)})"


def isf_run(folder, vdd, temp, band, vctrl, f_ring, deck=None, spacing=KICK_SPACING, settle=SETTLE_PERIODS,
            phases=RING_KICKS):
    """The kick transient and its sensitivities. deck(body, title), when given, replaces ring_deck at
    this point, for a ring fed another way, and spacing and settle (periods) suit its slowest node."""
    period = 1.0 / f_ring
    kicks = kick_schedule(period, spacing, phases)
    stop = kicks[-1]["time"] + (spacing + 1) * period
    step = period / ISF_STEPS
    sources = [kick_source("ikick_node", "0", "xring.ring3", [k for k in kicks if k["family"] != "pair"]),
               kick_source("ikick_pair", "vring", "xring.ring3", [k for k in kicks if k["family"] == "pair"])]
    vectors = "v(tap) v(xring.ring2) v(xring.ring3) v(vring)"
    body = "\n".join(sources + [
        ".control", "set wr_singlescale", "set wr_vecnames",
        f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
        "rusage all",
        f"wrdata isf.txt {vectors}",
        ".endc"])
    if deck is None:
        text = ring_deck(vdd, temp, band, vctrl, body, "ring impulse sensitivity")
    else:
        text = deck(body, "ring impulse sensitivity")
    log = spicerun.run(text, folder, "isf")
    data = spicerun.read_wrdata(os.path.join(folder, "isf.txt"), vectors.split())
    return analyse_isf(data, kicks, period, settle), spicerun.stats(log)


def analyse_isf(data, kicks, period, settle=SETTLE_PERIODS):
    time = data["time"]
    settled = time >= START
    level = 0.5 * float(np.mean(data["v(vring)"][settled]))
    rises = measure.crossings(time, data["v(tap)"], level, "rise")
    rises = rises[rises >= START]
    times = np.array([kick["time"] for kick in kicks])
    shifts, phases, residual = phasenoise.kick_shifts(rises, times, settle * period)

    def select(family):
        return np.array([k for k, kick in enumerate(kicks) if kick["family"] == family])

    result = {"residual_s": residual, "rises": int(rises.size)}
    for family in ("node", "pair"):
        chosen = select(family)
        # bias points just before each kick
        before = times[chosen] - 0.5 * KICK_TOP - KICK_EDGE - 1e-12
        result[family] = {
            "phase": phases[chosen], "h": shifts[chosen] / KICK_CHARGE,
            "bias": {name: np.interp(before, time, data[f"v({node})"])
                     for name, node in (("ring2", "xring.ring2"), ("ring3", "xring.ring3"), ("vring", "vring"))},
        }

    # Linearity: each doubled kick against the single kick just before it, as one regression
    double = select("double")
    single = shifts[double - 1]
    result["linearity"] = float(np.dot(shifts[double], single) / (2 * np.dot(single, single)))
    return result


def device_noise(folder, vdd, temp, node_bias, pair_bias):
    """Channel noise of stage 3's NMOS and PMOS, each frozen at the bias points of its own kicks."""
    ring_lines = ring_device_lines()
    lines = [
        "* ring devices frozen at points of the cycle",
        spicerun.include_lines(),
        f".temp {temp}",
        "vinput input 0 dc 0 ac 1",
        "rinput input 0 1k",
        f"vbody body 0 {vdd}",
        "vsum sum 0 0",
        "hsense out 0 vsum 1",
    ]
    for kind, bias in (("n", node_bias), ("p", pair_bias)):
        for k in range(len(bias["ring2"])):
            gate, drain, source = bias["ring2"][k], bias["ring3"][k], bias["vring"][k]
            lines += [f"vg{kind}{k} g{kind}{k} 0 {gate:.6f}", f"vd{kind}{k} d{kind}{k} sum {drain:.6f}"]
            if kind == "n":
                lines.append(ring_lines["n"].format(k=k, d=f"dn{k}", g=f"gn{k}", s="0", b="0"))
            else:
                lines.append(f"vs{k} s{k} 0 {source:.6f}")
                lines.append(ring_lines["p"].format(k=k, d=f"dp{k}", g=f"gp{k}", s=f"s{k}", b="body"))
    lines += [".control", f"noise v(out) vinput {NOISE_SWEEP} 1", "setplot previous", "set filetype=ascii",
              "write ring_noise.raw", ".endc", ".end"]
    spicerun.run("\n".join(lines) + "\n", folder, "ring_noise")
    vectors = read_raw(os.path.join(folder, "ring_noise.raw"))
    devices = noise_tree(vectors)
    freq = vectors["frequency"]

    result = {"freq": freq}
    for kind, bias in (("n", node_bias), ("p", pair_bias)):
        count = len(bias["ring2"])
        white = np.full((count, freq.size), np.nan)
        flicker = np.full((count, freq.size), np.nan)
        for name, device in devices.items():
            match = re.match(rf"m\.x{kind}(\d+)\.", name)
            if match:
                k = int(match.group(1))
                flicker[k] = device["flicker"]
                white[k] = np.clip(device["total"] - device["flicker"], 0, None)
        if np.isnan(white).any():
            raise EstimateError(f"the noise plot lacks some frozen {kind}fet devices")
        result[kind] = {"white": white, "flicker": flicker}
    return result


def ring_phase_noise(freq, f_out, isf, noise):
    """White and flicker S_phi (rad^2/Hz) of the free-running ring's own devices, all five stages."""
    node, pair = isf["node"], isf["pair"]

    # The NMOS pulls its noise out of the node, so it sees the node kicks with the sign turned
    n_white, n_flicker = phasenoise.modulated_phase_noise(freq, f_out, node["phase"], -node["h"],
                                                          noise["n"]["white"], noise["n"]["flicker"])
    p_white, p_flicker = phasenoise.modulated_phase_noise(freq, f_out, pair["phase"], pair["h"],
                                                          noise["p"]["white"], noise["p"]["flicker"])
    return STAGES * (n_white + p_white), STAGES * (n_flicker + p_flicker)


def ring_device_lines(path=stimulus.LEG_SCHEMATIC):
    """Stage 3's NMOS and PMOS lines, copied from the ring's schematic with their nodes replaced.

    The extracted ring splits each stage into renumbered fingers, so the device as designed comes
    from the schematic.
    """
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise EstimateError(f"cannot read the ring's schematic: {error}")
    lines = {}
    for kind, label in (("n", "xmnr3"), ("p", "xmpr3")):
        match = re.search(rf"^{label}\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(.*)$", text, re.M | re.I)
        if not match:
            raise EstimateError(f"no device {label} in the ring netlist")
        model, rest = match.group(5), match.group(6).split("$")[0].strip()
        lines[kind] = f"x{kind}{{k}} {{d}} {{g}} {{s}} {{b}} {model} {rest}"
    return lines


def current_path_circuit(vdd, temp, loop, vring):
    """Bias, vi and the 4 + band source legs into the core node held at vring by vheld, as deck lines
    up to the .control block, with a unit AC source on vctrl."""
    bits = band_bits(loop["band"])
    nets = {"vdd": "vdd", "vss": "0", "en": "hi", "fast": "lo", "vmode": "0", "i_vi": "i_vi", "i_cp": "i_cp",
            "i_reg": "i_reg", "vmid": "vmid", "vctrl": "vctrl", "vgp": "vgp", "vcas": "vcas"}

    # Legs in the ring's order: four base legs, then 1, 2, 4 and 8 for the band bits
    selects = ["vcas"] * 4
    for bit, count in enumerate((1, 2, 4, 8)):
        selects += ["vcas" if bits[f"b{bit}"] else "hi"] * count
    legs = [f"xleg{k} vdd vgp {select} vring_held {stimulus.LEG_COPY}" for k, select in enumerate(selects)]
    if len(legs) != LEGS:
        raise EstimateError("leg count does not match the ring")
    try:
        legs.insert(0, stimulus.leg_copy())
    except stimulus.LegError as error:
        raise EstimateError(str(error))

    return [
        "* current path into the core node held at its operating voltage",
        spicerun.include_lines(),
        stimulus.DRIVER,
        f".temp {temp}",
        f"vdd vdd 0 {vdd}",
        f"vctrl vctrl 0 dc {loop['vctrl']:.5f} ac 1",
        stimulus.line("hi", vdd),
        stimulus.line("lo", 0),
        instance("xbias", "bias", nets),
        "* the pump's input diode, and vreg with en low",
        *pumpdiode.diode_lines(),
        stimulus.vreg_off(fast="lo", vring="vring_held"),
        instance("xvi", "vi", nets),
        *legs,
        "cwire_vgp vgp 0 30f  $ the ring's and the route's estimates",
        f"vheld vring_held 0 {vring:.5f}",
        "hsense out 0 vheld 1",
    ]


def current_path_noise(folder, vdd, temp, loop, vring):
    """Fractional I_core noise (1/Hz) of bias, and of vi with the source legs, with VRING held.

    Returns freq (Hz), i_core (A), per_vdd (I_core's change per volt of vdd at 1 MHz, A/V), groups
    (bias and vi_source, each a fractional density on freq) and top (group, device, 1/Hz at 1 MHz).
    """
    lines = current_path_circuit(vdd, temp, loop, vring) + [
        ".control", "op", 'echo "fig i_core $&i(vheld)"',
        f"noise v(out) vctrl {NOISE_SWEEP} 1", "setplot previous", "set filetype=ascii",
        "write path_noise.raw",
        "* the feed's answer to vdd at the ripple frequency, with every filter in place",
        "alter vctrl acmag=0", "alter vdd acmag=1", f"ac lin 1 {RIPPLE_HZ:g} {RIPPLE_HZ:g}",
        'let per_vdd = mag(i(vheld))', 'echo "fig i_core_per_vdd $&per_vdd"', ".endc", ".end",
    ]
    log = spicerun.run("\n".join(lines) + "\n", folder, "path_noise")
    i_core = echoed(log, "i_core")
    if not i_core > 0:
        raise EstimateError(f"held core node draws {i_core:g} A from the legs")
    vectors = read_raw(os.path.join(folder, "path_noise.raw"))
    devices = noise_tree(vectors)
    groups = {"bias": 0.0, "vi_source": 0.0}
    for name, device in devices.items():
        group = "bias" if ".xbias." in f".{name}" else "vi_source"
        groups[group] = groups[group] + device["total"]
    at_1mhz = {name: float(np.interp(1e6, vectors["frequency"], device["total"])) / i_core ** 2
               for name, device in devices.items()}
    top = []
    for group in groups:
        members = [name for name in at_1mhz if (".xbias." in f".{name}") == (group == "bias")]
        top += [(group, name, at_1mhz[name]) for name in sorted(members, key=lambda name: -at_1mhz[name])[:3]]
    return {"freq": vectors["frequency"], "i_core": i_core, "per_vdd": echoed(log, "i_core_per_vdd"),
            "groups": {name: value / i_core ** 2 for name, value in groups.items()}, "top": top}


def check_path_noise(path):
    if not isinstance(path, dict):
        raise EstimateError("the current-path noise is not a dict")
    missing = [key for key in ("freq", "i_core", "per_vdd", "groups", "top") if key not in path]
    if missing:
        raise EstimateError(f"the current-path noise lacks {', '.join(missing)}")
    if sorted(path["groups"]) != ["bias", "vi_source"]:
        raise EstimateError(f"the current-path groups are {sorted(path['groups'])}, not bias and vi_source")
    freq = np.asarray(path["freq"], dtype=float)
    for group, density in path["groups"].items():
        phasenoise.spectrum(freq, density, f"current-path group {group}")
    for key in ("i_core", "per_vdd"):
        if not isinstance(path[key], (int, float)) or not math.isfinite(path[key]) or path[key] < 0:
            raise EstimateError(f"current-path {key} = {path[key]!r} is not a usable number")
    return path


def pump_noise(folder, vdd, temp, loop):
    """Output current noise of the pump with UP and DN both on, vctrl held at the operating point."""
    code = loop["icp_code"]
    if code not in range(16):
        raise EstimateError(f"pump code {code!r} is not 0 to 15")
    nets = {"vdd": "vdd", "vss": "0", "en": "hi", "fast": "lo", "preset": "lo", "i_vi": "i_vi",
            "i_cp": "i_cp", "i_reg": "i_reg", "vmid": "vmid", "up": "hi", "upb": "lo", "dn": "hi", "dnb": "lo",
            "vctrl": "vctrl_held", "vc1": "vc1_held"}
    nets |= {f"icp{bit}": ("hi" if (code >> bit) & 1 else "lo") for bit in range(4)}
    lines = [
        "* charge pump with both sides on, as during the PFD's reset pulse",
        spicerun.include_lines(),
        stimulus.DRIVER,
        f".temp {temp}",
        f"vdd vdd 0 {vdd}",
        "vinput input 0 dc 0 ac 1",
        "rinput input 0 1k",
        stimulus.line("hi", vdd),
        stimulus.line("lo", 0),
        instance("xbias", "bias", nets),
        "XMvi_load i_vi i_vi vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ the vi's input diode",
        stimulus.reg_load(),
        instance("xcp", "cp", nets),
        f"vheld vctrl_held 0 {loop['vctrl']:.5f}",
        f"vc1 vc1_held 0 {loop['vctrl']:.5f}",
        "hsense out 0 vheld 1",
        ".control", "op", 'echo "fig i_net $&i(vheld)"',
        f"noise v(out) vinput {NOISE_SWEEP} 1", "setplot previous", "set filetype=ascii",
        "write pump_noise.raw", ".endc", ".end",
    ]
    log = spicerun.run("\n".join(lines) + "\n", folder, "pump_noise")
    vectors = read_raw(os.path.join(folder, "pump_noise.raw"))
    devices = noise_tree(vectors)
    total = sum(device["total"] for device in devices.values())
    flicker = sum(device["flicker"] for device in devices.values())
    return {"freq": vectors["frequency"], "white": np.clip(total - flicker, 0, None), "flicker": flicker,
            "i_net": echoed(log, "i_net")}


def echoed(log_text, name):
    match = re.search(rf"^fig {name} (\S+)\s*$", log_text, re.M)
    if not match:
        raise EstimateError(f"the log has no figure {name}")
    try:
        value = float(match.group(1))
    except ValueError:
        raise EstimateError(f"figure {name} is not a number ({match.group(1)})")
    if not math.isfinite(value):
        raise EstimateError(f"figure {name} is not finite")
    return value


# estimate

def check_loop(loop):
    needed = ("f_out", "n", "band", "vctrl", "kvco_hz_per_v", "icp_a", "icp_code", "r_ohm", "c1_f", "c2_f",
              "pfd_reset_s")
    if not isinstance(loop, dict):
        raise EstimateError("loop must be a dict")
    missing = [key for key in needed if key not in loop]
    if missing:
        raise EstimateError(f"loop has no {', '.join(missing)}")
    for key in needed:
        value = loop[key]
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise EstimateError(f"loop {key} = {value!r} is not a usable number")


def estimate(folder, vdd, temp, loop, path_noise=None):
    """Random jitter at f_out by source, and the ripple jitter, for the loop described in loop.

    loop holds f_out, n, band, vctrl, kvco_hz_per_v, icp_a, icp_code, r_ohm, c1_f, c2_f and pfd_reset_s.
    The simulations run in folder through $SIGNOFF_HEADER and $SIGNOFF_NETLIST. path_noise, when
    given, replaces current_path_noise with the same arguments and the same keys in its result.
    """
    check_loop(loop)
    os.makedirs(folder, exist_ok=True)
    f_out = float(loop["f_out"])
    band, vctrl = int(loop["band"]), float(loop["vctrl"])
    cpu_start = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    # sensitivities of the ring with its feed
    points = sensitivity_runs(folder, vdd, temp, band, vctrl, f_out)
    op = points["op"]
    alpha = (math.log(points["vctrl_high"]["f"] / points["vctrl_low"]["f"])
             / math.log(points["vctrl_high"]["i_core"] / points["vctrl_low"]["i_core"]))
    kvdd = (points["vdd_high"]["f"] - points["vdd_low"]["f"]) / (2 * VDD_STEP)

    # Grözing and Berroth's R = I/(g_m V) of the ring's own current law, from the same pair
    reduction = (math.log(points["vctrl_high"]["vring"] / points["vctrl_low"]["vring"])
                 / math.log(points["vctrl_high"]["i_core"] / points["vctrl_low"]["i_core"]))

    # impulse sensitivity and device noise over the cycle
    isf, isf_stats = isf_run(folder, vdd, temp, band, vctrl, op["f"])
    node, pair = isf["node"], isf["pair"]
    noise = device_noise(folder, vdd, temp, node["bias"], pair["bias"])
    freq = noise["freq"]

    error = np.abs(phasenoise.transfers(freq, loop)["vco"]) ** 2
    white, flicker = ring_phase_noise(freq, f_out, isf, noise)
    spectra = {"ring_white": white * error, "ring_flicker": flicker * error}

    # current path
    path = check_path_noise((path_noise or current_path_noise)(folder, vdd, temp, loop, op["vring"]))
    if not np.allclose(path["freq"], freq, rtol=1e-9):
        raise EstimateError("the noise runs did not use one frequency grid")
    for group, fractional in path["groups"].items():
        spectra[group] = phasenoise.current_phase_noise(freq, f_out, alpha, fractional) * error

    # pump, filter resistor
    pump = pump_noise(folder, vdd, temp, loop)
    duty = float(loop["pfd_reset_s"]) * F_REF
    gated = pump["white"] * duty + pump["flicker"] * duty ** 2
    move = phasenoise.transfers(freq, loop)
    spectra["pump"] = gated * np.abs(move["pump"]) ** 2
    thermal = 4 * phasenoise.BOLTZMANN * (temp + 273.15) * float(loop["r_ohm"])
    spectra["resistor"] = thermal * np.abs(move["resistor"]) ** 2

    jitter = {name: 1e12 * phasenoise.rms_jitter(freq, density, f_out, F_LOW, F_HIGH)
              for name, density in spectra.items()}
    groups = {
        "ring": math.hypot(jitter["ring_white"], jitter["ring_flicker"]),
        "bias": jitter["bias"],
        "vi_source": jitter["vi_source"],
        "pump_filter": math.hypot(jitter["pump"], jitter["resistor"]),
        "divider": DIVIDER_ALLOWANCE_PS,
    }
    total, percent = phasenoise.shares(groups)
    sources = {"ring flicker": jitter["ring_flicker"], "ring white": jitter["ring_white"],
               "bias": jitter["bias"], "vi and source": jitter["vi_source"],
               "pump": jitter["pump"], "filter resistor": jitter["resistor"]}

    ripple = phasenoise.ripple_jitter(kvdd, RIPPLE_V, RIPPLE_HZ, f_out, loop)
    h_dc, h_rms = phasenoise.isf_stats(node["phase"], node["h"])
    pair_dc, pair_rms = phasenoise.isf_stats(pair["phase"], pair["h"])
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - cpu_start

    figures = {
        "rj_ps": total,
        "rj_ring_ps": groups["ring"],
        "rj_ring_flicker_ps": jitter["ring_flicker"],
        "rj_ring_white_ps": jitter["ring_white"],
        "rj_bias_ps": groups["bias"],
        "rj_vi_source_ps": groups["vi_source"],
        "rj_pump_filter_ps": groups["pump_filter"],
        "rj_pump_ps": jitter["pump"],
        "rj_resistor_ps": jitter["resistor"],
        "rj_divider_ps": groups["divider"],
        "ripple_jitter_ps": 1e12 * ripple,
        "f_ring_mhz": op["f"] / 1e6,
        "i_core_ma": op["i_core"] * 1e3,
        "vring_v": op["vring"],
        "alpha": alpha,
        "current_mode_r": reduction,
        "kvdd_mhz_per_v": kvdd / 1e6,
        "supply_sensitivity_per_v": supply_sensitivity(points),
        "isf_dc_s_per_c": h_dc,
        "isf_rms_s_per_c": h_rms,
        "isf_pair_dc_s_per_c": pair_dc,
        "isf_pair_rms_s_per_c": pair_rms,
        "isf_vring_dc_s_per_c": h_dc - pair_dc,
        "isf_vring_dc_expected_s_per_c": -alpha / op["i_core"],
        "isf_linearity": isf["linearity"],
        "isf_fit_residual_ps": 1e12 * isf["residual_s"],
        "isf_steps": isf_stats["steps"],
        "path_bias_1mhz_per_hz": float(np.interp(1e6, freq, path["groups"]["bias"])),
        "path_vi_source_1mhz_per_hz": float(np.interp(1e6, freq, path["groups"]["vi_source"])),
        "path_i_core_ma": path["i_core"] * 1e3,
        "kvdd_path_1mhz_mhz_per_v": alpha * f_out * path["per_vdd"] / path["i_core"] / 1e6,
        "pump_net_ua": pump["i_net"] * 1e6,
        "cpu_s": cpu,
    }
    figures |= {f"share_{name}_pct": value for name, value in percent.items()}
    return {"figures": figures, "freq": freq, "spectra": spectra, "sources": sources,
            "largest": phasenoise.largest(groups), "largest_source": phasenoise.largest(sources),
            "path_top": path["top"]}


def save_spectra(path, result, corner, run, loop=None):
    """Write the spectra and figures as JSON, with the loop they went through when given. Returns the record."""
    record = {"corner": corner, "run": run, "f_low": F_LOW, "f_high": F_HIGH,
              "freq": [float(f) for f in result["freq"]],
              "spectra": {name: [float(v) for v in values] for name, values in result["spectra"].items()},
              "figures": result["figures"]}
    if loop is not None:
        record["loop"] = {key: (int(value) if key in ("n", "band", "icp_code") else float(value))
                          for key, value in loop.items()}
    with open(path, "w") as handle:
        json.dump(record, handle)
    return record


def report(result):
    figures = result["figures"]
    print("# random jitter at 750 MHz, 10 kHz to 25 MHz: an estimate from .noise and the ring's")
    print("# impulse sensitivity (ngspice devices are silent in transient); divider and buffers are")
    print(f"# the budget's {DIVIDER_ALLOWANCE_PS} ps allowance, not simulated")
    for group, name, value in result["path_top"]:
        print(f"# current path at 1 MHz, {group}: {name} {value:.3g}/Hz")
    print(f"# largest group: {result['largest']}; largest single source: {result['largest_source']}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


# development entry

# Nominal loop for a run outside the model bench. The band and the first vctrl come from the ring
# bench, and the PFD's reset pulse from its note.
NOMINAL = {"f_out": 750e6, "n": 15, "kvco_hz_per_v": 440e6, "icp_a": 20e-6, "icp_code": 6, "r_ohm": 24e3,
           "c1_f": 20e-12, "c2_f": 0.5e-12}
START_POINT = {"tt": (10, 0.87, 215e-12), "ss": (11, 0.86, 272e-12), "ff": (7, 0.87, 172e-12)}
SEARCH_RUNS = 4


def find_vctrl(folder, vdd, temp, band, vctrl, f_target):
    """vctrl for f_target in the band, by secant steps on short ring runs."""
    known = []
    for attempt in range(SEARCH_RUNS):
        f = sensitivity_point(folder, vdd, temp, band, vctrl, f_target, f"search{attempt}")
        known.append((vctrl, f))
        print(f"# search: vctrl {vctrl:.4f} V gives {f / 1e6:.2f} MHz")
        if abs(f / f_target - 1) < 0.002:
            return vctrl
        if len(known) == 1:
            vctrl += (f_target - f) / NOMINAL["kvco_hz_per_v"]
        else:
            (v1, f1), (v2, f2) = known[-2], known[-1]
            if f2 == f1:
                break
            vctrl = v2 + (f_target - f2) * (v2 - v1) / (f2 - f1)
        if not 0.3 < vctrl < vdd - 0.3:
            break

    # The estimate scales to f_target, so the nearest run will do when it is within 1%
    best_vctrl, best_f = min(known, key=lambda point: abs(point[1] - f_target))
    if abs(best_f / f_target - 1) < 0.01:
        return best_vctrl
    raise EstimateError(f"no vctrl gives {f_target / 1e6:.0f} MHz in band {band} "
                        f"(nearest {best_f / 1e6:.1f} MHz at {best_vctrl:.3f} V)")


def sensitivity_point(folder, vdd, temp, band, vctrl, f_out, name):
    period = 1.0 / f_out
    step = period / 50
    stop = START + 12 * period
    body = "\n".join([".control", "set wr_singlescale", "set wr_vecnames",
                      f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
                      f"wrdata {name}.txt v(tap) v(vring) i(vcore)", ".endc"])
    spicerun.run(ring_deck(vdd, temp, band, vctrl, body, "vctrl search"), folder, name)
    data = spicerun.read_wrdata(os.path.join(folder, f"{name}.txt"), ["v(tap)", "v(vring)", "i(vcore)"])
    return ring_point(data)["f"]


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
        corner = os.environ.get("SIGNOFF_CORNER", "tt")
    except (KeyError, ValueError) as err:
        raise EstimateError(f"SIGNOFF_DIR, SIGNOFF_VDD and SIGNOFF_TEMP must be set ({err})")
    band, vctrl, reset = START_POINT.get(corner, START_POINT["tt"])
    vctrl = find_vctrl(folder, vdd, temp, band, vctrl, NOMINAL["f_out"])
    loop = NOMINAL | {"band": band, "vctrl": vctrl, "pfd_reset_s": reset}
    print(f"# loop: band {band}, vctrl {vctrl:.4f} V, N {loop['n']}, Kvco {loop['kvco_hz_per_v'] / 1e6:.0f} MHz/V, "
          f"I_cp {loop['icp_a'] * 1e6:.0f} uA, reset pulse {reset * 1e12:.0f} ps")
    result = estimate(folder, vdd, temp, loop)
    save_spectra(os.path.join(folder, "phase_noise.json"), result, corner,
                 f"signoff sim signoff/pll.toml jitter --corner {corner}")
    report(result)


if __name__ == "__main__":
    try:
        main()
    except (EstimateError, spicerun.SimulationError, measure.MeasureError, phasenoise.NoiseError) as error:
        print(f"jitter estimate failed: {error}", file=sys.stderr)
        sys.exit(1)
