import json
import os

import numpy as np
import pytest

import tuning_plot
from tuning_plot import TuningError

CASE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "tuning_tt.json")
GOOD = json.load(open(CASE))


def test_record_keeps_band_rows_in_mhz():
    vctrl = [0.45, 1.3]
    frequencies = {(band, value): (100 * band + 1000 * value) * 1e6
                   for band in tuning_plot.BANDS for value in vctrl}
    data = tuning_plot.record("ss", 1.71, 125.0, "extracted layout", vctrl, frequencies)
    assert data["bands"] == [0, 3, 7, 11, 15]
    assert data["f_mhz"][0] == pytest.approx([450.0, 1300.0])
    assert data["f_mhz"][-1] == pytest.approx([1950.0, 2800.0])


def test_vctrl_points_span_the_compliance_range():
    points = tuning_plot.vctrl_points(1.71)
    assert points[0] == pytest.approx(0.45) and points[-1] == pytest.approx(1.21)
    assert len(points) == tuning_plot.VCTRL_POINTS and np.all(np.diff(points) > 0)


def test_netlist_source(tmp_path):
    extracted = tmp_path / "extracted.spice"
    extracted.write_text("* The cells of bench tuning\n* ring_osc, extracted by Magic\n.subckt ring_osc vdd\n")
    schematic = tmp_path / "schematic.spice"
    schematic.write_text("* The cells of bench tuning\n* bias\n.subckt bias\n.ends\n* ring_osc\n.subckt ring_osc vdd\n")
    unlabelled = tmp_path / "unlabelled.spice"
    unlabelled.write_text(".subckt ring_osc vdd\n* ring_osc_leg_copy\n")
    assert tuning_plot.netlist_source(extracted) == "extracted layout"
    assert tuning_plot.netlist_source(schematic) == "schematic"
    for path in (unlabelled, tmp_path / "none.spice"):
        with pytest.raises(TuningError):
            tuning_plot.netlist_source(path)


def write_corner(folder, corner, data):
    path = folder / "spec" / "tuning" / corner / tuning_plot.RECORD
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data) if isinstance(data, dict) else data)


def test_load_reads_a_known_record():
    data = tuning_plot.load(CASE)
    assert data["f_mhz"].shape == (2, 3)
    assert data["f_mhz"][1, 0] == pytest.approx(806.4)
    assert data["vctrl"][-1] == pytest.approx(1.3)


def test_load_corners_keeps_the_order_and_draws(tmp_path):
    for corner, vdd in (("ff", 1.89), ("tt", 1.8), ("ss", 1.71)):
        write_corner(tmp_path, corner, GOOD | {"corner": corner, "vdd": vdd})
    runs = tuning_plot.load_corners(tmp_path)
    assert [(run["corner"], run["vdd"]) for run in runs] == [("tt", 1.8), ("ss", 1.71), ("ff", 1.89)]
    image = tmp_path / "tuning.png"
    tuning_plot.draw(runs, image, "make tuning at abc1234")
    assert 1000 < image.stat().st_size < 100_000


def test_load_corners_fails_on_a_missing_or_mislabelled_corner(tmp_path):
    write_corner(tmp_path, "tt", GOOD)
    write_corner(tmp_path, "ss", GOOD | {"corner": "ss"})
    with pytest.raises(TuningError, match="ff"):
        tuning_plot.load_corners(tmp_path)
    write_corner(tmp_path, "ff", GOOD)
    with pytest.raises(TuningError, match="not ff"):
        tuning_plot.load_corners(tmp_path)


@pytest.mark.parametrize("broken", [
    "{not json",
    "[1, 2]",
    {key: value for key, value in GOOD.items() if key != "vdd"},
    GOOD | {"f_mhz": GOOD["f_mhz"][:1]},
    GOOD | {"f_mhz": [[208.1, 279.8], [806.4, 1053.9]]},
    GOOD | {"f_mhz": [[208.1, float("nan"), 346.0], [806.4, 1053.9, 1272.0]]},
    GOOD | {"f_mhz": [[208.1, -279.8, 346.0], [806.4, 1053.9, 1272.0]]},
    GOOD | {"f_mhz": [["a", "b", "c"], [806.4, 1053.9, 1272.0]]},
    GOOD | {"vctrl": [0.45, 1.3, 0.875]},
])
def test_load_fails_on_a_garbled_record(tmp_path, broken):
    write_corner(tmp_path, "tt", broken)
    with pytest.raises(TuningError):
        tuning_plot.load(tmp_path / "spec" / "tuning" / "tt" / tuning_plot.RECORD)
