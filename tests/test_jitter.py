import json
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import numpy as np
import pytest

import jitter
import phase_noise_plot
from jitter import EstimateError

# Laid out as ngspice 45 writes a noise1 plot with filetype=ascii
RAW = """Title: * frozen pair
Date: Mon Dec 21 22:27:37  2026
Command: ngspice-45
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: {count}
No. Points: 2
Variables:
{variables}
Values:
{values}
"""

NAMES = [
    "frequency", "inoise_spectrum",
    "onoise.m.xn0.msky130_fd_pr__nfet_01v8", "onoise.m.xn0.msky130_fd_pr__nfet_01v8.1overf",
    "onoise.m.xn0.msky130_fd_pr__nfet_01v8.id",
    "onoise.m.xp0.msky130_fd_pr__pfet_01v8", "onoise.m.xp0.msky130_fd_pr__pfet_01v8.1overf",
    "onoise.m.xp0.msky130_fd_pr__pfet_01v8.id",
    "onoise_r.xbias.xrs.rbody", "onoise_r.xbias.xrs.rbody_1overf", "onoise_r.xbias.xrs.rbody_thermal",
    "onoise_spectrum",
]


def raw_text(columns, names=NAMES, count=None):
    variables = "\n".join(f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names))
    rows = []
    for point in range(len(columns[0])):
        rows.append(f" {point}\t{columns[0][point]:.15e}")
        rows += [f"\t{column[point]:.15e}" for column in columns[1:]]
    return RAW.format(count=len(names) if count is None else count, variables=variables, values="\n".join(rows))


def pair_columns():
    # densities in V/sqrt(Hz): n = 3 (flicker 2, thermal sqrt(5)), p = 4, resistor = 12
    nfet = [3.0, 3.0]
    pfet = [4.0, 4.0]
    resistor = [12.0, 12.0]
    total = [13.0, 13.0]
    return [[1e3, 1e4], [0.0, 0.0], nfet, [2.0, 2.0], [5 ** 0.5] * 2, pfet, [1.0, 1.0], [15 ** 0.5] * 2,
            resistor, [0.0, 0.0], resistor, total]


def test_read_raw_and_noise_tree(tmp_path):
    path = tmp_path / "pair.raw"
    path.write_text(raw_text(pair_columns()))
    vectors = jitter.read_raw(str(path))
    assert vectors["frequency"] == pytest.approx([1e3, 1e4])
    devices = jitter.noise_tree(vectors)
    assert sorted(devices) == ["m.xn0.msky130_fd_pr__nfet_01v8", "m.xp0.msky130_fd_pr__pfet_01v8",
                               "r.xbias.xrs.rbody"]
    assert devices["m.xn0.msky130_fd_pr__nfet_01v8"]["total"] == pytest.approx([9.0, 9.0])
    assert devices["m.xn0.msky130_fd_pr__nfet_01v8"]["flicker"] == pytest.approx([4.0, 4.0])
    assert devices["m.xp0.msky130_fd_pr__pfet_01v8"]["flicker"] == pytest.approx([1.0, 1.0])
    assert devices["r.xbias.xrs.rbody"]["total"] == pytest.approx([144.0, 144.0])


def test_noise_tree_fails_when_a_device_is_missing(tmp_path):
    columns = pair_columns()
    columns[-1] = [14.0, 14.0]
    path = tmp_path / "short.raw"
    path.write_text(raw_text(columns))
    with pytest.raises(EstimateError):
        jitter.noise_tree(jitter.read_raw(str(path)))


def test_noise_tree_needs_device_contributions():
    with pytest.raises(EstimateError):
        jitter.noise_tree({"frequency": np.ones(2), "onoise_spectrum": np.ones(2)})


def test_garbled_raw_files_fail(tmp_path):
    with pytest.raises(EstimateError):
        jitter.read_raw(str(tmp_path / "absent.raw"))

    wrong_count = tmp_path / "count.raw"
    wrong_count.write_text(raw_text(pair_columns(), count=len(NAMES) + 1))
    with pytest.raises(EstimateError):
        jitter.read_raw(str(wrong_count))

    cut = tmp_path / "cut.raw"
    cut.write_text(raw_text(pair_columns()).rsplit("\n", 3)[0] + "\n")
    with pytest.raises(EstimateError):
        jitter.read_raw(str(cut))

    garbled = tmp_path / "garbled.raw"
    garbled.write_text(raw_text(pair_columns()).replace("1.300000000000000e+01", "thirteen", 1))
    with pytest.raises(EstimateError):
        jitter.read_raw(str(garbled))

    complex_data = tmp_path / "complex.raw"
    complex_data.write_text(raw_text(pair_columns()).replace("Flags: real", "Flags: complex"))
    with pytest.raises(EstimateError):
        jitter.read_raw(str(complex_data))


