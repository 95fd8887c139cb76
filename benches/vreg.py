"""vreg bench: the fallback mode's regulation loop, current, off leak, reference settling, noise and k."""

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

VCTRL_LOW = 0.45
VCTRL_HEADROOM = 0.5
LOOP_BAND = 10
LOW_MHZ = 400.0
SETTLE_BANDS = (6, 10)
SETTLE_NS = 160.0
NOISE_HZ = (1e5, 1e6)
OFF_VGP = (0.4, 1.2, 0.1)

# Held-VRING ring runs, 20 mV either side of the point, about 15% apart in frequency. The ring started
# from its op is within 0.15% of its settled period from the third cycle, as the ring bench found
HELD_STEP_V = 0.02
HELD_SKIP = 2
HELD_CYCLES = 3
HELD_STEP_S = 8e-12
START_NODE = "xring.ring1"
# band 10 at vmid runs near 600 MHz at every corner, so its runs are sized for 450 MHz, and the runs
# placed at 400 MHz for 250 MHz
NEAR_SLOWEST_HZ = 450e6
FAR_SLOWEST_HZ = 250e6

# A first guess of the ring's load, only for the op that seeds every deck and places the first ring runs
GUESS_LOAD = ((0.8, 0.0), (1.0, 0.9e-3), (1.3, 3.0e-3))

OPTIONS = ".options method=trap reltol=1e-3"


class VregError(RuntimeError):
    pass


# Loop gain from Tian's two injections

def tian_loop_gain(voltage_return, current_return):
    """Loop gain from Middlebrook's voltage and current return ratios (Tian's combination)."""
    tv = np.asarray(voltage_return, dtype=complex)
    ti = np.asarray(current_return, dtype=complex)
    if tv.shape != ti.shape or tv.size == 0:
        raise VregError("the two return ratios differ in length or are empty")
    return (tv * ti - 1) / (tv + ti + 2)


def return_ratios(v_driven, v_return, i_probe):
    """Tv from the voltage run (probe source between the return and the driven side) and Ti from the current run.

    In the voltage run v_driven - v_return is the injection, so Tv = -v_return/v_driven. In the current run
    1 A enters the driven node and i_probe of it flows back into the return side through the probe.
    """
    v_driven = np.asarray(v_driven, dtype=complex)
    v_return = np.asarray(v_return, dtype=complex)
    i_probe = np.asarray(i_probe, dtype=complex)
    if np.any(v_driven == 0) or np.any(i_probe == 1):
        raise VregError("a return ratio divides by zero")
    return -v_return / v_driven, i_probe / (1 - i_probe)


def unity_and_margin(freq, gain):
    """First 0 dB crossing of |T| going down (log-interpolated) and the phase margin there, in degrees."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.size < 2 or freq.size != gain.size:
        raise VregError("the loop gain has fewer than two points or a length unlike its frequencies")
    if np.any(np.diff(freq) <= 0) or not np.all(np.isfinite(gain)):
        raise VregError("frequencies do not increase or the loop gain is not finite")
    mag = 20 * np.log10(np.abs(gain))
    if mag[0] <= 0:
        raise VregError(f"the loop gain starts at {mag[0]:.1f} dB, below unity")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 90:
        raise VregError(f"the loop gain starts at {phase[0]:.0f} degrees, so the loop is positive feedback")
    down = np.nonzero((mag[:-1] > 0) & (mag[1:] <= 0))[0]
    if down.size == 0:
        raise VregError("the loop gain never falls through 0 dB")
    k = down[0]
    share = mag[k] / (mag[k] - mag[k + 1])
    unity = float(np.exp(np.log(freq[k]) + share * (np.log(freq[k + 1]) - np.log(freq[k]))))
    return unity, float(180.0 + phase[k] + share * (phase[k + 1] - phase[k]))


# Ring as a load on VRING

def held_result(t, tap, current, vring):
    """Frequency of the tap and the mean current drawn from the held VRING over whole cycles after the skip."""
    rises = measure.crossings(t, tap, 0.5 * vring, "rise")
    if rises.size < HELD_SKIP + 3:
        raise VregError(f"{rises.size} rising edges at VRING = {vring:.3f} V, need {HELD_SKIP + 3}")
    rises = rises[HELD_SKIP:]
    frequency = (rises.size - 1) / (rises[-1] - rises[0])
    drawn = -measure.average(t, current, rises[0], rises[-1])
    if drawn <= 0:
        raise VregError(f"the ring draws {drawn:.3e} A at VRING = {vring:.3f} V")
    return float(frequency), float(drawn)


def load_points(held):
    """pwl points (VRING, current) of the ring's load: the held runs, a linear fall to zero below, a rise above."""
    points = sorted(held)
    if len(points) < 2:
        raise VregError("fewer than two held runs for the ring's load")
    volts = np.array([p[0] for p in points])
    amps = np.array([p[1] for p in points])
    if np.any(np.diff(volts) <= 0) or np.any(np.diff(amps) <= 0):
        raise VregError("the ring's current does not rise with VRING over the held runs")
    slope_low = (amps[1] - amps[0]) / (volts[1] - volts[0])
    slope_high = (amps[-1] - amps[-2]) / (volts[-1] - volts[-2])
    zero = volts[0] - amps[0] / slope_low
    out = [(zero - 0.3, 0.0), (zero, 0.0)] + list(zip(volts, amps)) + [(volts[-1] + 0.5, amps[-1] + 0.5 * slope_high)]
    return [(float(v), float(i)) for v, i in out]


