import math
import os
import runpy

import numpy as np
import pytest

import pump
from measure import MeasureError

F = 50e6
T = 1 / F


def ripple_wave(amplitude, phase, slope=0.0, points=4000, cycles=6, seed=3):
    """0.9 V with a ripple at F, its second and third harmonics much larger, and a ramp of slope V a cycle.
    The time points are uneven, as a simulator's are."""
    rng = np.random.default_rng(seed)
    t = np.sort(np.concatenate((np.linspace(0, cycles * T, points), rng.uniform(0, cycles * T, points))))
    w = 2 * np.pi * F
    v = (0.9 + amplitude * np.cos(w * t + phase) + 40 * amplitude * np.cos(2 * w * t + 1.0)
         + 10 * amplitude * np.sin(3 * w * t) + slope * t / T)
    return t, v


# tone at the reference frequency

def test_tone_finds_the_fundamental_under_harmonics_and_offset():
    t, v = ripple_wave(5e-6, 0.7)
    ripple, drift = pump.tone(t, v, F, 1.3 * T, 4)
    assert abs(ripple) == pytest.approx(5e-6, rel=1e-3)
    assert np.angle(ripple) == pytest.approx(0.7, abs=1e-3)
    assert drift == pytest.approx(0.0, abs=1e-9)


def test_tone_removes_a_ramp_and_reports_it():
    t, v = ripple_wave(5e-6, -2.0, slope=3e-6)
    ripple, drift = pump.tone(t, v, F, 0.4 * T, 3)
    assert abs(ripple) == pytest.approx(5e-6, rel=1e-3)
    assert drift == pytest.approx(3e-6, rel=1e-3)
    _, falling = pump.tone(t, 1.8 - v, F, 0.4 * T, 3)
    assert falling == pytest.approx(-3e-6, rel=1e-3)


def test_tone_of_a_larger_ripple_is_larger_by_the_same_factor():
    small = abs(pump.tone(*ripple_wave(5e-6, 0.0), F, T, 3)[0])
    large = abs(pump.tone(*ripple_wave(10e-6, 0.0), F, T, 3)[0])
    assert large / small == pytest.approx(2.0, rel=1e-3)


def test_tone_does_not_take_harmonics_for_the_fundamental():
    t, v = ripple_wave(5e-6, 0.0)
    harmonics = v - 5e-6 * np.cos(2 * np.pi * F * t)
    assert abs(pump.tone(t, harmonics, F, T, 3)[0]) < 1e-8


@pytest.mark.parametrize("start, cycles", [(3 * T, 4), (-0.1 * T, 2), (T, 1), (T, 2.5), (T, True)])
def test_tone_needs_whole_cycles_inside_the_record(start, cycles):
    t, v = ripple_wave(5e-6, 0.0)
    with pytest.raises(MeasureError):
        pump.tone(t, v, F, start, cycles)


def test_tone_rejects_sparse_or_garbled_records():
    t = np.linspace(0, 4 * T, 20)
    with pytest.raises(MeasureError):
        pump.tone(t, np.ones_like(t), F, 0, 3)
    t, v = ripple_wave(5e-6, 0.0)
    v[100] = np.nan
    with pytest.raises(MeasureError):
        pump.tone(t, v, F, T, 3)
    with pytest.raises(MeasureError):
        pump.tone(t, v[:-1], F, T, 3)
    with pytest.raises(MeasureError):
        pump.tone(t, v, -F, T, 3)


# spur from Kvco and the ripple

def test_spur_of_a_known_case():
    # 5 uV at 50 MHz on 600 MHz/V is a 3 kHz deviation, beta = 6e-5, each sideband 3e-5
    assert pump.spur_dbc(600e6, 5e-6) == pytest.approx(20 * math.log10(3e-5), abs=1e-9)
    assert pump.spur_dbc(600e6, 5e-6) == pytest.approx(-90.46, abs=0.01)


def test_spur_rises_6_db_for_twice_the_ripple_or_gain():
    base = pump.spur_dbc(600e6, 5e-6)
    assert pump.spur_dbc(600e6, 10e-6) - base == pytest.approx(6.0206, abs=1e-4)
    assert pump.spur_dbc(1200e6, 5e-6) - base == pytest.approx(6.0206, abs=1e-4)
    assert pump.spur_dbc(600e6, 5e-6, 2 * F) - base == pytest.approx(-6.0206, abs=1e-4)


