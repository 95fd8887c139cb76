"""Ring noise check: the ring in a transient with seeded device noise, against the jitter estimate's ring term."""

import argparse
import json
import math
import os
import sys

import numpy as np

BENCHES = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, BENCHES)
sys.path.insert(0, os.path.join(os.path.dirname(BENCHES), "model"))

import jitter  # noqa: E402
import measure  # noqa: E402
import modelfit  # noqa: E402
import phasenoise  # noqa: E402
import ring  # noqa: E402
import spicerun  # noqa: E402

F_TARGET = 750e6
DIVIDE = 15
OFFSETS = (1e6, 3e6)
STAGES = 5
STAGE_PHASE = 1.2 * math.pi

# the ring's stage nodes in order, each stage driving the next
NODES = ["tap", "xring.ring1", "xring.ring2", "xring.ring3", "xring.ring4"]

# transient
STEPS_PER_PERIOD = 64
SETTLE_PERIODS = 20
FLOOR_PERIODS = 300
RECORD_PERIODS = 2000
LEAST_PERIODS = 1500
NOISE_GAIN_DB = 10.0

# noise tables over the cycle
TABLE_POINTS = 64
WHITE_BAND = (1e6, 100e6)
FLICKER_REFERENCE = 1e6
FLICKER_FIT = (1e4, 1e7)
FLICKER_STEP = 0.25e-9
SEED = 3501

# The phase noise at an offset is read from the bins within a factor of two, and from a fit over FIT_BAND
BAND_RATIO = 2.0
FIT_BAND = (0.3e6, 30e6)


class CheckError(RuntimeError):
    pass


# noise sequences

def white_sequence(count, step, seed):
    """Gaussian samples whose one-sided density is 1/Hz (as a piecewise-linear source, below 1/(4 step))."""
    if count < 2 or not step > 0:
        raise CheckError(f"a white sequence needs two samples and a positive step, not {count} and {step}")
    return np.random.default_rng(seed).standard_normal(count) / math.sqrt(2 * step)


def flicker_sequence(count, step, slope, reference, seed):
    """Gaussian samples whose one-sided density is (reference / f)^slope per Hz, with no DC part."""
    if count < 16 or not step > 0 or not reference > 0 or not 0.5 <= slope <= 1.5:
        raise CheckError(f"flicker sequence of {count} samples, step {step}, slope {slope} is not usable")
    rng = np.random.default_rng(seed)
    freq = np.fft.rfftfreq(count, step)
    density = np.zeros(freq.size)
    density[1:] = (reference / freq[1:]) ** slope
    spectrum = np.sqrt(density * count / (2 * step)) * (rng.standard_normal(freq.size)
                                                       + 1j * rng.standard_normal(freq.size)) / math.sqrt(2)
    # the Nyquist bin of an even count is real
    if count % 2 == 0:
        spectrum[-1] = abs(spectrum[-1]) * math.sqrt(2) * np.sign(rng.standard_normal())
    return np.fft.irfft(spectrum, n=count)


