import cmath
import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import numpy as np
import pytest

import phasenoise
from phasenoise import NoiseError

LOOP = {"n": 15, "kvco_hz_per_v": 440e6, "icp_a": 20e-6, "r_ohm": 24e3, "c1_f": 20e-12, "c2_f": 0.5e-12}
FREQ = np.logspace(3, 8, 101)


# integration

def test_flat_spectrum_integrates_to_height_times_width():
    density = np.full(FREQ.size, 2e-12)
    assert phasenoise.integrate(FREQ, density, 10e3, 25e6) == pytest.approx(2e-12 * (25e6 - 10e3), rel=1e-9)


def test_power_law_spectrum_is_exact_between_points():
    density = 3e-3 / FREQ ** 2
    expected = 3e-3 * (1 / 10e3 - 1 / 25e6)
    assert phasenoise.integrate(FREQ, density, 10e3, 25e6) == pytest.approx(expected, rel=1e-9)
    density = 5e-9 / FREQ
    assert phasenoise.integrate(FREQ, density, 10e3, 25e6) == pytest.approx(5e-9 * math.log(2500), rel=1e-9)


def test_rms_jitter_of_flat_phase_noise():
    # 1e-13 rad^2/Hz over 25 MHz - 10 kHz at 750 MHz
    density = np.full(FREQ.size, 1e-13)
    expected = math.sqrt(1e-13 * (25e6 - 10e3)) / (2 * math.pi * 750e6)
    assert phasenoise.rms_jitter(FREQ, density, 750e6) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(0.3354e-12, rel=1e-3)


def test_band_outside_the_spectrum_fails():
    density = np.ones(FREQ.size)
    with pytest.raises(NoiseError):
        phasenoise.integrate(FREQ, density, 100, 25e6)
    with pytest.raises(NoiseError):
        phasenoise.integrate(FREQ, density, 10e3, 1e9)
    with pytest.raises(NoiseError):
        phasenoise.integrate(FREQ, density, 25e6, 10e3)


@pytest.mark.parametrize("freq, density", [
    ([1e3, 1e4, 1e5], [1.0, float("nan"), 1.0]),
    ([1e3, 1e4, 1e5], [1.0, 1.0]),
    ([1e5, 1e4, 1e3], [1.0, 1.0, 1.0]),
    ([1e3, 1e4, 1e5], [1.0, -1.0, 1.0]),
    ([1e3, 1e4, 1e5], "abc"),
    ([], []),
])
def test_garbled_spectrum_fails(freq, density):
    with pytest.raises(NoiseError):
        phasenoise.integrate(freq, density, 2e3, 5e4)


# impulse sensitivity

def test_isf_of_known_dc_and_rms():
    phase = np.arange(32) / 32
    sensitivity = 300.0 + 800.0 * np.cos(2 * math.pi * phase)
    dc, rms = phasenoise.isf_stats(phase, sensitivity)
    assert dc == pytest.approx(300.0, rel=1e-9)
    assert rms == pytest.approx(math.sqrt(300.0 ** 2 + 800.0 ** 2 / 2), rel=1e-9)


def test_isf_stats_do_not_depend_on_sample_order():
    phase = np.arange(32) / 32
    sensitivity = -200.0 + 500.0 * np.sin(2 * math.pi * phase)
    order = np.random.default_rng(3).permutation(32)
    assert phasenoise.isf_stats(phase[order], sensitivity[order]) == pytest.approx(
        phasenoise.isf_stats(phase, sensitivity))


def test_isf_with_repeated_or_outside_phase_fails():
    with pytest.raises(NoiseError):
        phasenoise.isf_stats([0.1, 0.1, 0.5], [1.0, 2.0, 3.0])
    with pytest.raises(NoiseError):
        phasenoise.isf_stats([0.1, 0.5, 1.2], [1.0, 2.0, 3.0])
    with pytest.raises(NoiseError):
        phasenoise.isf_stats([0.1, 0.5], [1.0, 2.0, 3.0])