@pytest.mark.parametrize("kvco, amplitude", [(-600e6, 5e-6), (600e6, 0.0), (600e6, -5e-6), (float("nan"), 5e-6), ("fast", 5e-6)])
def test_spur_rejects_a_sign_or_a_garbled_value(kvco, amplitude):
    with pytest.raises(MeasureError):
        pump.spur_dbc(kvco, amplitude)


# lock voltage and Kvco

def tuning(vctrl):
    return 729e6 * (1 + 0.81 * (vctrl - 0.874) - 0.3 * (vctrl - 0.874) ** 2)


def test_lock_point_on_a_quadratic_curve():
    points = [(v, tuning(v)) for v in (0.87, 0.91, 0.95)]
    vctrl, kvco = pump.lock_point(points, 750e6)
    assert tuning(vctrl) == pytest.approx(750e6, rel=1e-9)
    assert kvco == pytest.approx(729e6 * (0.81 - 0.6 * (vctrl - 0.874)), rel=1e-6)
    assert pump.lock_point(points[::-1], 750e6) == pytest.approx((vctrl, kvco))


def test_lock_point_uses_the_points_nearest_the_crossing():
    points = [(v, tuning(v)) for v in (0.45, 0.87, 0.91, 0.95, 1.3)]
    vctrl, kvco = pump.lock_point(points, 750e6)
    near = pump.lock_point(points[1:4], 750e6)
    assert (vctrl, kvco) == pytest.approx(near)


@pytest.mark.parametrize("points", [
    [(0.87, 740e6), (0.91, 745e6), (0.95, 749e6)],
    [(0.87, 760e6), (0.91, 755e6), (0.95, 740e6)],
    [(0.87, 740e6), (0.95, 760e6)],
    [(0.87, 740e6), (0.87, 745e6), (0.95, 760e6)],
    [(0.87, 740e6), (0.91, float("nan")), (0.95, 760e6)],
    [(0.87, "740e6"), (0.91, "fast"), (0.95, 760e6)],
])
def test_lock_point_fails_without_a_bracket_or_on_bad_points(points):
    with pytest.raises(MeasureError):
        pump.lock_point(points, 750e6)


# zero net charge

def charge_points(offsets, zero=-9e-12, ripple=(1.5e-6 + 0.5e-6j)):
    points = []
    for offset in offsets:
        x = (offset - zero) * 1e12
        drift = 1e-6 * x + 4e-9 * x * x
        points.append((offset, drift, ripple + (3e-6 - 4e-6j) * x + (2e-8 + 1e-8j) * x * x))
    return points


def test_zero_charge_of_quadratic_points():
    offset, ripple, position = pump.zero_charge(charge_points([-21e-12, -6e-12, 9e-12]))
    assert offset == pytest.approx(-9e-12, abs=1e-16)
    assert ripple == pytest.approx(1.5e-6 + 0.5e-6j, abs=1e-12)
    assert position == pytest.approx(0.4)
    assert pump.zero_charge(charge_points([9e-12, -21e-12, -6e-12]))[:2] == pytest.approx((offset, ripple))


def test_zero_charge_of_two_points_is_a_straight_line():
    points = [(-14e-12, -5e-6, 40e-6 + 0j), (-2e-12, 7e-6, -20e-6 + 0j)]
    offset, ripple, position = pump.zero_charge(points)
    assert offset == pytest.approx(-9e-12)
    assert ripple == pytest.approx(15e-6)
    assert position == pytest.approx(5 / 12)
    assert pump.zero_charge(points[::-1])[:2] == pytest.approx((offset, ripple))


def test_zero_charge_allows_a_little_extrapolation_only():
    assert pump.zero_charge(charge_points([-12e-12, -2e-12, 8e-12], zero=10e-12))[0] == pytest.approx(10e-12, abs=1e-16)
    with pytest.raises(MeasureError, match="too far outside"):
        pump.zero_charge(charge_points([-21e-12, -6e-12, 9e-12], zero=20e-12))


