import os
import re
import runpy
from pathlib import Path

import numpy as np
import pytest

import bias
import divider
import loop
import preset
import ring
import spicerun
import stimulus
from measure import MeasureError
from spicerun import SimulationError


def pulses(t, rises, width, high):
    """Level high for width seconds after each rise, 0 elsewhere."""
    rises = np.asarray(rises)
    return high * ((t[:, None] >= rises) & (t[:, None] < rises + width)).any(axis=1)


# importing a bench

@pytest.mark.parametrize("name", ["divider", "bias", "ring", "preset", "loop", "pathnoise"])
def test_import_does_not_run_main(monkeypatch, capsys, name):
    for variable in ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(variable, raising=False)
    namespace = runpy.run_path(os.path.join(os.path.dirname(divider.__file__), name + ".py"), run_name="imported")
    assert callable(namespace["main"])
    assert capsys.readouterr() == ("", "")


# divider counts

# the test clock of 1.3 times 1490 MHz that the cases were first written for
TEST_PERIOD = 1 / 1937e6


def divider_wave(fb_index, vdd=1.8):
    period = TEST_PERIOD
    t = np.arange(0.0, (fb_index[-1] + 3) * period, period / 40)
    clock_rises = (np.arange(fb_index[-1] + 3) + 0.25) * period
    fb_rises = clock_rises[fb_index] + 0.2 * period

    # a runt under vdd / 2 must not split a feedback period
    fb = pulses(t, fb_rises, period, vdd) + pulses(t, [fb_rises[-2] + 5 * period], period, 0.8)
    return {"time": t, "v(in)": pulses(t, clock_rises, period / 2, divider.RING_HIGH), "v(fb)": fb}


def test_divider_counts_after_start_and_settling():
    # the fb edge at clock 28 comes before START, so the short period up to clock 30 is never counted
    fb_index = [4, 8, 12, 16, 20, 24, 28, 30, 39, 48, 61, 71, 85]
    assert divider.count_periods(divider_wave(fb_index), 1.8) == [13, 10, 14]


def test_divider_stuck_chain_gives_no_counts():
    wave = divider_wave([4, 8, 30, 39])
    wave["v(fb)"][wave["time"] > 16e-9] = 0.0
    assert divider.count_periods(wave, 1.8) == []


def test_divider_counts_inside_a_window_only():
    # periods of 9, 9 and 13 clocks from clock 30, then three of 9; the first window ends just after
    # the fb edge at clock 61 and the second starts at clock 60
    wave = divider_wave([4, 8, 30, 39, 48, 61, 70, 79, 88])
    end = (61 + 0.5) * TEST_PERIOD
    assert divider.count_periods(wave, 1.8, divider.START, end) == [13]
    assert divider.count_periods(wave, 1.8, 60 * TEST_PERIOD, np.inf) == [9]


def test_divider_segments_follow_each_other_with_the_right_codes():
    bounds = divider.segments(TEST_PERIOD)
    assert [code for code, _, _ in bounds] == list(range(8))
    assert bounds[0][1] == divider.START
    for (_, _, end), (_, begin, _) in zip(bounds[:-1], bounds[1:]):
        assert begin == end
    for code, begin, end in bounds:
        assert end - begin == pytest.approx(7 * (8 + code) * TEST_PERIOD)

    # the PWL of each bit holds the segment's code from its start to its end
    for bit in (2, 1, 0):
        words = divider.code_wave(bit, 1.8, TEST_PERIOD)[4:-1].split()
        times, levels = np.array(words[0::2], dtype=float), np.array(words[1::2], dtype=float)
        for code, begin, end in bounds:
            middle = np.interp(0.5 * (begin + end), times, levels)
            assert middle == (1.8 if (code >> bit) & 1 else 0.0)


def test_divider_rejects_garbled_wave():
    wave = divider_wave([30, 39, 48, 57])
    with pytest.raises(KeyError):
        divider.count_periods({"time": wave["time"], "v(in)": wave["v(in)"]}, 1.8)
    wave["v(in)"][100] = np.nan
    with pytest.raises(MeasureError):
        divider.count_periods(wave, 1.8)


def clock_period(deck_text):
    fields = re.search(r"^vring ring 0 pulse\((.*)\)$", deck_text, re.M).group(1).split()
    return float(fields[-1])


@pytest.mark.parametrize("f_high", [1644.7e6, 1.1e9])
def test_divider_clocks_at_1_3_times_the_ring_run(monkeypatch, tmp_path, capsys, f_high):
    points, decks = [], []
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.89")
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    monkeypatch.setattr(ring, "run_points", lambda found, vdd, temp, folder, name: points.append((found, vdd, temp)) or [{"f": f_high}])
    monkeypatch.setattr(spicerun, "include_lines", lambda: "* includes")
    monkeypatch.setattr(spicerun, "run", lambda text, folder, name: decks.append(text))
    # no count file is written, so the bench stops after its deck
    with pytest.raises(SystemExit, match="no wrdata file"):
        divider.main()

    assert points == [([(15, pytest.approx(1.39))], 1.89, -40.0)]
    assert clock_period(decks[0]) == pytest.approx(1 / (1.3 * f_high), rel=1e-3)
    assert re.search(r"^xbuffer vdd_buf 0 vdd in clk_out clk_div buffer$", decks[0], re.M)


def test_divider_fails_when_the_ring_run_fails(monkeypatch, tmp_path):
    def fail(*args, **kwargs):
        raise MeasureError("fastest: 2 rising crossings, need 5")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setattr(ring, "run_points", fail)
    monkeypatch.setattr(spicerun, "run", lambda text, folder, name: pytest.fail("divider deck run after a failed ring run"))
    with pytest.raises(SystemExit, match="ring run failed"):
        divider.main()
    monkeypatch.delenv("SIGNOFF_TEMP")
    with pytest.raises(SystemExit, match="SIGNOFF_TEMP"):
        divider.main()