def load_line(points):
    args = ", ".join(f"{v:.5f}, {i:.6e}" for v, i in points)
    return f"bring_load vring 0 i = pwl(v(vring), {args})"


def voltage_for(held, target_hz):
    """VRING for a ring frequency, from ln f linear in VRING through the two nearest held runs."""
    points = sorted(held)
    if len(points) < 2:
        raise VregError("fewer than two held runs to place a frequency")
    volts = np.array([p[0] for p in points])
    logs = np.log([p[1] for p in points])
    if np.any(np.diff(logs) <= 0):
        raise VregError("the ring's frequency does not rise with VRING over the held runs")
    nearest = np.argsort(np.abs(logs - np.log(target_hz)))[:2]
    (v0, v1), (l0, l1) = volts[sorted(nearest)], logs[sorted(nearest)]
    return float(v0 + (np.log(target_hz) - l0) * (v1 - v0) / (l1 - l0))


def frequency_at(pair, volt):
    """Ring frequency at a VRING, ln f straight through two held runs."""
    if len(pair) != 2 or pair[0][0] == pair[1][0]:
        raise VregError("a frequency is placed from exactly two held runs at different VRING")
    (v0, f0), (v1, f1) = pair
    return float(np.exp(np.log(f0) + (volt - v0) * (np.log(f1) - np.log(f0)) / (v1 - v0)))


# Decks

def bits(band, vdd):
    if not 0 <= band <= 15:
        raise VregError(f"band {band} is outside 0 to 15")
    return [vdd if (band >> bit) & 1 else 0 for bit in range(4)]


def band_lines(band, vdd):
    return [stimulus.line(f"b{bit}", level) for bit, level in enumerate(bits(band, vdd))]


def regulated_circuit(vdd, temp, includes, load, band=LOOP_BAND, fast=0, vctrl=0.9):
    """Bias, VI in vmode, the stopped ring with every leg on, and vreg; the ring's running current is a load.

    vreg drives vgp through vprobe, and iprobe injects into vgp, for Tian's two runs; both are zero at DC.
    """
    lines = [
        "* vreg bench",
        includes,
        stimulus.DRIVER,
        f".temp {temp}",
        f"vdd vdd 0 {vdd}",
        f"vctrl vctrl 0 {vctrl:.5f}",
        stimulus.line("en_bias", vdd),
        stimulus.line("fast", fast),
        stimulus.line("en", vdd),
        stimulus.line("ring_en", 0),
        stimulus.line("all", vdd),
        *band_lines(band, vdd),
        "xbias vdd 0 en_bias fast i_vi i_cp i_reg vmid bias",
        *pumpdiode.diode_lines(),
        "xvi vdd 0 en_bias fast en i_vi vctrl vgp vcas vi",
        "* ring stopped, so its running current is the load below",
        "xring vdd 0 ring_en all all all all vgp vcas vring tap ring_osc",
        "xbuffer vdd 0 ring_en tap clk_out clk_div buffer",
        "cload_clk_out clk_out 0 100f",
        "vsupply vdd vdd_reg 0",
        "xreg vdd_reg 0 en fast b3 b2 b1 b0 i_reg vctrl vring vgo vreg",
        "vprobe vgp vgo dc 0 ac 0",
        "iprobe 0 vgp dc 0 ac 0",
        "cwire_vgp vgp 0 10f",
        load_line(load),
        OPTIONS,
    ]
    return "\n".join(lines).splitlines()


