import json
import math

import numpy as np
import pytest

import compare
import jitter
import modelfit
import phasenoise
from compare import CompareError

LOOP = {"f_out": 750e6, "n": 15, "band": 8, "vctrl": 0.9, "kvco_hz_per_v": 440e6, "icp_a": 20e-6, "icp_code": 6,
        "r_ohm": 24e3, "c1_f": 20e-12, "c2_f": 0.5e-12, "pfd_reset_s": 215e-12}
FREQ = np.logspace(3, 8, 101)


# searches

def test_secant_finds_a_line_and_a_curve():
    calls = []

    def line(x, attempt):
        calls.append(attempt)
        return 750e6 + 4e9 * (x - 1.08)

    x, value = compare.secant(line, 1.0, 3e9, 750e6, (0.5, 1.6))
    assert x == pytest.approx(1.08, abs=1e-4) and value == pytest.approx(750e6, rel=2e-3)
    assert len(calls) <= 3

    x, _ = compare.secant(lambda x, _: 1e9 * x ** 2, 0.8, 1e9, 750e6, (0.5, 1.6))
    assert x == pytest.approx(math.sqrt(0.75), rel=2e-3)


def test_secant_fails_out_of_reach():
    with pytest.raises(CompareError, match="no setting"):
        compare.secant(lambda x, _: 500e6 + 1e6 * x, 1.0, 4e9, 750e6, (0.5, 1.6))


def test_nearest_picks_the_closest_in_either_order():
    assert compare.nearest({3: 700e6, 4: 760e6}, 750e6) == 4
    assert compare.nearest({4: 700e6, 3: 760e6}, 750e6) == 3
    with pytest.raises(CompareError):
        compare.nearest({}, 750e6)


def test_guess_frequency_follows_a_line_through_the_nearest_bands():
    assert compare.guess_frequency({}, 8) == pytest.approx(750e6)
    assert compare.guess_frequency({8: 800e6}, 12) == pytest.approx(800e6 * 1.32)
    assert compare.guess_frequency({4: 500e6, 8: 700e6, 0: 300e6}, 6) == pytest.approx(600e6)


# ring runs

def square_run(frequency, vring=1.08, i_core=1.1e-3, i_supply=2.2e-3, i_held=None, stop=60e-9):
    time = np.arange(0, stop, 1e-12)
    tap = np.where(np.sin(2 * np.pi * frequency * time) > 0, 1.2, 0.0)
    data = {"time": time, "v(tap)": tap, "v(vring)": np.full(time.size, vring), "v(vgp)": np.full(time.size, 0.9),
            "i(vcore)": np.full(time.size, i_core), "i(vdd)": np.full(time.size, -i_supply)}
    if i_held is not None:
        data["i(vheld)"] = np.full(time.size, -i_held)
    return data


def test_run_figures_reads_frequency_and_currents():
    result = compare.run_figures(square_run(750e6, i_held=0.9e-3), held=True)
    assert result["f"] == pytest.approx(750e6, rel=1e-3)
    assert result["vring"] == pytest.approx(1.08)
    assert result["i_core"] == pytest.approx(1.1e-3)
    assert result["i_supply"] == pytest.approx(2.2e-3)
    assert result["i_held"] == pytest.approx(0.9e-3)


def test_run_figures_fails_on_a_short_or_dead_run():
    with pytest.raises(CompareError, match="cycles"):
        compare.run_figures(square_run(750e6, stop=18e-9))
    with pytest.raises(CompareError, match="supply"):
        compare.run_figures(square_run(750e6, i_supply=-1e-3))


# spectra

def test_free_running_undoes_the_loop_and_drops_the_loop_sources():
    error = compare.error_transfer(FREQ, LOOP)
    closed = {"ring_white": 1e-10 * error, "bias": 3e-10 * error, "pump": np.ones(FREQ.size)}
    free = compare.free_running(FREQ, closed, LOOP)
    assert sorted(free) == ["bias", "ring_white"]
    assert free["bias"] == pytest.approx(np.full(FREQ.size, 3e-10))


def test_offset_figures_give_level_and_feed_share():
    free = {"ring_white": np.full(FREQ.size, 1e-10), "ring_flicker": np.full(FREQ.size, 1e-10),
            "bias": np.full(FREQ.size, 6e-10)}
    figures = compare.offset_figures(FREQ, free, ("bias",))
    assert figures["l1m_dbc"] == pytest.approx(10 * math.log10(8e-10 / 2))
    assert figures["l100k_ring_dbc"] == pytest.approx(10 * math.log10(2e-10 / 2))
    assert figures["l1m_feed_pct"] == pytest.approx(75.0)


