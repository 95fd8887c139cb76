import numpy as np
import pytest

import measure
from measure import MeasureError


def square(period, duty, cycles, rise=20e-12, points_per_cycle=400, delay=0.0):
    """Trapezoid wave from 0 to 1 with finite edges, high for duty * period at the 0.5 level."""
    t = np.linspace(0.0, cycles * period, cycles * points_per_cycle + 1)
    phase = np.mod(t - delay, period)
    high = duty * period
    v = np.clip(np.minimum((phase + rise / 2) / rise, (high + rise / 2 - phase) / rise), 0.0, 1.0)
    return t, v


# crossings

def test_crossings_interpolate_linearly():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 0.0, 4.0])
    assert measure.crossings(t, v, 0.25, "rise") == pytest.approx([0.25, 3.0625])
    assert measure.crossings(t, v, 0.25, "fall") == pytest.approx([1.75])


def test_rise_and_fall_are_not_swapped():
    t, v = square(2e-9, 0.4, 5, delay=0.3e-9)
    rises = measure.crossings(t, v, 0.5, "rise")
    falls = measure.crossings(t, v, 0.5, "fall")
    assert rises[:3] == pytest.approx([0.3e-9, 2.3e-9, 4.3e-9], abs=1e-13)
    assert falls[:3] == pytest.approx([1.1e-9, 3.1e-9, 5.1e-9], abs=1e-13)
    assert measure.edges is measure.crossings


def test_sample_on_the_level_gives_one_edge():
    t = np.arange(6.0)
    v = np.array([0.0, 0.5, 1.0, 0.5, 0.0, 1.0])
    assert measure.crossings(t, v, 0.5, "rise") == pytest.approx([1.0, 4.5])
    assert measure.crossings(t, v, 0.5, "fall") == pytest.approx([3.0])


def test_crossings_reject_bad_edge_name():
    with pytest.raises(MeasureError):
        measure.crossings([0, 1], [0, 1], 0.5, "up")


# frequency

def test_frequency_of_750_mhz_sine():
    t = np.linspace(0.0, 40e-9, 40001)
    v = 0.9 + 0.9 * np.sin(2 * np.pi * 750e6 * t + 0.3)
    assert measure.frequency(t, v, 0.9) == pytest.approx(750e6, rel=1e-4)


def test_frequency_skips_start_up():
    slow_t, slow_v = square(2.5e-9, 0.5, 8)
    fast_t, fast_v = square(1 / 750e6, 0.5, 30)
    t = np.concatenate((slow_t, slow_t[-1] + fast_t[1:]))
    v = np.concatenate((slow_v, fast_v[1:]))
    assert measure.frequency(t, v, 0.5, start=20.1e-9) == pytest.approx(750e6, rel=1e-4)
    assert measure.frequency(t, v, 0.5) < 700e6


def test_frequency_needs_three_crossings():
    t, v = square(1e-9, 0.5, 2)
    with pytest.raises(MeasureError):
        measure.frequency(t, v, 0.5)
    t, v = square(1e-9, 0.5, 10)
    with pytest.raises(MeasureError):
        measure.frequency(t, v, 0.5, start=8.5e-9)


# duty

def test_duty_reads_high_share():
    t, v = square(1 / 600e6, 0.4, 20, delay=0.2e-9)
    assert measure.duty_pct(t, v, 0.5) == pytest.approx(40.0, abs=0.05)
    assert measure.duty_pct(t, 1.0 - v, 0.5) == pytest.approx(60.0, abs=0.05)


def test_duty_from_start():
    first_t, first_v = square(2e-9, 0.25, 10)
    second_t, second_v = square(2e-9, 0.55, 10)
    t = np.concatenate((first_t, first_t[-1] + second_t[1:]))
    v = np.concatenate((first_v, second_v[1:]))
    assert measure.duty_pct(t, v, 0.5, start=19.9e-9) == pytest.approx(55.0, abs=0.05)


def test_duty_needs_a_whole_period():
    t, v = square(2e-9, 0.5, 1)
    with pytest.raises(MeasureError):
        measure.duty_pct(t, v, 0.5)


