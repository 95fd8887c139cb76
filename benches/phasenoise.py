"""Phase-noise arithmetic for the jitter estimate: spectra, impulse sensitivity and loop transfers."""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

BOLTZMANN = 1.380649e-23
F_REF = 50e6


# Spectra and sensitivities are checked as the waveform measurements are, and fail the same way
NoiseError = measure.MeasureError
_array = measure._vector
_number = measure._scalar


def spectrum(freq, density, what="spectrum"):
    freq = _array(freq, f"{what} frequencies", 2)
    density = _array(density, f"{what} density", 2)
    if freq.size != density.size:
        raise NoiseError(f"{what}: {freq.size} frequencies but {density.size} densities")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise NoiseError(f"{what}: frequencies must be positive and increasing")
    if np.any(density < 0):
        raise NoiseError(f"{what}: negative density")
    return freq, density


# integration

def _segment(f1, f2, d1, d2):
    # Exact for a power law between the two points, and trapezoidal where either end is zero
    if d1 <= 0 or d2 <= 0:
        return 0.5 * (d1 + d2) * (f2 - f1)
    slope = math.log(d2 / d1) / math.log(f2 / f1)
    if abs(slope + 1) < 1e-9:
        return d1 * f1 * math.log(f2 / f1)
    return d1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)


def _at(freq, density, f):
    # log-log interpolation, linear where a density is zero
    index = int(np.searchsorted(freq, f))
    if index == 0:
        return float(density[0])
    if index >= freq.size:
        return float(density[-1])
    f1, f2, d1, d2 = freq[index - 1], freq[index], density[index - 1], density[index]
    if d1 <= 0 or d2 <= 0:
        return float(d1 + (d2 - d1) * (f - f1) / (f2 - f1))
    return float(math.exp(math.log(d1) + math.log(d2 / d1) * math.log(f / f1) / math.log(f2 / f1)))


def density_at(freq, density, f):
    """A sampled density at f, interpolated on log scales; f must lie on the grid's span."""
    freq, density = spectrum(freq, density)
    f = _number(f, "frequency")
    if not freq[0] <= f <= freq[-1]:
        raise NoiseError(f"{f:g} Hz is outside the spectrum ({freq[0]:g} to {freq[-1]:g} Hz)")
    return _at(freq, density, f)


def integrate(freq, density, f_low, f_high):
    """Integral of a sampled one-sided density from f_low to f_high."""
    freq, density = spectrum(freq, density)
    f_low = _number(f_low, "lower frequency")
    f_high = _number(f_high, "upper frequency")
    if not f_low < f_high:
        raise NoiseError(f"band {f_low:g} to {f_high:g} Hz is empty")
    tolerance = 1e-6
    if f_low < freq[0] * (1 - tolerance) or f_high > freq[-1] * (1 + tolerance):
        raise NoiseError(f"band {f_low:g} to {f_high:g} Hz is outside the spectrum "
                         f"({freq[0]:g} to {freq[-1]:g} Hz)")
    f_low, f_high = max(f_low, freq[0]), min(f_high, freq[-1])

    inside = (freq > f_low) & (freq < f_high)
    grid = np.concatenate(([f_low], freq[inside], [f_high]))
    values = [_at(freq, density, f) for f in grid]
    return sum(_segment(grid[k], grid[k + 1], values[k], values[k + 1]) for k in range(grid.size - 1))


def rms_jitter(freq, s_phi, f_out, f_low=10e3, f_high=25e6):
    """rms jitter in seconds from a one-sided phase-noise density S_phi (rad^2/Hz)."""
    f_out = _number(f_out, "output frequency")
    if f_out <= 0:
        raise NoiseError("output frequency must be positive")
    return math.sqrt(integrate(freq, s_phi, f_low, f_high)) / (2 * math.pi * f_out)


# impulse sensitivity

