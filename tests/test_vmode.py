import math

import numpy as np
import pytest

import modelfit
import vmode
import vmodefit
from measure import MeasureError
from modelfit import FitError

VDD = 1.8
VMID = 0.8748


def log_cubic(v):
    return np.exp(20.0 + 8.0 * (v - 1.0) - 6.0 * (v - 1.0) ** 2 + 3.0 * (v - 1.0) ** 3)


def curve(reach=0.01):
    v = np.array([0.9, 0.95, 1.0, 1.06, 1.12, 1.2])
    return vmode.HeldCurve(v, log_cubic(v), 1e-3 * log_cubic(v) / log_cubic(1.0), reach)


# held curve

def test_held_curve_is_exact_for_a_cubic_in_its_logarithm():
    held = curve()
    for v in (0.9, 0.93, 1.03, 1.19, 1.205):
        assert held.frequency(v) == pytest.approx(float(log_cubic(v)), rel=1e-9)
    assert held.core_current(1.0) == pytest.approx(1e-3)
    assert held.vring_for(float(log_cubic(1.1))) == pytest.approx(1.1, abs=1e-9)


def test_held_curve_takes_its_runs_in_any_order():
    v = np.array([1.2, 0.9, 1.06, 0.95, 1.12, 1.0])
    held = vmode.HeldCurve(v, log_cubic(v), log_cubic(v) / 1e9)
    assert held.frequency(1.08) == pytest.approx(float(log_cubic(1.08)), rel=1e-9)


def test_held_curve_refuses_points_past_its_reach():
    held = curve(reach=0.01)
    with pytest.raises(MeasureError):
        held.frequency(0.885)
    with pytest.raises(MeasureError):
        held.frequency(1.215)
    with pytest.raises(MeasureError):
        held.vring_for(float(log_cubic(1.3)))


@pytest.mark.parametrize("damage", ["order", "nan", "short", "negative", "repeat"])
def test_held_curve_rejects_garbled_runs(damage):
    v = [0.9, 0.95, 1.0, 1.06, 1.12]
    f = list(log_cubic(np.array(v)))
    i = [1e-4, 2e-4, 3e-4, 4e-4, 5e-4]
    if damage == "order":
        f[2], f[3] = f[3], f[2]
    elif damage == "nan":
        i[1] = float("nan")
    elif damage == "short":
        v, f, i = v[:3], f[:3], i[:3]
    elif damage == "negative":
        f[0] = -1.0
    else:
        v[1] = v[0]
    with pytest.raises(MeasureError):
        vmode.HeldCurve(v, f, i)


def test_held_points_cover_the_span_evenly():
    points = vmode.held_points(0.9, 1.2)
    assert points[0] == pytest.approx(0.9) and points[-1] == pytest.approx(1.2)
    assert len(points) == 6 and np.allclose(np.diff(points), 0.06)
    assert len(vmode.held_points(0.9, 0.95)) == 6
    with pytest.raises(MeasureError):
        vmode.held_points(1.0, 1.0)


def test_rough_shift_moves_the_rough_curve_through_a_run():
    shift = vmode.rough_shift(1.05, vmode.held_frequency(1.0))
    assert shift == pytest.approx(0.05, abs=1e-6)
    assert vmode.rough_vring(vmode.held_frequency(1.0), 0.05) == pytest.approx(1.05, abs=1e-6)


# regulation log

def regulation_log(closed, held):
    lines = ["Circuit: * vmode bench", "vmid 0.874128"]
    lines += [f"closed {k} {0.9 + 0.01 * k} {1.1 - 0.01 * k}" for k in range(closed)]
    lines += [f"held {k} {1e-6 * k:.3E} {1e-3:.3E} -3.2E-04" for k in range(held)]
    return "\n".join(lines) + "\n"


def test_regulation_log_is_read():
    vmid, closed, held = vmode.read_regulation(regulation_log(2, 3), 2, 3)
    assert vmid == pytest.approx(0.874128)
    assert closed[1] == pytest.approx((0.91, 1.09))
    assert held[2] == pytest.approx((2e-6, 1e-3, -3.2e-4))


@pytest.mark.parametrize("text", [
    regulation_log(2, 2),
    regulation_log(2, 3).replace("vmid 0.874128", ""),
    regulation_log(2, 3) + "held 1 1 2 3\n",
    regulation_log(2, 3).replace("held 2", "held x"),
    regulation_log(2, 3).replace("closed 1 0.91", "closed 1 nan"),
    regulation_log(2, 3) + "vmid 0.9\n",
])
def test_garbled_regulation_log_fails(text):
    with pytest.raises(MeasureError):
        vmode.read_regulation(text, 2, 3)


# the regulated point from held operating points

def test_estimate_is_straight_between_the_corners():
    corners = vmode.corner_points(VDD)
    rows = [(0.9, 1.2), (1.0, 1.15), (1.05, 1.1), (1.15, 1.0)]
    estimate = vmode.Estimate(corners, rows, VDD)
    assert estimate.at(15, 1.3) == pytest.approx((1.15, 1.0))
    assert estimate.at(7.5, 0.875) == pytest.approx((np.mean([r[0] for r in rows]), np.mean([r[1] for r in rows])))
    band = 5
    vring = estimate.at(band, 0.7)[0]
    assert estimate.vctrl_for(band, vring) == pytest.approx(0.7)