def test_jitter_figures_integrate_a_flat_spectrum():
    level = 1e-14
    spectra = {name: np.zeros(FREQ.size) for name in ("ring_white", "ring_flicker", "pump", "resistor", "bias")}
    spectra["bias"] = np.full(FREQ.size, level)
    figures = compare.jitter_figures(FREQ, spectra, ("bias",))
    expected = 1e12 * math.sqrt(level * (25e6 - 10e3)) / (2 * math.pi * 750e6)
    assert figures["rj_feed_ps"] == pytest.approx(expected)
    assert figures["rj_ps"] == pytest.approx(math.hypot(expected, 2.0))
    assert figures["rj_ring_ps"] == 0


def estimate_record():
    spectra = {name: [1e-12] * FREQ.size for name in compare.CURRENT_SOURCES}
    figures = {"rj_ps": 4.4, "supply_sensitivity_per_v": 0.07, "i_core_ma": 1.1, "vring_v": 1.08, "alpha": 0.84,
               "kvdd_path_1mhz_mhz_per_v": 43.3}
    return {"corner": "tt", "freq": list(FREQ), "spectra": spectra, "figures": figures, "loop": dict(LOOP)}


def test_check_record_takes_a_whole_record_and_refuses_garbled_ones():
    freq, spectra = compare.check_record(estimate_record())
    assert freq.size == FREQ.size and sorted(spectra) == sorted(compare.CURRENT_SOURCES)

    broken = estimate_record()
    del broken["loop"]
    with pytest.raises(CompareError, match="loop"):
        compare.check_record(broken)
    broken = estimate_record()
    broken["spectra"]["bias"][3] = float("nan")
    with pytest.raises(CompareError, match="garbled"):
        compare.check_record(broken)
    broken = estimate_record()
    del broken["spectra"]["vi_source"]
    with pytest.raises(CompareError, match="vi_source"):
        compare.check_record(broken)
    broken = estimate_record()
    broken["figures"]["alpha"] = None
    with pytest.raises(CompareError, match="alpha"):
        compare.check_record(broken)


# supply

def test_supply_figure_adds_the_feed_and_the_ring_with_their_signs():
    assert compare.supply_figure(-0.4, 0.3) == pytest.approx(0.1)
    assert compare.supply_figure(0.4, 0.3) == pytest.approx(0.7)
    assert compare.supply_figure(-0.4, 0.3j) == pytest.approx(0.5)


def test_echoed_complex_reads_both_parts_and_fails_on_a_missing_one():
    log = "fig low_re 1.5e-3\nfig low_im -2e-4\nfig ripple_re 1e-3\nfig ripple_im 4e-4\n"
    assert compare.echoed_complex(log) == {"low": complex(1.5e-3, -2e-4), "ripple": complex(1e-3, 4e-4)}
    with pytest.raises(jitter.EstimateError):
        compare.echoed_complex(log.replace("fig ripple_im 4e-4\n", ""))


def test_differences_are_vmode_less_current():
    current = {name: 1.0 for name in ("rj_ps", "rj_ring_ps", "rj_feed_ps", "power_mw", "supply_dc_per_v",
                                      "supply_1mhz_per_v")}
    current |= {f"l{label}_{part}": -100.0 for label in compare.OFFSETS for part in ("dbc", "ring_dbc")}
    vmode = dict(current, rj_ps=3.0, l1m_dbc=-94.0)
    found = compare.differences(current, vmode)
    assert found["rj_ps"] == pytest.approx(2.0)
    assert found["l1m_db"] == pytest.approx(6.0)
    assert compare.differences(vmode, current)["l1m_db"] == pytest.approx(-6.0)


# vmode feed

def test_feed_groups_by_instance_and_ladder_name():
    assert compare.feed_group("m.xbias.xmn1.msky130_fd_pr__nfet_01v8") == "bias"
    assert compare.feed_group("m.xleg3.xmsrc.msky130_fd_pr__pfet_01v8_lvt") == "vi_source"
    assert compare.feed_group("m.xvi.xmref.msky130_fd_pr__pfet_01v8") == "vi_source"
    assert compare.feed_group("r.xreg.xrl3.rbody") == "ladder"
    assert compare.feed_group("m.xreg.xmref_2.msky130_fd_pr__pfet_01v8_lvt") == "ladder"
    assert compare.feed_group("m.xreg.xms2_1_hn.msky130_fd_pr__nfet_01v8") == "ladder"
    assert compare.feed_group("r.xreg.xrkf3.rbody") == "ladder"
    assert compare.feed_group("r.xreg.xrkd.rbody") == "regulator"
    assert compare.feed_group("m.xreg.xm1a.msky130_fd_pr__nfet_01v8") == "regulator"
    assert compare.feed_group("m.xreg.xmnb2.msky130_fd_pr__nfet_01v8") == "regulator"
    assert compare.feed_group("m.xd_hi.xn1.msky130_fd_pr__nfet_01v8") == "drivers"
    with pytest.raises(CompareError, match="no group"):
        compare.feed_group("m.xcp.xmup.msky130_fd_pr__pfet_01v8")