def periodic_mean(phase, values):
    """Mean over one period of samples at phases in [0, 1), trapezoidal with wrap-around."""
    phase = _array(phase, "phase", 2)
    values = np.asarray(values, dtype=float)
    if values.shape[0] != phase.size:
        raise NoiseError(f"{phase.size} phases but {values.shape[0]} values")
    if not np.all(np.isfinite(values)):
        raise NoiseError("values hold NaN or infinite entries")
    if np.any(phase < 0) or np.any(phase >= 1):
        raise NoiseError("phases must lie in [0, 1)")
    order = np.argsort(phase)
    phase, values = phase[order], values[order]
    if np.any(np.diff(phase) <= 0):
        raise NoiseError("two samples at the same phase")
    ends = np.concatenate((phase, [phase[0] + 1.0]))
    wrapped = np.concatenate((values, values[:1]), axis=0)
    widths = np.diff(ends)
    shape = (-1,) + (1,) * (values.ndim - 1)
    return np.sum(0.5 * (wrapped[1:] + wrapped[:-1]) * widths.reshape(shape), axis=0)


def isf_stats(phase, sensitivity):
    """DC value and rms of a sampled impulse sensitivity over one period."""
    sensitivity = _array(sensitivity, "sensitivity", 2)
    dc = float(periodic_mean(phase, sensitivity))
    rms = math.sqrt(float(periodic_mean(phase, sensitivity ** 2)))
    return dc, rms


def modulated_phase_noise(freq, f_out, phase, sensitivity, white, flicker):
    """White and flicker S_phi (rad^2/Hz) of one noise current whose density changes over the cycle.

    sensitivity is the time shift per injected charge (s/C) at each phase. white and flicker are
    current densities (A^2/Hz), one row a phase and one column a frequency. White noise adds as the
    mean of sensitivity^2 * density. Flicker is slow against the period, so it sees the mean of
    sensitivity * sqrt(density), which is the sensitivity's DC value weighted by the noise.
    """
    freq = _array(freq, "frequencies", 1)
    sensitivity = _array(sensitivity, "sensitivity", 2)
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    for name, table in (("white", white), ("flicker", flicker)):
        if table.shape != (sensitivity.size, freq.size):
            raise NoiseError(f"{name} density must be {sensitivity.size} phases by {freq.size} frequencies")
        if not np.all(np.isfinite(table)) or np.any(table < 0):
            raise NoiseError(f"{name} density holds negative, NaN or infinite values")
    f_out = _number(f_out, "output frequency")

    white_mean = periodic_mean(phase, sensitivity[:, None] ** 2 * white)
    flicker_mean = periodic_mean(phase, sensitivity[:, None] * np.sqrt(flicker)) ** 2
    scale = f_out ** 2 / freq ** 2
    return scale * white_mean, scale * flicker_mean


def current_phase_noise(freq, f_out, alpha, fractional):
    """S_phi (rad^2/Hz) from fractional noise (1/Hz) on the ring's feed current."""
    freq, fractional = spectrum(freq, fractional, "fractional current noise")
    return (_number(alpha, "alpha") * _number(f_out, "output frequency")) ** 2 * fractional / freq ** 2


# step fits

def kick_shifts(edges, kicks, settle):
    """Time shift of an edge train across each kick, and the kick's phase in the period.

    The edges between one kick (plus settle) and the next lie on a line of the edge index. Each kick
    is fitted with the segment before it and the one after it, with one slope and two offsets, so a
    slow drift in the period does not enter the shift. A positive shift is a later edge.
    """
    edges = _array(edges, "edge times", 4)
    kicks = _array(kicks, "kick times", 1)
    settle = _number(settle, "settling time")
    if np.any(np.diff(edges) <= 0) or np.any(np.diff(kicks) <= 0):
        raise NoiseError("edge and kick times must increase")
    index = np.arange(edges.size, dtype=float)
    period = float(np.median(np.diff(edges)))
    shifts, phases, residuals = [], [], []
    for k, kick in enumerate(kicks):
        start = kicks[k - 1] + settle if k else edges[0]
        stop = kicks[k + 1] if k + 1 < kicks.size else edges[-1] + period
        before = (edges > start) & (edges < kick)
        after = (edges > kick + settle) & (edges < stop)
        if np.count_nonzero(before) < 2 or np.count_nonzero(after) < 2:
            raise NoiseError(f"kick {k} at {kick:g} s has fewer than two settled edges on a side")
        chosen = before | after
        design = np.column_stack((index[chosen], before[chosen], after[chosen])).astype(float)
        solution, *_ = np.linalg.lstsq(design, edges[chosen], rcond=None)
        fitted = design @ solution
        residuals.append(edges[chosen] - fitted)
        shifts.append(solution[2] - solution[1])
        last = edges[edges <= kick]
        if last.size == 0:
            raise NoiseError(f"kick {k} comes before the first edge")
        phases.append(((kick - last[-1]) / solution[0]) % 1.0)
    residual = float(np.sqrt(np.mean(np.concatenate(residuals) ** 2)))
    return np.array(shifts), np.array(phases), residual


