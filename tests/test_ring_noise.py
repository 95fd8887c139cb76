import math

import numpy as np
import pytest

import ring_noise
from ring_noise import CheckError

F0 = 750e6
PERIOD = 1 / F0


# noise sequences

def test_white_sequence_density_is_one_per_hz():
    step = 20e-12
    values = ring_noise.white_sequence(1 << 16, step, 1)
    assert ring_noise.density(values, step, (1e8, 2e10)) == pytest.approx(1.0, rel=0.05)
    assert np.array_equal(values, ring_noise.white_sequence(1 << 16, step, 1))
    assert not np.array_equal(values, ring_noise.white_sequence(1 << 16, step, 2))


@pytest.mark.parametrize("slope", [0.8, 1.0, 1.2])
def test_flicker_sequence_level_and_slope(slope):
    step = 0.25e-9
    values = np.concatenate([ring_noise.flicker_sequence(1 << 15, step, slope, 1e6, seed) for seed in range(4)])
    levels = [np.mean([ring_noise.density(values[k << 15:(k + 1) << 15], step, (f / 1.25, f * 1.25))
                       for k in range(4)]) for f in (1e6, 1e8)]
    assert levels[0] == pytest.approx(1.0, rel=0.2)
    assert levels[1] == pytest.approx(100.0 ** -slope, rel=0.2)
    assert abs(np.mean(values)) < 1e-3 * np.std(values) * 100


@pytest.mark.parametrize("call", [
    lambda: ring_noise.white_sequence(1, 1e-12, 0),
    lambda: ring_noise.white_sequence(100, 0.0, 0),
    lambda: ring_noise.flicker_sequence(100, 1e-9, 3.0, 1e6, 0),
    lambda: ring_noise.flicker_sequence(100, 1e-9, 1.0, 0.0, 0),
    lambda: ring_noise.density([1.0, float("nan")] * 20, 1e-9, (1e6, 1e8)),
    lambda: ring_noise.density(np.ones(64), 1e-9, (1e3, 2e3)),
    lambda: ring_noise.write_table("unused.txt", 1e-9, [[1.0]]),
])
def test_unusable_sequences_fail(call):
    with pytest.raises(CheckError):
        call()


def test_source_table_has_time_then_columns(tmp_path):
    path = tmp_path / "table.txt"
    ring_noise.write_table(path, 1e-9, [[1.0, 2.0, 3.0], [4.0, 5.0, 6.0]])
    table = np.loadtxt(path)
    assert table.shape == (3, 3)
    assert table[:, 0] == pytest.approx([0.0, 1e-9, 2e-9])
    assert table[:, 2] == pytest.approx([4.0, 5.0, 6.0])


# edges

def test_edges_are_rising_crossings_placed_by_the_cubic():
    time = np.sort(np.random.default_rng(5).uniform(0, 10e-9, 2000))
    wave = 0.9 + 0.8 * np.sin(2 * math.pi * F0 * time) + 0.2 * np.sin(4 * math.pi * F0 * time)
    edges = ring_noise.edge_times(time, wave, 1.2)
    # the rising crossing of 1.2 V, solved on the waveform itself
    expected = []
    for k in range(8):
        low, high = (k + 0.0) * PERIOD, (k + 0.25) * PERIOD
        for _ in range(60):
            middle = 0.5 * (low + high)
            value = 0.9 + 0.8 * np.sin(2 * math.pi * F0 * middle) + 0.2 * np.sin(4 * math.pi * F0 * middle)
            low, high = (middle, high) if value < 1.2 else (low, middle)
        expected.append(low)
    expected = [t for t in expected if time[1] < t < time[-3]]
    assert edges == pytest.approx(expected, abs=2e-14)

    # falling crossings sit a third of a period away, so a swapped edge is caught
    assert ring_noise.edge_times(time, 1.8 - wave, 0.6)[0] - edges[0] > 0.2 * PERIOD


def test_edges_of_garbled_waveforms_fail():
    time = np.linspace(0, 4e-9, 400)
    with pytest.raises(CheckError):
        ring_noise.edge_times(time, np.full(400, 0.3), 0.9)
    with pytest.raises(CheckError):
        ring_noise.edge_times(time[::-1], np.sin(2 * math.pi * F0 * time), 0.0)
    with pytest.raises(ring_noise.measure.MeasureError):
        ring_noise.edge_times(time, np.sin(2 * math.pi * F0 * time)[:300], 0.0)


