import numpy as np
import pytest

import bias
from spicerun import SimulationError

VDD = np.round(np.arange(1.70, 1.9001, 0.01), 3)


def exponential(slope, vdd=VDD, current=20e-6):
    return current * np.exp(slope * (vdd - 1.8))


def test_slope_of_an_exponential_is_its_rate():
    here, worst = bias.supply_slopes(VDD, exponential(0.04), 1.8)
    assert here == pytest.approx(0.04, rel=1e-3)
    assert worst == pytest.approx(0.04, rel=1e-3)

    # a sink current reads negative through its sense source, and the slope keeps its sign
    here, worst = bias.supply_slopes(VDD, -exponential(-0.08), 1.8)
    assert here == pytest.approx(-0.08, rel=1e-3)
    assert worst == pytest.approx(-0.08, rel=1e-3)


def test_slope_is_read_at_the_nominal_supply():
    # 0.02/V below 1.80 V and 0.1/V above, so the nominal point straddles both
    current = np.where(VDD < 1.8, exponential(0.02), exponential(0.1))
    here, _ = bias.supply_slopes(VDD, current, 1.8)
    assert here == pytest.approx(0.06, rel=1e-2)
    low, _ = bias.supply_slopes(VDD, current, 1.75)
    assert low == pytest.approx(0.02, rel=1e-3)


def stepped(rates, vdd=VDD):
    """A current whose d ln I/d vdd is rates[k] between vdd[k] and vdd[k + 1]."""
    return 20e-6 * np.exp(np.concatenate(([0.0], np.cumsum(np.asarray(rates) * np.diff(vdd)))))


@pytest.mark.parametrize("first, second", [(1.5, -0.3), (-0.3, 1.5), (-1.5, 0.3), (0.3, -1.5)])
def test_worst_slope_is_the_largest_in_size(first, second):
    # one steep interval near each end; the central difference at its points is the mean of two intervals
    rates = np.full(len(VDD) - 1, 0.03)
    rates[2] = first
    rates[-3] = second
    _, worst = bias.supply_slopes(VDD, stepped(rates), 1.8)
    big = first if abs(first) > abs(second) else second
    assert worst == pytest.approx((big + 0.03) / 2, rel=1e-3)


def test_points_outside_the_range_do_not_count():
    vdd = np.round(np.arange(1.68, 1.9201, 0.01), 3)
    rates = np.full(len(vdd) - 1, 0.03)
    rates[0] = 3.0
    rates[-1] = -3.0
    _, worst = bias.supply_slopes(vdd, stepped(rates, vdd), 1.8)
    assert worst == pytest.approx(0.03, rel=1e-3)


@pytest.mark.parametrize("vdd, current, nominal", [
    (VDD, np.where(VDD > 1.8, np.nan, exponential(0.04)), 1.8),
    (VDD, np.zeros_like(VDD), 1.8),
    (VDD[::-1], exponential(0.04)[::-1], 1.8),
    (VDD[3:], exponential(0.04, VDD[3:]), 1.8),
    (VDD[:-3], exponential(0.04, VDD[:-3]), 1.8),
    (VDD, exponential(0.04), 1.805),
    (VDD[:2], exponential(0.04, VDD[:2]), 1.8),
    (VDD, exponential(0.04)[:-1], 1.8),
])
def test_garbled_sweep_fails(vdd, current, nominal):
    with pytest.raises(SimulationError):
        bias.supply_slopes(vdd, current, nominal)


def write_sweep(path, header, rows):
    path.write_text(header + "\n" + "\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows) + "\n")
    return str(path)


def test_read_sweep_columns(tmp_path):
    rows = np.column_stack((VDD, exponential(0.04), exponential(0.05) / 2))
    path = write_sweep(tmp_path / "supply.dat", " v-sweep i(vsense_vi) i(vsense_cp)", rows)
    data = bias.read_sweep(path, ["i(vsense_vi)", "i(vsense_cp)"])
    assert data["v-sweep"] == pytest.approx(VDD)
    assert data["i(vsense_cp)"] == pytest.approx(exponential(0.05) / 2)


def test_read_sweep_rejects_bad_files(tmp_path):
    rows = np.column_stack((VDD, exponential(0.04), exponential(0.05)))
    cases = [
        tmp_path / "none.dat",
        write_sweep(tmp_path / "time.dat", "time i(vsense_vi) i(vsense_cp)", rows),
        write_sweep(tmp_path / "short.dat", "v-sweep i(vsense_vi) i(vsense_cp)", rows[:2]),
        write_sweep(tmp_path / "column.dat", "v-sweep i(vsense_vi) i(vsense_xx)", rows),
    ]
    (tmp_path / "text.dat").write_text("v-sweep i(vsense_vi) i(vsense_cp)\n" + "1.7 abc 1e-5\n" * 5)
    cases.append(tmp_path / "text.dat")
    (tmp_path / "ragged.dat").write_text("v-sweep i(vsense_vi) i(vsense_cp)\n" + "1.7 1e-5\n" * 5)
    cases.append(tmp_path / "ragged.dat")
    for path in cases:
        with pytest.raises(SimulationError):
            bias.read_sweep(str(path), ["i(vsense_vi)", "i(vsense_cp)"])