def density(values, step, band):
    """Mean one-sided periodogram of samples over a band (Hz), in units^2/Hz."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 16 or not np.all(np.isfinite(values)):
        raise CheckError("samples for a density must be a finite 1-D sequence of 16 or more")
    freq = np.fft.rfftfreq(values.size, step)
    power = 2 * step / values.size * np.abs(np.fft.rfft(values)) ** 2
    inside = (freq >= band[0]) & (freq <= band[1])
    if np.count_nonzero(inside) < 2:
        raise CheckError(f"band {band[0]:g} to {band[1]:g} Hz holds fewer than two bins")
    return float(np.mean(power[inside]))


def write_table(path, step, columns):
    """A filesource table: time, then one column for each sequence."""
    columns = np.asarray(columns, dtype=float)
    if columns.ndim != 2 or columns.shape[1] < 2 or not np.all(np.isfinite(columns)):
        raise CheckError("a source table needs finite columns of two or more samples")
    time = step * np.arange(columns.shape[1])
    np.savetxt(path, np.column_stack((time, columns.T)), fmt="%.6e")


# edges and phase noise

def edge_times(time, values, level):
    """Rising crossings of level, each placed by a cubic through the two samples either side."""
    time = measure._vector(time, "time", 4)
    values = measure._vector(values, "waveform", time.size)
    if np.any(np.diff(time) <= 0):
        raise CheckError("time does not increase")
    above = values > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    index = index[(index >= 1) & (index <= time.size - 3)]
    if index.size == 0:
        raise CheckError("the waveform never rises through the level")

    # Newton steps on the Lagrange cubic, from the linear crossing
    points = index[:, None] + np.arange(-1, 3)[None, :]
    t, v = time[points], values[points] - level
    guess = t[:, 1] + v[:, 1] * (t[:, 1] - t[:, 2]) / (v[:, 2] - v[:, 1])
    for _ in range(6):
        value = np.zeros(index.size)
        slope = np.zeros(index.size)
        for j in range(4):
            others = [m for m in range(4) if m != j]
            basis = np.ones(index.size)
            derivative = np.zeros(index.size)
            for m in others:
                factor = (guess - t[:, m]) / (t[:, j] - t[:, m])
                derivative = derivative * factor + basis / (t[:, j] - t[:, m])
                basis = basis * factor
            value += v[:, j] * basis
            slope += v[:, j] * derivative
        if np.any(slope <= 0):
            raise CheckError("a rising edge has no rising cubic through its samples")
        guess = np.clip(guess - value / slope, t[:, 1], t[:, 2])
    return guess


def period_deviations(edges, least=64):
    """Edge times less the best straight line, as each period's deviation (s) and the mean period."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < least:
        raise CheckError(f"{edges.size if edges.ndim == 1 else 0} edges, need {least}")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise CheckError("edge times must be finite and increasing")
    periods = np.diff(edges)
    period = float(np.mean(periods))
    if np.max(np.abs(periods / period - 1)) > 0.2:
        raise CheckError("a period is more than 20% off the mean, so an edge is missing or doubled")
    return periods - period, period


def phase_noise(edges, offsets=OFFSETS, ratio=BAND_RATIO, fit=FIT_BAND):
    """Single-sideband phase noise (1/Hz) at each offset and the rms period jitter (s), from edge times.

    Each periodogram bin of the period deviations becomes S_phi = (2 pi f0)^2 S_p / (4 sin^2(pi f / f0)).
    The level at an offset is given twice: as the mean of the bins from offset / ratio to offset * ratio,
    each scaled to the offset by (f / offset)^2, and from a fit of S_phi f^2 = a + b / f over the fit band.
    """
    deviations, period = period_deviations(edges)
    f0 = 1.0 / period
    count = deviations.size

    # The deviations are close to white, so a plain window leaks little and keeps the bins independent
    freq = np.fft.rfftfreq(count, period)
    s_p = 2 * period * np.abs(np.fft.rfft(deviations)) ** 2 / count
    s_phi = np.zeros(freq.size)
    s_phi[1:] = (2 * math.pi * f0) ** 2 * s_p[1:] / (4 * np.sin(math.pi * freq[1:] / f0) ** 2)

    levels, bins = [], []
    for offset in offsets:
        inside = (freq >= offset / ratio) & (freq <= offset * ratio)
        if np.count_nonzero(inside) < 3:
            raise CheckError(f"the record is too short for {offset / 1e6:g} MHz "
                             f"({np.count_nonzero(inside)} bins within a factor {ratio:g})")
        levels.append(0.5 * float(np.mean(s_phi[inside] * (freq[inside] / offset) ** 2)))
        bins.append(int(np.count_nonzero(inside)))

    inside = (freq >= fit[0]) & (freq <= fit[1])
    if np.count_nonzero(inside) < 8:
        raise CheckError(f"{np.count_nonzero(inside)} bins in the fit band, need 8")
    white, flicker, spreads = fit_levels(freq[inside], s_phi[inside] * freq[inside] ** 2, offsets)
    fitted = [0.5 * (white + flicker / offset) / offset ** 2 for offset in offsets]
    return {"f0": f0, "levels": levels, "bins": bins, "fitted": fitted, "fit_spreads": spreads,
            "white_k": white, "period_jitter": float(np.std(deviations)),
            "period_jitter_fm": math.sqrt(white / (2 * f0 ** 3)), "freq": freq, "s_phi": s_phi}


