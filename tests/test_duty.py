import os
import re
import runpy

import numpy as np
import pytest

import duty
import modelfit
import ring
import spicerun
from measure import MeasureError
from spicerun import SimulationError

VDD = 1.8
PERIOD = 1 / 750e6


def edges_wave(t, rises, falls, high=VDD, edge=30e-12):
    """Trapezoid that crosses high / 2 exactly at the given rises and falls."""
    corners = [(r - edge / 2, 0.0) for r in rises] + [(r + edge / 2, high) for r in rises]
    corners += [(f - edge / 2, high) for f in falls] + [(f + edge / 2, 0.0) for f in falls]
    corners.sort()
    times, levels = zip(*corners)
    return np.interp(t, times, levels)


def clocks(duties, period=PERIOD, div_duty=0.52, offset=0.3, step=None):
    """clk_out with one high share a period (starting high, since its first edge is a fall), clk_div
    0.2 periods later at div_duty, and a tap sine about 0.52 V."""
    duties = np.asarray(duties, dtype=float)
    count = duties.size
    t = np.arange(0.0, (count + 0.9) * period, step or period / 200)
    rises = (np.arange(count + 1) + offset) * period
    falls = np.concatenate(([offset - 0.5], np.arange(count) + offset + duties)) * period
    div_rises = rises + 0.2 * period
    div_falls = np.concatenate(([div_rises[0] - (1 - div_duty) * period], div_rises[:-1] + div_duty * period))
    return {
        "time": t,
        "v(tap)": 0.52 + 0.5 * np.sin(2 * np.pi * (t / period - offset)),
        "v(clk_out)": edges_wave(t, rises, falls),
        "v(clk_div)": edges_wave(t, div_rises, div_falls),
    }


# one run's figures

def test_analyse_reads_a_known_clock():
    data = clocks([0.48] * 30)
    result = duty.analyse(data, VDD, PERIOD / 60, 3)
    assert result["f"] == pytest.approx(750e6, rel=1e-6)
    assert result["cycles"] == 27
    assert result["duty"] == pytest.approx(48.0, abs=0.01)
    assert result["div_duty"] == pytest.approx(52.0, abs=0.01)
    assert result["tap_mean"] == pytest.approx(0.52, abs=1e-3)
    assert result["drift"] == pytest.approx(0.0, abs=0.01)
    assert result["steps_per_cycle"] == pytest.approx(60.0)

    # clk_out inverted, and clk_out and clk_div swapped
    inverted = dict(data, **{"v(clk_out)": VDD - data["v(clk_out)"]})
    assert duty.analyse(inverted, VDD, PERIOD / 60, 3)["duty"] == pytest.approx(52.0, abs=0.01)
    swapped = dict(data, **{"v(clk_out)": data["v(clk_div)"], "v(clk_div)": data["v(clk_out)"]})
    result = duty.analyse(swapped, VDD, PERIOD / 60, 3)
    assert (result["duty"], result["div_duty"]) == pytest.approx((52.0, 48.0), abs=0.01)


def test_analyse_reads_after_the_skip_only():
    # ten periods at 70% as the coupling capacitor settles, then twenty at 48%
    data = clocks([0.7] * 10 + [0.48] * 20)
    assert duty.analyse(data, VDD, PERIOD / 60, 10)["duty"] == pytest.approx(48.0, abs=0.01)
    early = duty.analyse(data, VDD, PERIOD / 60, 5)
    assert early["duty"] == pytest.approx((5 * 70 + 20 * 48) / 25, abs=0.01)
    assert early["drift"] < -5


def test_analyse_level_is_half_the_supply():
    # read at 0.6 V, each 30 ps edge of the 1.8 V wave crosses 5 ps further into the low phase
    data = clocks([0.48] * 12)
    assert duty.analyse(data, 1.2, PERIOD / 60, 3)["duty"] == pytest.approx(48.0 + 100 * 10e-12 / PERIOD, abs=0.01)


