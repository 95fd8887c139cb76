import os
import re
import runpy

import numpy as np
import pytest

import stimulus
import temperature
from measure import MeasureError


def power_law(scale=300e6, alpha=0.85):
    return scale * ((4.0 + np.arange(16)) / 4.0) ** alpha


def test_import_does_not_run_main(monkeypatch, capsys):
    for variable in ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(variable, raising=False)
    namespace = runpy.run_path(os.path.join(os.path.dirname(temperature.__file__), "temperature.py"),
                               run_name="imported")
    assert callable(namespace["main"])
    assert capsys.readouterr() == ("", "")


# band search

def test_search_keeps_the_nearer_of_two_bands():
    # bands 1 and 2 sit at 363.6 and 422.8 MHz
    table = power_law()
    assert temperature.search_band(table, 400e6) == (2, (1, 2))
    assert temperature.search_band(table, 380e6) == (1, (1, 2))


def test_search_edges():
    table = power_law()
    assert temperature.search_band(table, 250e6) == (0, (0, 1))
    assert temperature.search_band(table, 2e9) == (15, (15,))


def test_search_tie_keeps_the_lower_band():
    table = np.arange(16) * 10e6 + 100e6
    assert temperature.search_band(table, 155e6) == (5, (5, 6))


@pytest.mark.parametrize("table", [power_law()[:15], np.full(16, np.nan), "sixteen", np.zeros(16)])
def test_search_rejects_garbled_table(table):
    with pytest.raises(MeasureError):
        temperature.search_band(table, 400e6)


def test_interpolation_is_exact_on_a_power_law():
    table = power_law()
    known = {band: table[band] for band in (0, 5, 10, 15)}
    assert temperature.interpolate_bands(known) == pytest.approx(table, rel=1e-9)

    # beyond the known bands it follows the end segments
    known = {band: table[band] for band in (5, 10)}
    assert temperature.interpolate_bands(known) == pytest.approx(table, rel=1e-9)


@pytest.mark.parametrize("known", [{3: 400e6}, {0: 300e6, 5: 290e6}, {0: 300e6, 5: np.nan},
                                   {0: 300e6, 16: 900e6}, {0: 300e6, 2.5: 400e6}])
def test_interpolation_rejects_garbled_input(known):
    with pytest.raises(MeasureError):
        temperature.interpolate_bands(known)


def test_choose_band_simulates_the_deciding_bands():
    # a table that bends away from the power law, so the first interpolation points at the wrong pair
    truth = power_law() * (1.0 + 0.06 * np.sin(np.arange(16) / 2.5))
    truth = np.maximum.accumulate(truth)
    asked = []

    def simulate(bands):
        asked.append(list(bands))
        return {band: truth[band] for band in bands}

    known = {band: truth[band] for band in (0, 5, 10, 15)}
    for target in (400e6, 750e6, 520e6):
        band, seen = temperature.choose_band(known, target, simulate)
        assert band == temperature.search_band(truth, target)[0]
        assert all(item in seen for item in temperature.search_band(truth, target)[1])
    assert len(asked) <= 6


def test_count_alternative_within_one_count():
    known = {6: 719.0e6, 7: 779.1e6}
    assert temperature.count_alternative(known, 7, (6, 7), 750e6) == 6
    assert temperature.count_alternative(known, 6, (6, 7), 750e6) == 7

    # 28.3 MHz apart in distance is more than one count of 23.4 MHz
    known = {7: 708.3e6, 8: 763.4e6}
    assert temperature.count_alternative(known, 8, (7, 8), 750e6) is None
    assert temperature.count_alternative(known, 7, (7, 8), 750e6) is None
    assert temperature.count_alternative({15: 700e6}, 15, (15,), 750e6) is None


# vctrl search

def tuning(vctrl):
    """A made-up band: I_unit 30% up over 0.425 V above vmid, f as I^0.85, flat below 0.55 V."""
    return 400e6 * (1.0 + 0.7 * (max(vctrl, 0.55) - 0.875)) ** 0.85


@pytest.mark.parametrize("target", [380e6, 430e6, 470e6])
def test_solve_vctrl_known_answer(target):
    runs = []
    start = (0.875, tuning(0.875))
    second = temperature.first_guess(start[1], target, 0.875, 1.8)
    vctrl, inside = temperature.solve_vctrl(lambda v: runs.append(v) or tuning(v), target, start, second, 0.35, 1.4)
    answer = 0.875 + ((target / 400e6) ** (1 / 0.85) - 1) / 0.7
    assert inside
    assert vctrl == pytest.approx(answer, abs=1e-3)
    assert len(runs) <= temperature.SEARCH_RUNS