def fit_levels(freq, scaled, offsets):
    """a and b of scaled = a + b / f, weighted for bins whose spread is their own level, and the
    approximate 90% half-width in dB of a + b / offset at each offset."""
    basis = np.column_stack((np.ones(freq.size), 1.0 / freq))
    model = np.full(freq.size, np.mean(scaled))
    for _ in range(4):
        weights = 1.0 / np.maximum(model, 1e-3 * np.mean(scaled))
        coefficients, *_ = np.linalg.lstsq(basis * weights[:, None], scaled * weights, rcond=None)
        coefficients[1] = max(coefficients[1], 0.0)
        model = basis @ coefficients
    weights = 1.0 / model
    covariance = np.linalg.inv((basis * weights[:, None] ** 2).T @ basis)
    spreads = []
    for offset in offsets:
        row = np.array([1.0, 1.0 / offset])
        relative = math.sqrt(float(row @ covariance @ row)) / float(row @ coefficients)
        spreads.append(10 * math.log10(1 + 1.645 * relative))
    return float(coefficients[0]), float(coefficients[1]), spreads


def spread_db(bins):
    """Half-width of an approximate 90% interval of a mean over independent periodogram bins, in dB."""
    if bins < 1:
        raise CheckError("no bins")
    return 10 * math.log10(1 + 1.645 * math.sqrt(1 / bins))


# noise over the cycle

def ring_angle(voltages, centres):
    """Angle of the ring's phasor, the node voltages about their centres summed with each stage's own phase.

    Node k lags tap by 0.6 k periods (half a period of inversion and a tenth of delay for each stage),
    so the phasor turns once a period. Its angle rises steadily where one node alone is flat for a
    fifth of the cycle, which lets the noise levels follow the ring's own phase.
    """
    if len(voltages) != STAGES or len(centres) != STAGES:
        raise CheckError(f"the phasor needs {STAGES} node voltages and centres")
    weights = np.exp(1j * STAGE_PHASE * np.arange(STAGES))
    total = sum(weight * (np.asarray(value, dtype=float) - centre)
                for weight, value, centre in zip(weights, voltages, centres))
    return np.angle(total)


def envelope_table(angles, levels):
    """Breakpoints (angle, level) over -pi to pi for one noise level that follows the cycle.

    angles are the ring's phasor angles at points evenly spread over one period, in time order, and
    must turn once, in one sense. The ends at -pi and pi take the same level.
    """
    angles = measure._vector(angles, "angles", 8)
    levels = measure._vector(levels, "levels", angles.size)
    if np.any(levels < 0):
        raise CheckError("a noise level is negative")
    turn = np.diff(np.unwrap(np.concatenate((angles, angles[:1]))))
    if not (np.all(turn > 0) or np.all(turn < 0)):
        raise CheckError("the phasor angle does not turn one way over the cycle")
    if abs(abs(np.sum(turn)) - 2 * math.pi) > 1e-6:
        raise CheckError("the phasor does not turn exactly once over the cycle")
    order = np.argsort(angles)
    x, y = angles[order], levels[order]
    if x[0] <= -math.pi:
        x[0] = math.pi
        x, y = np.roll(x, -1), np.roll(y, -1)

    # level at the cut, between the last point and the first one turned once
    if x[-1] >= math.pi:
        return np.concatenate(([-math.pi], x)), np.concatenate(([y[-1]], y))
    span = x[0] + 2 * math.pi - x[-1]
    edge = y[-1] + (y[0] - y[-1]) * (math.pi - x[-1]) / span
    return np.concatenate(([-math.pi], x, [math.pi])), np.concatenate(([edge], y, [edge]))