def test_zero_charge_rejects_a_falling_charge():
    points = [(offset, -drift, ripple) for offset, drift, ripple in charge_points([-21e-12, -6e-12, 9e-12])]
    with pytest.raises(MeasureError, match="swapped"):
        pump.zero_charge(points)


@pytest.mark.parametrize("points", [
    [(-9e-12, 0.0, 1e-6)],
    [(-9e-12, -1e-6, 1e-6), (-9e-12, 1e-6, 1e-6)],
    [(-21e-12, -1e-6, 1e-6), (-6e-12, float("nan"), 1e-6), (9e-12, 1e-6, 1e-6)],
    [(-21e-12, -1e-6, 1e-6), (-6e-12, "none", 1e-6)],
])
def test_zero_charge_rejects_missing_or_garbled_points(points):
    with pytest.raises(MeasureError):
        pump.zero_charge(points)


# ring period

def test_ring_period_of_a_known_tap():
    period = 1 / 750e6
    t = np.arange(0, 12 * period, period / 60)
    tap = 0.55 + 0.5 * np.sin(2 * np.pi * t / period - 1)
    data = {"time": t, "v(tap)": tap, "v(vring)": np.full_like(t, 1.1), "v(vmid)": np.full_like(t, 0.874)}
    result = pump.ring_period(data, period / 60)
    assert result["f"] == pytest.approx(750e6, rel=1e-4)
    assert result["cycles"] == 12 - 1 - 3
    assert result["steps_per_cycle"] == pytest.approx(60, rel=1e-4)
    assert result["vmid"] == pytest.approx(0.874)


def test_ring_period_fails_on_a_stopped_ring():
    t = np.linspace(0, 10e-9, 500)
    data = {"time": t, "v(tap)": np.zeros_like(t), "v(vring)": np.full_like(t, 1.1), "v(vmid)": np.zeros_like(t)}
    with pytest.raises(MeasureError):
        pump.ring_period(data, 20e-12)


# decks

def test_pump_deck_offsets_and_windows(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt vi vdd vss en fast vmode i_vi vctrl vgp vcas\n"
                       "XMref i_vi i_vi vdd vdd p w=8 l=1\nXMgm gmd vctrl gms vss n w=60 l=1\n"
                       "XRgm gms gmb vss r w=1 l=1.4\nXMfold gmd gmd vdd vdd p w=40 l=0.5\n.ends vi\n")
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    deck, windows = pump.pump_deck(1.8, 3, 0.91, [-20e-12, 5e-12], "trial")
    cycles = pump.SETTLE_FIRST + pump.SETTLE_NEXT + 2 * pump.MEASURE_CYCLES
    assert windows == pytest.approx([pump.FIRST_EDGE + (pump.SETTLE_FIRST - 0.25) * T,
                                     pump.FIRST_EDGE + (cycles - pump.MEASURE_CYCLES - 0.25) * T])
    sources = {line.split()[0]: line for line in deck.splitlines() if line.startswith("vs_")}
    ref = [float(x) for x in sources["vs_ref"].split("pwl(")[1].rstrip(")").split()[2::8]]
    fb = [float(x) for x in sources["vs_fb"].split("pwl(")[1].rstrip(")").split()[2::8]]
    assert len(ref) == len(fb) == cycles
    expected = [-20e-12] * (pump.SETTLE_FIRST + pump.MEASURE_CYCLES) + [5e-12] * (pump.SETTLE_NEXT + pump.MEASURE_CYCLES)
    assert np.array(fb) - np.array(ref) == pytest.approx(expected, abs=1e-18)
    assert "v(xpfd.upn)=1.8" in deck and "v(vctrl)=0.910000" in deck
    assert " m=" not in deck.lower()