# bias

TIME = np.linspace(0.0, 6e-6, 6001)


def test_window_mean_of_ramp():
    assert bias.window_mean(TIME, 2 * TIME, 1e-6, 3e-6) == pytest.approx(4e-6)
    for start, stop in [(3e-6, 1e-6), (7e-6, 8e-6)]:
        with pytest.raises(SimulationError):
            bias.window_mean(TIME, TIME, start, stop)


@pytest.mark.parametrize("final", [20e-6, -20e-6])
def test_settle_time_of_exponential(final):
    tau = 150e-9
    values = final * (1 - np.exp(-np.clip(TIME - bias.EN_RISE, 0.0, None) / tau))

    # the spike is averaged away, and the trailing average lags by about 4.5 samples
    values[4000] += 0.05 * final
    assert bias.settle_time(TIME, values, final, 0.01) == pytest.approx(tau * np.log(100) + 4.5e-9, abs=2e-9)
    with pytest.raises(SimulationError):
        bias.settle_time(TIME, values, 1.1 * final, 0.01)


def test_echoed_figures():
    log = ("Circuit: bias static checks\nfig vmid_free 8.748e-01\n"
           "fig i_vi_-40 -2.1e-05  \n  fig idd_on 1\nfig filter_hz\n")
    assert bias.echoed(log) == {"vmid_free": pytest.approx(0.8748), "i_vi_-40": pytest.approx(-2.1e-5)}
    with pytest.raises(SimulationError):
        bias.echoed("fig filter_hz $&filter_hz\n")



def test_every_bias_deck_loads_the_vreg_unit(monkeypatch, tmp_path):
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = tmp_path / f"{variable}.spice"
        path.write_text("* cells\n")
        monkeypatch.setenv(variable, str(path))
    for deck in (bias.startup_deck(1.8, 27), bias.static_deck(1.8, 27), bias.supply_deck(1.8, 27)):
        assert "xdut vddb 0 en fast i_vi i_cp i_reg vmid bias" in deck
        assert re.search(r"^(vsense_reg i_reg_load i_reg 0|vport_reg i_reg 0 dc 1.000)$", deck, re.M)
    static = bias.static_deck(1.8, 27)
    assert 'echo "fig i_reg_ref $&i(vport_reg)"' in static and 'echo "fig i_reg_low $&i(vport_reg)"' in static
    assert static.index("alter vport_reg dc=0.3") < static.index('echo "fig i_reg_low')

def noise_file(folder, density=None, rows=51):
    frequency = np.logspace(3, 8, rows)
    density = 1e-12 + 1e-19 * frequency if density is None else density
    path = folder / f"noise{rows}.dat"
    np.savetxt(path, np.column_stack((frequency, density)), header="frequency onoise_spectrum", comments="")
    return str(path)


def test_noise_fraction_is_squared_ratio(tmp_path):
    fractions = bias.noise_fraction(noise_file(tmp_path), 20e-6, (1e4, 1e6, 1e7))
    assert fractions == pytest.approx([(1.001e-12 / 20e-6) ** 2, (1.1e-12 / 20e-6) ** 2, 1e-14], rel=1e-6)


def test_noise_fraction_rejects_bad_file(tmp_path):
    (tmp_path / "text.dat").write_text("frequency onoise_spectrum\n" + "1e3 abc\n" * 20)
    for path, frequencies in [(tmp_path / "none.dat", (1e4, 1e6)), (tmp_path / "text.dat", (1e4, 1e6)),
                              (noise_file(tmp_path, rows=5), (1e4, 1e6)), (noise_file(tmp_path), (1e2, 1e6)),
                              (noise_file(tmp_path), (1e4, 1e9))]:
        with pytest.raises(SimulationError):
            bias.noise_fraction(str(path), 20e-6, frequencies)


# ring

RING_COLUMNS = ring.COLUMNS


def ring_data(stop=30e-9):
    t = np.arange(0.0, stop, 5e-12)

    # the first three periods run slow from a higher vring, which the skip must leave out
    rises = np.concatenate((0.3e-9 + 2.5e-9 * np.arange(3), 7.8e-9 + 1.25e-9 * np.arange(40)))
    early = t < 7.8e-9
    tap = np.where(early, pulses(t, rises[:3], 1.25e-9, 1.6), pulses(t, rises[3:], 0.625e-9, 1.1))
    return {"time": t, "v(tap)": tap, "v(vring)": np.where(early, 1.6, 1.1), "v(vdd)": np.full(t.size, 1.8),
            "v(vgp)": np.where(early, 0.3, 0.45)}


def test_ring_analyse_after_skip():
    # rises at 0.3, 2.8, 5.3, then every 1.25 ns from 7.8 ns: 17 whole periods up to 29.05 ns
    result = ring.analyse(ring_data(), RING_COLUMNS, 20e-12)
    assert result == pytest.approx({"f": 800e6, "cycles": 17, "vring": 1.1, "vgp": 0.45, "vdd": 1.8,
                                    "steps_per_cycle": 62.5, "first": 7.8e-9, "last": 29.05e-9}, rel=1e-3)


def test_ring_analyse_counts_whole_periods_only():
    assert ring.analyse(ring_data(stop=20e-9), RING_COLUMNS, 20e-12)["cycles"] == 9


def test_ring_analyse_rejects_short_or_missing():
    with pytest.raises(MeasureError):
        ring.analyse(ring_data(stop=8e-9), RING_COLUMNS, 20e-12)
    with pytest.raises(KeyError):
        ring.analyse({"time": np.arange(3.0)}, RING_COLUMNS, 20e-12)
    with pytest.raises(MeasureError):
        ring.analyse(ring_data(), RING_COLUMNS, "20p")