def pwl_function(argument, table):
    pairs = ", ".join(f"{a:.6f}, {b:.6e}" for a, b in zip(*table))
    return f"pwl({argument}, {pairs})"


def phasor_lines(nodes, centres):
    """Two B-sources that carry the ring's phasor as voltages, and the angle as an expression on them.

    They only read the ring's nodes, so they load nothing, and each noise current reads the angle.
    """
    if len(nodes) != STAGES or len(centres) != STAGES:
        raise CheckError(f"the phasor needs {STAGES} nodes and centres")
    parts = {"x": [], "y": []}
    for k, (node, centre) in enumerate(zip(nodes, centres)):
        for axis, weight in (("x", math.cos(STAGE_PHASE * k)), ("y", math.sin(STAGE_PHASE * k))):
            parts[axis].append(f"{weight:+.9f}*(v({node})-{centre:.6f})")
    lines = [f"bphasor_{axis} phasor_{axis} 0 v={''.join(parts[axis])}" for axis in ("x", "y")]
    # arctan2 as a half-angle arctangent; the small term keeps the cut on the negative x axis finite
    x, y = "v(phasor_x)", "v(phasor_y)"
    return lines, f"2*atan({y}/(sqrt({x}*{x}+{y}*{y})+{x}+1e-9))"


def flicker_slope(freq, flicker):
    """Mean log-log slope of the flicker densities over FLICKER_FIT, weighted by level."""
    inside = (freq >= FLICKER_FIT[0]) & (freq <= FLICKER_FIT[1])
    if np.count_nonzero(inside) < 3:
        raise CheckError("the noise grid does not cover the flicker fit")
    slopes, weights = [], []
    for row in flicker:
        if np.all(row[inside] > 0):
            slopes.append(-np.polyfit(np.log(freq[inside]), np.log(row[inside]), 1)[0])
            weights.append(float(np.interp(math.log(FLICKER_REFERENCE), np.log(freq), row)))
    if not slopes:
        raise CheckError("no device has a flicker density")
    return float(np.average(slopes, weights=weights))


def stage_levels(freq, device):
    """White and flicker densities at FLICKER_REFERENCE (A^2/Hz) of each frozen copy."""
    inside = (freq >= WHITE_BAND[0]) & (freq <= WHITE_BAND[1])
    white = np.mean(device["white"][:, inside], axis=1)
    flicker = np.array([np.interp(math.log(FLICKER_REFERENCE), np.log(freq), row) for row in device["flicker"]])
    return white, flicker


# decks

def vmid_level(folder, vdd, temp, band, vctrl):
    body = "\n".join([".control", "op", 'echo "fig vmid $&v(vmid)"', ".endc"])
    log = spicerun.run(jitter.ring_deck(vdd, temp, band, vctrl, body, "bias's vmid"), folder, "vmid")
    return jitter.echoed(log, "vmid")


def operating_point(folder, vdd, temp, band, vctrl):
    """The model's band for N = 15 at the bias's vmid and vctrl for 750 MHz in it, unless both are given."""
    if band is not None and vctrl is not None:
        return int(band), float(vctrl), None
    vmid = vmid_level(folder, vdd, temp, 10, 0.5 * vdd)
    table = {}

    def at_vmid(band):
        if band not in table:
            guess = ring.expected_frequency(band, vmid, vdd)
            table[band] = jitter.sensitivity_point(folder, vdd, temp, band, vmid, guess, f"vmid_band{band}")
            progress(f"band {band} at vmid {vmid:.4f} V: {table[band] / 1e6:.1f} MHz")
        return table[band]

    band = modelfit.search_path(DIVIDE - 8, at_vmid)
    vctrl = jitter.find_vctrl(folder, vdd, temp, band, vmid, F_TARGET)
    return band, vctrl, vmid


