from pathlib import Path

import numpy as np
import pytest

import loop
import loop_vmode
import stimulus
import vmode
from measure import MeasureError
from test_bench_measures import subckt_ports

TOP = subckt_ports(Path(stimulus.LEG_SCHEMATIC).parent / "pll.spice")["pll"]


def top_pins(text):
    fields = next(line.split() for line in text.splitlines() if line.startswith("xpll "))
    return dict(zip(TOP, fields[1:-1]))


def start_line(text):
    return next(line for line in text.splitlines() if line.startswith(".ic "))


@pytest.fixture
def no_kit(monkeypatch):
    monkeypatch.setattr(loop.spicerun, "include_lines", lambda: "* kit")


def test_vmode_deck_puts_the_band_on_vreg_and_the_ring_at_15(no_kit):
    text = loop.deck(1.8, 9, 2, 0.85, 10e-9, 18e-12, vmode={"vring": 1.07, "vgp": 0.62})
    pins = top_pins(text)
    assert pins["vmode"] == "tie_high"
    # band 9 is 1001, so a swapped bit order shows
    assert [pins[pin] for pin in ("r3", "r2", "r1", "r0")] == ["tie_high", "tie_low", "tie_low", "tie_high"]
    assert [pins[pin] for pin in ("b3", "b2", "b1", "b0")] == ["tie_high"] * 4
    assert [pins[pin] for pin in ("icp3", "icp2", "icp1", "icp0")] == ["tie_low", "tie_low", "tie_high", "tie_low"]
    start = start_line(text)
    assert "v(xpll.vring)=1.07000" in start and "v(xpll.vgp)=0.62000" in start
    assert "v(xpll.vctrl)=0.850000" in start


def test_current_mode_deck_has_no_vmode_start(no_kit):
    text = loop.deck(1.8, 9, 2, 0.85, 10e-9, 18e-12)
    pins = top_pins(text)
    assert [pins[pin] for pin in ("vmode", "r3", "r2", "r1", "r0")] == ["tie_low"] * 5
    assert [pins[pin] for pin in ("b3", "b2", "b1", "b0")] == ["tie_high", "tie_low", "tie_low", "tie_high"]
    assert "vring" not in start_line(text) and "vgp" not in start_line(text)


class StubFit:
    def __init__(self, band):
        self.band = band

    def search_band(self, n):
        assert n == loop.N_CODE
        return self.band

    def operating_point(self, n, icp_code=None):
        return {"n": 8 + n, "band": self.band, "vctrl": 0.85, "kvco": 6e8, "icp_code": icp_code, "icp": 1e-5}


def band_table(band):
    solved = {(band, vctrl): {"vring": 1.0 + 0.1 * vctrl, "vgp": 0.9 - 0.3 * vctrl} for vctrl in (0.7, 0.8, 0.9)}
    return vmode.Table(0.87, None, solved, 1.8)


def test_operating_point_takes_the_vmode_pump_code_and_the_regulated_start():
    # band 8 at N = 15 is code 3 in the current-mode half and 2 in the vmode half
    point, start = loop_vmode.operating_point(StubFit(8), band_table(8))
    assert point["icp_code"] == 2
    assert start["vring"] == pytest.approx(1.085, abs=1e-9)
    assert start["vgp"] == pytest.approx(0.645, abs=1e-9)


def test_operating_point_without_the_band_in_the_table_fails():
    with pytest.raises(MeasureError):
        loop_vmode.operating_point(StubFit(8), band_table(9))


class TrimFit:
    def kvco(self, band, vctrl):
        return 5e8 + 1e8 * vctrl


def fake_ring(monkeypatch, freq):
    """spicerun.run writes a clk_out square wave at freq in place of ngspice."""
    calls = []

    def run(text, folder, name):
        calls.append(text)
        time = np.arange(0, loop_vmode.TRIM_STOP, 1 / (40 * freq))
        wave = np.where(np.sin(2 * np.pi * freq * time) > 0, 1.8, 0.0)
        np.savetxt(folder / "loop.txt", np.column_stack([time, wave]), header="time v(clk_out)", comments="")
        return ""
    monkeypatch.setattr(loop_vmode.spicerun, "run", run)
    return calls


@pytest.mark.parametrize("freq, shift", [(745e6, 0.010), (753e6, -0.006)])
def test_trim_moves_vctrl_toward_the_target(no_kit, monkeypatch, tmp_path, freq, shift):
    calls = fake_ring(monkeypatch, freq)
    point = {"band": 8, "vctrl": 0.8, "kvco": 5e8, "icp_code": 2}
    f_trim, moved, start = loop_vmode.trim(tmp_path, TrimFit(), point, {"vring": 1.0, "vgp": 0.6},
                                           band_table(8), 1.8, 18e-12)
    assert f_trim == pytest.approx(freq, rel=1e-3)
    assert moved["vctrl"] == pytest.approx(0.8 + shift, abs=2e-4)
    assert moved["kvco"] == pytest.approx(5e8 + 1e8 * moved["vctrl"])
    assert moved["icp_code"] == 2 and moved["band"] == 8
    assert start["vring"] == pytest.approx(1.0 + 0.1 * moved["vctrl"])
    assert start["vgp"] == pytest.approx(0.9 - 0.3 * moved["vctrl"])
    assert "v(xpll.vring)=1.00000 v(xpll.vgp)=0.60000" in calls[0]


@pytest.mark.parametrize("freq, kvco", [(745e6, 0.0), (700e6, 5e8)])
def test_trim_without_a_usable_gain_or_too_far_fails(no_kit, monkeypatch, tmp_path, freq, kvco):
    fake_ring(monkeypatch, freq)
    point = {"band": 8, "vctrl": 0.8, "kvco": kvco, "icp_code": 2}
    with pytest.raises(MeasureError):
        loop_vmode.trim(tmp_path, TrimFit(), point, {"vring": 1.0, "vgp": 0.6}, band_table(8), 1.8, 18e-12)


def test_trim_without_its_waveform_fails(no_kit, monkeypatch, tmp_path):
    monkeypatch.setattr(loop_vmode.spicerun, "run", lambda text, folder, name: "")
    point = {"band": 8, "vctrl": 0.8, "kvco": 5e8, "icp_code": 2}
    with pytest.raises(loop_vmode.spicerun.SimulationError):
        loop_vmode.trim(tmp_path, TrimFit(), point, {"vring": 1.0, "vgp": 0.6}, band_table(8), 1.8, 18e-12)