class LinearVreg:
    """vreg's current into vgp, straight in VRING, vgp and vctrl, zero on VRING = 0.9 + 0.01 band + 0.12 dv
    at vgp = 1.0, and square-law legs of 1 mA at vgp = 1.0."""

    gv, gg, k = 4e-4, -2e-6, 0.12

    def ref(self, band, vctrl):
        return 0.9 + 0.01 * band + self.k * (vctrl - VMID)

    def output(self, band, vctrl, vring, vgp):
        return self.gv * (vring - self.ref(band, vctrl)) + self.gg * (vgp - 1.0)

    def legs(self, vring, vgp):
        return 1e-3 * ((1.6 - vgp) / 0.6) ** 2 * (1 + 0.05 * (vring - 1.02))


def legs_curve(model):
    grid = np.array(vmode.LEG_GRID)
    return vmode.LegCurve(grid, [model.legs(vmode.LEG_VRING, g) for g in grid], vmode.LEG_VRING)


def test_leg_curve_inverts_the_legs():
    model = LinearVreg()
    legs = legs_curve(model)
    assert legs.vgp_for(1e-3) == pytest.approx(1.0, abs=1e-6)
    with pytest.raises(MeasureError):
        legs.vgp_for(1.0)
    with pytest.raises(MeasureError):
        vmode.LegCurve([1.0, 1.1, 1.2, 1.3], [1e-3, 2e-3, 3e-3, 4e-3], 1.02)


def test_solve_points_finds_the_regulated_point():
    model = LinearVreg()
    legs = legs_curve(model)

    def ring_current(vring):
        return 1.5e-3 * (vring / 1.0) ** 4

    points = [(0, 0.45), (8, VMID), (15, 1.3)]
    probes = {(0, 0.45), (15, 1.3)}

    # estimates a few mV off, at a vgp off too
    def estimate(band, vctrl):
        return model.ref(band, vctrl) + 0.006, 1.05

    ops = vmode.held_ops(points, estimate, probes)
    assert len(ops) == 8
    rows = [(model.output(b, v, vr, g), model.legs(vr, g), -3e-4) for b, v, vr, g in ops]
    solved = vmode.solve_points(points, ops, rows, probes, legs, ring_current)
    for band, vctrl in points:
        value = solved[(band, vctrl)]
        # the legs carry the ring's own current and vreg's current is zero there
        assert model.legs(value["vring"], value["vgp"]) == pytest.approx(ring_current(value["vring"]), rel=1e-3)
        assert model.output(band, vctrl, value["vring"], value["vgp"]) == pytest.approx(0.0, abs=1e-9)
        assert value["reach"] < vmode.PAIR_REACH


def test_solve_points_rejects_a_reversed_vreg():
    model = LinearVreg()
    points, probes = [(8, VMID)], {(8, VMID)}
    ops = vmode.held_ops(points, lambda b, v: (1.0, 1.0), probes)
    rows = [(-model.output(b, v, vr, g), model.legs(vr, g), -3e-4) for b, v, vr, g in ops]
    with pytest.raises(MeasureError):
        vmode.solve_points(points, ops, rows, probes, legs_curve(model), lambda v: 1e-3)


def test_table_vctrl_for_a_held_band():
    held = curve()
    solved = {(4, 0.6): {"vring": 0.98, "vgp": 1.1}, (4, VMID): {"vring": 1.01, "vgp": 1.1},
              (4, 1.2): {"vring": 1.05, "vgp": 1.1}, (9, VMID): {"vring": 1.1, "vgp": 1.1}}
    table = vmode.Table(VMID, held, solved, VDD)
    vctrl, inside = table.vctrl_for(4, 1.03)
    assert inside and vctrl == pytest.approx(VMID + (1.2 - VMID) * 0.5)
    assert table.vctrl_for(4, 0.9) == (pytest.approx(0.35), False)
    assert table.vctrl_for(4, np.inf) == (pytest.approx(1.4), False)
    with pytest.raises(MeasureError):
        table.vctrl_for(9, 1.1)
    assert table.frequency(4, VMID) == pytest.approx(float(log_cubic(1.01)), rel=1e-9)


# shortcut against the whole chain

@pytest.mark.parametrize("order", [1, -1])
def test_shortcut_error_takes_the_largest_gap(order):
    pairs = [(101e6, 100e6), (495e6, 500e6), (800e6, 800e6)][::order]
    assert vmode.shortcut_error_pct(pairs) == pytest.approx(1.0)


@pytest.mark.parametrize("pairs", [[], [(1e8, 0.0)], [(float("nan"), 1e8)], [("fast", 1e8)]])
def test_shortcut_error_rejects_garbled_pairs(pairs):
    with pytest.raises(MeasureError):
        vmode.shortcut_error_pct(pairs)


# vmode fit

