import numpy as np
import pytest

import vreg
from vreg import VregError

FREQ = np.logspace(5, 9, 161)


def two_pole(freq, dc_gain, pole1, pole2):
    s = 1j * freq
    return dc_gain / ((1 + s / pole1) * (1 + s / pole2))


def unity_of(dc_gain, pole1, pole2):
    """Unity frequency and margin of the two-pole loop, solved on a fine grid."""
    fine = np.logspace(5, 10, 500001)
    gain = np.abs(two_pole(fine, dc_gain, pole1, pole2))
    index = np.argmin(np.abs(gain - 1))
    f = fine[index]
    return f, 180 - np.degrees(np.arctan(f / pole1) + np.arctan(f / pole2))


def test_two_pole_unity_and_margin():
    gain = two_pole(FREQ, 200, 1e5, 40e6)
    unity, margin = vreg.unity_and_margin(FREQ, gain)
    expected_unity, expected_margin = unity_of(200, 1e5, 40e6)
    assert unity == pytest.approx(expected_unity, rel=0.01)
    assert margin == pytest.approx(expected_margin, abs=0.5)
    assert 50 < margin < 80


def test_lower_second_pole_gives_less_margin_and_a_factor_two_shows():
    unity_a, margin_a = vreg.unity_and_margin(FREQ, two_pole(FREQ, 200, 1e5, 40e6))
    unity_b, margin_b = vreg.unity_and_margin(FREQ, two_pole(FREQ, 400, 1e5, 10e6))
    assert margin_b < margin_a - 10
    assert unity_b == pytest.approx(unity_of(400, 1e5, 10e6)[0], rel=0.01)
    unity_c, _ = vreg.unity_and_margin(FREQ, two_pole(FREQ, 100, 1e5, 40e6))
    assert unity_c == pytest.approx(unity_of(100, 1e5, 40e6)[0], rel=0.01)
    assert unity_a / unity_c > 1.6


def test_positive_feedback_fails():
    with pytest.raises(VregError, match="positive feedback"):
        vreg.unity_and_margin(FREQ, -two_pole(FREQ, 200, 1e5, 40e6))


def test_loop_below_unity_or_never_crossing_fails():
    with pytest.raises(VregError, match="below unity"):
        vreg.unity_and_margin(FREQ, two_pole(FREQ, 0.5, 1e5, 40e6))
    with pytest.raises(VregError, match="never falls"):
        vreg.unity_and_margin(FREQ[:20], two_pole(FREQ[:20], 200, 1e5, 40e6))


def test_garbled_loop_gain_fails():
    gain = two_pole(FREQ, 200, 1e5, 40e6)
    with pytest.raises(VregError):
        vreg.unity_and_margin(FREQ[::-1], gain)
    with pytest.raises(VregError):
        vreg.unity_and_margin(FREQ, gain[:-1])
    broken = gain.copy()
    broken[10] = np.nan
    with pytest.raises(VregError):
        vreg.unity_and_margin(FREQ, broken)


@pytest.mark.parametrize("ratio", [0.01, 0.3, 3.0, 100.0])
def test_tian_recovers_the_loop_gain(ratio):
    # Middlebrook's return ratios of a loop T broken where the driver's impedance over the load's is ratio
    loop = two_pole(FREQ, 200, 1e5, 40e6)
    tv = loop * (1 + ratio) + ratio
    ti = loop * (1 + 1 / ratio) + 1 / ratio
    assert np.allclose(vreg.tian_loop_gain(tv, ti), loop, rtol=1e-9)
    assert not np.allclose(vreg.tian_loop_gain(ti * 2, tv), loop, rtol=0.05)


def test_return_ratios_signs():
    loop = two_pole(FREQ, 200, 1e5, 40e6)
    # an ideal current-output driver: the return side gives back -T times the drive, and carries T of 1 A
    tv, ti = vreg.return_ratios(np.ones_like(loop), -loop, loop / (1 + loop))
    assert np.allclose(tv, loop)
    assert np.allclose(ti, loop)
    with pytest.raises(VregError):
        vreg.return_ratios(np.zeros(3), np.ones(3), np.zeros(3))
    with pytest.raises(VregError):
        vreg.tian_loop_gain(np.ones(3), np.ones(4))