def fake_simulate(frequency):
    """A stand-in for one deck: every run counts the periods that fit, at the step it was given."""
    calls = []

    def simulate(points, lengths, vdd, temp, folder, name, includes, deck=None):
        calls.append((name, list(points), list(lengths)))
        results = []
        for (band, vctrl), (step, stop) in zip(points, lengths):
            f = frequency(band, vctrl)
            results.append({"f": f, "cycles": int(stop * f - 0.5) - ring.SKIP_CYCLES, "vring": 1.1, "margin": 0.3,
                            "steps_per_cycle": 1 / (f * step)})
        return results
    return simulate, calls


@pytest.mark.parametrize("speed", [0.75, 1.0, 1.35])
def test_run_points_scales_from_the_first_runs(monkeypatch, speed):
    simulate, calls = fake_simulate(lambda band, vctrl: speed * ring.expected_frequency(band, vctrl, 1.8))
    monkeypatch.setattr(ring, "simulate", simulate)
    monkeypatch.setattr(ring, "_speed", {})
    points = [(0, 0.45), (15, 1.3), (8, 0.87), (0, 1.3)]
    results = ring.run_points(points, 1.8, 27, "unused", "table", includes="", by_bits=True)
    assert ring._speed[(1.8, 27)] == pytest.approx([speed] * 16)
    assert all(result["cycles"] >= ring.CYCLES and result["steps_per_cycle"] >= ring.STEPS_PER_CYCLE
               for result in results)

    # the first point alone, then the other probe band, and only the first run, far off the rough estimate, runs again
    names = ["table_first", "table_bits", "table"] + (["table_again"] if speed != 1.0 else [])
    assert [call[0] for call in calls] == names
    assert [call[1] for call in calls[:3]] == [[(0, 0.45)], [(8, 0.87)], [(15, 1.3), (0, 1.3)]]
    if speed != 1.0:
        assert calls[-1][1] == [(0, 0.45)]

    # a later call at the same supply and temperature needs no first run
    ring.run_points(points[:1], 1.8, 27, "unused", "later", includes="")
    assert [call[0] for call in calls] == names + ["later"]


def test_run_points_without_a_probe_band_scales_from_the_first_point(monkeypatch):
    simulate, calls = fake_simulate(lambda band, vctrl: 1.3 * ring.expected_frequency(band, vctrl, 1.8))
    monkeypatch.setattr(ring, "simulate", simulate)
    monkeypatch.setattr(ring, "_speed", {})
    ring.run_points([(9, 0.9), (15, 1.3)], 1.8, 27, "unused", "fit", includes="", by_bits=True)
    assert [call[1] for call in calls] == [[(9, 0.9)], [(15, 1.3)], [(9, 0.9)]]
    assert ring._speed[(1.8, 27)] == pytest.approx([1.3] * 16)


def weak_bit(band, vctrl, weight=1.0):
    """The rough ring with the DAC's 8 bit carrying weight units instead of 8."""
    units = ring.BASE_UNITS + (band & 7) + (weight if band & 8 else 0)
    return ring.expected_frequency(band, vctrl, 1.8) * (units / (ring.BASE_UNITS + band)) ** ring.CURRENT_EXPONENT


def test_run_points_sizes_a_weak_bit_from_its_probe(monkeypatch):
    # with seven of the eight legs of bit 3 missing only its probe, sized on the rough estimate, runs again
    simulate, calls = fake_simulate(weak_bit)
    monkeypatch.setattr(ring, "simulate", simulate)
    monkeypatch.setattr(ring, "_speed", {})
    points = [(band, vctrl) for band in range(16) for vctrl in (0.45, 1.3)]
    results = ring.run_points(points, 1.8, 27, "unused", "table", includes="", by_bits=True)
    assert [call[0] for call in calls] == ["table_first", "table_bits", "table", "table_again"]
    assert calls[0][1] == [(0, 0.45)]
    assert calls[1][1] == [(1, 0.45), (2, 0.45), (4, 0.45), (8, 0.45)]
    assert calls[-1][1] == [(8, 0.45)]
    assert all(result["cycles"] >= ring.CYCLES for result in results)


def test_run_points_without_bits_scales_every_band_from_the_first_point(monkeypatch):
    # the fits and the temperature bench keep the one scale of the first run
    simulate, calls = fake_simulate(weak_bit)
    monkeypatch.setattr(ring, "simulate", simulate)
    monkeypatch.setattr(ring, "_speed", {})
    ring.run_points([(0, 0.45), (1, 0.45), (8, 0.45)], 1.8, 27, "unused", "fit", includes="")
    assert [call[1] for call in calls] == [[(0, 0.45)], [(1, 0.45), (8, 0.45)], [(8, 0.45)]]
    assert ring._speed[(1.8, 27)] == pytest.approx([1.0] * 16)


def test_band_speeds_known_answer():
    assert ring.band_speeds({0: 1.2, 1: 1.2, 2: 1.2, 4: 1.2, 8: 1.2}) == pytest.approx([1.2] * 16)
    speeds = ring.band_speeds({band: weak_bit(band, 0.45) / ring.expected_frequency(band, 0.45, 1.8)
                               for band in ring.PROBE_BANDS})
    assert speeds == pytest.approx([weak_bit(band, 0.9) / ring.expected_frequency(band, 0.9, 1.8) for band in range(16)])
    assert speeds[7] == pytest.approx(1.0)
    assert speeds[8] == pytest.approx((5 / 12) ** 0.85)
    # a bit not probed keeps its drawn weight, and no band 0 scales every band alike
    assert ring.band_speeds({0: 2.0, 8: 2.0 * (5 / 12) ** 0.85})[3] == pytest.approx(2.0)
    assert ring.band_speeds({4: 0.5, 8: 2.0}) == pytest.approx([1.0] * 16)


