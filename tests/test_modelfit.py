import copy
import math
import re

import numpy as np
import pytest

import modelfit
import spicerun
from measure import MeasureError
from modelfit import FitError
from spicerun import SimulationError

VMID = 0.8748
SHAPE = (0.6, -0.1, 0.05)


def curve(f_vmid, v, shape=SHAPE):
    dv = np.asarray(v) - VMID
    return f_vmid * (1 + dv * (shape[0] + dv * (shape[1] + dv * shape[2])))


def fit_data(f_vmid=None):
    """A fit of made-up bands, 40 MHz apart at vmid from 250 MHz, all with the same shape."""
    f_vmid = f_vmid or [250e6 + 40e6 * band for band in range(16)]
    bands = []
    for band, f in enumerate(f_vmid):
        v = [0.45, VMID, 1.3] if band in (3, 12) else [VMID, VMID + 0.08]
        bands.append({"band": band, "vctrl": v, "freq_hz": list(curve(f, v))})
    return {"corner": "tt", "vdd": 1.8, "temp": 27, "vmid": VMID, "vctrl_low": 0.45, "vctrl_high": 1.3,
            "bands": bands, "shape": {"band_lo": 3, "band_hi": 12, "a_lo": list(SHAPE), "a_hi": list(SHAPE),
                      "slope": [SHAPE[0]] * 16},
            "icp_a": [(8 + 2 * code) * 1e-6 for code in range(16)], "pump_mismatch": 0.01,
            "r_ohm": 24e3, "c1_f": 20e-12, "c2_f": 0.5e-12, "pfd_reset_s": 210e-12,
            "pfd_late_s": [1.0e-9, 1.01e-9]}


# tuning curve

def test_shape_of_a_known_cubic_is_recovered():
    v = [0.45, 0.7, 1.0, 1.3]
    a = modelfit.shape_coefficients(v, curve(500e6, v), VMID, 500e6)
    assert a == pytest.approx(SHAPE, abs=1e-9)


def test_slope_from_one_point_with_known_curvature():
    v = VMID + 0.08
    a1 = modelfit.slope_from_point(500e6, v, curve(500e6, v, (0.45, -0.1, 0.05)), VMID, -0.1, 0.05)
    assert a1 == pytest.approx(0.45, abs=1e-9)
    with pytest.raises(FitError):
        modelfit.slope_from_point(500e6, VMID, 500e6, VMID, 0, 0)


def test_curvature_is_interpolated_and_held_outside():
    assert modelfit.curvature(6, 2, 10, [0, 0, 0], [1, 2, 4]) == pytest.approx([0.5, 1, 2])
    assert modelfit.curvature(0, 2, 10, [0, 0, 0], [1, 2, 4]) == pytest.approx([0, 0, 0])
    assert modelfit.curvature(15, 2, 10, [0, 0, 0], [1, 2, 4]) == pytest.approx([1, 2, 4])


def test_kvco_is_the_slope_of_the_curve():
    fit = modelfit.Fit(fit_data())
    assert fit.kvco(5, VMID) == pytest.approx(450e6 * 0.6)
    v = 1.05
    numeric = (fit.frequency(5, v + 1e-5) - fit.frequency(5, v - 1e-5)) / 2e-5
    assert fit.kvco(5, v) == pytest.approx(numeric, rel=1e-6)
    assert fit.kvco(5, v) > 0


def test_frequency_is_flat_outside_the_compliance_range():
    fit = modelfit.Fit(fit_data())
    assert fit.frequency(7, 1.7) == pytest.approx(fit.frequency(7, 1.3))
    assert fit.frequency(7, 0.0) == pytest.approx(fit.frequency(7, 0.45))
    assert fit.kvco(7, 1.5) == 0


@pytest.mark.parametrize("v, f", [([0.45, 0.7], [1e8, 2e8]), ([0.45, 0.7, 1.0], [1e8, np.nan, 3e8]),
                                  ([0.45, 0.7, 1.0, 1.3], [1e8, 2e8, 3e8]), ([0.45, 0.7, 1.0], [1e8, -2e8, 3e8])])
def test_shape_rejects_short_or_garbled_points(v, f):
    with pytest.raises(FitError):
        modelfit.shape_coefficients(v, f, VMID, 2e8)


def test_lock_voltage_inverts_the_curve():
    fit = modelfit.Fit(fit_data())
    v = fit.lock_voltage(10, 700e6)
    assert fit.frequency(10, v) == pytest.approx(700e6, rel=1e-9)


def test_lock_voltage_side_follows_the_band():
    fit = modelfit.Fit(fit_data())
    assert fit.lock_voltage(10, 700e6) > VMID
    assert fit.lock_voltage(12, 700e6) < VMID


def test_lock_voltage_out_of_reach_fails():
    with pytest.raises(FitError):
        modelfit.Fit(fit_data()).lock_voltage(0, 750e6)


def test_search_band_follows_the_counts():
    fit = modelfit.Fit(fit_data())
    # N = 14: band 11 gives 690 MHz, a count of 31.5 that reads 32, and band 12 reads 33
    assert fit.search_band(6) == 11
    # N = 8: band 4 reads 33 and is cleared, band 3 reads 30, so the band above is nearer
    assert fit.search_band(0) == 4


def test_search_band_keeps_the_lower_band_on_a_tie():
    # counts of 30 and 34 at N = 8 are equally far from 32
    f = [250e6 + 40e6 * band for band in range(16)]
    f[2], f[3] = 375e6, 425e6
    assert modelfit.Fit(fit_data(f)).search_band(0) == 2