def ring_wave(frequency, vring, current, stop=20e-9, step=1e-12):
    t = np.arange(0, stop, step)
    tap = vring * (0.5 + 0.5 * np.sin(2 * np.pi * frequency * t - 0.3))
    # the held source delivers the ring's current, so ngspice reports it negative
    drawn = -current * (1 + 0.5 * np.sin(4 * np.pi * frequency * t))
    return t, tap, drawn


def test_held_result_known_frequency_and_current():
    t, tap, drawn = ring_wave(600e6, 1.05, 0.9e-3)
    frequency, current = vreg.held_result(t, tap, drawn, 1.05)
    assert frequency == pytest.approx(600e6, rel=1e-4)
    assert current == pytest.approx(0.9e-3, rel=1e-3)


def test_held_result_too_few_edges_or_wrong_sign_fails():
    t, tap, drawn = ring_wave(150e6, 1.05, 0.9e-3)
    with pytest.raises(VregError, match="rising edges"):
        vreg.held_result(t, tap, drawn, 1.05)
    t, tap, drawn = ring_wave(600e6, 1.05, 0.9e-3)
    with pytest.raises(VregError, match="draws"):
        vreg.held_result(t, tap, -drawn, 1.05)


def test_load_points_follow_the_runs_and_reach_zero():
    points = vreg.load_points([(1.08, 1.2e-3), (1.0, 0.6e-3), (0.9, 0.2e-3), (0.94, 0.3e-3)])
    volts = [v for v, _ in points]
    amps = [i for _, i in points]
    assert volts == sorted(volts)
    assert (0.9, 0.2e-3) in points and (1.08, 1.2e-3) in points
    # zero where the two lowest runs' secant meets it: 0.9 - 0.2/2.5
    assert points[1] == pytest.approx((0.82, 0.0))
    assert amps[0] == 0.0
    # the top extends at the last secant, 7.5 mS
    assert points[-1][1] == pytest.approx(1.2e-3 + 0.5 * 7.5e-3)


def test_load_points_fail_on_a_falling_current():
    with pytest.raises(VregError):
        vreg.load_points([(1.0, 0.6e-3), (1.04, 0.5e-3)])
    with pytest.raises(VregError):
        vreg.load_points([(1.0, 0.6e-3)])


def test_voltage_for_a_frequency():
    # ln f linear in VRING at 8/V through the two runs nearest the target
    held = [(1.0, 400e6), (1.05, 400e6 * np.exp(0.4)), (0.9, 400e6 * np.exp(-0.8))]
    assert vreg.voltage_for(held, 400e6 * np.exp(0.2)) == pytest.approx(1.025)
    assert vreg.voltage_for(held, 400e6 * np.exp(-0.4)) == pytest.approx(0.95)
    with pytest.raises(VregError):
        vreg.voltage_for([(1.0, 500e6), (1.05, 450e6)], 400e6)


def test_sweep_figures_k_at_both_ends_and_the_worse_current():
    vctrl = np.linspace(0.45, 1.3, 17)
    vmid = 0.9
    # k of 0.1 below vmid and 0.14 above, VRING 1.0 V at vmid
    vring = np.where(vctrl < vmid, 1.0 + 0.1 * (vctrl - vmid), 1.0 + 0.14 * (vctrl - vmid))
    current = np.linspace(0.30e-3, 0.36e-3, 17)
    out = vreg.sweep_figures(vctrl, vring, current, vmid, 1.3)
    assert out["vring"] == pytest.approx(1.0, abs=2e-3)
    assert out["k"][0] == pytest.approx(0.1, rel=0.03)
    assert out["k"][1] == pytest.approx(0.14, rel=0.03)
    assert out["current"] == pytest.approx(0.36e-3)
    assert vreg.sweep_figures(vctrl, vring, current[::-1], vmid, 1.3)["current"] == pytest.approx(0.36e-3)