def test_duty_does_not_depend_on_the_starting_level():
    # the first crossing is a fall when the wave starts high, a rise when it starts low
    period = 1 / 750e6
    for delay in (0.0, 0.3 * period, 0.7 * period):
        t, v = square(period, 0.45, 12, delay=delay, points_per_cycle=4000)
        assert measure.duty_pct(t, v, 0.5) == pytest.approx(45.0, abs=0.05)
        assert measure.duty_pct(t, 1.0 - v, 0.5) == pytest.approx(55.0, abs=0.05)


def test_period_duties_follow_each_period():
    first_t, first_v = square(2e-9, 0.3, 3)
    second_t, second_v = square(2e-9, 0.7, 3)
    t = np.concatenate((first_t, first_t[-1] + second_t[1:]))
    v = np.concatenate((first_v, second_v[1:]))
    assert measure.period_duties(t, v, 0.5) == pytest.approx([30.0] * 3 + [70.0] * 3, abs=0.05)

    # inverted, the period across the change runs from 4.6 to 7.4 ns and is high up to 6 ns
    assert measure.period_duties(t, 1.0 - v, 0.5) == pytest.approx([70.0, 70.0, 50.0, 30.0, 30.0], abs=0.05)


def test_duty_needs_the_periods_asked_for():
    t, v = square(2e-9, 0.5, 6, delay=0.5e-9)
    assert measure.duty_pct(t, v, 0.5, periods=5) == pytest.approx(50.0, abs=0.05)
    with pytest.raises(MeasureError):
        measure.duty_pct(t, v, 0.5, periods=6)
    with pytest.raises(MeasureError):
        measure.duty_pct(t, v, 0.5, start=8.6e-9, periods=3)
    with pytest.raises(MeasureError):
        measure.duty_pct(t, np.zeros(t.size), 0.5)


# average

def test_average_of_a_ramp_and_a_square():
    t = np.linspace(0.0, 10e-9, 11)
    assert measure.average(t, t * 1e9, 2.5e-9, 7.5e-9) == pytest.approx(5.0)
    t, v = square(1e-9, 0.25, 8, rise=1e-12, points_per_cycle=4000)
    assert measure.average(t, 1.2 * v, 1e-9, 7e-9) == pytest.approx(0.3, abs=1e-3)


def test_average_rejects_a_window_outside_the_data():
    t = np.linspace(0.0, 10e-9, 11)
    for start, stop in ((-1e-9, 5e-9), (5e-9, 11e-9), (6e-9, 5e-9)):
        with pytest.raises(MeasureError):
            measure.average(t, t, start, stop)


# phase error

REF = 20e-9 * np.arange(1, 11)


def test_lagging_feedback_is_positive():
    assert measure.phase_errors(REF, REF + 30e-12) == pytest.approx([30e-12] * 10, abs=1e-16)
    assert measure.phase_errors(REF, REF - 45e-12) == pytest.approx([-45e-12] * 10, abs=1e-16)


def test_phase_errors_pick_nearest_and_skip_unpaired():
    fb = np.sort(np.concatenate((REF[:4] + 30e-12, REF[:4] + 3e-9, [REF[6] - 12e-12])))
    assert measure.phase_errors(REF, fb) == pytest.approx([30e-12] * 4 + [-12e-12], abs=1e-16)


def test_phase_errors_fail_when_nothing_pairs():
    with pytest.raises(MeasureError):
        measure.phase_errors(REF, [REF[-1] + 10.5e-9, REF[-1] + 30e-9])
    with pytest.raises(MeasureError):
        measure.phase_errors(REF, [])
    with pytest.raises(MeasureError):
        measure.phase_errors(REF[:1], REF[:1])


# band overlap

def bands(overlaps, width=100.0):
    """Equal-width bands where band k+1 starts overlaps[k] percent below the top of band k."""
    low = [400.0]
    for share in overlaps:
        low.append(low[-1] + width * (1 - share / 100.0))
    low = np.array(low)
    return low, low + width


@pytest.mark.parametrize("overlaps", [[20, 45, 60, 35], [45, 60, 35, 20], [60, 35, 45, 25]])
def test_band_overlap_is_the_worst_pair(overlaps):
    low, high = bands(overlaps)
    assert measure.band_overlap_pct(low, high) == pytest.approx(min(overlaps))