@pytest.mark.parametrize("damage", ["no_band", "short_icp", "no_vmid", "descending", "bad_r", "no_late"])
def test_garbled_fit_fails(damage):
    data = fit_data()
    if damage == "no_band":
        del data["bands"][7]
    elif damage == "short_icp":
        data["icp_a"] = data["icp_a"][:15]
    elif damage == "no_vmid":
        data["bands"][4]["vctrl"] = [0.5, 0.6]
    elif damage == "descending":
        data["bands"][3]["vctrl"] = [1.3, VMID, 0.45]
    elif damage == "bad_r":
        data["r_ohm"] = "24k"
    else:
        data["pfd_late_s"] = [1e-9]
    with pytest.raises(FitError):
        modelfit.Fit(data)


def test_missing_key_fails():
    data = fit_data()
    del data["c1_f"]
    with pytest.raises(FitError):
        modelfit.Fit(data)


# loop gain

@pytest.mark.parametrize("r, f_c, margin", [(1e4, 516.03e3, 16.107), (1e5, 1599.41e3, 78.559)])
def test_crossover_of_a_hand_computed_loop(r, f_c, margin):
    # With C2 negligible, |G| = 1 at w^2 = (a^2 t^2 + sqrt(a^4 t^4 + 4 a^2)) / 2, a = I K / (N C1),
    # t = R C1, and the margin is atan(w t) less w T_ref / 2
    found, pm = modelfit.crossover(10e-6, 100e6, 10, r, 10e-12, 1e-22)
    assert found == pytest.approx(f_c, rel=1e-4)
    assert pm == pytest.approx(margin, abs=0.01)


def test_crossover_scales_and_delay_costs_margin():
    base, pm = modelfit.crossover(20e-6, 400e6, 15, 24e3, 20e-12, 0.5e-12)
    double, _ = modelfit.crossover(40e-6, 400e6, 15, 24e3, 20e-12, 0.5e-12)
    assert 1.8 < double / base < 2.1
    _, no_delay = modelfit.crossover(20e-6, 400e6, 15, 24e3, 20e-12, 0.5e-12, t_ref=1e-15)
    assert no_delay - pm == pytest.approx(math.degrees(2 * math.pi * base * 10e-9), abs=0.5)


def test_filter_resistor_a_tenth_loses_margin():
    _, pm = modelfit.crossover(20e-6, 400e6, 15, 24e3, 20e-12, 0.5e-12)
    _, low = modelfit.crossover(20e-6, 400e6, 15, 2.4e3, 20e-12, 0.5e-12)
    assert pm > 55 and low < 35


@pytest.mark.parametrize("bad", [0, -1e-6, float("nan"), "20u"])
def test_crossover_rejects_bad_input(bad):
    with pytest.raises(FitError):
        modelfit.crossover(bad, 400e6, 15, 24e3, 20e-12, 0.5e-12)


# filter from admittance

def admittance(r, c1, c2, frequencies=modelfit.AC_POINTS):
    points = []
    for f in frequencies:
        s = 2j * math.pi * f
        points.append((f, s * c2 + 1 / (r + 1 / (s * c1))))
    return points


@pytest.mark.parametrize("r, c1, c2", [(24e3, 20e-12, 0.5e-12), (2.4e3, 20e-12, 0.5e-12), (31e3, 26e-12, 0.65e-12)])
def test_filter_values_are_recovered(r, c1, c2):
    assert modelfit.filter_from_admittance(admittance(r, c1, c2)) == pytest.approx((r, c1, c2), rel=1e-3)


def test_filter_points_in_any_order():
    points = admittance(24e3, 20e-12, 0.5e-12)[::-1]
    assert modelfit.filter_from_admittance(points)[0] == pytest.approx(24e3, rel=1e-3)


@pytest.mark.parametrize("points", [
    admittance(24e3, 20e-12, 0.5e-12)[:2],
    [(f, -y) for f, y in admittance(24e3, 20e-12, 0.5e-12)],
    [(f, complex(float("nan"), 1)) for f, _ in admittance(24e3, 20e-12, 0.5e-12)],
])
def test_filter_fit_rejects_garbled_points(points):
    with pytest.raises(FitError):
        modelfit.filter_from_admittance(points)


# block-run parsing

def test_echoed_values_and_garbled_line():
    log = "noise\nfitpoint up 3 1.5e-05\nfitpoint vmid 0.87\n"
    assert modelfit.echoed(log, "fitpoint") == [(["up", "3"], 1.5e-5), (["vmid"], 0.87)]
    with pytest.raises(SimulationError):
        modelfit.echoed("fitpoint up 3 abc\n", "fitpoint")


def test_pulse_width_of_known_pulses():
    t = np.linspace(0, 100e-9, 100001)
    v = np.where((t % 20e-9 > 5e-9) & (t % 20e-9 < 5.21e-9), 1.8, 0.0)
    assert modelfit.pulse_widths(t, v, 0.9, 10e-9) == pytest.approx(210e-12, abs=2e-12)
    with pytest.raises(MeasureError):
        modelfit.pulse_widths(t, np.zeros_like(t), 0.9, 10e-9)


