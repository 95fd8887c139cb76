"""Pump bench: reference spur from the pump's ripple on vctrl and the ring's gain at 750 MHz."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import loop  # noqa: E402
import measure  # noqa: E402
import modelfit  # noqa: E402
import pumpdiode  # noqa: E402
import ring  # noqa: E402
import spicerun  # noqa: E402
import stimulus  # noqa: E402

F_REF = 50e6
T_REF = 1 / F_REF
N_CODE = 7
N_DIV = 8 + N_CODE
TARGET = N_DIV * F_REF
VCTRL_LOW = 0.45
HEADROOM = 0.5

# ring runs
# The buffer is not a cell of this bench, so its input is a capacitor on the tap. With the buffer
# cell in its place (tt, band 8 at 0.909 V) the ring ran at 749.8 MHz, against 749.6 MHz here.
BUFFER_INPUT = 10e-15
SEARCH_CYCLES = 3
GAIN_CYCLES = ring.CYCLES
KAPPA_GUESS = 0.8
GAIN_SPAN = 0.04
GAIN_TRIES = 3
RING_OPTIONS = "method=trap reltol=1e-3"

# pump runs
# The ripple is some 1e-6 of vctrl's level, so the tolerances are tight. At reltol 1e-4 the
# ripple at zero charge came out 9% above the one at 1e-5, and 3e-5 is within 1% of it.
PUMP_OPTIONS = "method=trap reltol=3e-5 vntol=1e-8"
MAX_STEP = 1e-9
FIRST_EDGE = 2e-9
SETTLE_FIRST = 4
SETTLE_NEXT = 3
MEASURE_CYCLES = 2
OFFSET_CENTRE = -6e-12
OFFSET_STEP = 15e-12
PUMP_TRIES = 3
EXTRAPOLATION = 0.25

# UP and DN match runs
MATCH_LOW = 0.45
MATCH_HEADROOM = 0.4
MATCH_STEP = 0.01
MATCH_OVERRUN = 0.05
MATCH_SETTLE = 1e-6
MATCH_RAMP = 4e-6
MATCH_EDGE = 1e-9
MATCH_MAX_STEP = 20e-9
MATCH_OPTIONS = "method=trap reltol=1e-4"


# measurement

def linear_weights(x):
    """Integrals over 0..1 of (1 - u) exp(x u) and u exp(x u), with series where x is small."""
    x = np.asarray(x, dtype=complex)
    small = np.abs(x) < 1e-2
    safe = np.where(small, 1.0, x)
    growth = np.exp(safe)
    falling = np.where(small, 1 / 2 + x / 6 + x ** 2 / 24 + x ** 3 / 120 + x ** 4 / 720,
                       (growth - 1 - safe) / safe ** 2)
    rising = np.where(small, 1 / 2 + x / 3 + x ** 2 / 8 + x ** 3 / 30 + x ** 4 / 144,
                      (growth * (safe - 1) + 1) / safe ** 2)
    return falling, rising


def tone(t, v, frequency, start, cycles):
    """Complex amplitude at frequency of v over whole cycles from start, and v's drift per cycle.

    The drift is taken from the means of the first and last cycle and removed as a straight line
    before the Fourier integral, so a settled ripple on a slow ramp gives the ripple alone. The
    integral is exact for the straight lines between samples, because a trapezoid sum over
    nanosecond steps leaves some 1e-4 of the 0.9 V level in the result. The amplitude of
    a cos(2 pi f t + p) is a exp(jp).
    """
    t, v = measure._waveform(t, v)
    frequency = measure._scalar(frequency, "frequency")
    start = measure._scalar(start, "start")
    if not frequency > 0:
        raise measure.MeasureError(f"frequency {frequency!r} must be positive")
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 2:
        raise measure.MeasureError(f"cycles must be a whole number of at least 2, not {cycles!r}")
    period = 1 / frequency
    stop = start + cycles * period
    if not (t[0] <= start and stop <= t[-1]):
        raise measure.MeasureError(f"{cycles} cycles from {start:g} s end at {stop:g} s, outside the record "
                                   f"({t[0]:g} to {t[-1]:g} s)")

    def window(begin, end):
        inside = (t > begin) & (t < end)
        times = np.concatenate(([begin], t[inside], [end]))
        values = np.concatenate(([np.interp(begin, t, v)], v[inside], [np.interp(end, t, v)]))
        if times.size < 8 * (end - begin) / period:
            raise measure.MeasureError(f"only {times.size} points over {(end - begin) / period:.0f} cycles")
        return times, values

    def mean(begin, end):
        times, values = window(begin, end)
        return np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / (end - begin)

    drift = (mean(stop - period, stop) - mean(start, start + period)) / (cycles - 1)
    times, values = window(start, stop)
    residual = values - drift * (times - start) / period
    residual = residual - np.mean(residual)

    # exact integral of residual(t) exp(-j w t) over each straight segment
    omega = 2 * np.pi * frequency
    step = np.diff(times)
    falling, rising = linear_weights(-1j * omega * step)
    segments = step * np.exp(-1j * omega * (times[:-1] - start)) * (residual[:-1] * falling + residual[1:] * rising)
    amplitude = 2 * np.sum(segments) * np.exp(-1j * omega * start) / (stop - start)
    return complex(amplitude), float(drift)


def spur_dbc(kvco, amplitude, f_ref=F_REF):
    """Sideband of narrow-band FM from a ripple of amplitude (V) at f_ref on a control input of gain kvco (Hz/V)."""
    kvco, amplitude, f_ref = (measure._scalar(x, name) for x, name in
                              ((kvco, "Kvco"), (amplitude, "ripple amplitude"), (f_ref, "reference frequency")))
    if not (kvco > 0 and amplitude > 0 and f_ref > 0):
        raise measure.MeasureError(f"Kvco {kvco:g} Hz/V, ripple {amplitude:g} V and f_ref {f_ref:g} Hz must be positive")
    return 20 * math.log10(kvco * amplitude / (2 * f_ref))


def lock_point(points, target):
    """vctrl at which the ring gives target (Hz) and Kvco there (Hz/V), from (vctrl, f) points that bracket it.

    A quadratic through the three points nearest the crossing is solved between the two points that
    bracket it.
    """
    try:
        table = np.array(sorted((float(v), float(f)) for v, f in points))
    except (TypeError, ValueError):
        raise measure.MeasureError("tuning points must be (vctrl, frequency) pairs of numbers")
    if table.shape[0] < 3 or not np.all(np.isfinite(table)):
        raise measure.MeasureError(f"{table.shape[0]} finite tuning points, need 3")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise measure.MeasureError("two tuning points share a vctrl")
    if np.any(np.diff(table[:, 1]) <= 0):
        raise measure.MeasureError("frequency does not rise with vctrl")
    above = np.nonzero(table[:, 1] >= target)[0]
    if above.size == 0 or above[0] == 0:
        raise measure.MeasureError(f"{target / 1e6:.1f} MHz is outside the points' "
                                   f"{table[0, 1] / 1e6:.1f} to {table[-1, 1] / 1e6:.1f} MHz")
    high = int(above[0])
    low = high - 1
    neighbours = [index for index in (low - 1, high + 1) if 0 <= index < table.shape[0]]
    third = min(neighbours, key=lambda index: abs(table[index, 1] - target))
    chosen = table[sorted((low, high, third))]
    curve = np.polyfit(chosen[:, 0], chosen[:, 1], 2)
    roots = [root.real for root in np.roots(curve - np.array([0.0, 0.0, target]))
             if abs(root.imag) < 1e-9 and table[low, 0] <= root.real <= table[high, 0]]
    if len(roots) != 1:
        raise measure.MeasureError(f"the quadratic crosses {target / 1e6:.1f} MHz {len(roots)} times in its bracket")
    vctrl = roots[0]
    kvco = float(np.polyval(np.polyder(curve), vctrl))
    if not kvco > 0:
        raise measure.MeasureError(f"Kvco {kvco:g} Hz/V at {vctrl:.4f} V is not positive")
    return float(vctrl), kvco


class ZeroOutOfReach(measure.MeasureError):
    """The net charge's zero lies too far outside the offsets that were run."""