def test_analyse_fails_short_or_garbled():
    data = clocks([0.48] * 5)
    with pytest.raises(MeasureError):
        duty.analyse(data, VDD, PERIOD / 60, 5)
    with pytest.raises(MeasureError):
        duty.analyse(dict(data, **{"v(clk_div)": np.zeros(data["time"].size)}), VDD, PERIOD / 60, 1)
    with pytest.raises(KeyError):
        duty.analyse({"time": data["time"], "v(clk_out)": data["v(clk_out)"]}, VDD, PERIOD / 60, 1)
    with pytest.raises(MeasureError):
        duty.analyse(dict(data, **{"v(tap)": np.full(data["time"].size, np.nan)}), VDD, PERIOD / 60, 1)


def test_drift_is_second_half_less_first():
    assert duty.drift_pct([47.0, 47.0, 48.0, 48.5]) == pytest.approx(1.25)
    assert duty.drift_pct([48.5, 48.0, 47.0, 47.0]) == pytest.approx(-1.25)
    assert duty.drift_pct([47.0, 50.0, 48.0]) == pytest.approx(1.0)
    with pytest.raises(MeasureError):
        duty.drift_pct([48.0])


# vctrl steps

def curve(vctrl):
    """750 MHz at 0.9 V, rising 50% a volt in ln f."""
    return 750e6 * np.exp(0.5 * (vctrl - 0.9))


def points(*voltages):
    return [(v, {"f": curve(v)}) for v in voltages]


def test_step_inside_a_bracket():
    for known in (points(0.85, 0.95), points(0.95, 0.85), points(0.95, 0.6, 0.85)):
        vctrl = duty.next_vctrl(known, VDD)
        assert vctrl == pytest.approx(0.9, abs=1e-3)
        assert 0.85 < vctrl < 0.95


def test_step_outside_takes_the_two_nearest_points():
    # the far point at 0.5 V sits off the curve and must not be used
    far = (0.5, {"f": 100e6})
    for known in (points(0.8, 0.85) + [far], [far] + points(0.85, 0.8), points(1.0, 1.05)):
        assert duty.next_vctrl(known, VDD) == pytest.approx(0.9, abs=1e-9)


def test_step_from_one_point_goes_the_right_way():
    assert duty.next_vctrl(points(0.8), VDD) == pytest.approx(0.8 + np.log(750e6 / curve(0.8)) / duty.PRIOR_SLOPE)
    assert duty.next_vctrl(points(1.0), VDD) < 1.0
    assert duty.next_vctrl([], VDD, guess=(0.8, 700e6)) > 0.8
    assert duty.next_vctrl([], VDD, guess=(0.8, 800e6)) < 0.8


def test_step_fails_where_the_band_cannot_reach():
    top = VDD - modelfit.HEADROOM
    with pytest.raises(MeasureError):
        duty.next_vctrl([(top, {"f": 600e6})], VDD)
    with pytest.raises(MeasureError):
        duty.next_vctrl([(0.8, {"f": 600e6}), (0.9, {"f": 590e6})], VDD)
    with pytest.raises(MeasureError):
        duty.next_vctrl([], VDD)


def test_step_stays_inside_the_compliance_range():
    assert duty.next_vctrl([(0.9, {"f": 300e6})], VDD) == pytest.approx(VDD - modelfit.HEADROOM)
    assert duty.next_vctrl([(0.9, {"f": 3e9})], VDD) == pytest.approx(modelfit.VCTRL_LOW)


# band

def test_band_from_one_measured_band():
    # band 9 gives 750 MHz at vmid whether band 6 or band 12 was measured
    assert duty.scaled_band(6, 600e6)(9) == pytest.approx(600e6 * 1.3 ** 0.85)
    assert duty.search_band(duty.scaled_band(6, 600e6)) == 9
    assert duty.search_band(duty.scaled_band(12, 900e6)) == 9
    assert duty.search_band(duty.scaled_band(9, 680e6)) == 10
    assert duty.search_band(duty.scaled_band(9, 800e6)) == 8


# search and final runs, on a stand-in for ngspice