SHAPE = (0.5, -0.2, 0.1)


def band_table(shape=SHAPE):
    table = {}
    for band in range(16):
        f_vmid = 250e6 + 45e6 * band
        points = vmodefit.fit_vctrl(VMID, VDD) if band in (3, 11) else [0.45, VMID, 1.3]
        table[band] = {v: f_vmid * (1 + (v - VMID) * (shape[0] + (v - VMID) * (shape[1] + (v - VMID) * shape[2])))
                       for v in points}
    return table


def blocks():
    return {"vdd": VDD, "temp": 27, "vctrl_low": 0.45, "vctrl_high": 1.3,
            "icp_a": [(8 + 2 * code) * 1e-6 for code in range(16)], "pump_mismatch_by_code": [0.01] * 16,
            "pump_table": None, "r_ohm": 24e3, "c1_f": 20e-12, "c2_f": 0.5e-12, "pfd_reset_s": 210e-12,
            "pfd_late_s": [1e-9, 1e-9]}


def test_fit_points_hold_vmid_and_the_ends():
    points = vmodefit.fit_vctrl(VMID, VDD)
    assert points[0] == 0.45 and points[-1] == pytest.approx(1.3) and VMID in points and len(points) == 7


def test_vmode_fit_recovers_a_known_shape():
    data = vmodefit.make_fit("tt", blocks(), band_table(), VMID)
    fit = modelfit.Fit(data)
    assert data["mode"] == "vmode" and data["shape_residual"] < 1e-9
    # 400 MHz at vmid is nearest band 3 and 750 MHz band 11
    assert (fit.band_lo, fit.band_hi) == (3, 11)
    assert fit.a_lo == pytest.approx(SHAPE) and fit.a_hi == pytest.approx(SHAPE)
    assert fit.frequency(7, 1.1) == pytest.approx(band_table()[7][VMID] * (1 + 0.2252 * (0.5 - 0.2 * 0.2252 + 0.1 * 0.2252 ** 2)), rel=1e-6)
    assert fit.kvco(9, VMID) == pytest.approx(band_table()[9][VMID] * 0.5)


def test_vmode_fit_residual_shows_a_band_off_the_shape():
    table = band_table()
    table[6][1.3] *= 1.02
    data = vmodefit.make_fit("tt", blocks(), table, VMID)
    assert 0.005 < data["shape_residual"] < 0.03


@pytest.mark.parametrize("damage", ["no vmid", "band missing", "bands out of order", "short band"])
def test_vmode_fit_rejects_garbled_tables(damage):
    table = band_table()
    if damage == "no vmid":
        del table[5][VMID]
    elif damage == "band missing":
        del table[15]
    elif damage == "bands out of order":
        table[4], table[5] = table[5], table[4]
    else:
        table[3] = {v: table[3][v] for v in (0.45, VMID, 1.3)}
    with pytest.raises(FitError):
        vmodefit.make_fit("tt", blocks(), table, VMID)


# the loop model in vmode

def test_vmode_cold_start_deck_follows_vreg_band():
    fit = modelfit.Fit(vmodefit.make_fit("tt", blocks(), band_table(), VMID))
    osdi = {name: f"/x/{name}.osdi" for name in modelfit.MODEL_SOURCES}
    current = modelfit.cold_start_deck(fit, osdi, "/x/logic.so", 15)
    vmode_deck = modelfit.cold_start_deck(fit, osdi, "/x/logic.so", 15, vmode=True)
    assert "areq3 req3 logic_low" in current and "areq3 req3 logic_high" in vmode_deck
    assert "nvco vctrl en_ring_a b3_a b2_a b1_a b0_a" in current
    assert "nvco vctrl en_ring_a r3_a r2_a r1_a r0_a" in vmode_deck
    assert "v(vmode_a)" in vmode_deck and "v(vmode_a)" not in current


def test_held_run_too_short_to_count_asks_for_a_rerun():
    time = np.linspace(0, 10e-9, 2001)
    tap = 0.5 + 0.5 * np.sin(2 * math.pi * 300e6 * time)
    data = {"time": time, "v(tap)": tap, "v(vring)": np.full(time.size, 1.0), "v(vdd)": np.full(time.size, 1.8),
            "v(vgp)": np.full(time.size, 1.8), "i(vhold_vring)": np.full(time.size, -1e-3)}
    result = vmode.HeldDeck().analyse(data, 5e-12)
    assert result["cycles"] == 0 and result["f"] == pytest.approx(300e6, rel=1e-3)
    longer = np.linspace(0, 40e-9, 8001)
    counted = vmode.HeldDeck().analyse({**{key: np.resize(value, longer.size) for key, value in data.items()},
                                        "time": longer, "v(tap)": 0.5 + 0.5 * np.sin(2 * math.pi * 300e6 * longer)},
                                       5e-12)
    assert counted["cycles"] >= 5 and counted["i_ring"] == pytest.approx(1e-3)
    with pytest.raises(MeasureError):
        vmode.HeldDeck().analyse({**data, "v(tap)": np.zeros(time.size)}, 5e-12)