def test_read_wave_drops_repeated_times(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("time v(a)\n0 0\n1e-9 1\n1e-9 2\n2e-9 3\n")
    wave = modelfit.read_wave(path, ["v(a)"])
    assert list(wave["time"]) == [0, 1e-9, 2e-9]
    assert list(wave["v(a)"]) == [0, 2, 3]


@pytest.mark.parametrize("text", ["time v(a)\n0 0\n2e-9 1\n1e-9 2\n", "time v(a)\n0 0\n1e-9 x\n", ""])
def test_read_wave_rejects_garbled_files(tmp_path, text):
    path = tmp_path / "w.txt"
    path.write_text(text)
    with pytest.raises(SimulationError):
        modelfit.read_wave(path, ["v(a)"])


def test_read_wave_missing_file(tmp_path):
    with pytest.raises(SimulationError):
        modelfit.read_wave(tmp_path / "none.txt", ["v(a)"])


def test_logic_table_is_read_and_checked(tmp_path):
    lines = [f"{{4'd{b}, 3'd{n}}}: icp = 4'd{(b + n) % 16};" for b in range(16) for n in range(8)]
    path = tmp_path / "table.sv"
    path.write_text("\n".join(lines))
    assert modelfit.logic_icp_code(5, 10, path) == 7
    path.write_text("\n".join(lines[:100]))
    with pytest.raises(FitError):
        modelfit.logic_icp_code(5, 10, path)


def test_logic_table_takes_the_current_mode_half(tmp_path):
    current = [f"{{4'd{b}, 3'd{n}}}: icp = 4'd{(b + n) % 16};" for b in range(16) for n in range(8)]
    vmode = [f"{{4'd{b}, 3'd{n}}}: icp = 4'd{(b + 2 * n + 1) % 16};" for b in range(16) for n in range(8)]
    path = tmp_path / "table.sv"
    path.write_text("\n".join(current + ["if (mode) begin"] + vmode))
    assert modelfit.logic_icp_code(5, 10, path) == 7
    assert modelfit.logic_icp_code(3, 15, path) == 10
    path.write_text("\n".join(current + vmode[:50]))
    with pytest.raises(FitError):
        modelfit.logic_icp_code(5, 10, path)


# phase errors and bring-up outcomes

def test_edge_errors_sign_and_pairing():
    t = np.linspace(0, 200e-9, 200001)
    ref = np.where((t - 10e-9) % 20e-9 < 10e-9, 1.8, 0.0) * (t >= 10e-9)
    fb = np.where((t - 10.1e-9) % 20e-9 < 10e-9, 1.8, 0.0) * (t >= 10.1e-9)
    times, errors = modelfit.edge_errors({"time": t, "v(ref_a)": ref, "v(fb)": fb}, 1.8)
    assert errors == pytest.approx(np.full(errors.size, 100e-12), abs=2e-12)
    assert times[0] == pytest.approx(10e-9, abs=2e-12)
    _, swapped = modelfit.edge_errors({"time": t, "v(ref_a)": fb, "v(fb)": ref}, 1.8)
    assert swapped[1] == pytest.approx(-100e-12, abs=2e-12)


def events(lock_seen=None, fail=False, rst=0.1e-6):
    done = (lock_seen or 16e-6) + 0.05e-6
    return {"rst_n": rst, "lock": lock_seen, "cal_fail": 15e-6 if fail else None, "fw_done": done,
            "fw_fail": done if fail else None, "lock_seen": lock_seen}


@pytest.mark.parametrize("order", [(8, 15), (15, 8)])
def test_lock_time_is_the_worse_start_in_either_order(order):
    times = {8: 9.1e-6, 15: 7.1e-6}
    starts = {divide: events(times[divide]) for divide in order}
    figures = modelfit.bringup_figures(starts, {"slow": events(fail=True)})
    assert figures["lock_us"] == pytest.approx(9.0)
    assert figures["fw_locked"] == 1
    assert figures["fw_exhaust_reported"] == 1


def test_one_failed_start_gives_no_lock_time():
    starts = {8: events(9e-6), 15: events(fail=True)}
    figures = modelfit.bringup_figures(starts, {"slow": events(fail=True), "saturated": events(12e-6)})
    assert figures["lock_us"] is None
    assert figures["fw_locked"] == 0
    assert figures["fw_exhaust_reported"] == 0


def test_bringup_figures_need_runs():
    with pytest.raises(MeasureError):
        modelfit.bringup_figures({}, {"slow": events(fail=True)})
    with pytest.raises(MeasureError):
        modelfit.bringup_figures({8: events(0.05e-6, rst=0.1e-6)}, {"slow": events(fail=True)})


def test_saturation_reported_needs_a_failure_and_no_lock_anywhere():
    assert modelfit.saturation_reported(events(fail=True))
    assert not modelfit.saturation_reported(events(12e-6))
    # the logic showed lock for a while, even though the bring-up code never read it
    glimpse = events(fail=True) | {"lock": 10e-6}
    assert modelfit.failure_reported(glimpse) and not modelfit.saturation_reported(glimpse)
    with pytest.raises(KeyError):
        modelfit.saturation_reported({"fw_done": 16e-6, "fw_fail": 16e-6, "lock_seen": None})


def test_fine_saturation_scale_puts_band_15_just_short():
    fit = modelfit.Fit(fit_data())
    divide, scale = modelfit.fine_saturation_scale(fit)
    assert divide == 15
    assert scale * fit.frequency(15, 1.3) == pytest.approx(0.9995 * 750e6)
    humped = HumpedBands()
    assert modelfit.fine_saturation_scale(humped)[1] * 800e6 == pytest.approx(0.9995 * 750e6, rel=1e-5)


def test_exhaust_scales_put_the_ring_where_asked():
    fit = modelfit.Fit(fit_data())
    scales = modelfit.exhaust_scales(fit)
    divide, scale = scales["saturated"]
    assert scale * fit.frequency(15, 1.3) == pytest.approx(0.995 * 750e6)
    divide, scale = scales["fast"]
    assert divide == 8 and scale * fit.frequency(0, 0.45) == pytest.approx(1.25 * 400e6)
    assert scales["slow"][1] * fit.frequency(15, 1.3) < 750e6


class HumpedBands:
    """Band 15 peaks at 800 MHz at 1.0 V and falls to 760 MHz at 1.3 V; band 0 dips to 380 MHz at 0.6 V."""
    v_low, v_high = 0.45, 1.3

    def frequency(self, band, vctrl):
        if band == 15:
            return 800e6 - 40e6 * ((vctrl - 1.0) / 0.3) ** 2
        return 380e6 + 20e6 * ((vctrl - 0.6) / 0.15) ** 2


def test_exhaust_scales_take_the_hump_not_the_end():
    fit = HumpedBands()
    assert fit.frequency(15, 1.3) == pytest.approx(760e6)
    assert modelfit.band_reach(fit, 15)[1] == pytest.approx(800e6, rel=1e-5)
    assert modelfit.band_reach(fit, 0)[0] == pytest.approx(380e6, rel=1e-5)
    scales = modelfit.exhaust_scales(fit)
    assert scales["saturated"][1] * 800e6 == pytest.approx(0.995 * 750e6, rel=1e-5)
    assert scales["fast"][1] * 380e6 == pytest.approx(1.25 * 400e6, rel=1e-5)
    assert scales["slow"][1] * 800e6 < 750e6


def test_operating_point_uses_the_logic_table():
    point = modelfit.Fit(fit_data()).operating_point(7)
    assert point["band"] == 12
    assert point["icp_code"] == modelfit.logic_icp_code(12, 15)
    assert point["kvco"] > 0 and point["vctrl"] > VMID


def test_fit_load_rejects_bad_json(tmp_path):
    path = tmp_path / "fit.json"
    path.write_text("{not json")
    with pytest.raises(FitError):
        modelfit.Fit.load(path)
    path.write_text(__import__("json").dumps(copy.deepcopy(fit_data())))
    assert modelfit.Fit.load(path).search_band(6) == 11


# model deck

def test_phase_step_starts_at_the_lead_and_settles(tmp_path):
    fit = modelfit.Fit(fit_data())
    v_lock = fit.lock_voltage(12, 750e6)
    times, errors = modelfit.phase_step(tmp_path, fit, 12, v_lock, 750e6, 0.5e-9, 15, 2e-6, 20e-12, icp_code=6)
    assert errors[0] == pytest.approx(0.5e-9, abs=30e-12)
    assert errors[3] < errors[1] < errors[0]
    assert np.ptp(errors[-10:]) < 10e-12
    assert abs(errors[-1]) < 30e-12
    assert np.all(np.diff(times) == pytest.approx(20e-9, rel=1e-3))


def test_phase_step_rejects_a_lead_past_the_first_edge(tmp_path):
    fit = modelfit.Fit(fit_data())
    with pytest.raises(FitError):
        modelfit.phase_step(tmp_path, fit, 12, 0.9, 750e6, 6e-9, 15, 1e-6, 20e-12, icp_code=6)


# partial fits

def partial_data(keep=(8, 12, 13, 14)):
    data = fit_data()
    data["bands"] = [entry for entry in data["bands"] if entry["band"] in keep]
    data["shape"] = {"band_lo": 12, "band_hi": 12, "a_lo": list(SHAPE), "a_hi": list(SHAPE),
                     "slope": [SHAPE[0] if band == 12 else None for band in range(16)]}
    data["partial"] = True
    return data


def test_search_path_asks_only_for_the_bands_it_counts():
    f_vmid = [250e6 + 40e6 * band for band in range(16)]
    asked = []

    def at_vmid(band):
        asked.append(band)
        return f_vmid[band]

    # N = 15: counts of 24, 31, 35 and 33, then 33 above against 31, a tie kept low
    assert modelfit.search_path(7, at_vmid) == 12
    assert asked == [8, 12, 14, 13, 13, 12]


def test_partial_fit_serves_its_band_and_refuses_others():
    fit = modelfit.Fit(partial_data())
    assert fit.search_band(7) == 12 and fit.operating_point(7)["band"] == 12
    with pytest.raises(FitError):
        fit.frequency(3, VMID)
    with pytest.raises(FitError):
        fit.frequency(14, VMID)
    with pytest.raises(FitError):
        fit.search_band(0)
    with pytest.raises(FitError):
        modelfit.Fit(partial_data(keep=(8, 12, 14))).search_band(7)


def test_partial_fit_needs_its_mark_and_a_curve():
    data = partial_data()
    del data["partial"]
    with pytest.raises(FitError):
        modelfit.Fit(data)
    data = partial_data(keep=(8, 14))
    with pytest.raises(FitError):
        modelfit.Fit(data)


def test_phase_step_on_a_partial_fit(tmp_path):
    fit = modelfit.Fit(partial_data())
    v_lock = fit.lock_voltage(12, 750e6)
    times, errors = modelfit.phase_step(tmp_path, fit, 12, v_lock, 750e6, 0.5e-9, 15, 1e-6, 20e-12, icp_code=6)
    assert errors[0] == pytest.approx(0.5e-9, abs=30e-12)
    assert abs(errors[-1]) < 0.2 * errors[0]


# Verilog-A filter

def test_filter_model_step_matches_the_network(tmp_path):
    # 10 uA into vctrl from rest: a ramp on C1 + C2 plus R's step, which settles with R C1 C2 / (C1 + C2)
    r, c1, c2, current = 24e3, 20e-12, 0.5e-12, 10e-6
    osdi = modelfit.compile_models(tmp_path)
    fit = modelfit.Fit(fit_data())
    deck = f"""* filter step
iin 0 vctrl pwl(0 0 1p {current})
{modelfit.filter_lines(fit)}
.control
pre_osdi {osdi['filter']}
tran 1p 200n 0 10p uic
set wr_singlescale
set wr_vecnames
wrdata step.txt v(vctrl) v(vc1)
.endc
.end
"""
    modelfit.spicerun.run(deck, tmp_path, "step")
    wave = modelfit.read_wave(tmp_path / "step.txt", ["v(vctrl)", "v(vc1)"])
    t = wave["time"]
    tau = r * c1 * c2 / (c1 + c2)
    expected = current * t / (c1 + c2) + current * r * (c1 / (c1 + c2)) ** 2 * (1 - np.exp(-t / tau))
    late = t > 2e-9
    assert wave["v(vctrl)"][late] == pytest.approx(expected[late], rel=0.01)
    # settled, R carries C1's share of the current
    assert wave["v(vctrl)"][-1] - wave["v(vc1)"][-1] == pytest.approx(current * r * c1 / (c1 + c2), rel=0.01)


# pump over vctrl

def table_currents(up_share, dn_share, full=20e-6):
    grid = modelfit.pump_table_vctrl(1.8)
    return grid, [full * s for s in up_share], [-full * s for s in dn_share]


def test_pump_table_is_taken_against_vmid():
    size = modelfit.PUMP_TABLE_SIZE
    up = [1.1] * size
    up[len(modelfit.PUMP_TABLE_LOW)] = 1.0
    dn = [0.5] * size
    dn[len(modelfit.PUMP_TABLE_LOW)] = 1.0
    grid, i_up, i_dn = table_currents(up, dn)
    table = modelfit.pump_table(grid, i_up, i_dn, len(modelfit.PUMP_TABLE_LOW))
    assert table["up"][0] == pytest.approx(1.1) and table["dn"][0] == pytest.approx(0.5)
    assert table["up"][len(modelfit.PUMP_TABLE_LOW)] == 1 and table["vctrl"] == pytest.approx(grid)


def test_pump_table_reads_a_reversed_side_as_zero():
    size = modelfit.PUMP_TABLE_SIZE
    dn = [1.0] * size
    dn[-1] = -0.2
    grid, i_up, i_dn = table_currents([1.0] * size, dn)
    assert modelfit.pump_table(grid, i_up, i_dn, len(modelfit.PUMP_TABLE_LOW))["dn"][-1] == 0


@pytest.mark.parametrize("damage", ["short", "order", "nan", "dead_vmid"])
def test_pump_table_rejects_garbled_points(damage):
    size = modelfit.PUMP_TABLE_SIZE
    grid, i_up, i_dn = table_currents([1.0] * size, [1.0] * size)
    if damage == "short":
        grid, i_up, i_dn = grid[:-1], i_up[:-1], i_dn[:-1]
    elif damage == "order":
        grid[3], grid[4] = grid[4], grid[3]
    elif damage == "nan":
        i_up[2] = float("nan")
    else:
        i_dn[len(modelfit.PUMP_TABLE_LOW)] = 0.0
    with pytest.raises(FitError):
        modelfit.pump_table(grid, i_up, i_dn, len(modelfit.PUMP_TABLE_LOW))


def test_fit_without_a_pump_table_pushes_to_the_rails_only():
    fit = modelfit.Fit(fit_data())
    assert fit.pump_table["up"][-1] == 0 and fit.pump_table["dn"][0] == 0
    assert min(fit.pump_table["up"][:-1] + fit.pump_table["dn"][1:]) == 1
    data = fit_data()
    data["pump_table"] = {"vctrl": [0.0, 1.0], "up": [1, 1], "dn": [1, 1]}
    with pytest.raises(FitError):
        modelfit.Fit(data)


# recovery from the top of vctrl

def test_settled_lock_needs_a_flat_paired_tail():
    times = 20e-9 * np.arange(40)
    flat = np.concatenate((np.linspace(2e-9, 0, 30), np.full(10, 5e-12)))
    assert modelfit.settled_lock(times, flat) == (1, pytest.approx(5e-12))
    # a ring 0.02% slow drifts by 4 ps a cycle
    drifting = flat + 4e-12 * np.arange(40)
    assert modelfit.settled_lock(times, drifting)[0] == 0
    # an fb edge missing from the last cycles
    assert modelfit.settled_lock(np.delete(times, 35), np.delete(flat, 35))[0] == 0
    assert modelfit.settled_lock(times[:5], flat[:5]) == (0, None)
    with pytest.raises(MeasureError):
        modelfit.settled_lock(times, flat[:-1])


def top_fit(dn_dies_above=None):
    data = fit_data()
    grid = modelfit.pump_table_vctrl(data["vdd"])
    dn = [0.0] + [1.0] * (len(grid) - 1)
    if dn_dies_above is not None:
        dn = [share if v <= dn_dies_above else 0.01 for share, v in zip(dn, grid)]
    data["pump_table"] = {"vctrl": grid, "up": [1.0] * (len(grid) - 1) + [0.0], "dn": dn}
    return modelfit.Fit(data)


def test_top_start_locks_with_a_full_pump(tmp_path):
    fit = top_fit()
    osdi = modelfit.compile_models(tmp_path)
    result = modelfit.top_start(tmp_path, fit, osdi, 12, 6, 15)
    assert result["start"] == pytest.approx(1.4)
    assert result["locked"] == 1
    assert result["vctrl_end"] == pytest.approx(fit.lock_voltage(12, 750e6), abs=5e-3)


def test_top_start_fails_when_dn_dies_up_there(tmp_path):
    osdi = modelfit.compile_models(tmp_path)
    result = modelfit.top_start(tmp_path, top_fit(dn_dies_above=1.3), osdi, 12, 6, 15)
    assert result["locked"] == 0
    assert result["vctrl_end"] > 1.35


# held band

def test_worst_bandwidth_takes_the_least_room_in_either_order():
    assert modelfit.worst_bandwidth([2.0e6, 1.6e6, 3.0e6]) == 1.6e6
    assert modelfit.worst_bandwidth([3.0e6, 1.6e6, 2.0e6]) == 1.6e6
    # 3.4 MHz has less room to 3.5 than 1.6 has to 1.5
    assert modelfit.worst_bandwidth([1.6e6, 3.4e6]) == 3.4e6
    assert modelfit.worst_bandwidth([3.4e6, 1.6e6]) == 3.4e6
    assert modelfit.worst_bandwidth([1.2e6, 3.6e6]) == 1.2e6
    for bad in ([], [2e6, float("nan")], [2e6, -1e6]):
        with pytest.raises(MeasureError):
            modelfit.worst_bandwidth(bad)


class FakeHeld(modelfit.HeldTemperature):
    """A temperature extreme whose ring runs 4% faster than the fit at vmid and bends harder at the ends."""

    def __init__(self, fit):
        self.folder, self.fit, self.temp, self.label = None, fit, 125.0, "125c"
        self.points, self.vmid, self.measured = 0, VMID, {}
        self.runs = []

    def true(self, band, v):
        dv = v - VMID
        return 1.04 * self.fit.at_vmid(band) * (1 + 0.6 * dv - 1.5 * dv * dv)

    def ring(self, points, name):
        self.points += len(points)
        self.runs.append(list(points))
        return [self.true(band, v) for band, v in points]


def test_held_locks_find_the_lock_and_its_slope():
    fit = modelfit.Fit(fit_data())
    state = FakeHeld(fit)
    state.measured = {12: state.true(12, VMID)}
    found = modelfit.held_locks(state, {"fast": (12, 700e6), "slow": (12, 1.5 * 730e6)})
    # 700 MHz against 1.04 * 730 at vmid: 0.6 dv - 1.5 dv^2 = 700 / 759.2 - 1
    dv = (0.6 - math.sqrt(0.36 + 6 * (1 - 700 / (1.04 * 730)))) / 3
    assert found["fast"]["vctrl"] == pytest.approx(VMID + dv, abs=1e-3)
    slope = 1.04 * 730e6 * (0.6 - 3 * dv)
    assert found["fast"]["kvco"] == pytest.approx(slope, rel=0.02)
    assert "slow" not in found


def test_held_search_simulates_the_bands_near_its_counts():
    fit = modelfit.Fit(fit_data())
    state = FakeHeld(fit)
    band = state.search(15)
    # 4% faster: band 12 is 759.2 MHz (count 32.4, kept) and band 13 800.8 MHz (count 34.2)
    assert band == 12
    assert {12, 13} <= set(state.measured) and 8 not in state.measured


class FlatTopHeld(FakeHeld):
    """A held band 10% slower at vmid than the fit and flat near both ends, like band 0 at 125 C at ff."""

    def true(self, band, v):
        return 0.9 * self.fit.at_vmid(band) * (1 + 0.5 * math.tanh((v - VMID) / 0.2))


def test_held_lock_found_from_a_guess_on_the_flat_top():
    fit = modelfit.Fit(fit_data())
    state = FlatTopHeld(fit)
    state.measured = {12: state.true(12, VMID)}
    # the fit's own band 12 can't reach 900 / 0.9 MHz, so the first pair sits at the top of the range
    found = modelfit.held_locks(state, {"held": (12, 900e6)})
    assert state.runs[0][1][1] == pytest.approx(fit.v_high + modelfit.HELD_DELTA)
    dv = 0.2 * math.atanh((900 / (0.9 * 730) - 1) / 0.5)
    # the pair's mean sits a little off the curve where it bends, about 1.5 mV here
    assert found["held"]["vctrl"] == pytest.approx(VMID + dv, abs=2.5e-3)
    slope = 0.9 * 730e6 * 0.5 / 0.2 * (1 - math.tanh(dv / 0.2) ** 2)
    assert found["held"]["kvco"] == pytest.approx(slope, rel=0.03)


def test_next_guess_keeps_inside_the_bracket():
    # a Newton step from a flat pair would land far below the bracket that 0.9 V and 1.2 V make
    points = [(0.9, 600e6), (1.2, 950e6), (1.28, 976e6), (1.32, 980e6)]
    guess = modelfit.next_guess(points, 900e6, 1.3, 1e8)
    assert guess == pytest.approx(0.9 + 0.3 * 300 / 350)
    # inside the bracket the Newton step stands
    assert modelfit.next_guess([(0.9, 600e6), (1.0, 880e6), (1.02, 890e6)], 900e6, 1.01, 500e6) == pytest.approx(1.04)


# fits shared between bench processes

@pytest.fixture
def netlists(tmp_path, monkeypatch):
    header, cells = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* tt\n.temp 27\n")
    cells.write_text("* The cells of bench loop\n.subckt lf a b\nr1 a b 24k\n.ends lf\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    return cells


def counted(value):
    calls = []

    def make():
        calls.append(1)
        return {"r_ohm": value, "late": [1.5e-9, 1.25e-9]}
    return make, calls


def test_shared_fit_is_made_once_and_read_back_exactly(tmp_path, netlists):
    make, calls = counted(0.1 + 0.2)
    first = modelfit.shared_fit("blocks", (1.8, 27.0), make, tmp_path / "shared")
    # another bench's cells differ only in their title line
    netlists.write_text(netlists.read_text().replace("bench loop", "bench gain"))
    again = modelfit.shared_fit("blocks", (1.8, 27.0), make, tmp_path / "shared")
    assert calls == [1] and again == first and again["r_ohm"] == 0.1 + 0.2


def test_shared_fit_is_made_again_for_other_netlists_or_values(tmp_path, netlists):
    make, calls = counted(24e3)
    modelfit.shared_fit("blocks", (1.8, 27.0), make, tmp_path / "shared")
    modelfit.shared_fit("blocks", (1.71, 27.0), make, tmp_path / "shared")
    modelfit.shared_fit("search", (1.8, 27.0), make, tmp_path / "shared")
    netlists.write_text(netlists.read_text().replace("24k", "2.4k"))
    modelfit.shared_fit("blocks", (1.8, 27.0), make, tmp_path / "shared")
    assert len(calls) == 4


def test_shared_fit_outside_signoff_is_made_every_time(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    make, calls = counted(24e3)
    modelfit.shared_fit("blocks", (1.8, 27.0), make, tmp_path / "shared")
    modelfit.shared_fit("blocks", (1.8, 27.0), make, tmp_path / "shared")
    assert len(calls) == 2 and not (tmp_path / "shared").exists()


def test_shared_fit_failure_leaves_nothing_to_read(tmp_path, netlists):
    def broken():
        raise SimulationError("fit_pump: no log written")
    with pytest.raises(SimulationError):
        modelfit.shared_fit("blocks", (1.8, 27.0), broken, tmp_path / "shared")
    make, calls = counted(24e3)
    modelfit.shared_fit("blocks", (1.8, 27.0), make, tmp_path / "shared")
    assert calls == [1]


def test_garbled_shared_fit_fails(tmp_path, netlists):
    make, _ = counted(24e3)
    modelfit.shared_fit("blocks", (1.8, 27.0), make, tmp_path / "shared")
    for path in (tmp_path / "shared").glob("*.json"):
        path.write_text('{"r_ohm": 24')
    with pytest.raises(FitError):
        modelfit.shared_fit("blocks", (1.8, 27.0), make, tmp_path / "shared")


RING_NETLIST = """* The cells of bench gain
.subckt ring_osc vdd vss vgp vring tap
xleg1 vdd vgp vring ring_osc_leg
+ w=1
.ends ring_osc
.subckt ring_osc_leg vdd vgp vring
xm1 vring vgp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
.ends ring_osc_leg
.subckt lf a b
r1 a b 24k
.ends lf
"""


def test_shared_key_of_some_cells_ignores_the_others(tmp_path, netlists):
    netlists.write_text(RING_NETLIST)
    key = modelfit.shared_key("search_ring", (1.8, 27.0), cells=["ring_osc"])
    assert key != modelfit.shared_key("search_ring", (1.8, 27.0))

    # the filter's change leaves the ring's key, and changes the whole netlist's
    whole = modelfit.shared_key("search_ring", (1.8, 27.0))
    netlists.write_text(RING_NETLIST.replace("24k", "2.4k"))
    assert modelfit.shared_key("search_ring", (1.8, 27.0), cells=["ring_osc"]) == key
    assert modelfit.shared_key("search_ring", (1.8, 27.0)) != whole

    # a child of the ring counts, and so does a continuation line
    netlists.write_text(RING_NETLIST.replace("w=4 l=1", "w=2 l=1"))
    assert modelfit.shared_key("search_ring", (1.8, 27.0), cells=["ring_osc"]) != key
    netlists.write_text(RING_NETLIST.replace("+ w=1", "+ w=2"))
    assert modelfit.shared_key("search_ring", (1.8, 27.0), cells=["ring_osc"]) != key


def test_shared_key_needs_every_cell_it_names(tmp_path, netlists):
    netlists.write_text(RING_NETLIST)
    with pytest.raises(FitError):
        modelfit.shared_key("search_ring", (1.8, 27.0), cells=["ring_osc", "bias"])


def test_used_subckts_follow_instances_at_any_depth():
    blocks = modelfit.subckt_blocks(RING_NETLIST.splitlines())
    assert sorted(blocks) == ["lf", "ring_osc", "ring_osc_leg"]
    assert modelfit.used_subckts(blocks, ["ring_osc"]) == {"ring_osc", "ring_osc_leg"}
    assert modelfit.used_subckts(blocks, ["lf"]) == {"lf"}


def test_search_fit_reads_the_ring_runs_of_a_run_without_the_fault(tmp_path, netlists, monkeypatch):
    netlists.write_text(RING_NETLIST.replace(
        ".subckt lf", ".subckt bias a\n.ends bias\n.subckt vi a\n.ends vi\n.subckt buffer a\n.ends buffer\n"
                      ".subckt div23 a\n.ends div23\n.subckt pfd a\n.ends pfd\n.subckt cp a\n.ends cp\n"
                      ".subckt lf"))
    monkeypatch.setattr(modelfit, "SHARED_FOLDER", tmp_path / "shared")
    monkeypatch.setattr(modelfit, "logic_icp_code", lambda band, divide: 3)
    vmid = 0.87412
    blocks = {"vmid": vmid, "vctrl_low": 0.45, "vctrl_high": 1.3, "icp_a": [10e-6] * 16,
              "pump_mismatch_by_code": [0.0] * 16, "pump_table": None, "r_ohm": 24e3, "c1_f": 20e-12,
              "c2_f": 0.5e-12, "pfd_reset_s": 200e-12, "pfd_gain": 1.2, "pfd_late_s": [1e-9, 1e-9]}
    calls = []

    def ring_points(points, vdd, temp, folder, name, cycles=6):
        calls.append(name)
        return [750e6 * (4 + band) / 12 * (1 + 0.8 * (v - vmid) + 0.1 * (v - vmid) ** 2) for band, v in points]

    monkeypatch.setattr(modelfit, "ring_points", ring_points)
    monkeypatch.setattr(modelfit, "fit_blocks", lambda folder, vdd, temp: dict(blocks))
    first = modelfit.make_search_fit(tmp_path, 1.8, 27.0, "tt", 15)
    made = len(calls)
    assert made > 1 and calls[-1] == "fit_shape"

    # the filter's fault changes the blocks' key only, and the ring runs are read back
    netlists.write_text(netlists.read_text().replace("24k", "2.4k"))
    again = modelfit.make_search_fit(tmp_path, 1.8, 27.0, "tt", 15)
    assert len(calls) == made and again["bands"] == first["bands"] and again["shape"] == first["shape"]

    # a ring fault runs them again
    netlists.write_text(netlists.read_text().replace("w=4 l=1", "w=2 l=1"))
    modelfit.make_search_fit(tmp_path, 1.8, 27.0, "tt", 15)
    assert len(calls) == 2 * made


def test_fit_blocks_reads_the_pfd_fit_back_under_a_filter_change(tmp_path, netlists, monkeypatch):
    netlists.write_text(RING_NETLIST.replace(".subckt lf", ".subckt pfd a\nxinv a b pfd_inv\n.ends pfd\n"
                                                           ".subckt pfd_inv a b\n.ends pfd_inv\n.subckt lf"))
    monkeypatch.setattr(modelfit, "SHARED_FOLDER", tmp_path / "shared")
    monkeypatch.setattr(modelfit, "fit_pump", lambda folder, vdd, temp: (0.87, [1e-5] * 16, [0.0] * 16, None))
    monkeypatch.setattr(modelfit, "fit_filter", lambda folder, vmid, temp: (24e3, 20e-12, 0.5e-12))
    calls = []

    def fit_pfd(folder, vdd, temp):
        calls.append(1)
        return 214.2e-12, 1.224, [1.001e-9, 1.002e-9]

    monkeypatch.setattr(modelfit, "fit_pfd", fit_pfd)
    first = modelfit.fit_blocks(tmp_path, 1.8, 27.0)
    netlists.write_text(netlists.read_text().replace("24k", "2.4k"))
    again = modelfit.fit_blocks(tmp_path, 1.8, 27.0)
    assert calls == [1] and again["pfd_reset_s"] == first["pfd_reset_s"] == 214.2e-12
    assert list(again["pfd_late_s"]) == [1.001e-9, 1.002e-9]
    netlists.write_text(netlists.read_text().replace(".subckt pfd_inv a b", ".subckt pfd_inv a b c"))
    modelfit.fit_blocks(tmp_path, 1.8, 27.0)
    assert calls == [1, 1]


def fake_pump_run(decks, drop=None):
    """Logs for the pump decks: UP of code k is (10 + k) uA and DN 1% less, echoed for every code asked."""
    def run(text, folder, name):
        decks.append((name, text))
        if "print all" in text:
            return "vmid = 8.7000000000e-01\ni_vi = 1.1000000000e+00\n"
        lines = ["fitpoint vmid 0.87"]
        for side, code in re.findall(r'^echo fitpoint (up|dn) (\d+) ', text, re.M):
            if (side, int(code)) == drop:
                continue
            current = (10 + int(code)) * 1e-6
            lines.append(f"fitpoint {side} {code} {current if side == 'up' else -0.99 * current:.6e}")
        return "\n".join(lines) + "\n"
    return run


def test_held_pump_runs_only_the_codes_asked(tmp_path, netlists, monkeypatch):
    fit = modelfit.Fit(fit_data())
    decks = []
    monkeypatch.setattr(spicerun, "_nodesets", {})
    monkeypatch.setattr(spicerun, "run", fake_pump_run(decks))
    monkeypatch.setattr(modelfit, "fit_filter", lambda folder, vmid, temp: (24e3, 20e-12, 0.5e-12))
    state = modelfit.HeldTemperature(tmp_path, fit, 125.0)
    assert state.vmid == pytest.approx(0.87)
    assert [name for name, _ in decks] == ["fit_pump_op", "fit_pump_vmid"]
    assert "echo fitpoint up" not in decks[1][1]

    icp = state.pump({3, 2})
    assert icp == {2: pytest.approx(0.995 * 12e-6), 3: pytest.approx(0.995 * 13e-6)}
    assert [name for name, _ in decks][2:] == ["fit_pump"]
    assert sorted(set(re.findall(r"^echo fitpoint (?:up|dn) (\d+) ", decks[2][1], re.M))) == ["2", "3"]
    # known codes run nothing more, and a new one runs alone
    state.pump({2})
    state.pump({2, 4})
    assert len(decks) == 4 and re.findall(r"^echo fitpoint up (\d+) ", decks[3][1], re.M) == ["4"]


def test_held_pump_fails_on_a_missing_code(tmp_path, netlists, monkeypatch):
    fit = modelfit.Fit(fit_data())
    monkeypatch.setattr(spicerun, "_nodesets", {})
    monkeypatch.setattr(spicerun, "run", fake_pump_run([], drop=("dn", 3)))
    monkeypatch.setattr(modelfit, "fit_filter", lambda folder, vmid, temp: (24e3, 20e-12, 0.5e-12))
    state = modelfit.HeldTemperature(tmp_path, fit, 125.0)
    with pytest.raises(SimulationError):
        state.pump({3})


def test_shared_block_fit_counts_only_its_cells(tmp_path, netlists):
    make, calls = counted(24e3)
    netlists.write_text("* The cells of bench model\n.subckt lf a b\nr1 a b 24k\nxr a b half\n.ends lf\n"
                        ".subckt half a b\nr1 a b 12k\n.ends half\n")
    modelfit.shared_fit("blocks", (1.8, 27.0), make, tmp_path / "shared", cells=["lf"])
    # another bench holds one more cell around the same ones
    netlists.write_text(netlists.read_text() + ".subckt vreg a b\nr1 a b 1k\n.ends vreg\n")
    modelfit.shared_fit("blocks", (1.8, 27.0), make, tmp_path / "shared", cells=["lf"])
    assert len(calls) == 1
    # a change in a subckt that a fitted cell uses makes the fit again
    netlists.write_text(netlists.read_text().replace("12k", "1.2k"))
    modelfit.shared_fit("blocks", (1.8, 27.0), make, tmp_path / "shared", cells=["lf"])
    assert len(calls) == 2
    with pytest.raises(FitError):
        modelfit.shared_fit("blocks", (1.8, 27.0), make, tmp_path / "shared", cells=["cp"])


def test_used_subckts_follow_the_instances(tmp_path):
    lines = (".subckt top a\nxa a mid\nr1 a 0 1k\n.ends top\n.subckt mid a\nr2 a 0 2k\n.ends mid\n"
             ".subckt other a\nr3 a 0 3k\n.ends other\n").splitlines()
    blocks = modelfit.subckt_blocks(lines)
    assert modelfit.used_subckts(blocks, ["top"]) == {"top", "mid"}
    assert modelfit.used_subckts(blocks, ["other"]) == {"other"}