@pytest.mark.parametrize("measured", [{}, {0: 0.0}, {0: -1.0}, {16: 1.0}, {0: float("nan")}, {0: "fast"}])
def test_band_speeds_rejects_garbled_ratios(measured):
    with pytest.raises(MeasureError):
        ring.band_speeds(measured)


def test_run_points_reruns_a_point_far_off_the_estimate(monkeypatch):
    # band 15 comes out twice as fast as the others suggest, so its step was too long
    simulate, calls = fake_simulate(lambda band, vctrl: (2.0 if band == 15 else 1.0) * ring.expected_frequency(band, vctrl, 1.8))
    monkeypatch.setattr(ring, "simulate", simulate)
    monkeypatch.setattr(ring, "_speed", {})
    results = ring.run_points([(0, 0.45), (8, 0.87), (15, 1.3)], 1.8, 27, "unused", "table", includes="")
    assert [call[0] for call in calls] == ["table_first", "table", "table_again"]
    assert calls[-1][1] == [(15, 1.3)]
    assert results[2]["steps_per_cycle"] >= ring.STEPS_PER_CYCLE


def test_run_points_fails_when_the_rerun_falls_short(monkeypatch):
    def simulate(points, lengths, *rest):
        return [{"f": 1e9, "cycles": 2, "vring": 1.1, "margin": 0.3, "steps_per_cycle": 55} for _ in points]
    monkeypatch.setattr(ring, "simulate", simulate)
    monkeypatch.setattr(ring, "_speed", {})
    with pytest.raises(MeasureError):
        ring.run_points([(0, 0.45)], 1.8, 27, "unused", "table", includes="")


def test_expected_frequency():
    # the ends and the middle of the compliance range, 0.45 V to vdd - 0.5 V
    assert ring.expected_frequency(10, 0.45, 1.65) == pytest.approx(750e6 * (1.04 * 0.717) ** 0.85)
    assert ring.expected_frequency(10, 0.8, 1.65) == pytest.approx(750e6 * 1.04 ** 0.85)
    assert ring.expected_frequency(0, 0.8, 1.65) == pytest.approx(750e6 * (4 / 14 * 1.04) ** 0.85)
    assert ring.expected_frequency(10, 1.15, 1.65) == pytest.approx(750e6 * (1.04 * 1.47) ** 0.85)


def band15(curve, vdd=1.8):
    return [(vctrl, {"f": curve(vctrl)}) for vctrl in (0.486 * vdd, ring.VCTRL_LOW, vdd - 0.5)]


@pytest.mark.parametrize("order", [1, -1])
def test_headroom_search_reaches_940(monkeypatch, order):
    def curve(vctrl):
        return 600e6 + 500e6 * ((vctrl - 0.45) / 0.85) ** 2

    runs = []
    monkeypatch.setattr(ring, "run_points", lambda points, *rest: runs.append(points) or
                        [{"f": curve(vctrl)} for _, vctrl in points])
    vctrl, result = ring.headroom_point(band15(curve)[::order], 1.8, 27, "unused")
    assert result["f"] == pytest.approx(940e6, rel=0.005)
    assert vctrl == pytest.approx(0.45 + 0.85 * 0.68 ** 0.5, abs=5e-3)
    assert all(points[0][0] == 15 for points in runs) and len(runs) <= ring.SEARCH_RUNS

    # a curve that is flat until the transconductor turns on, as band 11 is at ff
    def knee(vctrl):
        return 896e6 + 700e6 * max(vctrl - 0.6, 0.0) ** 1.2

    runs.clear()
    monkeypatch.setattr(ring, "run_points", lambda points, *rest: runs.append(points) or
                        [{"f": knee(vctrl)} for _, vctrl in points])
    edges = [(vctrl, {"f": knee(vctrl)}) for vctrl in (0.45, 1.39)][::order]
    vctrl, result = ring.headroom_point(edges, 1.89, -40, "unused", band=11)
    assert result["f"] == pytest.approx(940e6, rel=0.005)
    assert len(runs) <= ring.SEARCH_RUNS and all(points[0][0] == 11 for points in runs)

    # band 15 wholly below or wholly above 940 MHz gives no point, before any run
    count = len(runs)
    for shift in (-200e6, 400e6):
        assert ring.headroom_point(band15(lambda vctrl: curve(vctrl) + shift)[::order], 1.8, 27, "unused") is None
    assert len(runs) == count


# preset, measured inline in main()

def write_preset(folder, stop):
    t = np.arange(0.0, stop, 1e-9)
    vmid = np.full(t.size, 0.875)
    vctrl = vmid * np.clip((t - preset.T_ENABLE) / 0.5e-6, 0.0, 1.0)
    vctrl += np.select([t > preset.COUNT_START + 200e-9, t > preset.COUNT_START + 100e-9], [2e-3, -5e-3])
    vc1 = vmid + np.where(t > preset.COUNT_START + 300e-9, 7e-3, -1e-3)
    core = 1.12e-3 * np.where(t > preset.COUNT_START + 250e-9, 0.996, 1.0)
    columns = {"time": t, "v(vctrl)": vctrl, "v(vc1)": vc1, "v(vmid)": vmid,
               "v(i_cp)": np.full(t.size, 1.0), "i(vsup)": np.full(t.size, -2.5e-3), "i(vcore)": core}
    np.savetxt(os.path.join(folder, "preset.txt"), np.column_stack(list(columns.values())),
               header=" ".join(columns), comments="")