def run_ring(folder, vdd, temp, band, vctrl, period, periods, name, sources=(), vectors=None):
    step = period / STEPS_PER_PERIOD
    stop = jitter.START + (SETTLE_PERIODS + periods) * period
    vectors = vectors or ["v(tap)", "v(vring)"]
    body = "\n".join([*sources, ".control", "set wr_singlescale", "set wr_vecnames",
                      f"tran {step:.4e} {stop:.4e} 0 {step:.4e}", "rusage all",
                      f"wrdata {name}.txt {' '.join(vectors)}", ".endc"])
    log = spicerun.run(jitter.ring_deck(vdd, temp, band, vctrl, body, name), folder, name, max_minutes=120)
    return spicerun.read_wrdata(os.path.join(folder, f"{name}.txt"), vectors), spicerun.stats(log)


def settled_edges(data, period):
    time = data["time"]
    settled = time >= jitter.START + SETTLE_PERIODS * period
    level = 0.5 * float(np.mean(data["v(vring)"][settled]))
    edges = edge_times(time, data["v(tap)"], level)
    return edges[edges >= jitter.START + SETTLE_PERIODS * period]


def cycle_points(data, edges, count=TABLE_POINTS):
    """Node voltages at count points evenly spread over the last whole period."""
    start, stop = edges[-2], edges[-1]
    times = start + (stop - start) * np.arange(count) / count
    return {name: np.interp(times, data["time"], data[f"v({name})"]) for name in NODES + ["vring"]}


def noise_sources(folder, vdd, temp, points, gain):
    """Noise currents on every stage device, each a white and a flicker sequence scaled by its level at the
    ring's point of the cycle, which is read from the ring's phasor angle."""
    centres = [0.5 * (np.max(points[name]) + np.min(points[name])) for name in NODES]
    angles = ring_angle([points[name] for name in NODES], centres)
    sources, argument = phasor_lines(NODES, centres)
    tables, slopes = {}, []
    for stage in range(STAGES):
        inner, outer = NODES[stage], NODES[(stage + 1) % STAGES]
        bias = {"ring2": points[inner], "ring3": points[outer], "vring": points["vring"]}
        noise = jitter.device_noise(os.path.join(folder, f"stage{stage + 1}"), vdd, temp, bias, bias)
        for kind in ("n", "p"):
            white, flicker = stage_levels(noise["freq"], noise[kind])
            slopes.append(flicker_slope(noise["freq"], noise[kind]["flicker"]))
            label = f"{kind}{stage + 1}"
            tables[label] = {"white": white.tolist(), "flicker": flicker.tolist(), "angle": angles.tolist()}
            white_table = envelope_table(angles, np.sqrt(gain * white))
            flicker_table = envelope_table(angles, np.sqrt(gain * flicker))
            plus, minus = (outer, "0") if kind == "n" else ("vring", outer)
            sources.append(f"b{label} {plus} {minus} i={pwl_function(argument, white_table)}*v(w{label})"
                           f"+{pwl_function(argument, flicker_table)}*v(f{label})")
    return sources, tables, float(np.mean(slopes))


def source_tables(folder, labels, slope, white_step, stop):
    """The two filesource tables and their instances, every sequence with its own fixed seed."""
    white_count = int(math.ceil(stop / white_step)) + 2
    flicker_count = int(math.ceil(stop / FLICKER_STEP)) + 2
    white = [white_sequence(white_count, white_step, SEED + index) for index in range(len(labels))]
    flicker = [flicker_sequence(flicker_count, FLICKER_STEP, slope, FLICKER_REFERENCE, SEED + 100 + index)
               for index in range(len(labels))]
    write_table(os.path.join(folder, "white.txt"), white_step, white)
    write_table(os.path.join(folder, "flicker.txt"), FLICKER_STEP, flicker)
    lines = []
    for kind, name in (("w", "white"), ("f", "flicker")):
        nodes = " ".join(f"{kind}{label} 0" for label in labels)
        ones = " ".join("1" for _ in labels)
        zeros = " ".join("0" for _ in labels)
        lines += [f"a{name} %vd([{nodes}]) {name}_source",
                  f'.model {name}_source filesource (file="{name}.txt" amploffset=[{zeros}] amplscale=[{ones}] '
                  "timeoffset=0 timescale=1 timerelative=false amplstep=false)"]
    return lines