def test_group_noise_sums_and_needs_every_group():
    devices = {name: {"total": np.array([value]), "flicker": np.zeros(1)} for name, value in (
        ("m.xbias.xm1.x", 1.0), ("m.xreg.xm1a.x", 2.0), ("m.xreg.xm1b.x", 3.0), ("r.xreg.xrl1.rbody", 4.0),
        ("m.xleg0.xmsrc.x", 5.0))}
    groups = compare.group_noise(devices)
    assert groups["regulator"] == pytest.approx([5.0]) and groups["ladder"] == pytest.approx([4.0])
    devices["m.xd_hi.xn1.x"] = {"total": np.array([1e-3]), "flicker": np.zeros(1)}
    assert sorted(compare.group_noise(devices)) == ["bias", "ladder", "regulator", "vi_source"]
    devices["m.xd_hi.xn1.x"]["total"] = np.array([1.0])
    with pytest.raises(CompareError, match="drivers"):
        compare.group_noise(devices)
    del devices["m.xd_hi.xn1.x"]
    del devices["r.xreg.xrl1.rbody"]
    with pytest.raises(CompareError, match="ladder"):
        compare.group_noise(devices)


@pytest.fixture
def netlist(tmp_path, monkeypatch):
    def write(cells):
        header = tmp_path / "header.spice"
        header.write_text("* tt\n")
        path = tmp_path / "cells.spice"
        ports = {"bias": "vdd vss en fast i_vi i_cp i_reg vmid",
                 "vi": "vdd vss en fast vmode i_vi vctrl vgp vcas",
                 "ring_osc": "vdd vss en b3 b2 b1 b0 vgp vcas vring tap",
                 "vreg": "vdd vss en fast b3 b2 b1 b0 i_ref vctrl vring vgp"}
        path.write_text("".join(f".subckt {cell} {ports[cell]}\n.ends\n" for cell in cells))
        monkeypatch.setenv("SIGNOFF_HEADER", str(header))
        monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
        return compare.netlist_subckts()
    return write


def instance_line(text, label):
    return next(line for line in text.splitlines() if line.startswith(label + " "))


def test_vmode_deck_parks_the_vi_sets_band_15_and_runs_vreg(netlist):
    subckts = netlist(["bias", "vi", "ring_osc", "vreg"])
    text = compare.deck(1.8, 27, {"mode": "voltage", "band": 5, "vctrl": 0.87}, "", "t", subckts)
    assert instance_line(text, "xvi").split()[5] == "hi"
    assert instance_line(text, "xring").split()[4:8] == ["hi", "hi", "hi", "hi"]
    reg = instance_line(text, "xreg").split()
    assert reg[3] == "hi" and reg[5:9] == ["lo", "hi", "lo", "hi"]
    assert "vheld" not in text and "vgp_held" not in text


def test_current_mode_deck_keeps_vreg_off_and_the_band_on_the_ring(netlist):
    subckts = netlist(["bias", "vi", "ring_osc", "vreg"])
    text = compare.deck(1.8, 27, {"mode": "current", "band": 5, "vctrl": 0.87}, "", "t", subckts)
    assert instance_line(text, "xvi").split()[5] == "lo"
    assert instance_line(text, "xring").split()[4:8] == ["lo", "hi", "lo", "hi"]
    assert instance_line(text, "xreg").split()[3] == "lo"


def test_held_decks_hold_vring_or_the_current_with_the_legs_off(netlist):
    subckts = netlist(["bias", "vi", "ring_osc"])
    held = compare.deck(1.8, 27, {"mode": "voltage", "band": 0, "vctrl": 0.9, "held": ("vring", 1.07)}, "", "t",
                        subckts)
    assert "vheld vring 0 1.07000" in held and "vgp_held vgp 0 1.8" in held and "XMreg_load" in held
    fixed = compare.deck(1.8, 27, {"mode": "current", "band": 8, "vctrl": 0.9, "held": ("current", 1.1e-3)},
                         "", "t", subckts)
    assert "iheld vdd vring dc 1.100000e-03" in fixed and "vheld" not in fixed


