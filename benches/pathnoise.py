"""Current-path noise bench: fractional I_core noise from the bias and from the VI with the source legs."""

import os
import re
import sys

import numpy as np

BENCHES = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, BENCHES)

import pumpdiode  # noqa: E402
import spicerun  # noqa: E402
import stimulus  # noqa: E402

VCTRL_LOW = 0.45
VCTRL_HEADROOM = 0.5
BAND = 10
REPORT_HZ = 1e6
UNIT = 1e-15

# The ring's core node sits near 0.6 vdd at 750 MHz (1.08 V at tt). The source legs are saturated there,
# so the held voltage only sets their drain and barely moves I_core.
VRING_SHARE = 0.6

# VI sinks on the gate line, read over vctrl for their saturation margin
SINKS = ("xmfix", "xmgm")
SINK_MODEL = "msky130_fd_pr__nfet_01v8"
MARGIN_POINTS = 9

# vmode's gate line, held from 0.35 to 1.4 V in 50 mV steps, because vreg puts it near 1.39 V for
# band 0 at 0.45 V at ff, 125 C, 1.71 V
VMODE_VGP = (0.35, 1.4, 0.05)

# Top-level instances of the noise deck and the group each one belongs to
GROUPS = {"xbias": "bias", "xvi": "vi_source", "xleg": "vi_source", "xd_": "bench", "xmcp_load": "bench",
          "xmreg_load": "bench", "xreg": "vi_source"}

# A device's own noise reaches the output through the noise1 plot that .noise writes when its
# pts_per_summary argument is given: one vector for each noise generator of each device.
SUMMARY_PREFIXES = ("onoise.", "onoise_")
TOTAL_NAMES = ("onoise_spectrum", "onoise_total")


class NoiseError(RuntimeError):
    pass


# vctrl onto the bias's own vmid at the operating point, for a deck given vctrl None
AT_VMID = ["op", "let vm = v(vmid)", "alter vctrl dc = $&vm"]


def legs_for(band):
    return 4 + band


def circuit(vdd, temp, includes, vctrl, legs, vi_supply, vmode="0"):
    """Bias, pump load, VI and source legs into a held core node; vctrl carries the AC drive."""
    lines = [includes, stimulus.DRIVER, f".temp {temp}", f"vdd vdd 0 {vdd}"]
    if vi_supply != "vdd":
        lines.append(f"vvi {vi_supply} 0 {vdd}")
    lines += [
        f"vctrl vctrl 0 dc {0.5 * vdd if vctrl is None else vctrl:.4f} ac 1",
        stimulus.line("en", vdd),
        stimulus.line("fast", 0),
        "xbias vdd 0 en fast i_vi i_cp i_reg vmid bias",
        "* the pump's input diode, so the bias sees its usual load on i_cp",
        *pumpdiode.diode_lines(),
        "* vreg with en low on i_reg, vgp and the core node, or in vmode its input diode alone",
        stimulus.vreg_off(vring="core") if vmode == "0" else stimulus.reg_load(),
        f"xvi {vi_supply} 0 en fast {vmode} i_vi vctrl vgp vcas vi",
        "cwire_vgp vgp 0 10f",
    ]
    lines.append(stimulus.leg_copy())
    lines += [f"xleg{index} {vi_supply} vgp vcas core {stimulus.LEG_COPY}" for index in range(1, legs + 1)]
    lines.append(f"vcore core 0 {VRING_SHARE * vdd:.4f}")
    return lines


