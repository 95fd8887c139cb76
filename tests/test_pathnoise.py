import pathlib
import re

import numpy as np
import pytest

import pathnoise
import preset
import stimulus
from pathnoise import NoiseError
from spicerun import SimulationError

FREQUENCY = np.logspace(3, 8, 101)

# amplitude densities (A/sqrt(Hz)) of made-up generators
FLICKER = 1e-9 * np.sqrt(1e6 / FREQUENCY)
FLAT = np.full(FREQUENCY.size, 2e-9)
SMALL = np.full(FREQUENCY.size, 1e-10)


def generators(bias_device="onoise.m.xbias.xuvi_1.xm.msky130_fd_pr__nfet_01v8"):
    """A noise1 plot: one bias device, one vi device and one source leg, with device totals."""
    vectors = {
        "frequency": FREQUENCY,
        "inoise_spectrum": FLAT,
        bias_device: np.hypot(FLICKER, SMALL),
        bias_device + ".1overf": FLICKER,
        bias_device + ".id": SMALL,
        "onoise_r.xvi.xrfix.rbody": FLAT,
        "onoise_r.xvi.xrfix.rbody_thermal": FLAT,
        "onoise_r.xvi.xrfix.rbody_1overf": np.zeros(FREQUENCY.size),
        "onoise.m.xleg3.xmsrc.msky130_fd_pr__pfet_01v8.id": SMALL,
    }
    total = np.sqrt(FLICKER ** 2 + SMALL ** 2 + FLAT ** 2 + SMALL ** 2)
    vectors["onoise_spectrum"] = total
    return vectors


