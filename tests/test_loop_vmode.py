from pathlib import Path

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