def test_vmode_needs_vreg(netlist):
    subckts = netlist(["bias", "vi", "ring_osc"])
    with pytest.raises(CompareError, match="no vreg"):
        compare.deck(1.8, 27, {"mode": "voltage", "band": 5, "vctrl": 0.87}, "", "t", subckts)
    with pytest.raises(CompareError, match="neither"):
        compare.deck(1.8, 27, {"mode": "other", "band": 5, "vctrl": 0.87}, "", "t", subckts)


def test_feed_circuit_loads_vring_with_the_ring_current_at_its_voltage(netlist):
    subckts = netlist(["bias", "vi", "ring_osc", "vreg"])
    load = {"i": 1.2e-3, "vring": 1.08, "g": 6e-3, "g_vdd": -2e-4}
    lines = compare.feed_circuit(1.8, 27, 5, 0.87, load, subckts)
    offset = float(next(line for line in lines if line.startswith("iring")).split()[-1])
    assert offset + 6e-3 * 1.08 - 2e-4 * 1.8 == pytest.approx(1.2e-3)
    assert sum(line.startswith("xleg") for line in lines) == jitter.LEGS


# shared estimate and pump table

def test_shared_record_round_trip_and_garbled_file(tmp_path, monkeypatch, netlist):
    netlist(["bias"])
    assert modelfit.shared_record("estimate", (1.8, 27.0, "tt"), tmp_path) is None
    path = modelfit.shared_publish("estimate", (1.8, 27.0, "tt"), {"figures": {"rj_ps": 4.4}}, tmp_path)
    assert modelfit.shared_record("estimate", (1.8, 27.0, "tt"), tmp_path) == {"figures": {"rj_ps": 4.4}}
    assert modelfit.shared_record("estimate", (1.8, 27.0, "ss"), tmp_path) is None
    path.write_text("{garbled")
    with pytest.raises(modelfit.FitError):
        modelfit.shared_record("estimate", (1.8, 27.0, "tt"), tmp_path)
    monkeypatch.delenv("SIGNOFF_NETLIST")
    assert modelfit.shared_record("estimate", (1.8, 27.0, "tt"), tmp_path) is None


def pump_table(halves):
    lines = []
    for codes in halves:
        lines += [f"{{4'd{band}, 3'd{n}}}: icp = 4'd{codes(band, n)};" for band in range(16) for n in range(8)]
    return "\n".join(lines)


def test_logic_icp_code_reads_either_half(tmp_path):
    path = tmp_path / "table.sv"
    path.write_text(pump_table([lambda band, n: 3, lambda band, n: 9 if band == 5 else 4]))
    assert modelfit.logic_icp_code(5, 15, path) == 3
    assert modelfit.logic_icp_code(5, 15, path, vmode=True) == 9
    assert modelfit.logic_icp_code(6, 15, path, vmode=True) == 4
    path.write_text(pump_table([lambda band, n: 3]))
    with pytest.raises(modelfit.FitError, match="no vmode half"):
        modelfit.logic_icp_code(5, 15, path, vmode=True)


def test_density_at_interpolates_a_power_law_and_refuses_points_off_the_grid():
    assert phasenoise.density_at([1e3, 1e5], [1e-8, 1e-12], 1e4) == pytest.approx(1e-10)
    with pytest.raises(phasenoise.NoiseError):
        phasenoise.density_at([1e3, 1e5], [1e-8, 1e-12], 2e5)


def test_record_holds_both_modes_for_the_plot():
    mode = {"freq": FREQ, "spectra": {"bias": np.ones(FREQ.size)}, "figures": {"rj_ps": 1.0}}
    found = json.loads(json.dumps(compare.record("ss", {"current": mode, "vmode": mode}, {"x": 1.0})))
    assert found["corner"] == "ss" and sorted(found["modes"]) == ["current", "vmode"]
    assert len(found["modes"]["vmode"]["spectra"]["bias"]) == FREQ.size


def test_compare_bench_holds_the_model_bench_cells_so_it_can_take_its_estimate():
    import tomllib
    from pathlib import Path

    root = Path(compare.__file__).resolve().parent.parent
    benches = {}
    for config in ("signoff/pll.toml", "studies/pll.toml"):
        with open(root / config, "rb") as handle:
            benches |= {bench["name"]: bench for bench in tomllib.load(handle).get("bench", [])}
    assert sorted(benches["compare"]["cell"]) == sorted(benches["model"]["cell"])


