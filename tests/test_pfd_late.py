import numpy as np
import pytest

import pfd_late
from measure import MeasureError

PERIOD = 20e-9


def square(t, shift, rise=50e-12):
    """0 to 1.8 V square wave of period PERIOD starting high at shift, with linear edges."""
    phase = np.mod(t - shift, PERIOD)
    high = np.clip(phase / rise, 0, 1) * (phase < PERIOD / 2)
    fall = np.clip(1 - (phase - PERIOD / 2) / rise, 0, 1) * (phase >= PERIOD / 2)
    return 1.8 * (high + fall)


T = np.arange(0, 3.2 * PERIOD, 1e-12)


def test_known_delay():
    v_in = square(T, 1e-9)
    v_out = square(T, 2e-9)
    assert pfd_late.tap_delay(T, v_in, v_out, 0.9, "rise") == pytest.approx(1e-9, abs=2e-12)
    assert pfd_late.tap_delay(T, v_in, v_out, 0.9, "fall") == pytest.approx(1e-9, abs=2e-12)


def levels(t, rises, falls):
    """1.8 V between each rise and the next fall, ideal edges."""
    v = np.zeros_like(t)
    for rise, fall in zip(rises, falls):
        v[(t >= rise) & (t < fall)] = 1.8
    return v


def test_inverted_tap_gives_half_period_not_the_delay():
    t = np.arange(0, 2.9 * PERIOD, 1e-12)
    v_in = square(t, 1e-9)
    v_out = 1.8 - square(t, 2e-9)
    assert pfd_late.tap_delay(t, v_in, v_out, 0.9, "rise") == pytest.approx(11e-9, abs=2e-12)


def test_last_edge_without_tap_edge_fails():
    v_in = square(T, 1e-9)
    v_out = 1.8 - square(T, 2e-9)
    with pytest.raises(MeasureError):
        pfd_late.tap_delay(T, v_in, v_out, 0.9, "rise")


def test_rise_and_fall_kept_apart():
    v_in = square(T, 1e-9)
    # output rises 1 ns and falls 1.5 ns after the input's mid-level crossings
    starts = 1e-9 + 25e-12 + PERIOD * np.arange(4)
    v_out = levels(T, starts + 1e-9, starts + PERIOD / 2 + 1.5e-9)
    rise = pfd_late.tap_delay(T, v_in, v_out, 0.9, "rise")
    fall = pfd_late.tap_delay(T, v_in, v_out, 0.9, "fall")
    assert rise == pytest.approx(1e-9, abs=5e-12)
    assert fall == pytest.approx(1.5e-9, abs=5e-12)


def test_dead_tap_fails():
    with pytest.raises(MeasureError):
        pfd_late.tap_delay(T, square(T, 1e-9), np.zeros_like(T), 0.9)


def test_missing_input_edges_fail():
    with pytest.raises(MeasureError):
        pfd_late.tap_delay(T, np.full_like(T, 1.8), square(T, 2e-9), 0.9)


def test_bench_without_signoff_dir_exits(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        pfd_late.main()