def deck(vdd, temp, band, vctrl, includes, raw_name):
    lines = [
        "* current-path noise of bias, vi and the source legs",
        *circuit(vdd, temp, includes, vctrl, legs_for(band), "vdd_vi"),
        "* I_core as a voltage for the noise analysis",
        "hcore core_out 0 vcore 1",
        ".control",
        *(AT_VMID if vctrl is None else []),
        "op",
        'echo "fig i_core $&i(vcore)"',
        'echo "fig i_supply_vi $&i(vvi)"',
        "* the default sparse solver stays on, because KLU breaks .noise",
        "noise v(core_out) vctrl dec 20 1k 100meg 1",
        "setplot previous",
        "set filetype=ascii",
        f"write {raw_name}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_raw(path):
    """Vectors of an ascii raw file with one real plot, as a dict of arrays."""
    if not os.path.exists(path):
        raise NoiseError(f"no raw file {path}")
    with open(path, errors="replace") as handle:
        lines = handle.read().splitlines()

    def header(key):
        for line in lines:
            if line.startswith(key):
                try:
                    return int(line.split(":", 1)[1])
                except ValueError:
                    break
        raise NoiseError(f"{path}: no '{key}' line")

    count, points = header("No. Variables:"), header("No. Points:")
    if "Variables:" not in lines or "Values:" not in lines:
        raise NoiseError(f"{path}: no variable or value section")
    start = lines.index("Variables:") + 1
    names = []
    for line in lines[start:start + count]:
        words = line.split()
        if len(words) < 2:
            raise NoiseError(f"{path}: garbled variable line '{line}'")
        names.append(words[1])
    tokens = " ".join(lines[lines.index("Values:") + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise NoiseError(f"{path}: {len(tokens)} values for {points} points of {count} vectors")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise NoiseError(f"{path}: non-numeric values")
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"{path}: NaN or infinite values")
    return dict(zip(names, table.T))


def device_of(name):
    """Instance path of a noise generator's device: the subcircuit instances in its name."""
    path = [part for part in name.split(".")[1:] if part.startswith("x")]
    if not path:
        raise NoiseError(f"no device in noise vector {name}")
    return ".".join(path)


def group_of(device):
    top = device.split(".")[0]
    for prefix, group in GROUPS.items():
        if top.startswith(prefix):
            return group
    raise NoiseError(f"device {device} belongs to no group")


def split_by_device(vectors):
    """Power spectra (A^2/Hz) of every device, from the leaf generators of the noise1 plot."""
    for key in ("frequency", "onoise_spectrum"):
        if key not in vectors:
            raise NoiseError(f"the noise plot has no {key}")
    generators = [name for name in vectors
                  if name.startswith(SUMMARY_PREFIXES) and name not in TOTAL_NAMES]
    if not generators:
        raise NoiseError("the noise plot has no per-device vectors (pts_per_summary not given?)")

    # a device total also has its generators listed, so only names that prefix no other are summed
    ordered = sorted(generators)
    leaves = [name for index, name in enumerate(ordered)
              if not (index + 1 < len(ordered) and ordered[index + 1].startswith((name + ".", name + "_")))]
    devices = {}
    for name in leaves:
        device = device_of(name)
        devices[device] = devices.get(device, 0.0) + vectors[name] ** 2

    total = vectors["onoise_spectrum"] ** 2
    summed = sum(devices.values())
    if np.any(np.abs(summed - total) > 0.01 * total + 1e-40):
        raise NoiseError("the per-device spectra do not add up to onoise_spectrum")
    return devices


def fractional_split(vectors, i_core):
    """Frequency, fractional spectra (1/Hz) by group and by device, for an I_core read in amperes."""
    if not np.isfinite(i_core) or i_core == 0:
        raise NoiseError(f"I_core is {i_core}")
    frequency = vectors["frequency"]
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise NoiseError("the noise frequencies do not increase")
    devices = {name: power / i_core ** 2 for name, power in split_by_device(vectors).items()}
    groups = {"bias": np.zeros(frequency.size), "vi_source": np.zeros(frequency.size),
              "bench": np.zeros(frequency.size)}
    for name, spectrum in devices.items():
        groups[group_of(name)] += spectrum
    return {"frequency": frequency, "groups": groups, "devices": devices}


def at(frequency, spectrum, point):
    """A spectrum at one frequency, interpolated in log-log."""
    if point < frequency[0] or point > frequency[-1]:
        raise NoiseError(f"{point:g} Hz is outside the noise sweep")
    if np.any(spectrum <= 0):
        raise NoiseError("a noise spectrum is zero or negative")
    return float(np.exp(np.interp(np.log(point), np.log(frequency), np.log(spectrum))))


def echoed(log_text, name):
    match = re.search(rf"^fig {name} (\S+)\s*$", log_text, re.MULTILINE)
    if not match:
        raise NoiseError(f"the log has no figure {name}")
    try:
        value = float(match.group(1))
    except ValueError:
        raise NoiseError(f"figure {name} is not a number ({match.group(1)})")
    if not np.isfinite(value):
        raise NoiseError(f"figure {name} is {value}")
    return value


def current_path_noise(folder, vdd, temp, band=BAND, vctrl=None, includes=None, name="pathnoise"):
    """Runs .noise of bias, vi and the source legs, and returns the fractional I_core spectra.

    The result holds frequency (Hz), groups (bias, vi_source, bench) and devices, each a fractional
    spectrum in 1/Hz, with i_core and i_supply_vi in amperes.
    """
    if includes is None:
        includes = spicerun.include_lines()
    raw_name = name + ".raw"
    log_text = spicerun.run(deck(vdd, temp, band, vctrl, includes, raw_name), folder, name)
    i_core = echoed(log_text, "i_core")
    result = fractional_split(read_raw(os.path.join(folder, raw_name)), i_core)
    result["i_core"] = i_core
    result["i_supply_vi"] = -echoed(log_text, "i_supply_vi") - i_core
    return result


def margin_points(vdd):
    return list(np.linspace(VCTRL_LOW, vdd - VCTRL_HEADROOM, MARGIN_POINTS))


def tuning_deck(vdd, temp, includes, vctrl_points, margin_vctrl=()):
    """I_unit over vctrl, the sinks' V_DS and V_DSAT over vctrl, and the gate line's -3 dB with every leg on."""
    lines = [
        "* vi tuning and gate-line bandwidth",
        *circuit(vdd, temp, includes, None, legs_for(15), "vdd"),
        "ifilter i_vi 0 dc 0 ac 0",
        ".control",
        *AT_VMID,
        "ac dec 40 1meg 2g",
        "let gain = mag(i(vcore))",
        "let gain_low = gain[0]",
        "meas ac gate_hz when gain=gain_low*0.7071 fall=1",
        'echo "fig gate_hz $&gate_hz"',
        "* the fixed share's filter, driven by a small current on the bias line",
        "alter vctrl ac=0",
        "alter ifilter ac=1e-7",
        "ac dec 40 100 10meg",
        "let ratio = mag(v(xvi.gfix) / v(xvi.nref))",
        "meas ac filter_hz when ratio=0.7071 fall=1",
        'echo "fig filter_hz $&filter_hz"',
    ]
    for index, value in enumerate(vctrl_points):
        setting = AT_VMID if value is None else [f"alter vctrl dc={value:.4f}"]
        lines += [*setting, "op", f'echo "fig i_core_{index} $&i(vcore)"']
    for index, value in enumerate(margin_vctrl):
        lines += [f"alter vctrl dc={value:.4f}", "op"]
        for sink in SINKS:
            device = f"@m.xvi.{sink}.{SINK_MODEL}"
            lines.append(f'echo "fig {sink}_{index} $&{device}[vds] $&{device}[vdsat]"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def vmode_deck(vdd, temp, includes):
    """The VI in vmode with every leg on and the gate line held by a swept source, as vreg's OTA holds it.

    The held gate line stands for vreg, so the deck keeps only vreg's input diode on i_reg.
    """
    lines = [
        "* vi in vmode, gate line held",
        *circuit(vdd, temp, includes, None, legs_for(15), "vdd", vmode="vmode"),
        stimulus.line("vmode", vdd),
        f"vhold vgp 0 dc {VMODE_VGP[0]}",
        ".control",
        *AT_VMID,
        f"dc vhold {VMODE_VGP[0]} {VMODE_VGP[1]} {VMODE_VGP[2]}",
        "let load = abs(vhold#branch)",
        "let load_max = vecmax(load)",
        'echo "fig vmode_load $&load_max"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def sink_margins(log_text, margin_vctrl):
    """Least V_DS - V_DSAT of each sink over the vctrl points, with the vctrl where it falls."""
    if not margin_vctrl:
        raise NoiseError("no vctrl points for the sink margin")
    worst = {}
    for sink in SINKS:
        for index, vctrl in enumerate(margin_vctrl):
            match = re.search(rf"^fig {sink}_{index} (\S+) (\S+)\s*$", log_text, re.MULTILINE)
            if not match:
                raise NoiseError(f"the log has no V_DS and V_DSAT of {sink} at vctrl {vctrl:.3f} V")
            try:
                vds, vdsat = float(match.group(1)), float(match.group(2))
            except ValueError:
                raise NoiseError(f"V_DS or V_DSAT of {sink} is not a number ({match.group(0)})")
            if not (np.isfinite(vds) and np.isfinite(vdsat)) or vdsat <= 0:
                raise NoiseError(f"{sink} at vctrl {vctrl:.3f} V has V_DS {vds} and V_DSAT {vdsat}")
            if sink not in worst or vds - vdsat < worst[sink][0]:
                worst[sink] = (vds - vdsat, vctrl)
    return worst


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as err:
        raise NoiseError(f"SIGNOFF_DIR, SIGNOFF_VDD and SIGNOFF_TEMP must be set ({err})")
    os.makedirs(folder, exist_ok=True)

    result = current_path_noise(folder, vdd, temp)
    frequency, groups, devices = result["frequency"], result["groups"], result["devices"]
    bias = at(frequency, groups["bias"], REPORT_HZ)
    vi_source = at(frequency, groups["vi_source"], REPORT_HZ)
    shares = {name: at(frequency, spectrum, REPORT_HZ) for name, spectrum in devices.items()}
    total = sum(shares.values())
    largest = max(shares, key=shares.get)

    # tuning and gate-line bandwidth
    points = (VCTRL_LOW, None, vdd - VCTRL_HEADROOM)
    margin_vctrl = margin_points(vdd)
    log_text = spicerun.run(tuning_deck(vdd, temp, spicerun.include_lines(), points, margin_vctrl),
                            folder, "tuning")
    currents = [echoed(log_text, f"i_core_{index}") for index in range(len(points))]
    margins = sink_margins(log_text, margin_vctrl)
    weakest = min(margins, key=lambda sink: margins[sink][0])

    vmode_load = echoed(spicerun.run(vmode_deck(vdd, temp, spicerun.include_lines()), folder, "vmode"), "vmode_load")

    for name in sorted(shares, key=shares.get, reverse=True)[:8]:
        print(f"# {name}: {shares[name] / UNIT:.3f}e-15/Hz, {100 * shares[name] / total:.1f}%")
    print(f"# largest device: {largest}")
    for sink, (margin, vctrl) in margins.items():
        print(f"# {sink}: V_DS - V_DSAT {margin:.3f} V at vctrl {vctrl:.3f} V")
    print(f"bias_noise = {bias / UNIT:.4f}")
    print(f"vi_source_noise = {vi_source / UNIT:.4f}")
    print(f"largest_device_pct = {100 * shares[largest] / total:.2f}")
    print(f"bench_noise = {at(frequency, groups['bench'] + 1e-40, REPORT_HZ) / UNIT:.3g}")
    print(f"i_unit_ua = {1e6 * result['i_core'] / legs_for(BAND):.2f}")
    print(f"vi_supply_ma = {1e3 * result['i_supply_vi']:.4f}")
    print(f"i_unit_low_ratio = {currents[0] / currents[1]:.4f}")
    print(f"i_unit_high_ratio = {currents[2] / currents[1]:.4f}")
    print(f"gate_line_mhz = {1e-6 * echoed(log_text, 'gate_hz'):.1f}")
    print(f"filter_khz = {1e-3 * echoed(log_text, 'filter_hz'):.2f}")
    print(f"vi_sink_margin_v = {margins[weakest][0]:.4f}")
    print(f"vmode_vgp_load_ua = {1e6 * vmode_load:.3g}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, NoiseError, stimulus.LegError) as error:
        print(f"pathnoise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