def test_band_overlap_uses_narrower_band():
    low = np.array([400.0, 450.0])
    high = np.array([500.0, 700.0])
    assert measure.band_overlap_pct(low, high) == pytest.approx(50.0)
    assert measure.band_overlap_pct(low, [500.0, 520.0]) == pytest.approx(50 / 0.7)


def test_band_gap_is_negative():
    assert measure.band_overlap_pct([400.0, 510.0], [500.0, 610.0]) == pytest.approx(-10.0)


def test_swapped_bands_score_minus_100():
    low, high = bands([30, 30, 30, 30])
    low[[1, 2]] = low[[2, 1]]
    high[[1, 2]] = high[[2, 1]]
    assert measure.band_overlap_pct(low, high) == -100.0
    assert measure.band_overlap_pct([400.0, 450.0], [600.0, 590.0]) == -100.0
    assert measure.band_overlap_pct([400.0, 400.0], [600.0, 650.0]) == -100.0


@pytest.mark.parametrize("low, high", [
    ([400.0, 450.0, 500.0], [500.0, 550.0]),
    ([400.0], [500.0]),
    ([], []),
    ([400.0, np.nan], [500.0, 550.0]),
    ([400.0, 450.0], [500.0, 440.0]),
    ([400.0, 450.0], [400.0, 550.0]),
])
def test_band_overlap_rejects_bad_input(low, high):
    with pytest.raises(MeasureError):
        measure.band_overlap_pct(low, high)


# power

def test_power_of_constant_current():
    t = np.linspace(0.0, 10e-9, 11)
    i = np.full(t.shape, -2e-3)
    assert measure.power_mw(t, i, 1.8, 1e-9, 9e-9) == pytest.approx(3.6)


def test_power_window_is_interpolated():
    t = np.array([0.0, 4e-9, 10e-9])
    i = np.array([0.0, -4e-3, -10e-3])
    # the current ramps at -1 mA/ns, so 2.5 to 7.5 ns averages -5 mA
    assert measure.power_mw(t, i, 1.0, 2.5e-9, 7.5e-9) == pytest.approx(5.0)
    assert measure.power_mw(t, i, np.full(3, 2.0), 2.5e-9, 7.5e-9) == pytest.approx(10.0)


def test_power_rejects_wrong_sign_and_window():
    t = np.linspace(0.0, 10e-9, 11)
    with pytest.raises(MeasureError):
        measure.power_mw(t, np.full(t.shape, 1e-3), 1.8, 0.0, 10e-9)
    with pytest.raises(MeasureError):
        measure.power_mw(t, np.full(t.shape, -1e-3), 1.8, 5e-9, 11e-9)
    with pytest.raises(MeasureError):
        measure.power_mw(t, np.full(t.shape, -1e-3), 1.8, 6e-9, 5e-9)
    with pytest.raises(MeasureError):
        measure.power_mw(t, np.full(t.shape, -1e-3), np.ones(4), 1e-9, 5e-9)


# garbled waveforms

GOOD_T = np.linspace(0.0, 10e-9, 101)
GOOD_V = np.sin(2 * np.pi * 1e9 * GOOD_T)


@pytest.mark.parametrize("t, v", [
    ([], []),
    (GOOD_T, GOOD_V[:-1]),
    (GOOD_T, np.where(GOOD_T > 5e-9, np.nan, GOOD_V)),
    (GOOD_T[::-1], GOOD_V),
    (np.concatenate((GOOD_T[:50], GOOD_T[49:-1])), GOOD_V),
    (GOOD_T, None),
    (GOOD_T, ["high"] * GOOD_T.size),
])
def test_garbled_waveform_raises(t, v):
    for call in (
        lambda: measure.crossings(t, v, 0.0),
        lambda: measure.frequency(t, v, 0.0),
        lambda: measure.duty_pct(t, v, 0.0),
        lambda: measure.average(t, v, 1e-9, 2e-9),
        lambda: measure.power_mw(t, v, 1.8, 1e-9, 2e-9),
    ):
        with pytest.raises(MeasureError):
            call()