# the estimate's ring term, open loop

def estimate_ring(folder, vdd, temp, band, vctrl, f_ring):
    """The jitter estimate's ring phase noise (white and flicker S_phi on its grid), without the loop."""
    isf, _ = jitter.isf_run(folder, vdd, temp, band, vctrl, f_ring)
    node, pair = isf["node"], isf["pair"]
    noise = jitter.device_noise(folder, vdd, temp, node["bias"], pair["bias"])
    freq = noise["freq"]
    n_white, n_flicker = phasenoise.modulated_phase_noise(freq, f_ring, node["phase"], -node["h"],
                                                          noise["n"]["white"], noise["n"]["flicker"])
    p_white, p_flicker = phasenoise.modulated_phase_noise(freq, f_ring, pair["phase"], pair["h"],
                                                          noise["p"]["white"], noise["p"]["flicker"])
    return {"freq": freq, "white": STAGES * (n_white + p_white), "flicker": STAGES * (n_flicker + p_flicker),
            "linearity": isf["linearity"]}


def estimate_figures(term, f0):
    """SSB phase noise at the offsets and the period jitter of the white part, from the estimate's ring term.

    White FM of S_phi = K / f^2 gives var(p) = K / (2 f0^3). Over a record of a few thousand periods
    the flicker part adds well under 1% to that variance, so it is left out.
    """
    freq, white, flicker = term["freq"], term["white"], term["flicker"]
    levels = [0.5 * phasenoise._at(freq, white + flicker, offset) for offset in OFFSETS]
    k_white = float(np.median(white * freq ** 2))
    return levels, math.sqrt(k_white / (2 * f0 ** 3))


def figure_of_merit(level, offset, f0, power):
    return 10 * math.log10(level) - 20 * math.log10(f0 / offset) + 10 * math.log10(power / 1e-3)


def progress(text):
    print(f"# {text}", flush=True)


def arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--band", type=int, default=os.environ.get("RING_NOISE_BAND") or None)
    parser.add_argument("--vctrl", type=float, default=os.environ.get("RING_NOISE_VCTRL") or None)
    parser.add_argument("--periods", type=int, default=os.environ.get("RING_NOISE_PERIODS") or RECORD_PERIODS)
    parser.add_argument("--gain-db", type=float, default=NOISE_GAIN_DB)
    options = parser.parse_args(argv)
    if (options.band is None) != (options.vctrl is None):
        parser.error("give both band and vctrl, or neither")
    if options.periods < LEAST_PERIODS:
        parser.error(f"the record needs {LEAST_PERIODS} periods or more")
    return options


