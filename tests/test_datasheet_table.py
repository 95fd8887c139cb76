import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import datasheet_table as sheet  # noqa: E402

VALUES = """row,where,value,unit,netlist
duty,tt sample 1,48.9,%,schematic
duty,tt sample 2,47.9,%,schematic
power,tt,4.593,mW,schematic
range_high,ss,1018.4,MHz,schematic
"""


@pytest.fixture
def values(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    return sheet.load_values(path)


def test_samples_give_their_spread(values):
    row = {"name": "duty", "figure": "buffer.duty_pct", "min": 45, "max": 55, "unit": "%"}
    assert values[("duty", "tt")] == [48.9, 47.9]
    assert sheet.cell(row, "tt", values) == "47.9 to 48.9"
    assert sheet.cell(row, "ss", values) == "not measured"


def test_row_corners_and_limits(values):
    power = {"name": "power", "figure": "loop.power_mw", "max": 14, "unit": "mW", "corners": ["tt"]}
    assert sheet.cell(power, "tt", values) == "4.593"
    assert sheet.cell(power, "ss", values) == "–"
    assert sheet.limit_text(power) == "≤ 14 mW"
    assert sheet.limit_text({"min": 750, "unit": "MHz"}) == "≥ 750 MHz"
    assert sheet.limit_text({"min": -0.1, "max": 0.1}) == "−0.1 to 0.1"
    assert sheet.limit_text({"stretch": True}) == "printed (stretch)"


def test_table_lines(values):
    rows = [{"name": "range_high", "figure": "ring.f_high_mhz", "min": 750, "unit": "MHz",
             "about": "highest frequency reached, over all bands (transistors, ring bench)"}]
    lines = sheet.table(rows, values).splitlines()
    assert lines[2] == ("| range_high | highest frequency reached, over all bands | ≥ 750 MHz | not measured "
                        "| 1018 | not measured | extracted ring, other blocks schematic (ring bench) |")


def test_unknown_bench_fails(values):
    with pytest.raises(sheet.TableError):
        sheet.table([{"name": "x", "figure": "nobench.x"}], values)


@pytest.mark.parametrize("text", ["", "row,where\nduty,tt\n", VALUES.replace("4.593", "four"),
                                  VALUES.replace("tt sample 1", "tt, sample")])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(sheet.TableError):
        sheet.load_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(sheet.TableError):
        sheet.load_values(tmp_path / "none.csv")


def test_block_replaced_once():
    text = f"head\n{sheet.START}\nold\n{sheet.END}\ntail\n"
    assert sheet.replace_block(text, "new\n") == f"head\n{sheet.START}\nnew\n{sheet.END}\ntail\n"
    with pytest.raises(sheet.TableError):
        sheet.replace_block("no markers", "new\n")


def test_project_rows_all_have_sources():
    rows = sheet.load_config("signoff/pll.toml") + sheet.load_config("signoff/ring_osc.toml")
    assert {row["name"] for row in rows} >= {"range_low", "duty", "core_span", "lock_typical"}
    sheet.table(rows, {})