def test_sweep_figures_fail_on_a_short_or_wrong_sweep():
    vctrl = np.linspace(0.45, 1.3, 17)
    vring = 1.0 + 0.1 * (vctrl - 0.9)
    current = np.full(17, 0.3e-3)
    with pytest.raises(VregError, match="not 0.45"):
        vreg.sweep_figures(vctrl[:-1], vring[:-1], current[:-1], 0.9, 1.3)
    with pytest.raises(VregError, match="outside"):
        vreg.sweep_figures(vctrl, vring, current, 1.4, 1.3)
    with pytest.raises(VregError, match="ragged"):
        vreg.sweep_figures(vctrl, vring[:-1], current, 0.9, 1.3)


def test_read_sweep(tmp_path):
    path = tmp_path / "s.txt"
    vctrl = np.linspace(0.45, 1.3, 17)
    lines = ["v-sweep v(vring) i(vsupply)"] + [f"{v:.6f} {1.0 + 0.1 * (v - 0.9):.6f} 3e-4" for v in vctrl]
    path.write_text("\n".join(lines) + "\n")
    assert vreg.read_sweep(str(path), 0.9, 1.3)["k"][1] == pytest.approx(0.1, rel=1e-3)
    path.write_text("\n".join(lines).replace("v-sweep", "frequency") + "\n")
    with pytest.raises(VregError, match="not v-sweep"):
        vreg.read_sweep(str(path), 0.9, 1.3)


def test_settle_error_takes_the_worse_step():
    t = np.linspace(0, 1e-6, 1001)
    v = np.where(t < 0.5e-6, 1.0 + 0.004 * np.exp(-t / 50e-9), 0.9 - 0.002 * np.exp(-(t - 0.5e-6) / 50e-9))
    first = 0.004 * np.exp(-160e-9 / 50e-9)
    second = 0.002 * np.exp(-160e-9 / 50e-9)
    assert vreg.settle_error(t, v, [160e-9, 660e-9], [1.0, 0.9]) == pytest.approx(first, rel=0.02)
    assert vreg.settle_error(t, v, [660e-9, 160e-9], [0.9, 1.0]) == pytest.approx(first, rel=0.02)
    assert vreg.settle_error(t, v, [660e-9], [0.9]) == pytest.approx(second, rel=0.02)
    with pytest.raises(VregError):
        vreg.settle_error(t, v, [2e-6], [1.0])
    with pytest.raises(VregError):
        vreg.settle_error(t, v, [], [])


def test_density_at_log_interpolation():
    freq = np.logspace(4, 7, 31)
    density = 1e-8 * (1e5 / freq) ** 0.5
    assert vreg.density_at(freq, density, 1e6) == pytest.approx(1e-8 / np.sqrt(10), rel=1e-6)
    assert vreg.density_at(freq, density, 3e5) == pytest.approx(1e-8 * np.sqrt(1 / 3), rel=1e-6)
    with pytest.raises(VregError):
        vreg.density_at(freq, density, 1e8)
    with pytest.raises(VregError):
        vreg.density_at(freq, -density, 1e6)


def test_read_table(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text("frequency a b\n1e5 1 2\n1e6 3 4\n")
    table = vreg.read_table(str(path), ["b"])
    assert list(table["b"]) == [2, 4]
    with pytest.raises(VregError, match="no column"):
        vreg.read_table(str(path), ["c"])
    path.write_text("time a\n0 1\n1 2\n")
    with pytest.raises(VregError, match="not frequency"):
        vreg.read_table(str(path), ["a"])
    path.write_text("frequency a\n1e5 1\n1e6\n")
    with pytest.raises(VregError):
        vreg.read_table(str(path), ["a"])
    with pytest.raises(VregError, match="no table"):
        vreg.read_table(str(tmp_path / "missing.txt"), ["a"])


def test_bits_of_a_band():
    assert vreg.bits(10, 1.8) == [0, 1.8, 0, 1.8]
    assert vreg.bits(6, 1.8) == [0, 1.8, 1.8, 0]
    with pytest.raises(VregError):
        vreg.bits(16, 1.8)


def test_frequency_at_follows_ln_f_beyond_the_runs():
    pair = [(1.0, 400e6), (1.04, 400e6 * np.exp(0.32))]
    assert vreg.frequency_at(pair, 1.02) == pytest.approx(400e6 * np.exp(0.16))
    assert vreg.frequency_at(pair, 0.98) == pytest.approx(400e6 * np.exp(-0.16))
    with pytest.raises(VregError):
        vreg.frequency_at(pair[:1], 1.0)