def test_white_noise_through_a_constant_isf():
    phase = np.arange(16) / 16
    freq = np.array([1e5, 1e6])
    white = np.full((16, 2), 4e-22)
    flicker = np.zeros((16, 2))
    sensitivity = np.full(16, -750.0)
    s_white, s_flicker = phasenoise.modulated_phase_noise(freq, 750e6, phase, sensitivity, white, flicker)
    assert s_white == pytest.approx(750e6 ** 2 * 750.0 ** 2 * 4e-22 / freq ** 2, rel=1e-9)
    assert s_flicker == pytest.approx([0.0, 0.0])


def test_flicker_sees_the_noise_weighted_dc_value():
    # ISF cos(2 pi x), noise amplitude s0 (1 + cos(2 pi x)): the weighted DC value is s0 / 2
    phase = np.arange(64) / 64
    freq = np.array([1e4, 1e6])
    sensitivity = 1000.0 * np.cos(2 * math.pi * phase)
    amplitude = 1e-11 * (1 + np.cos(2 * math.pi * phase))
    flicker = (amplitude[:, None] ** 2) * (1e6 / freq[None, :])
    white = np.zeros_like(flicker)
    _, s_flicker = phasenoise.modulated_phase_noise(freq, 750e6, phase, sensitivity, white, flicker)
    expected = 750e6 ** 2 * (1000.0 * 1e-11 / 2) ** 2 * (1e6 / freq) / freq ** 2
    assert s_flicker == pytest.approx(expected, rel=1e-6)

    # the same noise under a pure cosine amplitude of equal mean square has no DC weight
    _, none = phasenoise.modulated_phase_noise(freq, 750e6, phase, sensitivity,
                                               white, np.ones_like(flicker) * 1e-22)
    assert none == pytest.approx([0.0, 0.0], abs=1e-30)


def test_modulated_noise_rejects_wrong_shapes():
    with pytest.raises(NoiseError):
        phasenoise.modulated_phase_noise([1e6], 750e6, [0.0, 0.5], [1.0, 2.0], np.ones((3, 1)), np.ones((2, 1)))
    with pytest.raises(NoiseError):
        phasenoise.modulated_phase_noise([1e6], 750e6, [0.0, 0.5], [1.0, 2.0], -np.ones((2, 1)), np.ones((2, 1)))


def test_current_noise_to_phase_noise():
    result = phasenoise.current_phase_noise([1e6, 2e6], 750e6, 0.8, [1e-15, 1e-15])
    assert result == pytest.approx([3.6e-10, 0.9e-10], rel=1e-9)


# step fits

def edge_train(period, count, kicks, shifts, drift=0.0):
    edges = []
    t = 0.0
    for n in range(count):
        t += period * (1 + drift * n)
        edges.append(t + sum(shift for kick, shift in zip(kicks, shifts) if kick < t))
    return np.array(edges)


def test_kick_shifts_recover_known_steps_and_phases():
    period = 1.333e-9
    kicks = [(5 * k + 3 + 0.25 * (k % 4)) * period + 0.3e-12 for k in range(6)]
    shifts = [2e-12, -3e-12, 0.5e-12, -1e-12, 4e-12, -2.5e-12]
    edges = edge_train(period, 40, kicks, shifts)
    found, phases, residual = phasenoise.kick_shifts(edges, kicks, 2 * period)
    assert found == pytest.approx(shifts, abs=1e-15)
    # phases from the last edge before each kick, which carries the shifts so far
    assert phases[0] == pytest.approx(0.0, abs=1e-3)
    assert phases[1] == pytest.approx(0.25, abs=3e-3)
    assert residual < 1e-15


def test_kick_shifts_ignore_a_slow_drift_of_the_period():
    period = 1.333e-9
    kicks = [(5 * k + 3.5) * period for k in range(6)]
    shifts = [1e-12, -1e-12, 1e-12, -1e-12, 1e-12, -1e-12]
    edges = edge_train(period, 34, kicks, shifts, drift=2e-6)
    found, _, _ = phasenoise.kick_shifts(edges, kicks, 2 * period)
    assert found == pytest.approx(shifts, abs=0.02e-12)


