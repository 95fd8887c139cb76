"""Waveform measurements for the benches."""

import numpy as np


class MeasureError(ValueError):
    pass


def _vector(values, what, min_length=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{what} is not numeric")
    if array.ndim != 1:
        raise MeasureError(f"{what} must be one-dimensional")
    if array.size < min_length:
        raise MeasureError(f"{what} has {array.size} values, needs at least {min_length}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{what} holds NaN or infinite values")
    return array


def _increasing(array, what):
    if np.any(np.diff(array) <= 0):
        raise MeasureError(f"{what} does not increase")
    return array


def _waveform(t, v):
    t = _increasing(_vector(t, "time", 2), "time")
    v = _vector(v, "signal", 2)
    if t.size != v.size:
        raise MeasureError(f"time has {t.size} points but signal has {v.size}")
    return t, v


def _scalar(value, what):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{what} is not a number")
    if not np.isfinite(number):
        raise MeasureError(f"{what} is not finite")
    return number


def crossings(t, v, level, edge="rise"):
    t, v = _waveform(t, v)
    level = _scalar(level, "level")
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")

    # A sample exactly at the level counts as low, so rises and falls alternate
    above = v > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]

    t0, t1, v0, v1 = t[index], t[index + 1], v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


edges = crossings


def _rises_after(t, v, level, start):
    rises = crossings(t, v, level, "rise")
    if start is not None:
        rises = rises[rises >= _scalar(start, "start")]
    return rises


def frequency(t, v, level, start=None):
    rises = _rises_after(t, v, level, start)
    if rises.size < 3:
        raise MeasureError(f"{rises.size} rising crossings of {level} after start, need 3")
    return (rises.size - 1) / (rises[-1] - rises[0])


def period_duties(t, v, level, start=None):
    """High share of each whole period, from one rising crossing to the next, in %."""
    rises = _rises_after(t, v, level, start)
    falls = crossings(t, v, level, "fall")

    shares = []
    for begin, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > begin) & (falls < end)]
        if inside.size != 1:
            raise MeasureError(f"{inside.size} falling crossings between the rises at {begin:g} and {end:g} s")
        shares.append(100.0 * (inside[0] - begin) / (end - begin))
    return np.array(shares)


def duty_pct(t, v, level, start=None, periods=1):
    """Mean high share over the whole periods after start, in %; fewer than `periods` of them fail."""
    shares = period_duties(t, v, level, start)
    if shares.size < max(periods, 1):
        raise MeasureError(f"{shares.size} whole periods of {level} after start, need {max(periods, 1)}")
    return float(np.mean(shares))


def average(t, v, start, stop):
    """Time average of v from start to stop, with the ends interpolated."""
    t, v = _waveform(t, v)
    start, stop = _scalar(start, "start"), _scalar(stop, "stop")
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is not inside the data ({t[0]:g} to {t[-1]:g} s)")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / (stop - start))


def phase_errors(ref_edges, fb_edges):
    ref = _increasing(_vector(ref_edges, "reference edges", 2), "reference edges")
    fb = _increasing(_vector(fb_edges, "feedback edges", 1), "feedback edges")
    window = 0.5 * np.median(np.diff(ref))

    errors = []
    for edge in ref:
        nearest = fb[np.argmin(np.abs(fb - edge))]
        if abs(nearest - edge) <= window:
            errors.append(float(nearest - edge))
    if not errors:
        raise MeasureError("no feedback edge within half a reference period of any reference edge")
    return errors


def band_overlap_pct(f_min, f_max):
    low = _vector(f_min, "f_min", 2)
    high = _vector(f_max, "f_max", 2)
    if low.size != high.size:
        raise MeasureError(f"f_min has {low.size} bands but f_max has {high.size}")
    if np.any(high <= low):
        band = int(np.nonzero(high <= low)[0][0])
        raise MeasureError(f"band {band} has f_max <= f_min")

    # A band that does not sit above the one before it scores -100
    scores = []
    for k in range(low.size - 1):
        if low[k + 1] <= low[k] or high[k + 1] <= high[k]:
            scores.append(-100.0)
        else:
            narrower = min(high[k] - low[k], high[k + 1] - low[k + 1])
            scores.append(100.0 * (high[k] - low[k + 1]) / narrower)
    return min(scores)