def zero_charge(points):
    """Phase offset at which the pump's net charge over a cycle is zero, and the ripple there.

    points are (offset, drift, ripple): fb minus ref (s), the drift of vc1 in a cycle (V) and the
    complex ripple (V). The drift and the ripple are fitted as quadratics in the offset through
    three neighbouring points (straight lines through two), and the zero must lie within
    EXTRAPOLATION of their span outside them. Returns (offset, ripple, position), where position
    places the offset along the points used, 0 at the first and 1 at the last.
    """
    try:
        rows = sorted((float(offset), float(drift), complex(ripple)) for offset, drift, ripple in points)
    except (TypeError, ValueError):
        raise measure.MeasureError("pump points must be (offset, drift, ripple) numbers")
    if len(rows) < 2:
        raise measure.MeasureError(f"{len(rows)} pump points, need 2")
    offsets = np.array([row[0] for row in rows])
    drifts = np.array([row[1] for row in rows])
    ripples = np.array([row[2] for row in rows])
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(drifts)) and np.all(np.isfinite(ripples))):
        raise measure.MeasureError("pump points must be finite")
    if np.any(np.diff(offsets) <= 0):
        raise measure.MeasureError("two pump points share an offset")

    # fb later means a longer UP pulse, so the charge must rise with the offset
    if np.any(np.diff(drifts) <= 0):
        raise measure.MeasureError("the net charge does not rise as fb moves later: UP and DN swapped?")

    count = min(3, len(rows))
    first = min(max(int(np.searchsorted(drifts, 0.0)) - count // 2, 0), len(rows) - count)
    use = slice(first, first + count)
    x, y, z = offsets[use], drifts[use], ripples[use]
    span = x[-1] - x[0]
    linear = x[0] - y[0] * span / (y[-1] - y[0])
    if count == 2:
        offset = linear
    else:
        curve = np.polyfit(x - x[0], y, 2)
        roots = [root.real + x[0] for root in np.roots(curve) if abs(root.imag) < 1e-9 * span]
        if not roots:
            raise measure.MeasureError("the fitted net charge has no zero")
        offset = min(roots, key=lambda root: abs(root - linear))
    position = (offset - x[0]) / span
    if not -EXTRAPOLATION <= position <= 1 + EXTRAPOLATION:
        raise ZeroOutOfReach(f"zero charge at {offset * 1e12:.2f} ps lies too far outside "
                                   f"{x[0] * 1e12:.2f} to {x[-1] * 1e12:.2f} ps")
    degree = count - 1
    ripple = complex(np.polyval(np.polyfit(x - x[0], z.real, degree), offset - x[0]),
                     np.polyval(np.polyfit(x - x[0], z.imag, degree), offset - x[0]))
    return float(offset), ripple, float(position)


def updn_mismatch(levels, up, dn):
    """Worst |UP - DN| over their mean across a sweep of vctrl, as (fraction, vctrl there).

    up and dn are the currents with UP or DN held on, both as magnitudes. A side that has died
    reads near 0 and gives a mismatch near 200%.
    """
    levels, up = measure._waveform(levels, up)
    _, dn = measure._waveform(levels, dn)
    mean = 0.5 * (up + dn)
    if np.any(mean <= 0):
        raise measure.MeasureError("the mean of UP and DN is not positive: a sign swapped?")
    mismatch = np.abs(up - dn) / mean
    worst = int(np.argmax(mismatch))
    return float(mismatch[worst]), float(levels[worst])


def worst_match(sweeps):
    """The worst of updn_mismatch over {code: (levels, up, dn)}, as (fraction, vctrl, code)."""
    if not sweeps:
        raise measure.MeasureError("no pump codes were swept")
    found = [(*updn_mismatch(*sweep), code) for code, sweep in sweeps.items()]
    return max(found, key=lambda item: item[0])


# ring

def ring_deck(vdd, runs, at_vmid, name):
    """bias, VI and ring with one transient for each (band, vctrl, step, stop) run.

    With at_vmid the VI's input sits on the bias's vmid, as the preset holds it during the band
    search, and the runs' vctrl is not used.
    """
    vctrl = "vmid" if at_vmid else "vctrl"
    lines = ["* pump bench, ring gain", spicerun.include_lines(), stimulus.DRIVER, f"vdd vdd 0 {vdd}"]
    if not at_vmid:
        lines.append(f"vctrl vctrl 0 {runs[0][1]:.5f}")
    for pin, level in (("en_bias", vdd), ("fast", 0), ("en", vdd), ("b0", 0), ("b1", 0), ("b2", 0), ("b3", 0)):
        lines.append(stimulus.line(pin, level))
    lines += [
        "xbias vdd 0 en_bias fast i_vi i_cp i_reg vmid bias",
        stimulus.vreg_off(vctrl=vctrl),
        "* the pump's input diode, so the bias sees its usual load on i_cp",
        *pumpdiode.diode_lines("xmcp_load"),
        f"xvi vdd 0 en fast 0 i_vi {vctrl} vgp vcas vi",
        "xring vdd 0 en b3 b2 b1 b0 vgp vcas vring tap ring_osc",
        f"cbuffer_input tap 0 {BUFFER_INPUT:.3e}",
        f".ic v({ring.START_NODE})=0",
        f".options {RING_OPTIONS}",
        ".save v(tap) v(vring) v(vmid)",
        ".control", "set wr_singlescale", "set wr_vecnames",
    ]
    for index, (band, level, step, stop) in enumerate(runs):
        lines += [f"alter vs_b{bit} dc={vdd if (band >> bit) & 1 else 0}" for bit in range(4)]
        if not at_vmid:
            lines.append(f"alter vctrl dc={level:.5f}")
        lines += [f"tran {step:.3e} {stop:.3e} 0 {step:.3e}",
                  f"wrdata {name}_{index}.txt v(tap) v(vring) v(vmid)", "destroy all"]
    return "\n".join(lines + [".endc", ".end", ""])


def ring_period(data, step):
    """Frequency over the whole periods after ring.SKIP_CYCLES rises, the periods counted, the time
    steps a period and the run's vmid."""
    time = measure._vector(data["time"], "time", 2)
    tap, vring, vmid = (measure._vector(data[column], column, time.size)
                        for column in ("v(tap)", "v(vring)", "v(vmid)"))
    late = time >= 0.5 * time[-1]
    rises = measure.crossings(time, tap, 0.5 * float(np.mean(vring[late])), "rise")
    if rises.size < ring.SKIP_CYCLES + 2:
        raise measure.MeasureError(f"{rises.size} rising crossings, need {ring.SKIP_CYCLES + 2}")
    counted = rises.size - 1 - ring.SKIP_CYCLES
    frequency = counted / (rises[-1] - rises[ring.SKIP_CYCLES])
    return {"f": float(frequency), "cycles": counted, "steps_per_cycle": 1 / (frequency * step),
            "vmid": float(np.mean(vmid))}


class Ring:
    """Ring runs at one supply and temperature, each sized from the frequency the last one found."""

    def __init__(self, vdd, folder):
        self.vdd = vdd
        self.folder = Path(folder)
        self.speed = 1.0
        self.count = 0

    def simulate(self, points, estimates, at_vmid, cycles, slow):
        runs = []
        for (band, level), estimate in zip(points, estimates):
            step, stop = ring.run_length(estimate, cycles, slow)
            runs.append((band, level, step, stop))
        name = f"ring{self.count}"
        self.count += 1
        spicerun.run(ring_deck(self.vdd, runs, at_vmid, name), self.folder, name)
        columns = ["v(tap)", "v(vring)", "v(vmid)"]
        return [ring_period(spicerun.read_wrdata(self.folder / f"{name}_{index}.txt", columns), run[2])
                for index, run in enumerate(runs)]

    def run(self, points, at_vmid, cycles):
        """Frequency and vmid at each (band, vctrl). A run that counted fewer than cycles periods, or took
        fewer than ring.STEPS_PER_CYCLE steps a period, is rerun once sized from its own frequency."""
        estimates = [self.speed * ring.expected_frequency(band, level, self.vdd) for band, level in points]
        results = self.simulate(points, estimates, at_vmid, cycles, 1.0)
        band, level = points[0]
        self.speed = results[0]["f"] / ring.expected_frequency(band, level, self.vdd)

        def short(result):
            return result["cycles"] < cycles or result["steps_per_cycle"] < ring.STEPS_PER_CYCLE

        retry = [index for index, result in enumerate(results) if short(result)]
        if retry:
            again = self.simulate([points[index] for index in retry], [results[index]["f"] for index in retry],
                                  at_vmid, cycles, 1.2)
            for index, result in zip(retry, again):
                if short(result):
                    raise measure.MeasureError(f"ring run at band {points[index][0]}, {points[index][1]:.3f} V "
                                               f"counted {result['cycles']} periods at "
                                               f"{result['steps_per_cycle']:.0f} steps a period after a rerun")
                results[index] = result
        return results


def ring_gain(folder, vdd):
    """Band of the search for N = 15 at vmid, vctrl for 750 MHz in it, and Kvco there."""
    rings = Ring(vdd, folder)
    vmid_level = modelfit.VMID_RATIO * vdd
    table = {}

    def at_vmid(band):
        if band not in table:
            table[band] = rings.run([(band, vmid_level)], True, SEARCH_CYCLES)[0]
        return table[band]["f"]

    band = modelfit.search_path(N_CODE, at_vmid)
    vmid = table[band]["vmid"]
    f_vmid = table[band]["f"]

    # vctrl for 750 MHz in that band, from three runs around a guess
    low, high = VCTRL_LOW + GAIN_SPAN, vdd - HEADROOM - GAIN_SPAN
    known = []
    guess = vmid + (TARGET / f_vmid - 1) / KAPPA_GUESS
    for _ in range(GAIN_TRIES):
        guess = min(max(guess, low), high)
        if any(abs(guess - level) < 1e-3 for level, _ in known):
            break
        levels = [guess - GAIN_SPAN, guess, guess + GAIN_SPAN]
        results = rings.run([(band, level) for level in levels], False, GAIN_CYCLES)
        known += [(level, result["f"]) for level, result in zip(levels, results)]
        frequencies = [f for _, f in known]
        if min(frequencies) <= TARGET <= max(frequencies):
            break
        (v0, f0), (v1, f1) = sorted(known, key=lambda item: abs(item[1] - TARGET))[:2]
        if f1 == f0:
            raise measure.MeasureError(f"band {band} gives {f0 / 1e6:.1f} MHz at {v0:.3f} and {v1:.3f} V")
        guess = v0 + (TARGET - f0) * (v1 - v0) / (f1 - f0)
    vctrl, kvco = lock_point(known, TARGET)
    return {"band": band, "vmid": vmid, "f_vmid": f_vmid, "vctrl": vctrl, "kvco": kvco}


# pump

def pump_deck(vdd, code, vctrl, offsets, name):
    """bias, pfd, cp and lf with the VI's input branch on vctrl; ref and fb at the reference rate with
    fb offsets[k] after ref through segment k. Returns the deck and the measured windows' starts."""
    edges, windows = [], []
    for index, offset in enumerate(offsets):
        settle = SETTLE_FIRST if index == 0 else SETTLE_NEXT
        first = len(edges)
        edges += [offset] * (settle + MEASURE_CYCLES)
        windows.append(FIRST_EDGE + (first + settle) * T_REF - T_REF / 4)
    ref = FIRST_EDGE + T_REF * np.arange(len(edges))
    fb = ref + np.array(edges)
    stop = FIRST_EDGE + len(edges) * T_REF - T_REF / 4 + 0.1e-9

    codes = [(code >> bit) & 1 for bit in range(4)]
    lines = ["* pump bench, ripple at zero net charge", spicerun.include_lines(), stimulus.DRIVER,
             loop.vi_input(), f"vdd vdd 0 {vdd}"]
    static = [("en_bias", vdd), ("fast", 0), ("en_cp", vdd), ("preset", 0)]
    static += [(f"icp{bit}", vdd * level) for bit, level in enumerate(codes)]
    lines += [stimulus.line(pin, level) for pin, level in static]
    lines += [stimulus.line("ref", loop.reference_wave(ref, vdd)), stimulus.line("fb", loop.reference_wave(fb, vdd))]
    lines += [
        "xbias vdd 0 en_bias fast i_vi i_cp i_reg vmid bias",
        stimulus.reg_load(),
        "xpfd vdd 0 ref fb up upb dn dnb ref_late fb_late pfd",
        "xcp vdd 0 en_cp preset icp3 icp2 icp1 icp0 i_cp vmid up upb dn dnb vctrl vc1 cp",
        "xlf vctrl vc1 0 lf",
        "* the VI's input diode on i_vi and its transconductor on vctrl",
        "xvi_input vdd 0 vctrl i_vi vi_input",
        "cwire_vctrl vctrl 0 5f",
        "cload_ref_late ref_late 0 3f",
        "cload_fb_late fb_late 0 3f",
        f".ic v(vctrl)={vctrl:.6f} v(vc1)={vctrl:.6f}",
        # Both latches of the PFD are bistable with ref and fb low, and the operating point can come
        # out with UP or DN set. The pump would then charge vctrl through the whole first cycle and
        # pull the dump node away from it, which the replica loop takes some 10 cycles to recover
        # from. The latches therefore start reset, as they are between edges in lock.
        f".ic v(xpfd.upn)={vdd} v(xpfd.u1)=0 v(xpfd.dnn)={vdd} v(xpfd.d1)=0",
        f".options {PUMP_OPTIONS}",
        ".save v(ref) v(fb) v(up) v(dn) v(vctrl) v(vc1)",
        ".control",
        f"tran 1p {stop:.6e} 0 {MAX_STEP:.3e}",
        "rusage all",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt v(ref) v(fb) v(up) v(dn) v(vctrl) v(vc1)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), windows


def pump_segments(folder, vdd, code, vctrl, offsets, name):
    """One run through the offsets. Returns (offset at the PFD inputs, vc1 drift, ripple) for each."""
    deck, windows = pump_deck(vdd, code, vctrl, offsets, name)
    spicerun.run(deck, folder, name)
    wave = spicerun.read_wrdata(Path(folder) / f"{name}.txt", ["v(ref)", "v(fb)", "v(up)", "v(dn)", "v(vctrl)", "v(vc1)"])
    if max(wave["v(up)"][0], wave["v(dn)"][0]) > vdd / 2:
        raise measure.MeasureError(f"{name}: the PFD did not start reset (UP {wave['v(up)'][0]:.2f} V, DN {wave['v(dn)'][0]:.2f} V)")
    ref = measure.crossings(wave["time"], wave["v(ref)"], vdd / 2, "rise")
    fb = measure.crossings(wave["time"], wave["v(fb)"], vdd / 2, "rise")
    points = []
    for start in windows:
        stop = start + MEASURE_CYCLES * T_REF
        inside = ref[(ref > start) & (ref < stop)]
        if inside.size != MEASURE_CYCLES:
            raise measure.MeasureError(f"{inside.size} ref edges in a window of {MEASURE_CYCLES} cycles")
        offset = float(np.mean(measure.phase_errors(inside, fb)))
        ripple, _ = tone(wave["time"], wave["v(vctrl)"], F_REF, start, MEASURE_CYCLES)
        _, drift = tone(wave["time"], wave["v(vc1)"], F_REF, start, MEASURE_CYCLES)
        points.append((offset, drift, ripple))
    return points


def pump_ripple(folder, vdd, code, vctrl):
    """Phase offset of zero net charge and the ripple interpolated there, from a run through three
    offsets around it, with the run's points beside their offsets at the source. A zero outside
    them is found again from a run centred on it."""
    centre = OFFSET_CENTRE
    for attempt in range(PUMP_TRIES):
        offsets = [centre + OFFSET_STEP * k for k in (-1, 0, 1)]
        points = pump_segments(folder, vdd, code, vctrl, offsets, f"pump{attempt}")
        for (offset, drift, ripple), asked in zip(points, offsets):
            print(f"# offset {asked * 1e12:+.1f} ps at the source, {offset * 1e12:+.3f} ps at the PFD: "
                  f"vc1 drift {drift * 1e6:+.4f} uV a cycle, ripple {abs(ripple) * 1e6:.3f} uV")
        try:
            return zero_charge(points), list(zip(points, offsets)), attempt + 1
        except ZeroOutOfReach:
            (a, da, _), _, (b, db, _) = points
            centre = a - da * (b - a) / (db - da)
    raise measure.MeasureError(f"no zero of the net charge within reach after {PUMP_TRIES} runs")


def ripple_at_zero(folder, vdd, code, vctrl, offset, fitted):
    """One run at the offset of zero charge, returning its (offset at the PFD, drift, ripple).

    The drivers put their own skew between the source and the PFD inputs, so the source offset
    is the found one less the mean skew of the fitted points.
    """
    skew = float(np.mean([measured - source for (measured, _, _), source in fitted]))
    (point,) = pump_segments(folder, vdd, code, vctrl, [offset - skew], "pump_zero")
    return point


def ripple_gap_db(measured, interpolated):
    """How far the measured ripple lies above the interpolated one, in dB."""
    measured, interpolated = measure._scalar(measured, "measured ripple"), measure._scalar(interpolated, "interpolated ripple")
    if not (measured > 0 and interpolated > 0):
        raise measure.MeasureError(f"ripples {measured:g} and {interpolated:g} V must be positive")
    return 20 * math.log10(measured / interpolated)


# UP and DN match

def table_codes():
    """Lowest and highest pump code in the logic's table."""
    codes = {modelfit.logic_icp_code(band, divide) for band in range(16) for divide in range(8, 16)}
    return sorted({min(codes), max(codes)})


def match_deck(vdd, codes, name):
    """bias and cp with vctrl forced by a ramp, for each code up with UP held on and back down with DN.
    Returns the deck and the ramps as (code, side, start, stop)."""
    # the ramps run past both ends, so the replica loop is tracking at every level that is read
    bottom, top = MATCH_LOW - MATCH_OVERRUN, vdd - MATCH_HEADROOM + MATCH_OVERRUN
    held = {"up": {"up": vdd, "upb": 0, "dn": 0, "dnb": vdd}, "dn": {"up": 0, "upb": vdd, "dn": vdd, "dnb": 0}}
    waves = {pin: [] for pin in ["vctrl", "up", "upb", "dn", "dnb"] + [f"icp{bit}" for bit in range(4)]}
    ramps, time = [], 0.0

    def hold(levels, length):
        nonlocal time
        for pin, level in levels.items():
            if not waves[pin]:
                waves[pin].append((0.0, level))
            elif waves[pin][-1][1] != level:
                waves[pin] += [(time, waves[pin][-1][1]), (time + MATCH_EDGE, level)]
        time += length

    for code in codes:
        bits = {f"icp{bit}": vdd * ((code >> bit) & 1) for bit in range(4)}
        for side in held:
            hold({**bits, **held[side], "vctrl": bottom}, MATCH_SETTLE)
            for start_level, stop_level in ((bottom, top), (top, bottom)):
                if waves["vctrl"][-1] != (time, start_level):
                    waves["vctrl"].append((time, start_level))
                ramps.append((code, side, time, time + MATCH_RAMP))
                time += MATCH_RAMP
                waves["vctrl"].append((time, stop_level))
    stop = time

    def pwl(points):
        return "pwl(" + " ".join(f"{t:.9e} {v:.5f}" for t, v in points) + ")"

    lines = ["* pump bench, UP and DN over vctrl", spicerun.include_lines(), stimulus.DRIVER,
             loop.vi_input(), f"vdd vdd 0 {vdd}",
             f"vforce vctrl 0 {pwl(waves['vctrl'])}",
             # the filter is left out, so vc1 follows on a source of its own rather than float
             f"vfollow vc1 0 {pwl(waves['vctrl'])}"]
    static = [("en_bias", vdd), ("fast", 0), ("en_cp", vdd), ("preset", 0)]
    lines += [stimulus.line(pin, level) for pin, level in static]
    lines += [stimulus.line(pin, pwl(points)) for pin, points in waves.items() if pin != "vctrl"]
    lines += [
        "xbias vdd 0 en_bias fast i_vi i_cp i_reg vmid bias",
        stimulus.reg_load(),
        "xcp vdd 0 en_cp preset icp3 icp2 icp1 icp0 i_cp vmid up upb dn dnb vctrl vc1 cp",
        "xvi_input vdd 0 vctrl i_vi vi_input",
        "cwire_vctrl vctrl 0 5f",
        f".options {MATCH_OPTIONS}",
        ".save v(vctrl) i(vforce)",
        ".control",
        f"tran {MATCH_MAX_STEP:.3e} {stop:.6e} 0 {MATCH_MAX_STEP:.3e}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt v(vctrl) i(vforce)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), ramps


def ramp_current(time, level, current, start, stop, grid):
    """current at each grid level of the ramp that level makes from start to stop."""
    time, level = measure._waveform(time, level)
    _, current = measure._waveform(time, current)
    if not time[0] <= start < stop <= time[-1]:
        raise measure.MeasureError(f"the record holds no ramp from {start:g} to {stop:g} s")
    inside = (time > start) & (time < stop)
    ramp = np.concatenate(([np.interp(start, time, level)], level[inside], [np.interp(stop, time, level)]))
    values = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]))
    if ramp[-1] < ramp[0]:
        ramp, values = ramp[::-1], values[::-1]
    if np.any(np.diff(ramp) < -1e-6):
        raise measure.MeasureError(f"vctrl is not monotonic from {start:g} to {stop:g} s")
    grid = measure._vector(grid, "grid", 1)
    if grid.min() < ramp[0] - 1e-6 or grid.max() > ramp[-1] + 1e-6:
        raise measure.MeasureError(f"the ramp covers {ramp[0]:.3f} to {ramp[-1]:.3f} V, "
                                   f"not {grid.min():.3f} to {grid.max():.3f} V")
    return np.interp(grid, ramp, values)