class FakeRuns:
    """Runs whose ring follows a scaled rough estimate. The long runs can come out faster by `settled`,
    and take their duty drift from `drifts` in turn."""

    def __init__(self, speed=1.0, settled=0.0, drifts=(0.0,), vdd=VDD):
        self.speed, self.settled, self.drifts, self.vdd = speed, settled, list(drifts), vdd
        self.log, self.calls = [], []

    def vmid(self):
        return modelfit.VMID_RATIO * self.vdd

    def run(self, name, band, vctrl, tap_start, estimate, skip=ring.SKIP_CYCLES, cycles=ring.CYCLES, margin=(1, 1)):
        self.calls.append((name, band, vctrl, tap_start, skip))
        frequency = self.speed * ring.expected_frequency(band, vctrl, self.vdd)
        drift = 0.0
        if name.startswith("final"):
            frequency *= 1 + self.settled
            drift = self.drifts.pop(0) if len(self.drifts) > 1 else self.drifts[0]
        result = {"f": frequency, "cycles": cycles, "tap_mean": 0.5 + 0.01 * len(self.log), "drift": drift,
                  "duty": 48.0, "div_duty": 48.5, "skip": skip, "duties": np.full(cycles, 48.0)}
        self.log.append((band, vctrl, result))
        return result


@pytest.mark.parametrize("speed", [0.8, 1.0, 1.3])
def test_search_and_final_reach_750_mhz(speed):
    runs = FakeRuns(speed)
    band, known = duty.search(runs)
    vmid = modelfit.VMID_RATIO * VDD
    assert band == duty.search_band(lambda other: speed * ring.expected_frequency(other, vmid, VDD))
    assert abs(duty.error(duty.nearest_first(known)[0][1]["f"])) < duty.SEARCH_TOLERANCE
    assert len(runs.log) <= duty.SEARCH_RUNS

    vctrl, result = duty.final_run(runs, band, known)
    assert abs(duty.error(result["f"])) <= duty.TOLERANCE
    assert runs.calls[-1][0] == "final0"
    assert runs.calls[-1][4] == duty.SETTLE_CYCLES

    # a short run starts tap at the mean of the run before (the first at the fixed share), and the
    # final run at that of the short run nearest in vctrl
    assert runs.calls[0][3] == pytest.approx(duty.TAP_START_SHARE * VDD)
    assert [call[3] for call in runs.calls[1:-1]] == pytest.approx([0.5 + 0.01 * k for k in range(len(runs.calls) - 2)])
    nearest = min(known, key=lambda item: abs(item[0] - vctrl))
    assert runs.calls[-1][3] == nearest[1]["tap_mean"]


def test_final_steps_again_when_the_settled_ring_is_faster():
    runs = FakeRuns(settled=0.012)
    band, known = duty.search(runs)
    vctrl, result = duty.final_run(runs, band, known)
    names = [call[0] for call in runs.calls if call[0].startswith("final")]
    assert names == ["final0", "final1"]
    assert abs(duty.error(result["f"])) <= duty.TOLERANCE
    assert runs.calls[-1][2] < runs.calls[-2][2]


def test_final_runs_longer_while_settling():
    runs = FakeRuns(drifts=(-0.2, 0.01))
    band, known = duty.search(runs)
    duty.final_run(runs, band, known)
    finals = [call for call in runs.calls if call[0].startswith("final")]
    assert [call[4] for call in finals] == [duty.SETTLE_CYCLES, 2 * duty.SETTLE_CYCLES]
    assert finals[0][2] == finals[1][2]


def test_final_fails_when_it_never_settles():
    runs = FakeRuns(drifts=(0.2,))
    band, known = duty.search(runs)
    with pytest.raises(MeasureError):
        duty.final_run(runs, band, known)


def test_lone_point_near_the_target_gets_a_partner_for_the_slope():
    # vmid is 0.8748 V, where the ring runs within 0.5% of 750 MHz in the band first tried
    vmid = modelfit.VMID_RATIO * VDD
    first = duty.search_band(lambda band: ring.expected_frequency(band, vmid, VDD))
    speed = 750e6 * 1.004 / ring.expected_frequency(first, vmid, VDD)
    runs = FakeRuns(speed)
    band, known = duty.search(runs)
    assert band == first
    assert [round(v, 4) for v, _ in known] == [round(vmid, 4), round(vmid - duty.SLOPE_STEP, 4)]

    # and the other way, and away from the top of the range
    assert duty.slope_partner((0.9, {"f": 740e6}), VDD) == pytest.approx(0.9 + duty.SLOPE_STEP)
    assert duty.slope_partner((1.29, {"f": 740e6}), VDD) == pytest.approx(1.29 - duty.SLOPE_STEP)