def test_loop_description_is_checked():
    loop = jitter.NOMINAL | {"band": 10, "vctrl": 0.87, "pfd_reset_s": 215e-12}
    jitter.check_loop(loop)
    with pytest.raises(EstimateError):
        jitter.check_loop({key: value for key, value in loop.items() if key != "pfd_reset_s"})
    with pytest.raises(EstimateError):
        jitter.check_loop(loop | {"vctrl": float("nan")})
    with pytest.raises(EstimateError):
        jitter.check_loop(loop | {"icp_a": "20u"})
    with pytest.raises(EstimateError):
        jitter.check_loop([loop])


def test_band_bits_and_range():
    assert jitter.band_bits(10) == {"b0": 0, "b1": 1, "b2": 0, "b3": 1}
    assert jitter.band_bits(1) == {"b0": 1, "b1": 0, "b2": 0, "b3": 0}
    with pytest.raises(EstimateError):
        jitter.band_bits(16)


def test_doubled_kicks_follow_their_partner():
    period = 1 / 750e6
    kicks = jitter.kick_schedule(period)
    families = [kick["family"] for kick in kicks]
    assert families.count("node") == jitter.RING_KICKS
    assert families.count("pair") == jitter.RING_KICKS
    for k, kick in enumerate(kicks):
        if kick["family"] == "double":
            partner = kicks[k - 1]
            assert partner["family"] == "node"
            assert kick["charge"] == pytest.approx(2 * partner["charge"])
            # same point of the cycle, one spacing later
            assert (kick["time"] - partner["time"]) / period == pytest.approx(jitter.KICK_SPACING)
    assert np.all(np.diff([kick["time"] for kick in kicks]) > 0)


def synthetic_ring(kicks, period, sensitivity):
    """A tap waveform whose edges move by sensitivity(phase, family) * charge at each kick."""
    time = np.arange(0, kicks[-1]["time"] + 8 * period, period / 200)
    offset = np.zeros(time.size)
    shift = 0.0
    for kick in kicks:
        # the point of the cycle as the shifted waveform has it
        phase = ((kick["time"] - shift) / period) % 1.0
        step = sensitivity(phase, kick["family"]) * kick["charge"]
        offset[time > kick["time"]] += step
        shift += step
    tap = 0.5 + 0.5 * np.sin(2 * np.pi * (time - offset) / period)
    level = np.ones(time.size)
    return {"time": time, "v(tap)": tap, "v(vring)": level,
            "v(xring.ring2)": 0.3 * level, "v(xring.ring3)": 0.7 * level}


def test_isf_analysis_recovers_both_families_and_linearity():
    period = 1 / 750e6

    def sensitivity(phase, family):
        if family == "pair":
            return 400.0 + 300.0 * np.sin(2 * np.pi * phase)
        return -350.0 + 500.0 * np.cos(2 * np.pi * phase)

    kicks = jitter.kick_schedule(period)
    result = jitter.analyse_isf(synthetic_ring(kicks, period, sensitivity), kicks, period)
    node, pair = result["node"], result["pair"]
    expected_node = [sensitivity(phase, "node") for phase in node["phase"]]
    expected_pair = [sensitivity(phase, "pair") for phase in pair["phase"]]
    assert node["h"] == pytest.approx(expected_node, rel=0.02, abs=5.0)
    assert pair["h"] == pytest.approx(expected_pair, rel=0.02, abs=5.0)
    assert result["linearity"] == pytest.approx(1.0, abs=0.02)
    assert node["bias"]["ring3"] == pytest.approx(np.full(jitter.RING_KICKS, 0.7))


def test_isf_analysis_sees_a_kick_that_is_not_linear():
    period = 1 / 750e6

    def sensitivity(phase, family):
        # the doubled kick moves the edge by only half of twice the single step
        return -250.0 if family == "double" else -500.0

    kicks = jitter.kick_schedule(period)
    result = jitter.analyse_isf(synthetic_ring(kicks, period, sensitivity), kicks, period)
    assert result["linearity"] == pytest.approx(0.5, abs=0.02)