@pytest.fixture
def run_preset(monkeypatch, tmp_path):
    """main() with ngspice replaced by a made-up preset.txt that ends at stop."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setattr(spicerun, "include_lines", lambda: "")

    def fake_run(deck, folder, name, stop):
        if name == "settled":
            return "fig i_core 1.12e-03\n"
        write_preset(folder, stop)
        return ""

    def run(stop):
        monkeypatch.setattr(spicerun, "run", lambda deck, folder, name: fake_run(deck, folder, name, stop))
        preset.main()
    return run


def test_preset_figures(capsys, run_preset):
    run_preset(preset.STOP)
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert figures == pytest.approx({"vmid_v": 0.875, "vctrl_error_mv": 5.0, "vc1_error_mv": 7.0, "icp_port_v": 1.0,
                                     "vctrl_ready_us": 0.5 * (1 - 0.010 / 0.875), "supply_ma": 2.5,
                                     "i_unit_ua": 80.0, "i_unit_error_pct": 0.4}, abs=1e-3)


def test_preset_short_run_stops(run_preset):
    with pytest.raises(SystemExit, match="count window"):
        run_preset(preset.COUNT_STOP - 50e-9)


# loop

def test_loop_edges_rise_at_half_vdd():
    t = np.linspace(0.0, 4e-9, 401)
    wave = {"time": t, "v(fb)": np.interp(t, [0, 2e-9, 4e-9], [0.0, 2.0, 0.0])}
    assert loop.edges(wave, "v(fb)", 1.8) == pytest.approx([0.9e-9])


def test_loop_lock_figures_hold_the_limits():
    period = loop.T_REF / loop.N_DIV
    settled = [-30e-12, -25e-12] + [5e-12, 24e-12] * 5
    figures = loop.lock_figures(settled, period)
    assert figures["locked"] == 1
    assert figures["wander"] == pytest.approx(19e-12)
    assert figures["spe"] == pytest.approx(14.5e-12)

    # a wider wander, either order, or a period 0.11% off fails
    assert loop.lock_figures([5e-12, 26e-12] * 5, period)["locked"] == 0
    assert loop.lock_figures([26e-12, 5e-12] * 5, period)["locked"] == 0
    assert loop.lock_figures(settled, period * 1.0011)["locked"] == 0
    assert loop.lock_figures(settled, period * 0.9989)["locked"] == 0
    assert loop.lock_figures([-e for e in settled], period)["spe"] == pytest.approx(14.5e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_loop_lock_figures_slope(sign):
    settling = [sign * (20e-12 - 0.3e-12 * k) for k in range(12)]
    assert loop.lock_figures(settling, loop.T_REF / loop.N_DIV)["slope"] == pytest.approx(-sign * 0.3e-12)


def open_edges(fb_offset):
    rises = loop.REF_START + loop.T_REF * np.arange(21)
    return rises + 80e-12, fb_offset + np.arange(20) * 19.99e-9, rises


@pytest.mark.parametrize("fb_offset", [13.94e-9, 9.5e-9])
def test_loop_phase_step_keeps_the_open_run_until_close(fb_offset):
    ref, fb, rises = open_edges(fb_offset)
    close_at, closed = loop.phase_step(ref, fb, fb, rises, 1e-6, 19.99e-9)
    idle_from = fb[fb > loop.CLOSE_AFTER][0]
    first = idle_from + 19.99e-9 - loop.REF_LEAD
    assert idle_from < close_at == pytest.approx(first - loop.T_REF / 2)

    # the rises up to the idle fb edge are the open run's, then the train restarts 0.5 ns ahead of fb
    kept = closed[closed + 80e-12 <= idle_from]
    assert kept == pytest.approx(rises[:kept.size])
    new = closed[kept.size:]
    assert new[0] + 80e-12 == pytest.approx(first)
    assert np.diff(new) == pytest.approx(loop.T_REF)
    assert new[-1] > 1e-6 and new[0] - kept[-1] > loop.T_REF / 2


def test_loop_phase_step_skips_a_busy_fb_edge():
    ref, fb, rises = open_edges(13.94e-9)
    later = fb[fb > loop.CLOSE_AFTER]
    close_at, _ = loop.phase_step(ref, fb, fb[fb != later[0]], rises, 1e-6, 19.99e-9)
    assert close_at == pytest.approx(later[1] + 19.99e-9 - loop.REF_LEAD - loop.T_REF / 2)


def test_loop_phase_step_rejects_short_or_unpaired_runs():
    ref, fb, rises = open_edges(13.94e-9)
    short = fb[fb <= loop.CLOSE_AFTER]
    with pytest.raises(MeasureError):
        loop.phase_step(ref, short, short, rises, 1e-6, 19.99e-9)
    with pytest.raises(MeasureError):
        loop.phase_step(ref[:0], fb, fb, rises, 1e-6, 19.99e-9)
    with pytest.raises(MeasureError):
        loop.phase_step(ref, fb, fb, rises, 1e-6, 2 * 19.99e-9)

    # an idle edge with no ref edge in the cycle before it was never paired
    with pytest.raises(MeasureError):
        loop.phase_step(ref + 80e-9, fb, fb, rises + 80e-9, 1e-6, 19.99e-9)


def pfd_outputs(busy_after):
    """UP high from each ref rise to the fb edge after it, with DN held after the fb edges in busy_after."""
    t = np.linspace(0.0, 120e-9, 12001)
    ref = 1e-9 + loop.T_REF * np.arange(6)
    fb = ref + 4e-9
    up = pulses(t, ref, 4e-9, 1.8)
    dn = pulses(t, [edge for edge in fb if edge in busy_after], 5e-9, 1.8)
    return t, fb, up, dn


def test_idle_edges_drop_busy_and_late_edges():
    t, fb, up, dn = pfd_outputs([])
    assert loop.idle_edges(fb, t, up, dn, 1.8) == pytest.approx(fb)
    t, fb, up, dn = pfd_outputs([pfd_outputs([])[1][2]])
    assert loop.idle_edges(fb, t, up, dn, 1.8) == pytest.approx(np.delete(fb, 2))

    # up held high past the fb edge, or no data IDLE_CHECK after the edge
    assert loop.idle_edges(fb, t, up + pulses(t, [fb[3]], 2e-9, 1.8), dn, 1.8).size == fb.size - 2
    assert loop.idle_edges(np.append(fb, 119.5e-9), t, up, dn, 1.8).size == fb.size - 1


def test_count_check_finds_slips_and_period():
    period = loop.T_REF / loop.N_DIV
    ref = 100e-9 + loop.T_REF * np.arange(11)
    fb = ref + np.linspace(0.5e-9, -0.05e-9, 11)
    assert loop.count_check(ref, fb, period)["ok"] == 1
    assert loop.count_check(ref, fb, period * 1.0011)["ok"] == 0
    assert loop.count_check(ref, fb, period * 0.9989)["ok"] == 0

    # a missing fb edge, an extra one, or one that slipped a cycle
    assert loop.count_check(ref, np.delete(fb, 5), period)["ok"] == 0
    assert loop.count_check(ref, np.sort(np.append(fb, fb[5] + 1e-9)), period)["ok"] == 0
    slipped = fb.copy()
    slipped[6:] += 10.5e-9
    assert loop.count_check(ref, slipped, period)["ok"] == 0
    with pytest.raises(MeasureError):
        loop.count_check(ref[:1], fb, period)


def correction(sign, kvco_sign, move):
    """Phase errors from a step of sign * 500 ps toward zero, and vctrl stepping by move at the first edge."""
    ref = 100e-9 + loop.T_REF * np.arange(11)
    errors = sign * 0.5e-9 * np.exp(-np.arange(11) / 3)
    t = np.linspace(80e-9, 320e-9, 24001)
    vctrl = 0.9 + move * (t >= ref[0])
    return errors, t, vctrl, ref, kvco_sign * 600e6


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("kvco_sign", [1, -1])
def test_sign_check_needs_both_directions_right(sign, kvco_sign):
    errors, t, vctrl, ref, kvco = correction(sign, kvco_sign, sign * kvco_sign * 2e-3)
    result = loop.sign_check(errors, t, vctrl, ref, kvco)
    assert result["ok"] == 1 and result["vctrl_move"] == pytest.approx(sign * kvco_sign * 2e-3)

    # vctrl the wrong way, or an error that grows or stalls
    assert loop.sign_check(errors, t, 1.8 - vctrl, ref, kvco)["ok"] == 0
    assert loop.sign_check(errors[::-1], t, vctrl, ref, kvco)["ok"] == 0
    stalled = errors.copy()
    stalled[2:] = stalled[1]
    assert loop.sign_check(stalled, t, vctrl, ref, kvco)["ok"] == 0


def test_sign_check_rejects_bad_input():
    errors, t, vctrl, ref, kvco = correction(1, 1, 2e-3)
    with pytest.raises(MeasureError):
        loop.sign_check(errors[:3], t, vctrl, ref, kvco)
    with pytest.raises(MeasureError):
        loop.sign_check(errors, t, vctrl, ref, 0.0)
    with pytest.raises(MeasureError):
        loop.sign_check(errors, t, vctrl, ref + 1e-6, kvco)


VI_NETLIST = loop.ROOT / "spice" / "vi.spice"


def test_vi_input_follows_the_vi_netlist(tmp_path, monkeypatch):
    text = loop.vi_input(VI_NETLIST)
    vi = VI_NETLIST.read_text().splitlines()
    devices = [line.split("$")[0].split() for line in text.splitlines()]
    for name in loop.VI_INPUT_DEVICES:
        own = [line.split("$")[0].split() for line in vi if line.lower().split()[:1] == [name]][0]
        if name == "xrgm":
            own[2] = "vss"
        if name == "xmgm":
            own[1] = "vdd"
        assert own in devices
    assert text.startswith(".subckt vi_input vdd vss vctrl i_vi") and " gmb " not in text

    # a wider transconductor in the VI's netlist reaches the settling run, read from $SIGNOFF_NETLIST
    wider = tmp_path / "cells.spice"
    wider.write_text("\n".join(line.replace("W=160 L=1", "W=190 L=1") if line.startswith("XMgm ") else line for line in vi))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(wider))
    assert "XMgm vdd vctrl gms vss sky130_fd_pr__nfet_01v8 W=190 L=1" in loop.vi_input()


def test_vi_input_reads_only_the_vi(tmp_path):
    # a device of the same name in another block is not the VI's
    other = ".subckt other a b\nXMgm a b a b sky130_fd_pr__nfet_01v8 W=1 L=1\n.ends other\n"
    path = tmp_path / "cells.spice"
    path.write_text(other + VI_NETLIST.read_text())
    assert "W=1 L=1" not in loop.vi_input(path) and "W=160 L=1" in loop.vi_input(path)


@pytest.mark.parametrize("edit", ["drop", "twice", "moved", "no_vi"])
def test_vi_input_rejects_a_changed_branch(tmp_path, edit):
    lines = VI_NETLIST.read_text().splitlines()
    if edit == "drop":
        lines = [line for line in lines if not line.startswith("XMref ")]
    elif edit == "twice":
        at = next(k for k, line in enumerate(lines) if line.startswith("XMgm "))
        lines.insert(at, lines[at])
    elif edit == "moved":
        lines = [line.replace("gms gmb", "gms vss") if line.startswith("XRgm ") else line for line in lines]
    else:
        lines = [line.replace(".subckt vi ", ".subckt vi2 ") for line in lines]
    path = tmp_path / "cells.spice"
    path.write_text("\n".join(lines))
    with pytest.raises(MeasureError):
        loop.vi_input(path)


def test_vi_input_needs_the_netlist(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(MeasureError):
        loop.vi_input()
    with pytest.raises(MeasureError):
        loop.vi_input(tmp_path / "missing.spice")


def test_reference_wave_is_high_half_a_period():
    text = loop.reference_wave([10e-9, 30e-9], 1.8)
    values = [float(word) for word in text[4:-1].split()]
    times, levels = values[0::2], values[1::2]
    assert times == sorted(times)
    assert levels == [0, 0, 1.8, 1.8, 0, 0, 1.8, 1.8, 0]
    assert times[3] - times[1] == pytest.approx(loop.T_REF / 2)


def test_loop_lock_figures_need_ten_cycles():
    with pytest.raises(MeasureError):
        loop.lock_figures([1e-12] * 9, loop.T_REF / loop.N_DIV)


# NaN or dead inputs must raise

def nan_supply_ring(folder):
    data = ring_data()
    data["v(vdd)"][-10] = np.nan
    return ring.analyse(data, RING_COLUMNS, 20e-12)


BAD_INPUTS = {
    "window_mean_nan": lambda folder: bias.window_mean(TIME, np.where(TIME > 2e-6, np.nan, 1.0), 1e-6, 3e-6),
    "settle_time_dead": lambda folder: bias.settle_time(TIME, np.zeros_like(TIME), 0.0, 0.01),
    "settle_time_nan": lambda folder: bias.settle_time(TIME, np.full_like(TIME, np.nan), 20e-6, 0.01),
    "echoed_nan": lambda folder: bias.echoed("fig filter_hz nan\n"),
    "noise_fraction_nan": lambda folder: bias.noise_fraction(noise_file(folder, np.full(51, np.nan)), 20e-6, (1e4, 1e6)),
    "analyse_nan": nan_supply_ring,
}


@pytest.mark.parametrize("name", sorted(BAD_INPUTS))
def test_nan_or_dead_input_raises(tmp_path, name):
    with pytest.raises((SimulationError, MeasureError)):
        BAD_INPUTS[name](tmp_path)


def test_headroom_band_is_the_highest_that_holds_940():
    f_min = np.linspace(300e6, 1130e6, 16)
    f_max = f_min * 1.5
    # bands 6 to 11 hold 940 MHz, so 11; reversed, the same bands are numbered 4 to 9
    assert ring.headroom_band(f_min, f_max) == 11
    assert ring.headroom_band(f_min[::-1], f_max[::-1]) == 9
    assert ring.headroom_band(f_min * 0.5, f_max * 0.5) is None
    assert ring.headroom_band(f_min * 4, f_max * 4) is None


# source margin from a copy of one leg

def margin_log(mid, vdsat):
    return f"Circuit: source leg\nfig mid {mid}\nfig vdsat {vdsat}\n"


@pytest.mark.parametrize("vdsat", [-0.2, 0.2])
def test_source_margin_from_the_leg_copy(monkeypatch, vdsat):
    # V_SD 1.8 - 1.45 = 0.35 V less |V_DSAT| 0.2 V, whatever sign the model gives V_DSAT
    decks = []
    monkeypatch.setattr(ring.spicerun, "run", lambda deck, folder, name: decks.append(deck) or margin_log(1.45, vdsat))
    result = {"vdd": 1.8, "vgp": 0.47, "vring": 1.1}
    assert ring.source_margin(result, 27, "unused", "margin", includes="") == pytest.approx(0.15)
    assert "vgp vgp 0 0.47000" in decks[0] and "vring vring 0 1.10000" in decks[0]
    assert f"xleg vdd vgp vcas vring {stimulus.LEG_COPY}" in decks[0]
    assert f"xcascode vdd 0 vgp vcas {stimulus.CASCODE}" in decks[0]
    assert "@m.xleg.xmsrc.msky130_fd_pr__pfet_01v8_lvt[vdsat]" in decks[0]


@pytest.mark.parametrize("log", ["fig mid 1.45\n", margin_log(1.45, -0.2) + "fig mid 1.40\n",
                                 "fig mid 1.45\nfig vdsat nan\n"])
def test_source_margin_rejects_a_missing_or_doubled_value(monkeypatch, log):
    monkeypatch.setattr(ring.spicerun, "run", lambda deck, folder, name: log)
    with pytest.raises(MeasureError):
        ring.source_margin({"vdd": 1.8, "vgp": 0.47, "vring": 1.1}, 27, "unused", "margin", includes="")


LEG_SCHEMATIC = """* a ring
.subckt ring_osc_leg vdd vgp sel vring
* the source
XMsrc mid vgp vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.8  $ flicker
XMsw vring sel mid vdd sky130_fd_pr__pfet_01v8 W=12 L=0.15
.ends ring_osc_leg