def test_final_aims_on_the_line_through_the_two_nearest():
    runs = FakeRuns(speed=750e6 / ring.expected_frequency(8, 0.9, VDD))
    known = [(v, dict(result, tap_mean=0.52)) for v, result in points(0.85, 0.88, 0.5)]
    duty.final_run(runs, 8, known)
    assert runs.calls[0][2] == pytest.approx(0.9, abs=1e-9)


def test_search_fails_when_no_band_reaches():
    runs = FakeRuns(speed=0.4)
    with pytest.raises(MeasureError):
        duty.search(runs)


# runs through a stand-in for ngspice

def fake_ngspice(frequency, calls, garble=False):
    """Writes the wrdata file that a deck asks for, with clocks at frequency(band, vctrl)."""
    def run(text, folder, name):
        calls.append((name, text))
        step, stop = (float(word) for word in re.search(r"^tran (\S+) (\S+)", text, re.M).groups())
        vctrl = float(re.search(r"^vctrl vctrl 0 (\S+)", text, re.M).group(1))
        band = sum(1 << bit for bit in range(4) if re.search(rf"^vs_b{bit} s_b{bit} 0 {VDD}$", text, re.M))
        period = 1 / frequency(band, vctrl)
        count = int(stop / period) - 1
        data = clocks([0.48] * count, period, step=step)
        keep = data["time"] <= stop
        path = os.path.join(folder, name + ".txt")
        if garble:
            with open(path, "w") as handle:
                handle.write("time v(tap)\n0 1\n1e-9 x\n")
            return
        table = np.column_stack([data[key][keep] for key in ("time",) + duty.VECTORS])
        np.savetxt(path, table, header="time " + " ".join(duty.VECTORS), comments="")
    return run


def no_nodesets(text, folder, name, key=None):
    return text