def test_import_does_not_run_main(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    namespace = runpy.run_path(os.path.join(os.path.dirname(pump.__file__), "pump.py"), run_name="imported")
    assert callable(namespace["main"])
    assert capsys.readouterr() == ("", "")


# UP and DN match

def match_sweep(up_scale=1.0, dn_scale=1.0, droop_from=1.2):
    """UP and DN of 12 uA that fall slowly with vctrl, DN dropping fast above droop_from."""
    levels = np.linspace(0.45, 1.31, 87)
    up = 12e-6 * up_scale * (1 - 0.01 * (levels - 0.45))
    dn = 12e-6 * dn_scale * (1 - 0.01 * (levels - 0.45)) * np.where(levels > droop_from, 1 - 2 * (levels - droop_from), 1)
    return levels, up, dn


def test_mismatch_of_a_known_droop():
    levels, up, dn = match_sweep()
    worst, at = pump.updn_mismatch(levels, up, dn)
    shortfall = 2 * (1.31 - 1.2)
    assert worst == pytest.approx(shortfall / (1 - shortfall / 2), rel=1e-9)
    assert at == pytest.approx(1.31)


def test_mismatch_of_twice_the_current_and_of_either_side_high():
    levels, up, dn = match_sweep(droop_from=2.0)
    assert pump.updn_mismatch(levels, 2 * up, dn)[0] == pytest.approx(2 / 3, rel=1e-9)
    assert pump.updn_mismatch(levels, up, 2 * dn)[0] == pytest.approx(2 / 3, rel=1e-9)
    assert pump.updn_mismatch(levels, up, dn)[0] == pytest.approx(0.0, abs=1e-12)


def test_mismatch_of_a_dead_side_is_near_200_percent():
    levels, up, dn = match_sweep(droop_from=2.0)
    dn[-3:] = 1e-9
    assert pump.updn_mismatch(levels, up, dn)[0] == pytest.approx(2.0, rel=1e-3)


def test_worst_match_picks_the_worse_code_in_either_order():
    small = match_sweep(dn_scale=1.01, droop_from=2.0)
    large = match_sweep(dn_scale=1.03, droop_from=2.0)
    assert pump.worst_match({2: small, 4: large})[2] == 4
    assert pump.worst_match({2: large, 4: small})[2] == 2
    assert pump.worst_match({2: small, 4: large})[0] == pytest.approx(0.03 / 1.015, rel=1e-9)


def test_mismatch_rejects_a_swapped_sign_or_garbled_sweeps():
    levels, up, dn = match_sweep()
    with pytest.raises(MeasureError, match="sign"):
        pump.updn_mismatch(levels, -up, -dn)
    with pytest.raises(MeasureError):
        pump.updn_mismatch(levels, up, dn[:-1])
    with pytest.raises(MeasureError):
        pump.updn_mismatch(levels[::-1], up, dn)
    bad = dn.copy()
    bad[10] = np.nan
    with pytest.raises(MeasureError):
        pump.updn_mismatch(levels, up, bad)
    with pytest.raises(MeasureError):
        pump.worst_match({})


def ramp_record():
    """vctrl held, ramped up over 1 us, ramped down over 1 us, with a current of 10 uA + 2 uA/V."""
    time = np.concatenate((np.linspace(0, 0.2e-6, 5), np.linspace(0.2e-6, 2.2e-6, 401)[1:]))
    level = np.interp(time, [0, 0.2e-6, 1.2e-6, 2.2e-6], [0.4, 0.4, 1.4, 0.4])
    return time, level, 10e-6 + 2e-6 * level


def test_ramp_current_on_rising_and_falling_ramps():
    time, level, current = ramp_record()
    grid = np.array([0.45, 0.9, 1.31])
    assert pump.ramp_current(time, level, current, 0.2e-6, 1.2e-6, grid) == pytest.approx(10e-6 + 2e-6 * grid, rel=1e-9)
    assert pump.ramp_current(time, level, current, 1.2e-6, 2.2e-6, grid) == pytest.approx(10e-6 + 2e-6 * grid, rel=1e-9)


def test_ramp_current_fails_outside_the_ramp_or_on_a_turn():
    time, level, current = ramp_record()
    with pytest.raises(MeasureError):
        pump.ramp_current(time, level, current, 0.2e-6, 1.2e-6, [0.3, 0.9])
    with pytest.raises(MeasureError, match="monotonic"):
        pump.ramp_current(time, level, current, 0.2e-6, 2.2e-6, [0.9])
    with pytest.raises(MeasureError):
        pump.ramp_current(time, level, current, 0.2e-6, 3e-6, [0.9])
    with pytest.raises(MeasureError):
        pump.ramp_current(time, level, current[:-1], 0.2e-6, 1.2e-6, [0.9])


def test_match_deck_ramps_each_side_both_ways(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt vi vdd vss en fast i_vi vctrl vgp\n"
                       "XMref i_vi i_vi vdd vdd p w=8 l=1\nXMgm gmd vctrl gms vss n w=60 l=1\n"
                       "XRgm gms gmb vss r w=1 l=1.4\nXMfold gmd gmd vdd vdd p w=40 l=0.5\n.ends vi\n")
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    deck, ramps = pump.match_deck(1.71, [2, 4], "trial")
    assert [(code, side) for code, side, _, _ in ramps] == [(2, "up"), (2, "up"), (2, "dn"), (2, "dn"),
                                                            (4, "up"), (4, "up"), (4, "dn"), (4, "dn")]
    assert all(stop - start == pytest.approx(pump.MATCH_RAMP) for _, _, start, stop in ramps)
    sources = {line.split()[0]: line for line in deck.splitlines() if line.startswith("v")}
    points = [float(x) for x in sources["vforce"].split("pwl(")[1].rstrip(")").split()]
    times, levels = np.array(points[0::2]), np.array(points[1::2])
    assert np.all(np.diff(times) > 0)
    for _, _, start, stop in ramps:
        ends = np.interp([start, stop], times, levels)
        assert sorted(ends) == pytest.approx([pump.MATCH_LOW - pump.MATCH_OVERRUN, 1.71 - pump.MATCH_HEADROOM + pump.MATCH_OVERRUN])

    # the held side is UP in the first two ramps of each code and DN in the last two
    def level(pin, moment):
        wave = [float(x) for x in sources[f"vs_{pin}"].split("pwl(")[1].rstrip(")").split()]
        return np.interp(moment, wave[0::2], wave[1::2])

    for code, side, start, stop in ramps:
        middle = 0.5 * (start + stop)
        assert level("up", middle) == pytest.approx(1.71 if side == "up" else 0)
        assert level("dn", middle) == pytest.approx(1.71 if side == "dn" else 0)
        assert level("upb", middle) + level("up", middle) == pytest.approx(1.71)
        assert level("icp1", middle) == pytest.approx(1.71 if code == 2 else 0)
        assert level("icp2", middle) == pytest.approx(1.71 if code == 4 else 0)
    assert " m=" not in deck.lower()


def test_table_codes_are_the_ends_of_the_logic_table():
    codes = pump.table_codes()
    assert len(codes) in (1, 2) and codes == sorted(codes)
    assert all(0 <= code <= 15 for code in codes)


# spur from the run at zero charge

def test_ripple_gap_of_known_ratios_and_order():
    assert pump.ripple_gap_db(4.2e-6, 2.1e-6) == pytest.approx(6.0206, abs=1e-4)
    assert pump.ripple_gap_db(2.1e-6, 4.2e-6) == pytest.approx(-6.0206, abs=1e-4)
    assert pump.ripple_gap_db(46e-6, 2.1e-6) == pytest.approx(26.81, abs=0.01)


@pytest.mark.parametrize("measured, interpolated", [(0.0, 2e-6), (2e-6, -1e-6), (float("nan"), 2e-6), ("none", 2e-6)])
def test_ripple_gap_rejects_bad_ripples(measured, interpolated):
    with pytest.raises(MeasureError):
        pump.ripple_gap_db(measured, interpolated)


def test_ripple_at_zero_runs_at_the_found_offset_less_the_drivers_skew(monkeypatch):
    asked = []

    def segments(folder, vdd, code, vctrl, offsets, name):
        asked.append(list(offsets))
        return [(offsets[0] + 1.5e-12, 1e-9, 2e-6 + 0j)]

    monkeypatch.setattr(pump, "pump_segments", segments)
    fitted = [((-19.5e-12, -1e-6, 1e-4), -21e-12), ((-4.5e-12, 1e-7, 4e-5), -6e-12), ((10.5e-12, 1e-6, 8e-5), 9e-12)]
    point = pump.ripple_at_zero("folder", 1.8, 3, 0.9, -8e-12, fitted)
    assert asked == [[pytest.approx(-9.5e-12, abs=1e-18)]]
    assert point == (pytest.approx(-8e-12, abs=1e-18), 1e-9, 2e-6 + 0j)
