import numpy as np
import pytest

import ringcore
import spicerun
import stimulus
from measure import MeasureError


def tap_wave(frequency, cycles, high=1.1, start=0.0, points_per_cycle=200):
    """A ring tap from 0 to high (about VRING, not vdd), flat until start."""
    t = np.linspace(0.0, start + cycles / frequency, int((start * frequency + cycles) * points_per_cycle) + 1)
    phase = np.clip(t - start, 0.0, None) * frequency
    v = 0.5 * high * (1.0 - np.cos(2 * np.pi * phase))
    return t, v


def test_band_frequency_of_known_tap():
    t, v = tap_wave(250e6, 12, start=1e-9)
    frequency, cycles = ringcore.band_frequency(t, v, start=1e-9)
    assert frequency == pytest.approx(250e6, rel=1e-3)
    assert cycles >= 6


def test_level_follows_the_swing_below_half_vdd():
    # A tap that swings to 0.8 V never crosses 0.9 V, so a vdd/2 level would find no edge
    t, v = tap_wave(400e6, 12, high=0.8)
    frequency, _ = ringcore.band_frequency(t, v)
    assert frequency == pytest.approx(400e6, rel=1e-3)


def test_start_up_edges_are_skipped():
    slow_t, slow_v = tap_wave(100e6, 3)
    fast_t, fast_v = tap_wave(900e6, 12)
    t = np.concatenate((slow_t, slow_t[-1] + fast_t[1:]))
    v = np.concatenate((slow_v, fast_v[1:]))
    frequency, _ = ringcore.band_frequency(t, v, skip=4)
    assert frequency == pytest.approx(900e6, rel=2e-3)


def test_span_ratio_is_band15_over_band0():
    f0, _ = ringcore.band_frequency(*tap_wave(250e6, 12))
    f15, _ = ringcore.band_frequency(*tap_wave(950e6, 20))
    assert ringcore.span_ratio(f0, f15) == pytest.approx(3.8, rel=2e-3)
    assert ringcore.span_ratio(f15, f0) == pytest.approx(1 / 3.8, rel=2e-3)


def test_flat_tap_fails():
    t = np.linspace(0.0, 20e-9, 2001)
    with pytest.raises(MeasureError):
        ringcore.band_frequency(t, np.full_like(t, 0.02))


def test_too_few_edges_fail():
    t, v = tap_wave(250e6, 4)
    with pytest.raises(MeasureError):
        ringcore.band_frequency(t, v)


def test_garbled_tap_fails():
    t, v = tap_wave(250e6, 12)
    v[100] = np.nan
    with pytest.raises(MeasureError):
        ringcore.band_frequency(t, v)
    with pytest.raises(MeasureError):
        ringcore.band_frequency(t[:-5], v)


def test_span_ratio_rejects_missing_frequency():
    with pytest.raises(MeasureError):
        ringcore.span_ratio(None, 900e6)
    with pytest.raises(MeasureError):
        ringcore.span_ratio(0.0, 900e6)


def test_missing_wrdata_file_fails(tmp_path):
    with pytest.raises(spicerun.SimulationError):
        spicerun.read_wrdata(str(tmp_path / "band0.txt"), ["v(tap)"])


def test_gate_voltage_must_be_echoed():
    assert ringcore.echoed("vgp_op = 4.598e-01\n", "vgp_op") == pytest.approx(0.4598)
    with pytest.raises(MeasureError):
        ringcore.echoed("op done\n", "vgp_op")


def test_band_deck_sets_both_bands():
    deck = ringcore.band_deck(1.8, 27, 0.97, 0.41, "* includes", [(1e-11, 4e-8), (5e-12, 1e-8)])
    assert deck.count("alter vb3 dc=1.8") == 1
    assert "alter vb0 dc=0" in deck and "alter vb0 dc=1.8" in deck
    assert deck.index("wrdata band0.txt") < deck.index("wrdata band15.txt")
    assert "vgp vgp 0 0.9700" in deck
    assert "vcas vcas 0 0.4100" in deck
    assert "xring vdd 0 en b3 b2 b1 b0 vgp vcas vring tap ring_osc" in deck


VI_TEXT = """* vi
.subckt vi_cascode vdd vss vgp vcas
* follower
XMcas vdd vgp vcas vss sky130_fd_pr__nfet_01v8_lvt W=32 L=1  $ follower
XRcas vcas vss vss sky130_fd_pr__res_high_po w=0.35 l=23
.ends vi_cascode
.subckt vi vdd vss en fast vmode i_vi vctrl vgp vcas
xcascode vdd vss vgp vcas vi_cascode
.ends vi
"""


def test_cascode_bias_is_copied_from_the_vi(tmp_path):
    path = tmp_path / "vi.spice"
    path.write_text(VI_TEXT)
    assert ringcore.cascode_copy(str(path)).splitlines() == [
        ".subckt vi_cascode_copy vdd vss vgp vcas",
        "XMcas vdd vgp vcas vss sky130_fd_pr__nfet_01v8_lvt W=32 L=1",
        "XRcas vcas vss vss sky130_fd_pr__res_high_po w=0.35 l=23",
        ".ends vi_cascode_copy",
    ]


def test_missing_cascode_bias_fails(tmp_path):
    path = tmp_path / "vi.spice"
    path.write_text(VI_TEXT.replace("vi_cascode", "vi_other"))
    with pytest.raises(stimulus.LegError):
        ringcore.cascode_copy(str(path))
    with pytest.raises(stimulus.LegError):
        ringcore.cascode_copy(str(tmp_path / "none.spice"))


def test_gate_deck_echoes_both_biases():
    deck = ringcore.gate_deck(1.8, 27, "* includes")
    assert 'echo "vgp_op = $&v(vgp)"' in deck and 'echo "vcas_op = $&v(vcas)"' in deck
    assert ".subckt vi_cascode_copy vdd vss vgp vcas" in deck
    assert "xcascode vdd 0 vgp vcas vi_cascode_copy" in deck