def test_plot_refuses_a_garbled_spectrum_file(tmp_path):
    good = {"corner": "ss", "run": "a run", "f_low": 1e4, "f_high": 2.5e7, "freq": [1e4, 1e6, 2.5e7],
            "spectra": {name: [1e-10, 1e-11, 1e-13] for name in phase_noise_plot.LABELS}}
    path = tmp_path / "good.json"
    path.write_text(json.dumps(good))
    record, freq = phase_noise_plot.load(str(path))
    assert freq.size == 3
    phase_noise_plot.plot(record, freq, str(tmp_path / "good.png"))
    assert (tmp_path / "good.png").stat().st_size > 0

    for broken in ({k: v for k, v in good.items() if k != "corner"},
                   good | {"spectra": {"ring_white": [1e-10, 1e-11, 1e-13]}},
                   good | {"spectra": {name: [1e-10, float("nan"), 1e-13] for name in phase_noise_plot.LABELS}}):
        path.write_text(json.dumps(broken))
        with pytest.raises(SystemExit):
            phase_noise_plot.load(str(path))
    path.write_text("{not json")
    with pytest.raises(SystemExit):
        phase_noise_plot.load(str(path))


def test_ring_point_of_a_known_wave():
    time = np.arange(0, 60e-9, 5e-12)
    tap = 0.54 + 0.54 * np.sin(2 * np.pi * 750e6 * time)
    data = {"time": time, "v(tap)": tap, "v(vring)": np.full(time.size, 1.08),
            "i(vcore)": 1.1e-3 + 0.2e-3 * np.sin(2 * np.pi * 1.5e9 * time)}
    point = jitter.ring_point(data)
    assert point["f"] == pytest.approx(750e6, rel=1e-4)
    assert point["i_core"] == pytest.approx(1.1e-3, rel=2e-5)
    assert point["vring"] == pytest.approx(1.08)


def test_ring_point_fails_on_a_stopped_ring():
    time = np.arange(0, 60e-9, 5e-12)
    data = {"time": time, "v(tap)": np.full(time.size, 0.1), "v(vring)": np.full(time.size, 1.08),
            "i(vcore)": np.full(time.size, 1e-3)}
    with pytest.raises((EstimateError, jitter.measure.MeasureError)):
        jitter.ring_point(data)


def test_current_path_result_is_checked():
    freq = np.logspace(3, 8, 11)
    good = {"freq": freq, "i_core": 1.08e-3, "per_vdd": 4.8e-4, "top": [],
            "groups": {"bias": np.full(11, 5e-15), "vi_source": np.full(11, 9e-14)}}
    assert jitter.check_path_noise(good) is good
    for broken in ({k: v for k, v in good.items() if k != "per_vdd"},
                   good | {"groups": {"bias": np.full(11, 5e-15)}},
                   good | {"groups": {"bias": np.full(11, 5e-15), "vi_source": np.full(10, 9e-14)}},
                   good | {"groups": {"bias": np.full(11, -5e-15), "vi_source": np.full(11, 9e-14)}},
                   good | {"i_core": float("nan")}):
        with pytest.raises((EstimateError, jitter.phasenoise.NoiseError)):
            jitter.check_path_noise(broken)


def test_import_does_not_run_main(monkeypatch, capsys):
    import runpy

    for variable in ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(variable, raising=False)
    namespace = runpy.run_path(jitter.__file__, run_name="imported")
    assert callable(namespace["main"]) and callable(namespace["estimate"])
    assert capsys.readouterr() == ("", "")


def test_supply_sensitivity_of_a_known_pair():
    # 0.37/V over the 20 mV pair, and the other sign when the ring slows with vdd
    high = 750e6 * np.exp(0.37 * jitter.VDD_STEP)
    low = 750e6 * np.exp(-0.37 * jitter.VDD_STEP)
    points = {"vdd_low": {"f": low}, "vdd_high": {"f": high}}
    assert jitter.supply_sensitivity(points) == pytest.approx(0.37, rel=1e-9)
    swapped = {"vdd_low": {"f": high}, "vdd_high": {"f": low}}
    assert jitter.supply_sensitivity(swapped) == pytest.approx(-0.37, rel=1e-9)


@pytest.mark.parametrize("points", [{"vdd_low": {"f": 7.5e8}}, {"vdd_low": {"f": 7.5e8}, "vdd_high": {"f": 0.0}},
                                    {"vdd_low": {"f": float("nan")}, "vdd_high": {"f": 7.5e8}},
                                    {"vdd_low": 7.5e8, "vdd_high": 7.5e8}])
def test_supply_sensitivity_needs_both_runs(points):
    with pytest.raises(EstimateError):
        jitter.supply_sensitivity(points)