def power_mw(t, i_supply, vdd, start, stop):
    t, current = _waveform(t, i_supply)
    start = _scalar(start, "start")
    stop = _scalar(stop, "stop")
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is not inside the data "
                           f"({t[0]:g} to {t[-1]:g} s)")

    # The supply source current is negative while it delivers power
    try:
        supply = np.broadcast_to(np.asarray(vdd, dtype=float), current.shape)
    except (TypeError, ValueError):
        raise MeasureError("vdd must be a number or match the time points")
    if not np.all(np.isfinite(supply)):
        raise MeasureError("vdd is not finite")
    power = -current * supply

    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, power)], power[inside],
                             [np.interp(stop, t, power)]))
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    result = 1e3 * area / (stop - start)
    if not result > 0:
        raise MeasureError(f"average supply power {result:g} mW is not positive")
    return float(result)


def period_jitter(edge_times, pattern=1):
    """Rms period jitter of an edge train, after removing a repeating pattern of periods and a linear drift."""
    edges = _increasing(_vector(edge_times, "edges", 2), "edges")
    if isinstance(pattern, bool) or not isinstance(pattern, (int, np.integer)) or pattern < 1:
        raise MeasureError(f"pattern must be a whole number of periods, not {pattern!r}")
    periods = np.diff(edges)
    whole = periods.size // pattern
    if whole < 3:
        raise MeasureError(f"{periods.size} periods hold {whole} whole patterns of {pattern}, need 3")

    # Whole patterns only, with the position means and the drift fitted together
    periods = periods[:whole * pattern]
    index = np.arange(periods.size)
    design = np.column_stack([(index % pattern == k).astype(float) for k in range(pattern)] + [index - index.mean()])
    fit, *_ = np.linalg.lstsq(design, periods, rcond=None)
    residual = periods - design @ fit
    return float(np.sqrt(np.sum(residual ** 2) / (periods.size - pattern - 1)))


def slope_per_cycle(values):
    """Least-squares slope of values taken once a cycle, in units per cycle."""
    series = _vector(values, "values", 2)
    return float(np.polyfit(np.arange(series.size), series, 1)[0])


def trajectory_gap_pct(first, second, step, settled=10):
    """Largest gap between two phase-error trajectories sampled at the same reference edges, in % of step.

    Each trajectory is taken from its own settled value, its mean over the last `settled` samples.
    """
    a = _vector(first, "first trajectory", settled + 1)
    b = _vector(second, "second trajectory", settled + 1)
    return offset_gap_pct(a, b, step, np.mean(a[-settled:]), np.mean(b[-settled:]))


def rise_time(t, v, low, high, start=None):
    """Mean time from a rising crossing of low to the next rising crossing of high."""
    low, high = _scalar(low, "low level"), _scalar(high, "high level")
    if not low < high:
        raise MeasureError(f"low level {low} is not below high level {high}")
    begins = _rises_after(t, v, low, start)
    ends = crossings(t, v, high, "rise")
    times = []
    for begin in begins:
        after = ends[ends > begin]
        if after.size:
            times.append(after[0] - begin)
    if not times:
        raise MeasureError(f"no rise from {low} to {high} after start")
    return float(np.mean(times))


def offset_gap_pct(first, second, step, first_settled, second_settled):
    """Largest gap between two phase-error trajectories at the same reference edges, in % of step,
    each taken from a settled value given from outside (for a run too short to settle on its own)."""
    a = _vector(first, "first trajectory", 2)
    b = _vector(second, "second trajectory", 2)
    if a.size != b.size:
        raise MeasureError(f"trajectories of {a.size} and {b.size} edges cannot be compared")
    step = _scalar(step, "step")
    if not step > 0:
        raise MeasureError(f"step {step!r} must be positive")
    gap = (a - _scalar(first_settled, "first settled value")) - (b - _scalar(second_settled, "second settled value"))
    return float(100 * np.max(np.abs(gap)) / step)