def test_nan_level_or_edges_raise():
    with pytest.raises(MeasureError):
        measure.crossings(GOOD_T, GOOD_V, float("nan"))
    with pytest.raises(MeasureError):
        measure.phase_errors(REF, [np.nan])
    with pytest.raises(MeasureError):
        measure.phase_errors(REF[::-1], REF)


# period jitter

def edge_train(jitter, cycles=200, pattern=15, drift=0.0, seed=3):
    """Edges of a 1.333 ns clock with a 15-period pattern of up to 6 ps, a period drift and random period jitter."""
    rng = np.random.default_rng(seed)
    shape = 6e-12 * np.sin(2 * np.pi * np.arange(pattern) / pattern)
    count = cycles * pattern
    periods = 20e-9 / 15 + np.tile(shape, cycles) + drift * np.arange(count) + jitter * rng.standard_normal(count)
    return np.concatenate(([0.0], np.cumsum(periods)))


@pytest.mark.parametrize("jitter", [0.3e-12, 2.8e-12])
def test_period_jitter_of_known_train(jitter):
    assert measure.period_jitter(edge_train(jitter, drift=1e-16), 15) == pytest.approx(jitter, rel=0.05)


def test_period_jitter_removes_pattern_only_when_told():
    edges = edge_train(0.3e-12)
    assert measure.period_jitter(edges, 15) == pytest.approx(0.3e-12, rel=0.05)
    assert measure.period_jitter(edges, 1) > 10 * 0.3e-12


def test_period_jitter_of_clean_train_is_zero():
    assert measure.period_jitter(edge_train(0.0, drift=1e-16), 15) < 1e-16


def test_period_jitter_rejects_bad_input():
    edges = edge_train(0.3e-12, cycles=4)
    for bad, pattern in [(edges[:40], 15), (edges[::-1], 15), (np.where(np.arange(edges.size) == 7, np.nan, edges), 15),
                         (edges, 0), (edges, 1.5), (["a"] * 60, 1)]:
        with pytest.raises(MeasureError):
            measure.period_jitter(bad, pattern)


# slope

def test_slope_sign_and_size():
    assert measure.slope_per_cycle([3.0, 2.5, 2.0, 1.5]) == pytest.approx(-0.5)
    assert measure.slope_per_cycle([1.5, 2.0, 2.5, 3.0]) == pytest.approx(0.5)
    with pytest.raises(MeasureError):
        measure.slope_per_cycle([1.0])
    with pytest.raises(MeasureError):
        measure.slope_per_cycle([1.0, np.nan, 2.0])


# model agreement

def settling(cycles=60, settled=-15e-12):
    """A damped phase step from 500 ps that ends at a settled error."""
    k = np.arange(cycles)
    return settled + (0.5e-9 - settled) * np.exp(-k / 8) * np.cos(k / 6)


def test_equal_trajectories_agree_fully():
    errors = settling()
    assert measure.trajectory_gap_pct(errors, errors.copy(), 0.5e-9) == 0


def test_a_constant_offset_is_not_a_gap():
    errors = settling()
    assert measure.trajectory_gap_pct(errors, errors + 40e-12, 0.5e-9) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("order", [0, 1])
def test_known_gap_is_its_share_of_the_step(order):
    errors = settling()
    other = errors.copy()
    other[5] += 100e-12
    other[20] -= 30e-12
    pair = (errors, other) if order == 0 else (other, errors)
    assert measure.trajectory_gap_pct(*pair, 0.5e-9) == pytest.approx(20.0, rel=1e-6)


def test_gap_in_the_settled_window_moves_the_reference():
    errors = np.zeros(30)
    other = errors.copy()
    other[-10:] += 10e-12
    # the other's own settled value absorbs the shift, so its early samples sit 10 ps below it
    assert measure.trajectory_gap_pct(errors, other, 0.5e-9) == pytest.approx(2.0, rel=1e-6)