def seeded(deck_text, cards):
    """The deck with .nodeset cards before its control block.

    A cold op here takes some 1000 Newton iterations of gmin stepping, about 4 CPU-s, and the noise
    analysis's own op does not converge from cold at all. Every regulated deck has the same nodes,
    so the cards of one op seed all of them.
    """
    circuit, rest = spicerun.circuit_lines(deck_text)
    return "\n".join(circuit + ["* operating point guess"] + cards + rest) + "\n"


# vctrl at 0.45 V, halfway (within 3 mV of vmid at every corner) and vdd - 0.5 V. Every point of this
# circuit takes gmin stepping, also from nodesets or the last point of a sweep, so the points are few.
SWEEP_STEPS = 2


def sweep_deck(vdd, temp, includes, load, bands, top):
    """vctrl swept from 0.45 V to vdd - 0.5 V at each band."""
    step = (top - VCTRL_LOW) / SWEEP_STEPS
    control = [".control", "set wr_singlescale", "set wr_vecnames"]
    for band in bands:
        control += [f"alter vs_b{bit} dc = {level}" for bit, level in enumerate(bits(band, vdd))]
        control += [f"dc vctrl {VCTRL_LOW} {top + step / 2:.5f} {step:.5f}",
                    f"wrdata sweep_b{band}.txt v(vring) i(vsupply)"]
    return "\n".join(regulated_circuit(vdd, temp, includes, load) + control + [".endc", ".end", ""])


def sweep_figures(vctrl, vring, current, vmid, top):
    """VRING at vmid, k from vmid to either end, and the larger supply current of the two ends."""
    vctrl, vring, current = (np.asarray(x, dtype=float) for x in (vctrl, vring, current))
    if vctrl.size < 3 or not vctrl.size == vring.size == current.size:
        raise VregError("the sweep has fewer than three points or ragged columns")
    if abs(vctrl[0] - VCTRL_LOW) > 1e-6 or abs(vctrl[-1] - top) > 1e-6 or np.any(np.diff(vctrl) <= 0):
        raise VregError(f"the sweep runs from {vctrl[0]:.4f} to {vctrl[-1]:.4f} V, not {VCTRL_LOW} to {top:.4f} V")
    if not vctrl[0] < vmid < vctrl[-1]:
        raise VregError(f"vmid of {vmid:.4f} V is outside the sweep")
    middle = float(np.interp(vmid, vctrl, vring))
    k_low = (middle - vring[0]) / (vmid - vctrl[0])
    k_high = (vring[-1] - middle) / (vctrl[-1] - vmid)
    return {"vring": middle, "k": [float(k_low), float(k_high)], "current": float(max(current[0], current[-1]))}


def read_sweep(path, vmid, top):
    table = read_table(path, ["v(vring)", "i(vsupply)"], scale="v-sweep")
    return sweep_figures(table["v-sweep"], table["v(vring)"], table["i(vsupply)"], vmid, top)