# phase noise from edges

def white_fm_edges(count, sigma, seed=7):
    """Edges whose periods carry independent Gaussian deviations of sigma (white FM)."""
    periods = PERIOD + sigma * np.random.default_rng(seed).standard_normal(count)
    return np.concatenate(([0.0], np.cumsum(periods)))


def test_white_fm_known_answer():
    sigma = 2e-12
    found = ring_noise.phase_noise(white_fm_edges(1 << 16, sigma))
    # S_phi = K / f^2 with var(p) = K / (2 f0^3), so L(f) = f0^3 sigma^2 / f^2
    for offset, level, fitted in zip(ring_noise.OFFSETS, found["levels"], found["fitted"]):
        expected = F0 ** 3 * sigma ** 2 / offset ** 2
        assert 10 * math.log10(level / expected) == pytest.approx(0.0, abs=1.2)
        assert 10 * math.log10(fitted / expected) == pytest.approx(0.0, abs=1.0)
    assert found["white_k"] == pytest.approx(2 * F0 ** 3 * sigma ** 2, rel=0.1)
    assert found["period_jitter_fm"] == pytest.approx(sigma, rel=0.05)
    assert found["period_jitter"] == pytest.approx(sigma, rel=0.02)
    assert found["f0"] == pytest.approx(F0, rel=1e-4)


def test_phase_noise_follows_the_noise_power():
    quiet = ring_noise.phase_noise(white_fm_edges(1 << 15, 1e-12, seed=3))
    loud = ring_noise.phase_noise(white_fm_edges(1 << 15, 2e-12, seed=3))
    for key in ("levels", "fitted"):
        assert [10 * math.log10(b / a) for a, b in zip(quiet[key], loud[key])] == pytest.approx([6.02, 6.02], abs=0.01)


def test_flicker_fm_falls_faster():
    # periods with a 1/f deviation give S_phi as 1/f^3, 9.5 dB from 1 to 3 MHz plus 4.8 dB
    step = PERIOD
    deviations = np.concatenate([ring_noise.flicker_sequence(1 << 15, step, 1.0, 1e6, seed) for seed in (1, 2)])
    edges = np.concatenate(([0.0], np.cumsum(PERIOD + 1e-16 * deviations)))
    found = ring_noise.phase_noise(edges[:(1 << 15) + 1])
    assert 10 * math.log10(found["levels"][0] / found["levels"][1]) == pytest.approx(14.3, abs=1.5)
    assert 10 * math.log10(found["fitted"][0] / found["fitted"][1]) == pytest.approx(14.3, abs=1.0)


@pytest.mark.parametrize("edges", [
    np.arange(40) * PERIOD,
    np.concatenate((np.arange(100) * PERIOD, [98.5 * PERIOD])),
    np.concatenate((np.arange(100) * PERIOD, [float("nan")])),
    np.delete(np.arange(200) * PERIOD, 50),
])
def test_garbled_edges_fail(edges):
    with pytest.raises(CheckError):
        ring_noise.phase_noise(edges)


def test_short_record_fails_at_1_mhz():
    with pytest.raises(CheckError):
        ring_noise.phase_noise(white_fm_edges(600, 1e-12))
    assert ring_noise.phase_noise(white_fm_edges(ring_noise.LEAST_PERIODS, 1e-12))["bins"][0] >= 3


def test_spread_narrows_with_more_bins():
    assert ring_noise.spread_db(6) > ring_noise.spread_db(18) > 0
    with pytest.raises(CheckError):
        ring_noise.spread_db(0)


# noise over the cycle

def ring_nodes(count=64, turns=1, square=False):
    """Five node voltages over the cycle, node k lagging tap by 0.6 k periods."""
    phase = turns * 2 * math.pi * np.arange(count) / count
    waves = [np.cos(phase - 1.2 * math.pi * k) for k in range(5)]
    if square:
        waves = [np.tanh(4 * wave) for wave in waves]
    return [0.6 + 0.6 * wave for wave in waves]


CENTRES = [0.6] * 5


def test_phasor_angle_turns_once_with_square_nodes():
    for square in (False, True):
        angles = ring_noise.ring_angle(ring_nodes(square=square), CENTRES)
        steps = np.diff(np.unwrap(np.concatenate((angles, angles[:1]))))
        assert np.all(steps > 0) and np.sum(steps) == pytest.approx(2 * math.pi)
    with pytest.raises(CheckError):
        ring_noise.ring_angle(ring_nodes()[:4], CENTRES[:4])