.subckt ring_osc vdd vss
XMsrc a b c d sky130_fd_pr__pfet_01v8 W=1 L=1
.ends ring_osc
"""


def test_leg_copy_renames_the_leg_and_keeps_its_devices(tmp_path):
    path = tmp_path / "ring_osc.spice"
    path.write_text(LEG_SCHEMATIC)
    assert stimulus.leg_copy(str(path)).splitlines() == [
        f".subckt {stimulus.LEG_COPY} vdd vgp sel vring",
        "XMsrc mid vgp vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.8",
        "XMsw vring sel mid vdd sky130_fd_pr__pfet_01v8 W=12 L=0.15",
        f".ends {stimulus.LEG_COPY}",
    ]


def test_leg_copy_of_the_project_schematic():
    text = stimulus.leg_copy()
    assert text.startswith(f".subckt {stimulus.LEG_COPY} vdd vgp sel vring")
    assert "W=16 L=0.8" in text


@pytest.mark.parametrize("text", ["* no leg\n", LEG_SCHEMATIC.replace(".ends ring_osc_leg", ""),
                                  ".subckt ring_osc_leg vdd vgp sel vring\n.ends\n"])
def test_leg_copy_fails_without_a_whole_leg(tmp_path, text):
    path = tmp_path / "ring_osc.spice"
    path.write_text(text)
    with pytest.raises(stimulus.LegError):
        stimulus.leg_copy(str(path))
    with pytest.raises(stimulus.LegError):
        stimulus.leg_copy(str(tmp_path / "missing.spice"))


def test_leg_device_gives_model_and_sizes(tmp_path):
    path = tmp_path / "ring_osc.spice"
    path.write_text(LEG_SCHEMATIC)
    assert stimulus.leg_device("xmsrc", str(path)) == "sky130_fd_pr__pfet_01v8 W=16 L=0.8"
    assert stimulus.leg_device("XMsw", str(path)) == "sky130_fd_pr__pfet_01v8 W=12 L=0.15"
    with pytest.raises(stimulus.LegError):
        stimulus.leg_device("xmnone", str(path))
    assert stimulus.leg_device("xmsrc").startswith("sky130_fd_pr__pfet_01v8_lvt W=16 L=0.8 ")


def subckt_ports(path):
    ports = {}
    for line in path.read_text().splitlines():
        fields = line.lower().split()
        if fields[:1] == [".subckt"]:
            ports[fields[1]] = fields[2:]
    return ports


def test_cascode_bias_is_defined_once_in_the_vi():
    spice = Path(stimulus.LEG_SCHEMATIC).parent
    ports = subckt_ports(spice / "vi.spice")
    assert ports[stimulus.CASCODE] == ["vdd", "vss", "vgp", "vcas"]
    assert ports["vi"][-2:] == ["vgp", "vcas"]
    assert "vcas" in subckt_ports(spice / "ring_osc.spice")["ring_osc"]
    for path in spice.glob("*.spice"):
        if path.name != "vi.spice":
            assert "xmcas" not in path.read_text().lower(), path.name


def test_pll_instances_match_their_ports():
    spice = Path(stimulus.LEG_SCHEMATIC).parent
    ports = {}
    for path in spice.glob("*.spice"):
        ports |= subckt_ports(path)
    nets, devices = {}, []
    for line in (spice / "pll.spice").read_text().splitlines():
        fields = line.split("$")[0].lower().split()
        if len(fields) > 5 and fields[5].startswith("sky130_fd_pr__"):
            devices.append(fields)
        elif fields and fields[0].startswith("x"):
            assert len(fields) - 2 == len(ports[fields[-1]]), fields[0]
            nets[fields[0]] = dict(zip(ports[fields[-1]], fields[1:-1]))
    assert nets["xvi"]["vcas"] == nets["xring"]["vcas"] == "vcas"
    assert nets["xvi"]["vgp"] == nets["xring"]["vgp"]
    top = ports["pll"]
    assert nets["xvi"]["vmode"] == "vmode" and "vmode" in top
    assert nets["xring"]["vring"] not in top

    # vreg on the bias's i_reg, the gate line and the core node, enabled by vmode, band from r3..r0
    reg = nets["xreg"]
    assert reg["i_ref"] == nets["xbias"]["i_reg"] and reg["fast"] == nets["xbias"]["fast"] == "bias_fast"
    assert reg["en"] == "vmode" and reg["vgp"] == nets["xvi"]["vgp"] and reg["vring"] == nets["xring"]["vring"]
    assert reg["vctrl"] == nets["xcp"]["vctrl"] == nets["xvi"]["vctrl"]
    assert [reg[pin] for pin in ("b3", "b2", "b1", "b0")] == ["r3", "r2", "r1", "r0"]
    assert top[top.index("vmode"):top.index("vmode") + 5] == ["vmode", "r3", "r2", "r1", "r0"]
    assert not [fields for fields in devices if reg["i_ref"] in fields[1:5]]


def test_loop_ties_the_vreg_pins_low(monkeypatch):
    monkeypatch.setattr(loop.spicerun, "include_lines", lambda: "* kit")
    spice = Path(stimulus.LEG_SCHEMATIC).parent
    top = subckt_ports(spice / "pll.spice")["pll"]
    assert top[2:2 + len(loop.PINS)] == loop.PINS
    text = loop.deck(1.8, 7, 3, 0.9, 10e-9, 18e-12)
    fields = next(line.split() for line in text.splitlines() if line.startswith("xpll "))
    pins = dict(zip(top, fields[1:-1]))
    assert [pins[pin] for pin in ("vmode", "r3", "r2", "r1", "r0")] == ["tie_low"] * 5
    assert [pins[pin] for pin in ("b3", "b2", "b1", "b0")] == ["tie_low", "tie_high", "tie_high", "tie_high"]


def test_headroom_band_takes_its_target():
    f_min = np.linspace(300e6, 1130e6, 16)
    f_max = f_min * 1.5
    # 750 MHz lies in bands 4 to 8 of this table, numbered 7 to 11 when reversed
    assert ring.headroom_band(f_min, f_max, 750.0) == 8
    assert ring.headroom_band(f_min[::-1], f_max[::-1], 750.0) == 11


@pytest.mark.parametrize("order", [1, -1])
def test_headroom_search_reaches_750(monkeypatch, order):
    def curve(vctrl):
        return 600e6 + 500e6 * ((vctrl - 0.45) / 0.85) ** 2

    monkeypatch.setattr(ring, "run_points", lambda points, *rest: [{"f": curve(vctrl)} for _, vctrl in points])
    vctrl, result = ring.headroom_point(band15(curve)[::order], 1.8, 27, "unused", target_mhz=750.0)
    assert result["f"] == pytest.approx(750e6, rel=0.005)
    assert vctrl == pytest.approx(0.45 + 0.85 * 0.3 ** 0.5, abs=5e-3)