def seed_op(vdd, temp, includes, folder):
    """nodeset cards from one cold op of the regulated circuit, and the bias's vmid and VRING there."""
    circuit, _ = spicerun.circuit_lines("\n".join(regulated_circuit(vdd, temp, includes, list(GUESS_LOAD))
                                                  + [".end"]))
    log = spicerun.run(spicerun.operating_point_deck(circuit), folder, "seed")
    values = {}
    for name in ("vmid", "vring"):
        found = re.findall(rf"^{name} = (\S+)$", log, re.M)
        if len(found) != 1:
            raise VregError(f"seed: the op printed no single {name}")
        values[name] = float(found[0])
    if not 0.3 * vdd < values["vmid"] < 0.7 * vdd:
        raise VregError(f"seed: vmid of {values['vmid']:.4f} V is far from mid-supply")
    return spicerun.nodeset_cards(log), values["vmid"], values["vring"]


def held_deck(vdd, temp, includes, volts, name, slowest_hz):
    """The running ring with its core node held at each voltage in turn, every leg off."""
    lines = [
        "* vreg bench, ring at held VRING",
        includes,
        stimulus.DRIVER,
        f".temp {temp}",
        f"vdd vdd 0 {vdd}",
        stimulus.line("en", vdd),
        stimulus.line("all", vdd),
        f"vgp vgp 0 {vdd}",
        f"vcas vcas 0 {vdd - 0.6:.3f}",
        f"vheld vring 0 {volts[0]:.5f}",
        "xring vdd 0 en all all all all vgp vcas vring tap ring_osc",
        "xbuffer vdd 0 en tap clk_out clk_div buffer",
        "cload_clk_out clk_out 0 100f",
        f".ic v({START_NODE})=0",
        OPTIONS,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for index, volt in enumerate(volts):
        stop = (HELD_SKIP + HELD_CYCLES + 1) / slowest_hz
        lines += [f"alter vheld dc = {volt:.5f}", f"tran {HELD_STEP_S:.1e} {stop:.4e} 0 {HELD_STEP_S:.1e}",
                  f"wrdata {name}_{index}.txt v(tap) i(vheld)", "destroy all"]
    return "\n".join(lines + [".endc", ".end", ""])


def held_runs(vdd, temp, includes, volts, folder, name, slowest_hz):
    spicerun.run(held_deck(vdd, temp, includes, volts, name, slowest_hz), folder, name)
    out = []
    for index, volt in enumerate(volts):
        wave = spicerun.read_wrdata(os.path.join(folder, f"{name}_{index}.txt"), ["v(tap)", "i(vheld)"])
        frequency, current = held_result(wave["time"], wave["v(tap)"], wave["i(vheld)"], volt)
        out.append((volt, frequency, current))
    return out


def loop_deck(vdd, temp, includes, load, band, vctrl, name, noise=False):
    """Tian's voltage and current injections at vgp, then (optionally) the noise at VRING."""
    control = [".control", "set wr_singlescale", "set wr_vecnames",
        "op", 'echo "fig op $&v(vring) $&v(vgp)"',
        "alter vprobe acmag = 1", "ac dec 20 1e5 1e9",
        "let tv_re = real(v(vgp))", "let tv_im = imag(v(vgp))",
        "let rv_re = real(v(vgo))", "let rv_im = imag(v(vgo))",
        f"wrdata {name}_v.txt tv_re tv_im rv_re rv_im",
        "alter vprobe acmag = 0", "alter iprobe acmag = 1", "ac dec 20 1e5 1e9",
        "let ip_re = real(i(vprobe))", "let ip_im = imag(i(vprobe))",
        f"wrdata {name}_i.txt ip_re ip_im",
        "alter iprobe acmag = 0",
    ]
    if noise:
        # the spectrum is the plot before the integrated noise
        control += ["noise v(vring) vprobe dec 10 1e4 1e7", "setplot previous",
                    f"wrdata {name}_n.txt onoise_spectrum"]
    control += [".endc", ".end", ""]
    return "\n".join(regulated_circuit(vdd, temp, includes, load, band=band, vctrl=vctrl) + control)


def read_table(path, columns, scale="frequency"):
    """A wrdata table written with wr_singlescale and wr_vecnames, its first column the scale."""
    if not os.path.exists(path):
        raise VregError(f"no table {path}")
    with open(path) as handle:
        rows = [line.split() for line in handle if line.strip()]
    if len(rows) < 3:
        raise VregError(f"{path}: fewer than 2 data rows")
    header = [word.lower() for word in rows[0]]
    if header[0] != scale:
        raise VregError(f"{path}: first column is {header[0]}, not {scale}")
    try:
        table = np.array(rows[1:], dtype=float)
    except ValueError:
        raise VregError(f"{path}: ragged or non-numeric rows")
    if table.ndim != 2 or table.shape[1] != len(header) or not np.all(np.isfinite(table)):
        raise VregError(f"{path}: rows do not match the header or hold NaN")
    out = {scale: table[:, 0]}
    for column in columns:
        if column.lower() not in header:
            raise VregError(f"{path}: no column {column}")
        out[column] = table[:, header.index(column.lower())]
    return out


def loop_point(vdd, temp, includes, load, band, vctrl, folder, name, cards, noise=False):
    log = spicerun.run(seeded(loop_deck(vdd, temp, includes, load, band, vctrl, name, noise), cards), folder, name)
    found = re.findall(r"^fig op (\S+) (\S+)$", log, re.M)
    if len(found) != 1:
        raise VregError(f"{name}: no operating point line")
    volt = read_table(os.path.join(folder, f"{name}_v.txt"), ["tv_re", "tv_im", "rv_re", "rv_im"])
    current = read_table(os.path.join(folder, f"{name}_i.txt"), ["ip_re", "ip_im"])
    if not np.array_equal(volt["frequency"], current["frequency"]):
        raise VregError(f"{name}: the two injections ran on different frequencies")
    tv, ti = return_ratios(volt["tv_re"] + 1j * volt["tv_im"], volt["rv_re"] + 1j * volt["rv_im"],
                           current["ip_re"] + 1j * current["ip_im"])
    unity, margin = unity_and_margin(volt["frequency"], tian_loop_gain(tv, ti))
    result = {"vring": float(found[0][0]), "vgp": float(found[0][1]), "unity": unity, "margin": margin}
    if noise:
        spectrum = read_table(os.path.join(folder, f"{name}_n.txt"), ["onoise_spectrum"])
        result["noise"] = [density_at(spectrum["frequency"], spectrum["onoise_spectrum"], hz) for hz in NOISE_HZ]
    return result


def density_at(freq, density, hz):
    """Noise density at hz, interpolated on log-log axes."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if not freq[0] <= hz <= freq[-1]:
        raise VregError(f"{hz:g} Hz is outside the noise run ({freq[0]:g} to {freq[-1]:g} Hz)")
    if np.any(density <= 0):
        raise VregError("the noise density is not positive")
    return float(np.exp(np.interp(np.log(hz), np.log(freq), np.log(density))))


def settle_deck(vdd, temp, includes, load, vmid, start_ns, step_ns, stop_ns):
    """Four-band step up and back with fast high; the logic's band lines switch at start and start + step."""
    first, second = SETTLE_BANDS
    lines = [line for line in regulated_circuit(vdd, temp, includes, load, band=first, fast=vdd, vctrl=vmid)
             if not line.startswith(tuple(f"vs_b{bit} " for bit in range(4)))]
    for bit in range(4):
        low, high = bits(first, vdd)[bit], bits(second, vdd)[bit]
        if low == high:
            lines.append(f"vs_b{bit} s_b{bit} 0 {low}")
        else:
            lines.append(f"vs_b{bit} s_b{bit} 0 pwl(0 {low} {start_ns}n {low} {start_ns + 0.1}n {high} "
                         f"{start_ns + step_ns}n {high} {start_ns + step_ns + 0.1}n {low})")
    control = [".control", "set wr_singlescale", "set wr_vecnames", f"tran 0.2n {stop_ns}n 0 0.5n",
               "wrdata settle.txt v(xreg.vcf)", ".endc", ".end", ""]
    return "\n".join(lines + control)


def settle_error(t, v, moments, finals):
    """Largest |v - final| at each moment, in volts."""
    errors = []
    for moment, final in zip(moments, finals):
        if not t[0] <= moment <= t[-1]:
            raise VregError(f"{moment:.3e} s is outside the run")
        errors.append(abs(float(np.interp(moment, t, v)) - final))
    if not errors:
        raise VregError("no settling moment")
    return max(errors)


def off_deck(vdd, temp, includes, vmid):
    """vreg with en low beside the running bias; vgp swept by a source, VRING held where the ring sits."""
    low, high, step = OFF_VGP
    lines = [
        "* vreg bench, off leak",
        includes,
        stimulus.DRIVER,
        f".temp {temp}",
        f"vdd vdd 0 {vdd}",
        f"vctrl vctrl 0 {vmid:.5f}",
        stimulus.line("en_bias", vdd),
        stimulus.line("fast", 0),
        stimulus.line("en", 0),
        *band_lines(15, vdd),
        "xbias vdd 0 en_bias fast i_vi i_cp i_reg vmid bias",
        *pumpdiode.diode_lines(),
        "xmvi_load i_vi i_vi vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58",
        f"vring vring 0 {0.6 * vdd:.4f}",
        f"vgp vgp 0 {low}",
        "vleak vgp vgo 0",
        "xreg vdd 0 en fast b3 b2 b1 b0 i_reg vctrl vring vgo vreg",
        OPTIONS,
        ".control",
        f"dc vgp {low} {high + step / 2:.3f} {step}",
        "let leak = vecmax(abs(i(vleak)))",
        'echo "fig leak $&leak"',
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("vreg bench: SIGNOFF_DIR is not set (run it through signoff sim)")
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    top = vdd - VCTRL_HEADROOM
    try:
        includes = spicerun.include_lines()

        # the ring's load around band 10 (the seed's VRING, within k times 30 mV of vmid's) and around 400 MHz
        cards, vmid, centre = seed_op(vdd, temp, includes, folder)
        near = held_runs(vdd, temp, includes, [centre - HELD_STEP_V, centre + HELD_STEP_V], folder, "held_b10",
                         NEAR_SLOWEST_HZ)
        low_volt = voltage_for([(v, f) for v, f, _ in near], LOW_MHZ * 1e6)
        far = held_runs(vdd, temp, includes, [low_volt - HELD_STEP_V, low_volt + HELD_STEP_V], folder, "held_low",
                        FAR_SLOWEST_HZ)

        # ln f bends down towards the ring's threshold, so a point placed from the runs near band 10 can land
        # well under 400 MHz; when 400 MHz lies more than 10% outside the pair, one more pair is run where
        # the first pair places it
        if not far[0][1] / 1.1 < LOW_MHZ * 1e6 < far[1][1] * 1.1:
            low_volt = voltage_for([(v, f) for v, f, _ in far], LOW_MHZ * 1e6)
            far = held_runs(vdd, temp, includes, [low_volt - HELD_STEP_V, low_volt + HELD_STEP_V], folder,
                            "held_low2", FAR_SLOWEST_HZ)
        held = near + far
        load = load_points([(v, i) for v, _, i in held])
        low_volt = voltage_for([(v, f) for v, f, _ in held], LOW_MHZ * 1e6)

        # bands 0 and 15 over vctrl
        spicerun.run(seeded(sweep_deck(vdd, temp, includes, load, (0, 15), top), cards), folder, "sweep")
        band0, band15 = (read_sweep(os.path.join(folder, f"sweep_b{band}.txt"), vmid, top) for band in (0, 15))
        ks = band0["k"] + band15["k"]
        if min(ks) <= 0:
            raise VregError(f"k is not positive everywhere ({', '.join(f'{k:.3f}' for k in ks)})")
        current = max(band0["current"], band15["current"])

        # the band and vctrl that put VRING at the 400 MHz point
        step = (band15["vring"] - band0["vring"]) / 15
        low_band = int(np.clip(round((low_volt - band0["vring"]) / step), 0, 15))
        low_vctrl = float(np.clip(vmid + (low_volt - band0["vring"] - low_band * step) / np.mean(ks), VCTRL_LOW, top))

        loop_b10 = loop_point(vdd, temp, includes, load, LOOP_BAND, vmid, folder, "loop_b10", cards, noise=True)
        loop_low = loop_point(vdd, temp, includes, load, low_band, low_vctrl, folder, "loop_low", cards)

        log = spicerun.run(off_deck(vdd, temp, includes, vmid), folder, "off")
        found = re.findall(r"^fig leak (\S+)$", log, re.M)
        if len(found) != 1:
            raise VregError("off: no leak line")
        leak = float(found[0])

        # reference settling: finals from operating points with fast high at both bands
        start_ns, step_ns = 30.0, 250.0
        control = [".control"]
        for band in SETTLE_BANDS:
            control += [f"alter vs_b{bit} dc = {level}" for bit, level in enumerate(bits(band, vdd))]
            control += ["op", f'echo "fig vcf {band} $&v(xreg.vcf) $&i(vsupply)"']
        circuit = regulated_circuit(vdd, temp, includes, load, fast=vdd, vctrl=vmid)
        text = "\n".join(circuit + control + [".endc", ".end", ""])
        found = {band: (vcf, supply) for band, vcf, supply in
                 re.findall(r"^fig vcf (\d+) (\S+) (\S+)$", spicerun.run(seeded(text, cards), folder, "finals"), re.M)}
        if sorted(found) != sorted(str(band) for band in SETTLE_BANDS):
            raise VregError("finals: the reference lines are missing")
        finals = [float(found[str(band)][0]) for band in SETTLE_BANDS]
        current_fast = max(float(found[str(band)][1]) for band in SETTLE_BANDS)
        stop_ns = start_ns + step_ns + SETTLE_NS + 10
        spicerun.run(seeded(settle_deck(vdd, temp, includes, load, vmid, start_ns, step_ns, stop_ns),
                            cards), folder, "settle")
        wave = spicerun.read_wrdata(os.path.join(folder, "settle.txt"), ["v(xreg.vcf)"])
        moments = [(start_ns + SETTLE_NS) * 1e-9, (start_ns + step_ns + SETTLE_NS) * 1e-9]
        settle = settle_error(wave["time"], wave["v(xreg.vcf)"], moments, [finals[1], finals[0]])
    except (spicerun.SimulationError, measure.MeasureError, VregError, ValueError) as error:
        print(f"vreg bench failed: {error}", file=sys.stderr)
        sys.exit(1)

    worse = min((loop_b10, loop_low), key=lambda r: r["unity"])
    print(f"loop_unity_b10_mhz = {loop_b10['unity'] / 1e6:.2f}")
    print(f"loop_margin_b10_deg = {loop_b10['margin']:.1f}")
    print(f"loop_unity_low_mhz = {loop_low['unity'] / 1e6:.2f}")
    print(f"loop_margin_low_deg = {loop_low['margin']:.1f}")
    print(f"low_point_band = {low_band}")
    print(f"low_point_vctrl_v = {low_vctrl:.3f}")
    print(f"low_point_vring_v = {loop_low['vring']:.3f}")
    print(f"low_point_ring_mhz = {frequency_at([(v, f) for v, f, _ in far], loop_low['vring']) / 1e6:.1f}")
    print(f"vring_b10_v = {loop_b10['vring']:.3f}")
    print(f"loop_unity_mhz = {worse['unity'] / 1e6:.2f}")
    print(f"loop_margin_deg = {min(loop_b10['margin'], loop_low['margin']):.1f}")
    print(f"current_ma = {current * 1e3:.3f}")
    print(f"current_fast_ma = {current_fast * 1e3:.3f}")
    print(f"off_leak_ua = {leak * 1e6:.3e}")
    print(f"settle_mv = {settle * 1e3:.3f}")
    print(f"noise_100khz_nv = {loop_b10['noise'][0] * 1e9:.2f}")
    print(f"noise_1mhz_nv = {loop_b10['noise'][1] * 1e9:.2f}")
    print(f"k_min = {min(ks):.4f}")
    print(f"k_max = {max(ks):.4f}")
    print(f"k_ratio = {max(ks) / min(ks):.3f}")
    print(f"cpu_s = {spicerun.bench_cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