def write_raw(path, vectors, points=None):
    names = list(vectors)
    points = len(FREQUENCY) if points is None else points
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for row in range(points):
        lines.append(f" {row}\t{vectors[names[0]][row]:.15e}")
        lines += [f"\t{vectors[name][row]:.15e}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_known_spectra_split_by_group(tmp_path):
    vectors = pathnoise.read_raw(write_raw(tmp_path / "noise.raw", generators()))
    result = pathnoise.fractional_split(vectors, 1e-3)
    frequency, groups = result["frequency"], result["groups"]

    # (1e-9 / 1e-3)^2 of flicker and (1e-10 / 1e-3)^2 flat at 1 MHz for the bias device
    assert pathnoise.at(frequency, groups["bias"], 1e6) == pytest.approx(1e-12 + 1e-14, rel=1e-4)
    assert pathnoise.at(frequency, groups["bias"], 1e4) == pytest.approx(1e-10 + 1e-14, rel=1e-4)
    assert pathnoise.at(frequency, groups["vi_source"], 1e6) == pytest.approx(4e-12 + 1e-14, rel=1e-4)
    assert sorted(result["devices"]) == ["xbias.xuvi_1.xm", "xleg3.xmsrc", "xvi.xrfix"]
    assert pathnoise.at(frequency, result["devices"]["xvi.xrfix"], 1e6) == pytest.approx(4e-12, rel=1e-4)


def test_group_follows_the_instance(tmp_path):
    # the same device moved under the VI leaves the bias group at zero
    vectors = generators("onoise.m.xvi.xmfix.msky130_fd_pr__nfet_01v8")
    result = pathnoise.fractional_split(vectors, 1e-3)
    assert np.all(result["groups"]["bias"] == 0)
    assert pathnoise.at(FREQUENCY, result["groups"]["vi_source"], 1e6) == pytest.approx(5e-12 + 2e-14, rel=1e-4)


def test_fraction_scales_with_core_current():
    small = pathnoise.fractional_split(generators(), 1e-3)["groups"]["vi_source"]
    large = pathnoise.fractional_split(generators(), 2e-3)["groups"]["vi_source"]
    assert large == pytest.approx(small / 4)


def test_at_interpolates_log_log():
    spectrum = 1e-12 * 1e6 / FREQUENCY
    assert pathnoise.at(FREQUENCY, spectrum, 2e6) == pytest.approx(5e-13, rel=1e-9)
    with pytest.raises(NoiseError):
        pathnoise.at(FREQUENCY, spectrum, 5e8)
    with pytest.raises(NoiseError):
        pathnoise.at(FREQUENCY, np.zeros(FREQUENCY.size), 1e6)


def test_missing_or_unmatched_vectors_fail():
    vectors = generators()
    del vectors["onoise_spectrum"]
    with pytest.raises(NoiseError):
        pathnoise.fractional_split(vectors, 1e-3)

    # a generator lost on the way no longer adds up to the total
    vectors = generators()
    del vectors["onoise.m.xleg3.xmsrc.msky130_fd_pr__pfet_01v8.id"]
    vectors["onoise_r.xvi.xrfix.rbody"] = FLAT * 1.5
    vectors["onoise_r.xvi.xrfix.rbody_thermal"] = FLAT * 1.5
    with pytest.raises(NoiseError):
        pathnoise.fractional_split(vectors, 1e-3)

    only_totals = {name: value for name, value in generators().items() if not name.startswith("onoise.m")
                   and not name.startswith("onoise_r")}
    with pytest.raises(NoiseError):
        pathnoise.fractional_split(only_totals, 1e-3)


def test_unknown_device_and_bad_current_fail():
    vectors = generators("onoise.m.xpump.xm1.msky130_fd_pr__nfet_01v8")
    with pytest.raises(NoiseError):
        pathnoise.fractional_split(vectors, 1e-3)
    for current in (0.0, np.nan):
        with pytest.raises(NoiseError):
            pathnoise.fractional_split(generators(), current)


def test_garbled_raw_files_fail(tmp_path):
    with pytest.raises(NoiseError):
        pathnoise.read_raw(str(tmp_path / "none.raw"))

    short = write_raw(tmp_path / "short.raw", generators(), points=50)
    text = (tmp_path / "short.raw").read_text().replace("No. Points: 50", "No. Points: 101")
    (tmp_path / "short.raw").write_text(text)
    with pytest.raises(NoiseError):
        pathnoise.read_raw(short)

    bad = write_raw(tmp_path / "bad.raw", generators())
    (tmp_path / "bad.raw").write_text((tmp_path / "bad.raw").read_text().replace("e-09", "e-0x", 1))
    with pytest.raises(NoiseError):
        pathnoise.read_raw(bad)

    nan = generators()
    nan["inoise_spectrum"] = FLAT.copy()
    nan["inoise_spectrum"][7] = np.nan
    with pytest.raises(NoiseError):
        pathnoise.read_raw(write_raw(tmp_path / "nan.raw", nan))


def test_echoed_figures():
    log = "Circuit: x\nfig i_core 1.1e-03\nfig i_supply_vi $&i(vvi)\n"
    assert pathnoise.echoed(log, "i_core") == pytest.approx(1.1e-3)
    for name in ("i_supply_vi", "gate_hz"):
        with pytest.raises(NoiseError):
            pathnoise.echoed(log, name)


# preset bench: I_unit at the first band count

def test_unit_current_error_takes_the_worst_sample():
    time = np.linspace(0.0, 3e-6, 3001)
    current = np.full(time.size, 1.0e-3)
    current[(time > 1.6e-6) & (time < 1.7e-6)] = 1.02e-3
    current[(time > 2.0e-6) & (time < 2.1e-6)] = 0.97e-3
    assert preset.unit_current_error_pct(time, current, 1e-3, 1.5e-6, 2.2e-6) == pytest.approx(3.0)
    assert preset.unit_current_error_pct(time, current, 1e-3, 1.5e-6, 1.9e-6) == pytest.approx(2.0)
    assert preset.unit_current_error_pct(time, current[::-1], 1e-3, 0.8e-6, 1.5e-6) == pytest.approx(3.0)

    # a settled value twice as large reads as 50% low
    assert preset.unit_current_error_pct(time, current, 2e-3, 0.1e-6, 1.5e-6) == pytest.approx(50.0)


def test_unit_current_error_rejects_bad_input():
    time = np.linspace(0.0, 3e-6, 3001)
    current = np.full(time.size, 1.0e-3)
    for settled in (0.0, np.nan):
        with pytest.raises(SimulationError):
            preset.unit_current_error_pct(time, current, settled, 1.5e-6, 2.2e-6)
    with pytest.raises(SimulationError):
        preset.unit_current_error_pct(time, current, 1e-3, 4e-6, 5e-6)
    current[1800] = np.nan
    with pytest.raises(SimulationError):
        preset.unit_current_error_pct(time, current, 1e-3, 1.5e-6, 2.2e-6)


def test_settled_current_from_log():
    assert preset.settled_current("x\nfig i_core 1.17e-03\n") == pytest.approx(1.17e-3)
    for log in ("x\n", "fig i_core $&i(vcore)\n", "fig i_core 0\n"):
        with pytest.raises(SimulationError):
            preset.settled_current(log)


def margin_log(rows):
    return "".join(f"fig {sink}_{index} {vds} {vdsat}\n" for sink, index, vds, vdsat in rows)


MARGIN_VCTRL = [0.45, 0.9, 1.3]


def test_sink_margin_takes_each_sink_at_its_worst_point():
    # a made-up log where xmfix is tightest at the top of vctrl and xmgm at the bottom
    rows = [("xmfix", 0, 0.60, 0.20), ("xmfix", 1, 0.55, 0.20), ("xmfix", 2, 0.45, 0.20),
            ("xmgm", 0, 0.40, 0.25), ("xmgm", 1, 0.60, 0.25), ("xmgm", 2, 0.70, 0.25)]
    margins = pathnoise.sink_margins(margin_log(rows), MARGIN_VCTRL)
    assert margins["xmfix"] == (pytest.approx(0.25), 1.3)
    assert margins["xmgm"] == (pytest.approx(0.15), 0.45)


@pytest.mark.parametrize("order", [1, -1])
def test_sink_margin_worst_sink_in_both_orders(order):
    rows = [("xmfix", index, 0.5, 0.2) for index in range(3)] + [("xmgm", index, 0.3, 0.25) for index in range(3)]
    margins = pathnoise.sink_margins(margin_log(rows[::order]), MARGIN_VCTRL)
    assert min(margins.values())[0] == pytest.approx(0.05)
    assert min(margins, key=lambda sink: margins[sink][0]) == "xmgm"


def test_sink_margin_sign_of_triode():
    rows = [(sink, index, 0.1, 0.3) for sink in pathnoise.SINKS for index in range(3)]
    margins = pathnoise.sink_margins(margin_log(rows), MARGIN_VCTRL)
    assert margins["xmfix"][0] == pytest.approx(-0.2)


@pytest.mark.parametrize("text", [
    "",
    margin_log([("xmfix", index, 0.5, 0.2) for index in range(3)]),
    margin_log([(sink, index, 0.5, 0.2) for sink in pathnoise.SINKS for index in range(2)]),
    margin_log([(sink, index, 0.5, "nan") for sink in pathnoise.SINKS for index in range(3)]),
    margin_log([(sink, index, 0.5, "x") for sink in pathnoise.SINKS for index in range(3)]),
    margin_log([(sink, index, 0.5, 0.0) for sink in pathnoise.SINKS for index in range(3)]),
])
def test_sink_margin_missing_or_garbled_fails(text):
    with pytest.raises(NoiseError):
        pathnoise.sink_margins(text, MARGIN_VCTRL)


def test_sink_margin_needs_points():
    with pytest.raises(NoiseError):
        pathnoise.sink_margins("fig xmfix_0 0.5 0.2\n", [])


def test_margin_points_span_the_compliance_range():
    points = pathnoise.margin_points(1.8)
    assert points[0] == pytest.approx(0.45) and points[-1] == pytest.approx(1.3)
    assert len(points) == pathnoise.MARGIN_POINTS


def test_tuning_deck_reads_every_sink_at_every_point():
    deck = pathnoise.tuning_deck(1.8, 27, "* models", (0.45, 0.875, 1.3), [0.45, 1.3])
    for sink in pathnoise.SINKS:
        for index in range(2):
            assert f"fig {sink}_{index} $&@m.xvi.{sink}.{pathnoise.SINK_MODEL}[vds]" in deck


def test_source_legs_sit_at_the_cascode_bias_of_the_vi():
    text = "\n".join(pathnoise.circuit(1.8, 27, "* models", 0.9, 3, "vdd_vi"))
    assert "xvi vdd_vi 0 en fast 0 i_vi vctrl vgp vcas vi" in text
    assert len(re.findall(rf"^xleg\d vdd_vi vgp vcas core {stimulus.LEG_COPY}$", text, re.M)) == 3
    assert stimulus.CASCODE not in text


def test_preset_legs_sit_at_the_cascode_bias_of_the_vi(monkeypatch, tmp_path):
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = tmp_path / f"{variable}.spice"
        path.write_text("* cells\n")
        monkeypatch.setenv(variable, str(path))
    text = preset.deck(1.8, settled=True)
    assert "xvi vdd 0 en_ring fast 0 i_vi vctrl vgp vcas vi" in text
    legs = re.findall(rf"^xleg\d+ vdd vgp (\S+) core {stimulus.LEG_COPY}$", text, re.M)
    assert len(legs) == preset.LEGS and set(legs) == {"vcas"}


def test_sinks_are_the_vi_devices_on_the_gate_line():
    vi = (pathlib.Path(pathnoise.BENCHES).parent / "spice" / "vi.spice").read_text().lower()
    body = vi.split(".subckt vi vdd")[1].split(".ends vi")[0]
    for sink in pathnoise.SINKS:
        fields = [line.split() for line in body.splitlines() if line.split()[:1] == [sink]]
        assert len(fields) == 1, sink
        assert fields[0][1] == "sink" and fields[0][5] == pathnoise.SINK_MODEL[1:]


# vmode: the gate line's load with the VI parked

def test_vmode_deck_parks_the_vi_and_holds_the_gate_line():
    deck = pathnoise.vmode_deck(1.8, 27, "* models")
    assert "xvi vdd 0 en fast vmode i_vi vctrl vgp vcas vi" in deck
    assert re.search(r"^vs_vmode s_vmode 0 1.8$", deck, re.M)
    assert re.search(r"^vhold vgp 0 dc 0.35$", deck, re.M)
    assert "dc vhold 0.35 1.4 0.05" in deck
    assert "XMreg_load i_reg i_reg vdd vdd" in deck and not re.search(r"^xreg ", deck, re.M)
    assert 'echo "fig vmode_load $&load_max"' in deck
    legs = re.findall(rf"^xleg\d+ vdd vgp vcas core {stimulus.LEG_COPY}$", deck, re.M)
    assert len(legs) == pathnoise.legs_for(15)


def test_current_mode_decks_tie_vmode_low():
    for deck in (pathnoise.deck(1.8, 27, 10, 0.9, "* models", "noise.raw"),
                 pathnoise.tuning_deck(1.8, 27, "* models", (0.45,))):
        assert "xvi vdd_vi 0 en fast 0 i_vi" in deck or "xvi vdd 0 en fast 0 i_vi" in deck
        assert "vs_vmode" not in deck


def test_current_mode_decks_hold_vreg_off_on_the_core_node():
    for deck in (pathnoise.deck(1.8, 27, 10, 0.9, "* models", "noise.raw"),
                 pathnoise.tuning_deck(1.8, 27, "* models", (0.45,))):
        assert re.search(r"^xreg vdd 0 i_reg core vgp vreg_port_load$", deck, re.M)
        assert "XMreg_load" not in deck
    assert pathnoise.group_of("xreg.xm1a") == "vi_source"


def test_vreg_off_follows_the_subcircuit_ports():
    vreg = (pathlib.Path(pathnoise.BENCHES).parent / "spice" / "vreg.spice").read_text().lower()
    ports = next(line.split()[2:] for line in vreg.splitlines() if line.split()[:2] == [".subckt", "vreg"])
    fields = stimulus.vreg_off(fast="lo", vctrl="vmid", vring="held", vgp="gate", whole=True).split()
    assert fields[0] == "xreg" and fields[-1] == "vreg" and len(fields) == len(ports) + 2
    nets = dict(zip(ports, fields[1:-1]))
    assert nets == {"vdd": "vdd", "vss": "0", "en": "0", "fast": "lo", "b3": "0", "b2": "0", "b1": "0", "b0": "0",
                    "i_ref": "i_reg", "vctrl": "vmid", "vring": "held", "vgp": "gate"}


def test_vreg_load_is_a_bench_device():
    assert pathnoise.group_of("xmreg_load") == "bench"
    line = stimulus.reg_load("vdd_vi").split("$")[0].split()
    assert line[1:5] == ["i_reg", "i_reg", "vdd_vi", "vdd_vi"] and "pfet" in line[5]
    with pytest.raises(NoiseError):
        pathnoise.echoed("fig vmode_load\n", "vmode_load")


def test_vi_diodes_close_only_through_a_vmode_switch():
    vi = (pathlib.Path(pathnoise.BENCHES).parent / "spice" / "vi.spice").read_text().lower()
    body = vi.split(".subckt vi vdd")[1].split(".ends vi")[0]
    devices = [line.split("$")[0].split() for line in body.splitlines() if line.startswith("xm")]
    diodes = [fields for fields in devices if re.fullmatch(r"xmd\d", fields[0])]
    assert len(diodes) == 6 and all(fields[2] == "vgp" for fields in diodes)
    drain = {fields[1] for fields in diodes}
    assert len(drain) == 1 and drain != {"vgp"}
    (drain,) = drain

    # every path from the diodes' drains to vgp is a switch gated by vmode or its inverse
    bridges = [fields for fields in devices if {fields[1], fields[3]} == {drain, "vgp"}]
    assert bridges and all(fields[2] in ("vmodeb", "vmode") for fields in bridges)
    sink_switch = [fields for fields in devices if fields[0] == "xmsw"]
    assert sink_switch[0][1] == drain