def main(argv=None):
    options = arguments(argv)
    folder, vdd, temp = modelfit.environment()
    gain = 10 ** (options.gain_db / 10)

    # operating point
    band, vctrl, vmid = operating_point(folder, vdd, temp, options.band, options.vctrl)
    progress(f"band {band}, vctrl {vctrl:.4f} V" + ("" if vmid is None else f", vmid {vmid:.4f} V"))

    # noiseless run: frequency, cycle points, numerical floor
    period = 1.0 / F_TARGET
    vectors = ["v(tap)", "v(vring)", "i(vcore)"] + [f"v({name})" for name in NODES[1:]]
    quiet, stats = run_ring(folder, vdd, temp, band, vctrl, period, FLOOR_PERIODS, "quiet", vectors=vectors)
    edges = settled_edges(quiet, period)
    floor = float(np.std(period_deviations(edges)[0]))
    period = float(np.mean(np.diff(edges)))
    f_ring = 1.0 / period
    settled = quiet["time"] >= edges[0]
    i_core = float(np.mean(quiet["i(vcore)"][settled]))
    if not i_core > 0:
        raise CheckError(f"I_core of {i_core:g} A is not positive")
    progress(f"noiseless run: {f_ring / 1e6:.2f} MHz, I_core {i_core * 1e3:.3f} mA, "
             f"period jitter floor {floor * 1e15:.1f} fs, {stats['steps']} steps")

    # the estimate's ring term at the same point
    term = estimate_ring(folder, vdd, temp, band, vctrl, f_ring)
    expected, jitter_expected = estimate_figures(term, f_ring)
    progress(f"estimate's ring term: {10 * math.log10(expected[0]):.1f} and {10 * math.log10(expected[1]):.1f} dBc/Hz "
             f"at 1 and 3 MHz, period jitter {jitter_expected * 1e15:.1f} fs")

    # noise sources
    points = cycle_points(quiet, edges)
    stop = jitter.START + (SETTLE_PERIODS + options.periods) * period
    white_step = period / STEPS_PER_PERIOD
    sources, tables, slope = noise_sources(folder, vdd, temp, points, gain)
    labels = list(tables)
    sources = source_tables(folder, labels, slope, white_step, stop) + sources
    progress(f"{len(labels)} noise currents, flicker slope {slope:.3f}, noise raised by {options.gain_db:g} dB; "
             f"the noisy run of {options.periods} periods starts")

    # noisy run
    noisy, stats = run_ring(folder, vdd, temp, band, vctrl, period, options.periods, "noisy", sources)
    found = phase_noise(settled_edges(noisy, period))
    progress(f"noisy run: {stats['steps']} steps")

    # floor out, gain out
    jitter_noisy = math.sqrt(max(found["period_jitter"] ** 2 - floor ** 2, 0.0) / gain)
    jitter_fm = found["period_jitter_fm"] / math.sqrt(gain)

    figures = {"band": band, "vctrl_v": vctrl, "f_ring_mhz": f_ring / 1e6, "i_core_ma": i_core * 1e3,
               "noise_gain_db": options.gain_db, "periods": options.periods}
    for k, offset in enumerate(OFFSETS):
        tag = f"{offset / 1e6:g}mhz"
        level = found["fitted"][k] / gain
        figures[f"pn_{tag}_dbc"] = 10 * math.log10(level)
        figures[f"pn_spread_{tag}_db"] = found["fit_spreads"][k]
        figures[f"pn_bins_{tag}_dbc"] = 10 * math.log10(found["levels"][k] / gain)
        figures[f"pn_bins_spread_{tag}_db"] = spread_db(found["bins"][k])
        figures[f"pn_estimate_{tag}_dbc"] = 10 * math.log10(expected[k])
        figures[f"pn_ratio_{tag}_db"] = 10 * math.log10(level / expected[k])
        figures[f"fom_{tag}_db"] = figure_of_merit(level, offset, f_ring, i_core * vdd)
        figures[f"fom_estimate_{tag}_db"] = figure_of_merit(expected[k], offset, f_ring, i_core * vdd)
    figures["period_jitter_fs"] = 1e15 * jitter_noisy
    figures["period_jitter_fm_fs"] = 1e15 * jitter_fm
    figures["period_jitter_estimate_fs"] = 1e15 * jitter_expected
    figures["period_jitter_ratio_db"] = 20 * math.log10(jitter_noisy / jitter_expected)
    figures["floor_share_pct"] = 100 * (floor / found["period_jitter"]) ** 2
    figures["isf_linearity"] = term["linearity"]
    figures["flicker_slope"] = slope
    figures["cpu_s"] = spicerun.bench_cpu_seconds()

    with open(os.path.join(folder, "ring_noise.json"), "w") as handle:
        json.dump({"figures": figures, "tables": tables,
                   "estimate": {"freq": term["freq"].tolist(), "white": term["white"].tolist(),
                                "flicker": term["flicker"].tolist()},
                   "transient": {"freq": found["freq"].tolist(), "s_phi": (found["s_phi"] / gain).tolist()}},
                  handle)

    print("# ring phase noise, open loop: a noisy transient against the estimate's ring term")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (CheckError, jitter.EstimateError, spicerun.SimulationError, measure.MeasureError) as error:
        print(f"ring noise check failed: {error}", file=sys.stderr)
        sys.exit(1)