# loop

def _loop_values(loop):
    needed = ("n", "kvco_hz_per_v", "icp_a", "r_ohm", "c1_f", "c2_f")
    if not isinstance(loop, dict):
        raise NoiseError("loop must be a dict")
    missing = [key for key in needed if key not in loop]
    if missing:
        raise NoiseError(f"loop has no {', '.join(missing)}")
    values = {key: _number(loop[key], key) for key in needed}
    bad = [key for key, value in values.items() if value <= 0]
    if bad:
        raise NoiseError(f"loop values must be positive: {', '.join(bad)}")
    return values


def filter_impedance(s, r, c1, c2):
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))


def open_loop(freq, loop, sampling_delay=True):
    """Open-loop gain of the charge-pump loop, with the PFD's half-period sampling delay."""
    values = _loop_values(loop)
    s = 2j * math.pi * _array(freq, "frequencies")
    impedance = filter_impedance(s, values["r_ohm"], values["c1_f"], values["c2_f"])
    gain = (values["icp_a"] / (2 * math.pi)) * impedance * (2 * math.pi * values["kvco_hz_per_v"]) / (values["n"] * s)
    if sampling_delay:
        gain = gain * np.exp(-s / (2 * F_REF))
    return gain


def transfers(freq, loop):
    """Closed-loop transfers to the output phase (rad), as complex arrays.

    vco: from the oscillator's own phase. pump: from a current (A) into vctrl. resistor: from a
    voltage (V) in series with R.
    """
    values = _loop_values(loop)
    freq = _array(freq, "frequencies")
    s = 2j * math.pi * freq
    gain = open_loop(freq, loop)
    error = 1 / (1 + gain)
    r, c1, c2 = values["r_ohm"], values["c1_f"], values["c2_f"]
    kv = 2 * math.pi * values["kvco_hz_per_v"]
    resistor_to_vctrl = c1 / (c1 + c2 + s * r * c1 * c2)
    return {
        "vco": error,
        "pump": filter_impedance(s, r, c1, c2) * kv / s * error,
        "resistor": resistor_to_vctrl * kv / s * error,
    }


def ripple_jitter(kvdd_hz_per_v, amplitude_v, f_ripple, f_out, loop):
    """rms time deviation (s) from a sine of the given amplitude on vdd, through the error transfer."""
    kvdd = _number(kvdd_hz_per_v, "supply sensitivity")
    amplitude = _number(amplitude_v, "ripple amplitude")
    f_ripple = _number(f_ripple, "ripple frequency")
    f_out = _number(f_out, "output frequency")
    if f_ripple <= 0 or f_out <= 0:
        raise NoiseError("frequencies must be positive")
    open_peak = abs(kvdd) * amplitude / (2 * math.pi * f_ripple * f_out)
    error = abs(transfers([f_ripple], loop)["vco"][0])
    return open_peak * error / math.sqrt(2)


# shares

def shares(contributions):
    """Total rss of named rms figures, and each one's share of the total power in percent."""
    if not contributions:
        raise NoiseError("no contributions")
    values = {name: _number(value, name) for name, value in contributions.items()}
    if any(value < 0 for value in values.values()):
        raise NoiseError("a contribution is negative")
    total = math.sqrt(sum(value ** 2 for value in values.values()))
    if total <= 0:
        raise NoiseError("every contribution is zero")
    return total, {name: 100 * value ** 2 / total ** 2 for name, value in values.items()}


def largest(contributions):
    _, percent = shares(contributions)
    return max(percent, key=percent.get)