def pump_match(folder, vdd, codes):
    """UP and DN over vctrl at each code, as {code: (levels, up, dn)}."""
    name = "match"
    deck, ramps = match_deck(vdd, codes, name)
    spicerun.run(deck, folder, name)
    wave = spicerun.read_wrdata(Path(folder) / f"{name}.txt", ["v(vctrl)", "i(vforce)"])
    steps = int(round((vdd - MATCH_HEADROOM - MATCH_LOW) / MATCH_STEP))
    grid = MATCH_LOW + MATCH_STEP * np.arange(steps + 1)
    # Each side is read on a rising and a falling ramp and the two are averaged. The ramp charges
    # the capacitance on vctrl and the Miller capacitor on the replica node, which moves each reading
    # by up to 1.5% at this rate but in opposite directions on the two ramps.
    found = {(code, side): [] for code in codes for side in ("up", "dn")}
    for code, side, start, stop in ramps:
        found[code, side].append(ramp_current(wave["time"], wave["v(vctrl)"], wave["i(vforce)"], start, stop, grid))
    return {code: (grid, np.mean(found[code, "up"], axis=0), -np.mean(found[code, "dn"], axis=0)) for code in codes}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("pump bench: SIGNOFF_DIR is not set (run it through signoff sim)")
    vdd = float(os.environ["SIGNOFF_VDD"])

    gain = ring_gain(folder, vdd)
    ring_cpu = spicerun.bench_cpu_seconds()
    print(f"band = {gain['band']}")
    print(f"vmid_v = {gain['vmid']:.4f}")
    print(f"f_vmid_mhz = {gain['f_vmid'] / 1e6:.2f}")
    print(f"vctrl_lock_v = {gain['vctrl']:.4f}")
    print(f"kvco_mhz_per_v = {gain['kvco'] / 1e6:.2f}")
    print(f"kappa_per_v = {gain['kvco'] / TARGET:.4f}")

    code = modelfit.logic_icp_code(gain["band"], N_DIV)
    (offset, interpolated, position), fitted, runs = pump_ripple(folder, vdd, code, gain["vctrl"])
    print(f"icp_code = {code}")
    print(f"phase_offset_ps = {offset * 1e12:.3f}")
    print(f"offset_position = {position:.3f}")
    print(f"pump_runs = {runs}")

    # The ripple at zero charge is a small difference of large ones, so the figure is the run at
    # that offset, and the interpolation is printed only to show how far off it was.
    fitting_cpu = spicerun.bench_cpu_seconds()
    measured_offset, drift, ripple = ripple_at_zero(folder, vdd, code, gain["vctrl"], offset, fitted)
    print(f"zero_run_offset_ps = {measured_offset * 1e12:.3f}")
    print(f"zero_run_drift_uv = {drift * 1e6:.4f}")
    print(f"ripple_uv = {abs(ripple) * 1e6:.4f}")
    print(f"ripple_interp_uv = {abs(interpolated) * 1e6:.4f}")
    print(f"ripple_gap_db = {ripple_gap_db(abs(ripple), abs(interpolated)):.2f}")
    print(f"spur_dbc = {spur_dbc(gain['kvco'], abs(ripple)):.2f}")
    zero_cpu = spicerun.bench_cpu_seconds() - fitting_cpu

    match_start = spicerun.bench_cpu_seconds()
    codes = table_codes()
    mismatch, level, worst_code = worst_match(pump_match(folder, vdd, codes))
    print(f"match_code_low = {codes[0]}")
    print(f"match_code_high = {codes[-1]}")
    print(f"updn_mismatch_pct = {mismatch * 100:.3f}")
    print(f"updn_worst_v = {level:.3f}")
    print(f"updn_worst_code = {worst_code}")
    match_cpu = spicerun.bench_cpu_seconds() - match_start

    print(f"ring_cpu_s = {ring_cpu:.1f}")
    print(f"zero_run_cpu_s = {zero_cpu:.1f}")
    print(f"match_cpu_s = {match_cpu:.1f}")
    print(f"cpu_s = {spicerun.bench_cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, measure.MeasureError, modelfit.FitError) as error:
        sys.exit(f"pump bench failed: {error}")