def test_envelope_table_is_periodic_and_sorted():
    angles = ring_noise.ring_angle(ring_nodes(), CENTRES)
    levels = 1.0 + np.cos(angles)
    table = ring_noise.envelope_table(angles, levels)
    assert table[0][0] == -math.pi and table[0][-1] == math.pi
    assert np.all(np.diff(table[0]) > 0)
    assert table[1][0] == table[1][-1] == pytest.approx(0.0, abs=0.01)
    assert np.interp(0.3, *table) == pytest.approx(1 + math.cos(0.3), abs=0.01)

    # the other sense of turning gives the same table
    back = ring_noise.envelope_table(angles[::-1], levels[::-1])
    assert np.allclose(back[0], table[0]) and np.allclose(back[1], table[1])


def test_envelope_table_rejects_bad_cycles():
    angles = ring_noise.ring_angle(ring_nodes(), CENTRES)
    twice = ring_noise.ring_angle(ring_nodes(turns=2), CENTRES)
    folded = angles.copy()
    folded[10] = folded[8]
    for bad, levels in ((twice, np.ones(64)), (folded, np.ones(64)), (angles, -np.ones(64)), (angles[:4], np.ones(4))):
        with pytest.raises((CheckError, ring_noise.measure.MeasureError)):
            ring_noise.envelope_table(bad, levels)


def test_phasor_lines_match_the_phasor():
    nodes = ["tap", "xring.ring1", "xring.ring2", "xring.ring3", "xring.ring4"]
    centres = [0.55, 0.6, 0.62, 0.58, 0.6]
    lines, angle = ring_noise.phasor_lines(nodes, centres)
    assert [line.split()[:3] for line in lines] == [["bphasor_x", "phasor_x", "0"], ["bphasor_y", "phasor_y", "0"]]
    rng = np.random.default_rng(4)
    for _ in range(6):
        values = rng.uniform(-0.1, 1.2, 5)
        phasor = []
        for line in lines:
            text = line.split("v=", 1)[1]
            for node, value in zip(nodes, values):
                text = text.replace(f"v({node})", f"({value})")
            phasor.append(eval(text))
        text = angle.replace("v(phasor_x)", f"({phasor[0]})").replace("v(phasor_y)", f"({phasor[1]})")
        text = text.replace("atan", "math.atan").replace("sqrt", "math.sqrt")
        assert eval(text) == pytest.approx(float(ring_noise.ring_angle(list(values), centres)), abs=1e-6)
    with pytest.raises(CheckError):
        ring_noise.phasor_lines(nodes[:4], centres[:4])


def test_flicker_slope_from_densities():
    freq = np.logspace(3, 8, 101)
    rows = np.array([1e-20 * (1e6 / freq) ** 1.1, 3e-20 * (1e6 / freq) ** 0.9])
    assert ring_noise.flicker_slope(freq, rows) == pytest.approx(0.95, abs=1e-6)
    with pytest.raises(CheckError):
        ring_noise.flicker_slope(freq, np.zeros((2, freq.size)))


# the estimate's figures

def test_estimate_figures_of_a_white_term():
    freq = np.logspace(3, 8, 101)
    k_white = 1e3
    term = {"freq": freq, "white": k_white / freq ** 2, "flicker": np.zeros(freq.size)}
    levels, period_jitter = ring_noise.estimate_figures(term, F0)
    assert levels == pytest.approx([0.5 * k_white / offset ** 2 for offset in ring_noise.OFFSETS], rel=1e-6)
    assert period_jitter == pytest.approx(math.sqrt(k_white / (2 * F0 ** 3)), rel=1e-6)


def test_figure_of_merit_of_a_known_ring():
    # -110 dBc/Hz at 1 MHz from 750 MHz on 2 mW
    assert ring_noise.figure_of_merit(1e-11, 1e6, 750e6, 2e-3) == pytest.approx(-110 - 57.50 + 3.01, abs=0.01)


def test_band_and_vctrl_come_together():
    with pytest.raises(SystemExit):
        ring_noise.arguments(["--band", "8"])
    options = ring_noise.arguments(["--band", "8", "--vctrl", "0.85"])
    assert (options.band, options.vctrl) == (8, 0.85)
    with pytest.raises(SystemExit):
        ring_noise.arguments(["--periods", "100"])