def test_model_bench_leaves_its_estimate_for_the_comparison(tmp_path, monkeypatch, netlist):
    from types import SimpleNamespace

    netlist(["bias"])
    monkeypatch.setattr(modelfit, "SHARED_FOLDER", tmp_path / "shared")
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    result = {"freq": FREQ, "spectra": {"bias": np.ones(FREQ.size)}, "figures": {"rj_ps": 5.9}}
    monkeypatch.setattr(jitter, "estimate", lambda folder, vdd, temp, loop: result)
    fit = SimpleNamespace(vdd=1.71, data={"temp": 125}, r=24e3, c1=20e-12, c2=0.5e-12, reset=272e-12)
    points = {15: {"band": 12, "vctrl": 0.88, "kvco": 450e6, "icp": 21e-6, "icp_code": 7}}
    assert modelfit.jitter_figures(tmp_path, fit, points) == {"rj_ps": 5.9}
    found = modelfit.shared_record("estimate", (1.71, 125.0, "ss"))
    assert found["loop"]["band"] == 12 and found["loop"]["kvco_hz_per_v"] == pytest.approx(450e6)
    assert found["figures"]["rj_ps"] == 5.9 and found["corner"] == "ss"
    assert modelfit.shared_record("estimate", (1.71, 125.0, "tt")) is None


def test_voltage_mode_assembles_its_figures_from_the_runs(tmp_path, monkeypatch):
    def run(f, vring=1.03, i_core=1.0e-3):
        return {"f": f, "vring": vring, "vgp": 0.97, "i_core": i_core, "i_supply": 2.0e-3, "cycles": 20}

    runs = {"op": run(750e6), "vctrl_low": run(745e6), "vctrl_high": run(756e6),
            "vdd_low": run(751.5e6), "vdd_high": run(748.5e6)}
    monkeypatch.setattr(compare, "vmode_lock", lambda *a: {"band": 13, "vctrl": 0.86, "vmid": 0.83,
                                                          "start": {"vring": 1.03, "vgp": 0.97}})
    monkeypatch.setattr(compare, "ring_runs", lambda *a, **k: runs)
    monkeypatch.setattr(modelfit, "shared_fit", lambda *a: {"icp_a": [20e-6 + 1e-6 * k for k in range(16)]})
    monkeypatch.setattr(modelfit, "logic_icp_code", lambda band, divide, vmode=False: 5 if vmode else 6)
    white = np.full(FREQ.size, 1e-3) / FREQ ** 2
    monkeypatch.setattr(compare, "ring_terms", lambda *a, **k: {
        "freq": FREQ, "ring_white": white, "ring_flicker": white, "isf_vring_dc": -20.0, "linearity": 1.01,
        "residual_ps": 0.02, "steps": 100000})
    groups = {name: np.full(FREQ.size, 1e-16) for name in ("bias", "vi_source", "regulator", "ladder")}
    monkeypatch.setattr(compare, "feed_noise", lambda *a: {
        "freq": FREQ, "groups": groups, "vring": 1.03, "vgp": 0.97,
        "supply": {"low": complex(0.1, 0), "ripple": complex(0.01, 0.01)}, "impedance": 0.5})
    monkeypatch.setattr(jitter, "pump_noise", lambda *a: {"freq": FREQ, "white": np.full(FREQ.size, 1e-22),
                                                          "flicker": np.zeros(FREQ.size), "i_net": 0.0})
    held = {"runs": {"op": {"i_held": 1e-3}}, "vring": 1.03, "conductance": 7e-3, "body_current": 1e-4,
            "kring": 4e9, "body": -0.4}
    result = compare.voltage_mode(tmp_path, 1.71, 125.0, {"loop": dict(LOOP)}, held, set())
    figures = result["figures"]
    assert figures["kvco_mhz_per_v"] == pytest.approx(550.0)
    assert figures["supply_dc_per_v"] == pytest.approx(math.log(748.5 / 751.5) / 0.02)
    assert figures["supply_low_per_v"] == pytest.approx(abs(4e9 * 0.1 / 750e6 - 0.4))
    assert figures["power_mw"] == pytest.approx(3.42)
    assert figures["vring_noise_1m_nv"] == pytest.approx(20.0)
    assert result["loop"]["icp_code"] == 5 and result["loop"]["icp_a"] == pytest.approx(25e-6)
    assert figures["isf_vring_dc_expected_s_per_c"] == pytest.approx(-4e9 * 0.5 / 750e6)
    # each feed group gives Kring^2 S_v / f^2 free-running
    assert result["free"]["regulator"] == pytest.approx(16e18 * 1e-16 / FREQ ** 2)
    assert figures["rj_ps"] > figures["rj_ring_ps"] > 0
