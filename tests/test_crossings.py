import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import crossings  # noqa: E402

LOG = """\
pfd_late ss_cold: ref_late_ns=1.21, fb_late_ns=1.21, late_mismatch_ps=0.1
row late_tap, met on the schematic: 1.21 ns (at least 0.6, at most 1.6) at ss_cold
row late_tap_mismatch, missed on the schematic: 25.3 ps (at most 20) at ss_cold
Not a sign-off. Schematic of pfd; runs in /tmp/out/spec
"""


def test_rows_and_figures():
    figures, rows = crossings.parse_log(LOG, "pfd_late", "ss_cold")
    assert figures == "ref_late_ns=1.21, fb_late_ns=1.21, late_mismatch_ps=0.1"
    assert rows == [("late_tap", "met on the schematic", "1.21 ns (at least 0.6, at most 1.6)"),
                    ("late_tap_mismatch", "missed on the schematic", "25.3 ps (at most 20)")]


def test_other_corner_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.parse_log(LOG, "pfd_late", "ff_hot_low")


def test_missing_rows_fail():
    with pytest.raises(crossings.CrossingError):
        crossings.parse_log(LOG.splitlines()[0], "pfd_late", "ss_cold")
    with pytest.raises(crossings.CrossingError):
        crossings.parse_log("", "pfd_late", "ss_cold")


def test_garbled_row_fails():
    garbled = LOG.replace("row late_tap, met", "row late_tap met")
    with pytest.raises(crossings.CrossingError):
        crossings.parse_log(garbled, "pfd_late", "ss_cold")


def test_every_crossing_is_a_corner():
    with open(os.path.join(crossings.ROOT, "crossings", "corners.toml")) as handle:
        text = handle.read()
    for _, _, _, corner in crossings.RUNS:
        assert f'name = "{corner}"' in text


def test_mismatch_run():
    log = ("buffer sf mismatch: duty_pct=48.89..49.91(sigma 0.297), cpu_s=21.4..27.6(sigma 2.05)\n"
           "row duty, met on the schematic: 48.89 % (at least 45, at most 55) at sf sample 3; "
           "10 values from 48.89 to 49.91\n")
    figures, rows = crossings.parse_log(log, "buffer", "sf")
    assert figures.startswith("duty_pct=48.89..49.91")
    assert rows == [("duty", "met on the schematic",
                     "48.89 % (at least 45, at most 55), worst sample; 10 values from 48.89 to 49.91")]


def test_unmeasured_row():
    log = ("ring ss_cold: f_low_mhz=168.4, f_high_mhz=938.2\n"
           "row vring_headroom, not measured: 1 of 1 runs gave no value: at ss_cold, no line 'vring_v = number' "
           "was printed\n")
    _, rows = crossings.parse_log(log, "ring", "ss_cold")
    assert rows == [("vring_headroom", "not measured",
                     "1 of 1 runs gave no value: at ss_cold, no line 'vring_v = number' was printed")]
    with pytest.raises(crossings.CrossingError):
        crossings.parse_log(log.replace("at ss_cold,", "at tt,"), "ring", "ss_cold")