def test_run_is_rerun_when_its_step_was_too_coarse(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(spicerun, "run", fake_ngspice(lambda band, vctrl: 1.3 * 750e6, calls))
    monkeypatch.setattr(spicerun, "with_nodesets", no_nodesets)
    runs = duty.Runs(VDD, 27, str(tmp_path), "")
    result = runs.run("search1", 9, 0.9, 0.52, 750e6)
    assert [name for name, _ in calls] == ["search1", "search1_again"]
    assert result["f"] == pytest.approx(975e6, rel=2e-3)
    assert result["steps_per_cycle"] >= ring.STEPS_PER_CYCLE
    assert runs.log == [(9, 0.9, result)]


def test_run_fails_on_garbled_or_missing_output(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(spicerun, "run", fake_ngspice(lambda band, vctrl: 750e6, calls, garble=True))
    monkeypatch.setattr(spicerun, "with_nodesets", no_nodesets)
    runs = duty.Runs(VDD, 27, str(tmp_path), "")
    with pytest.raises(SimulationError):
        runs.run("search1", 9, 0.9, 0.52, 750e6)
    monkeypatch.setattr(spicerun, "run", lambda text, folder, name: None)
    with pytest.raises(SimulationError):
        runs.run("search2", 9, 0.9, 0.52, 750e6)


def test_runs_of_a_sample_share_one_operating_point(monkeypatch, tmp_path):
    monkeypatch.setattr(spicerun, "_nodesets", {})
    decks = []

    def fake(text, folder, name):
        decks.append((name, text))
        if name == "op":
            return "vmid = 8.7000000000e-01\ntap = 5.2200000000e-01\nvgp = 9.1000000000e-01\nvdd#branch = -1e-3\n"
        return fake_ngspice(lambda band, vctrl: 750e6, [])(text, folder, name)

    monkeypatch.setattr(spicerun, "run", fake)
    runs = duty.Runs(VDD, 27, str(tmp_path), "")
    assert runs.vmid() == pytest.approx(0.87)
    runs.run("search0", 9, 0.87, 0.52, 750e6)
    runs.run("search1", 4, 0.95, 0.61, 750e6)
    assert [name for name, _ in decks] == ["op", "search0", "search1"]
    first, second = decks[1][1], decks[2][1]
    assert ".nodeset v(vgp)=9.1000000e-01" in first and ".nodeset v(vgp)=9.1000000e-01" in second
    # tap's guess is each run's own start, as its .ic holds it
    assert ".nodeset v(tap)=5.2000000e-01" in first and ".nodeset v(tap)=6.1000000e-01" in second


def test_vmid_far_from_mid_supply_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(spicerun, "_nodesets", {})
    monkeypatch.setattr(spicerun, "run", lambda text, folder, name: "vmid = 1.7000000000e+00\n")
    with pytest.raises(MeasureError):
        duty.Runs(VDD, 27, str(tmp_path), "").vmid()


def test_deck_sets_band_start_and_loads():
    text = duty.deck(VDD, 27, "* includes", 9, 0.9123, 2e-11, 60e-9, "final0", 0.52)
    assert re.search(r"^vs_b0 s_b0 0 1.8$", text, re.M) and re.search(r"^vs_b3 s_b3 0 1.8$", text, re.M)
    assert re.search(r"^vs_b1 s_b1 0 0$", text, re.M) and re.search(r"^vs_b2 s_b2 0 0$", text, re.M)
    assert re.search(r"^vctrl vctrl 0 0.9123$", text, re.M)
    assert ".ic v(xring.ring1)=0 v(tap)=0.5200" in text
    assert "xvi vdd 0 en fast 0 i_vi vctrl vgp vcas vi" in text
    assert "xring vdd 0 en b3 b2 b1 b0 vgp vcas vring tap ring_osc" in text
    assert "xbuffer vdd 0 en tap clk_out clk_div buffer" in text
    assert re.search(r"^cload_clk_out clk_out 0 100f$", text, re.M)
    assert len(re.findall(r"^x\S+ vdd 0 clk_div .* div23$", text, re.M)) == 1
    assert "ring_osc_leg" not in text and not re.search(r"\sm=", text, re.I)


# the script

def test_import_does_not_run_main(capsys):
    namespace = runpy.run_path(duty.__file__, run_name="imported")
    assert callable(namespace["main"])
    assert capsys.readouterr() == ("", "")


def test_main_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        duty.main()


# off currents

OFF_LOG = "Circuit: buffer and divider with en low\noff buffer 2.1e-09\noff divider 4.79e-05 \nNo. of Data Rows : 1\n"


def test_off_figures_read_both_currents():
    assert duty.off_figures(OFF_LOG) == {"buffer": pytest.approx(2.1e-9), "divider": pytest.approx(4.79e-5)}


@pytest.mark.parametrize("log", [
    OFF_LOG.replace("off divider 4.79e-05 \n", ""),
    OFF_LOG + "off buffer 3e-09\n",
    OFF_LOG.replace("2.1e-09", "$&buffer_current"),
    OFF_LOG.replace("4.79e-05", "nan"),
])
def test_off_figures_fail_on_missing_repeated_or_garbled(log):
    with pytest.raises(MeasureError):
        duty.off_figures(log)


def test_off_deck_parks_the_buffer_with_each_supply_apart():
    text = duty.off_deck(VDD, 125, "* includes")
    assert re.search(r"^vs_en s_en 0 0$", text, re.M)
    assert re.search(r"^xbuffer vdd_buffer 0 en tap clk_out clk_div buffer$", text, re.M)
    assert re.search(r"^xdiv vdd_divider 0 clk_div nsel nsel nsel fb div$", text, re.M)
    assert re.search(r"^vbuffer vdd_buffer vdd 0$", text, re.M) and re.search(r"^vdivider vdd_divider vdd 0$", text, re.M)
    # a source delivering current reads negative, so the figures are its negative
    assert "let buffer_current = -i(vbuffer)" in text and "let divider_current = -i(vdivider)" in text
    assert re.search(r"^op$", text, re.M) and ".temp 125" in text


def test_off_currents_come_from_the_off_run(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(spicerun, "run", lambda text, folder, name: calls.append(name) or OFF_LOG)
    assert duty.off_currents(VDD, 27, str(tmp_path), "") == {"buffer": pytest.approx(2.1e-9),
                                                             "divider": pytest.approx(4.79e-5)}
    assert calls == ["off"]