@pytest.mark.parametrize("target, edge", [(300e6, 0.35), (560e6, 1.4)])
def test_solve_vctrl_out_of_reach_stops_at_the_edge(target, edge):
    runs = []
    start = (0.875, tuning(0.875))
    vctrl, inside = temperature.solve_vctrl(lambda v: runs.append(v) or tuning(v), target, start,
                                            temperature.first_guess(start[1], target, 0.875, 1.8), 0.35, 1.4)
    assert (vctrl, inside) == (edge, False)
    assert len(runs) <= temperature.SEARCH_RUNS


@pytest.mark.parametrize("frequency", [np.nan, "fast", None])
def test_solve_vctrl_rejects_garbled_run(frequency):
    with pytest.raises(MeasureError):
        temperature.solve_vctrl(lambda v: frequency, 400e6, (0.875, 390e6), 0.9, 0.35, 1.4)


def test_solve_vctrl_rejects_empty_window():
    with pytest.raises(MeasureError):
        temperature.solve_vctrl(tuning, 400e6, (0.875, 400e6), 0.9, 1.4, 0.35)


# margin

def test_hold_margin_takes_the_least_distance_in_either_order():
    assert temperature.hold_margin_mv([0.60, 1.20], 0.45, 1.30) == pytest.approx(100.0)
    assert temperature.hold_margin_mv([1.20, 0.60], 0.45, 1.30) == pytest.approx(100.0)
    assert temperature.hold_margin_mv([0.52, 1.10], 0.45, 1.30) == pytest.approx(70.0)
    assert temperature.hold_margin_mv([1.10, 0.52], 0.45, 1.30) == pytest.approx(70.0)


def test_hold_margin_is_negative_outside():
    assert temperature.hold_margin_mv([0.40, 0.90], 0.45, 1.30) == pytest.approx(-50.0)
    assert temperature.hold_margin_mv([0.90, 1.45], 0.45, 1.30) == pytest.approx(-150.0)


@pytest.mark.parametrize("values, low, high", [([], 0.45, 1.3), ([np.nan], 0.45, 1.3), ("0.9", 0.45, 1.3),
                                               ([0.9], 1.3, 0.45), ([0.9], None, 1.3)])
def test_hold_margin_rejects_garbled_input(values, low, high):
    with pytest.raises(MeasureError):
        temperature.hold_margin_mv(values, low, high)


# ring at a fixed current

def test_speedup_and_alpha_known_answer():
    cold = [(0.5e-3, 400e6 * 0.5 ** 0.8), (1.0e-3, 400e6)]
    hot = [(0.52e-3, 460e6 * 0.52 ** 0.8), (1.04e-3, 460e6 * 1.04 ** 0.8)]
    speedup, alpha, reference = temperature.speedup_at_fixed_current(cold, hot)
    assert speedup == pytest.approx(1.15)
    assert alpha == pytest.approx(0.8)
    assert reference == pytest.approx(np.sqrt(np.sqrt(0.5 * 1.0 * 0.52 * 1.04)) * 1e-3)

    # hot and cold swapped gives the inverse, not the same figure
    assert temperature.speedup_at_fixed_current(hot, cold)[0] == pytest.approx(1 / 1.15)


@pytest.mark.parametrize("cold", [[(1e-3, 400e6)], [(1e-3, 400e6), (1e-3, 420e6)], [(1e-3, 400e6), (-2e-3, 500e6)],
                                  [(1e-3, 400e6), (2e-3, np.nan)]])
def test_speedup_rejects_garbled_points(cold):
    with pytest.raises(MeasureError):
        temperature.speedup_at_fixed_current(cold, [(1e-3, 450e6), (2e-3, 800e6)])


def fixed_wave(stop=40e-9, period=2e-9):
    t = np.arange(0.0, stop, period / 100)
    tap = np.where((t % period) < period / 2, 1.0, 0.0)

    # the first three cycles draw more, which the skip must leave out
    early = t < temperature.ring.SKIP_CYCLES * period
    current = np.where(early, -3e-3, -1e-3 + 2e-4 * np.sin(2 * np.pi * t / period))
    return {"time": t, "v(tap)": tap, "v(vring)": np.full(t.size, 1.1), "i(vcore)": current}