@pytest.mark.parametrize("first, second, step", [
    (settling(60), settling(59), 0.5e-9),
    (settling(8), settling(8), 0.5e-9),
    (np.where(np.arange(60) == 9, np.nan, settling()), settling(), 0.5e-9),
    (["a"] * 60, settling(), 0.5e-9),
    (settling(), settling(), 0.0),
    (settling(), settling(), -0.5e-9),
])
def test_agreement_rejects_bad_input(first, second, step):
    with pytest.raises(MeasureError):
        measure.trajectory_gap_pct(first, second, step)


# gap against settled values given from outside

def test_offset_gap_takes_each_run_from_its_given_value():
    errors = settling(12, settled=-15e-12)
    model = errors + 6e-12
    assert measure.offset_gap_pct(errors, model, 0.5e-9, -15e-12, -9e-12) == pytest.approx(0, abs=1e-9)

    # the run's own offset is a gap when the given values do not take it out
    assert measure.offset_gap_pct(errors, errors + 40e-12, 0.5e-9, 0.0, 0.0) == pytest.approx(8.0, rel=1e-6)


@pytest.mark.parametrize("order", [0, 1])
@pytest.mark.parametrize("sign", [1, -1])
def test_offset_gap_known_answer_either_order_and_sign(order, sign):
    errors = settling(12)
    other = errors.copy()
    other[4] += sign * 100e-12
    other[9] -= sign * 30e-12
    pair = (errors, other) if order == 0 else (other, errors)
    assert measure.offset_gap_pct(*pair, 0.5e-9, 0.0, 0.0) == pytest.approx(20.0, rel=1e-6)
    assert measure.offset_gap_pct(*pair, 1e-9, 0.0, 0.0) == pytest.approx(10.0, rel=1e-6)


@pytest.mark.parametrize("first, second, step, settled", [
    (settling(12), settling(11), 0.5e-9, 0.0),
    (settling(1), settling(1), 0.5e-9, 0.0),
    (np.where(np.arange(12) == 3, np.nan, settling(12)), settling(12), 0.5e-9, 0.0),
    (settling(12), settling(12), 0.0, 0.0),
    (settling(12), settling(12), 0.5e-9, np.nan),
    (settling(12), settling(12), 0.5e-9, "x"),
])
def test_offset_gap_rejects_bad_input(first, second, step, settled):
    with pytest.raises(MeasureError):
        measure.offset_gap_pct(first, second, step, settled, 0.0)


# rise time

@pytest.mark.parametrize("rise", [40e-12, 80e-12])
def test_rise_time_of_trapezoid(rise):
    t = np.linspace(0.0, 60e-9, 60001)
    starts = [5e-9, 25e-9, 45e-9]
    corners = sorted([0.0, 60e-9] + [s for s in starts] + [s + rise for s in starts] + [s + 10e-9 for s in starts]
                     + [s + 10e-9 + rise for s in starts])
    levels = [0.0] + [0.0, 1.0, 1.0, 0.0] * 3 + [0.0]
    v = np.interp(t, corners, levels)
    assert measure.rise_time(t, v, 0.1, 0.9) == pytest.approx(0.8 * rise, rel=0.01)


def test_rise_time_ignores_falls_and_early_edges():
    t = np.linspace(0.0, 40e-9, 40001)
    v = np.interp(t, [0, 5e-9, 5.1e-9, 15e-9, 15.2e-9, 25e-9, 25.4e-9, 40e-9], [0, 0, 1, 1, 0, 0, 1, 1])
    assert measure.rise_time(t, v, 0.1, 0.9) == pytest.approx(0.5 * (80e-12 + 320e-12), rel=1e-3)
    assert measure.rise_time(t, v, 0.1, 0.9, start=10e-9) == pytest.approx(320e-12, rel=1e-3)


def test_rise_time_rejects_bad_input():
    t = np.linspace(0.0, 10e-9, 101)
    with pytest.raises(MeasureError):
        measure.rise_time(t, np.zeros_like(t), 0.1, 0.9)
    with pytest.raises(MeasureError):
        measure.rise_time(t, np.linspace(0, 1, 101), 0.9, 0.1)
    with pytest.raises(MeasureError):
        measure.rise_time(t, np.linspace(0, 1, 100), 0.1, 0.9)