def test_kick_shifts_need_settled_edges():
    period = 1e-9
    edges = np.arange(1, 20) * period
    with pytest.raises(NoiseError):
        phasenoise.kick_shifts(edges, [5.5e-9, 6.5e-9], 2 * period)
    with pytest.raises(NoiseError):
        phasenoise.kick_shifts(edges[::-1], [5.5e-9], 2 * period)


# loop

def test_open_loop_gain_against_a_hand_value():
    # at 2 MHz: Z = (1 + j 6.0319) / (j 2.5761e-4 (1 + j 0.14712)), G = I_cp Z Kvco / (N s)
    s = 2j * math.pi * 2e6
    z = (1 + 6.031858j) / (2.576106e-4j * (1 + 0.1471185j))
    hand = 20e-6 * z * 440e6 / (15 * s)
    gain = phasenoise.open_loop([2e6], LOOP, sampling_delay=False)[0]
    assert gain == pytest.approx(hand, rel=1e-5)
    assert abs(hand) == pytest.approx(1.0962, rel=1e-3)


def test_sampling_delay_turns_phase_only():
    plain = phasenoise.open_loop([2e6], LOOP, sampling_delay=False)[0]
    delayed = phasenoise.open_loop([2e6], LOOP)[0]
    assert abs(delayed) == pytest.approx(abs(plain), rel=1e-12)
    turn = cmath.phase(plain / delayed)
    assert turn == pytest.approx(2 * math.pi * 2e6 / (2 * 50e6), rel=1e-9)


def test_closed_loop_transfers_at_the_ends():
    low, high = 1e3, 1e9
    transfer = phasenoise.transfers([low, high], LOOP)
    # VCO noise is suppressed in band and passes above it
    assert abs(transfer["vco"][0]) < 1e-3
    assert abs(transfer["vco"][1]) == pytest.approx(1.0, abs=0.01)
    # pump current in band: N * 2 pi / I_cp rad per A
    assert abs(transfer["pump"][0]) == pytest.approx(15 * 2 * math.pi / 20e-6, rel=1e-3)
    # resistor in band: the loop cancels it, leaving 2 pi N omega C1 / I_cp = 0.5922 rad/V at 1 kHz
    assert abs(transfer["resistor"][0]) == pytest.approx(0.5922, rel=0.01)


def test_ripple_jitter_far_above_the_loop():
    # 300 MHz/V, 20 mV at 200 MHz: open-loop peak 6e6 / (2 pi 200e6 750e6) = 6.366 ps
    result = phasenoise.ripple_jitter(300e6, 0.02, 200e6, 750e6, LOOP)
    assert result == pytest.approx(6.366e-12 / math.sqrt(2), rel=0.01)
    assert phasenoise.ripple_jitter(-300e6, 0.02, 200e6, 750e6, LOOP) == pytest.approx(result)


def test_loop_with_missing_or_bad_value_fails():
    with pytest.raises(NoiseError):
        phasenoise.open_loop([1e6], {key: value for key, value in LOOP.items() if key != "r_ohm"})
    with pytest.raises(NoiseError):
        phasenoise.open_loop([1e6], LOOP | {"c1_f": "twenty"})
    with pytest.raises(NoiseError):
        phasenoise.open_loop([1e6], LOOP | {"icp_a": -20e-6})


# shares

@pytest.mark.parametrize("contributions, name", [
    ({"ring": 3.0, "bias": 4.0}, "bias"),
    ({"bias": 4.0, "ring": 3.0}, "bias"),
    ({"ring": 4.0, "bias": 3.0}, "ring"),
    ({"bias": 3.0, "ring": 4.0}, "ring"),
])
def test_largest_share_in_both_orders(contributions, name):
    total, percent = phasenoise.shares(contributions)
    assert total == pytest.approx(5.0)
    assert percent[name] == pytest.approx(64.0)
    assert phasenoise.largest(contributions) == name


def test_shares_reject_empty_or_bad_values():
    with pytest.raises(NoiseError):
        phasenoise.shares({})
    with pytest.raises(NoiseError):
        phasenoise.shares({"ring": float("nan")})
    with pytest.raises(NoiseError):
        phasenoise.shares({"ring": -1.0})
    with pytest.raises(NoiseError):
        phasenoise.shares({"ring": 0.0})