def test_core_point_known_answer():
    point = temperature.core_point(fixed_wave())
    assert point["f"] == pytest.approx(500e6, rel=1e-3)
    assert point["i_core"] == pytest.approx(1e-3, rel=1e-3)
    assert point["vring"] == pytest.approx(1.1)


def test_core_point_rejects_short_run():
    with pytest.raises(MeasureError):
        temperature.core_point(fixed_wave(stop=9e-9))


# the whole bench on a made-up ring

VMID = 0.486 * 1.8


def made_up(band, vctrl, temp):
    """Bands as I^0.85, I_unit 30% up over 0.425 V, 10% faster at 125 C than at -40 C."""
    hot = 1.1 if temp > 0 else 1.0
    return 300e6 * hot * ((4 + band) / 4) ** 0.85 * (1 + 0.7 * (max(vctrl, 0.55) - VMID)) ** 0.85


@pytest.fixture
def bench_output(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setattr(temperature.spicerun, "include_lines", lambda: "")
    fixed = {-40.0: [(0.5e-3, 350e6), (1.0e-3, 350e6 * 2 ** 0.85)],
             125.0: [(0.5e-3, 402.5e6), (1.0e-3, 402.5e6 * 2 ** 0.85)]}
    monkeypatch.setattr(temperature, "run_fixed", lambda vdd, temp, folder, includes: [
        {"i_core": current, "f": frequency, "vring": 1.0} for current, frequency in fixed[temp]])
    runs = []

    def frequencies(self, points, temp):
        runs.extend(points)
        return [made_up(band, vctrl, temp) for band, vctrl in points]

    monkeypatch.setattr(temperature.Chain, "frequencies", frequencies)
    monkeypatch.setattr(temperature.Chain, "vmid", lambda self, temp: VMID)
    temperature.main()
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines if not line.startswith("#"))
    return {name: float(value) for name, value in figures.items()}, runs


def test_bench_known_answer(bench_output):
    figures, runs = bench_output
    assert figures["ring_speedup_pct"] == pytest.approx(15.0)
    assert figures["ring_alpha"] == pytest.approx(0.85)
    assert figures["vmid_drift_band9_pct"] == pytest.approx(10.0)

    # by hand: N = 8 picks band 2 cold and band 1 hot, N = 15 band 8 cold and band 7 hot
    # and holds them at 465.1, 362.6, 839.7 and 708.3 MHz at vmid; 0.2% in frequency is about 3 mV
    cases = {"n8_m40c_to_125c": (2, 125), "n8_125c_to_m40c": (1, -40),
             "n15_m40c_to_125c": (8, 125), "n15_125c_to_m40c": (7, -40)}
    vctrls = []
    for case, (band, held_at) in cases.items():
        target = 400e6 if case.startswith("n8") else 750e6
        vctrl = VMID + ((target / made_up(band, VMID, held_at)) ** (1 / 0.85) - 1) / 0.7
        vctrls.append(vctrl)
        assert figures[f"band_{case}"] == band
        assert figures[f"vctrl_{case}_v"] == pytest.approx(vctrl, abs=3e-3)
    assert min(vctrls) == pytest.approx(0.6405, abs=1e-4)

    # hot, N = 15 sits 31.0 and 29.1 MHz from bands 6 and 7, within one count, so band 6 is held too
    assert figures["band_n15_125c_to_m40c_alt"] == 6
    alternative = VMID + ((750e6 / made_up(6, VMID, -40)) ** (1 / 0.85) - 1) / 0.7
    assert figures["vctrl_n15_125c_to_m40c_alt_v"] == pytest.approx(alternative, abs=3e-3)
    assert not any(name.endswith("_alt") for name in figures if not name.startswith("band_n15_125c"))
    assert figures["hold_margin_mv"] == pytest.approx(1e3 * (1.3 - alternative), abs=3.0)
    assert figures["hold_margin_mv"] == pytest.approx(174.5, abs=3.0)
    assert len(runs) <= 30


def test_fixed_deck_biases_the_ring_like_the_vi():
    text = temperature.fixed_deck(1.8, 27, "* models", [1e-3])
    assert f"xcascode vdd 0 vgp vcas {stimulus.CASCODE}" in text
    assert "xring vdd_core 0 en b3 b2 b1 b0 vgp vcas vring tap ring_osc" in text
    diodes = re.findall(r"^XMd\d vgp vgp vdd vdd (.*)$", text, re.M)
    assert diodes == [stimulus.leg_device("xmsrc")] * 4
