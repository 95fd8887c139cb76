"""d_cosim harness: event-list parsing, the smoke checks, and one build and run in ngspice."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "firmware"))
import cosim_smoke  # noqa: E402
from cosim_smoke import SmokeError  # noqa: E402

EPRINT = """
**** Results Data ****

Time or Step
lock
rst_n


0.000000000e+00    0s    0s
1.010460000e-07    0s    1s
7.601046000e-06    1s    1s



**** Messages ****

Time or Step
fw_done


0.000000000e+00    Uz
2.000000000e-06    0s
7.681111000e-06    1r

"""


def test_parse_eprint_known_answer():
    events = cosim_smoke.parse_eprint(EPRINT)
    assert events["rst_n"] == [(0.0, 0), (1.01046e-07, 1), (7.601046e-06, 1)]
    assert events["lock"][-1] == (7.601046e-06, 1)
    assert events["fw_done"] == [(0.0, None), (2e-06, 0), (7.681111e-06, 1)]

    changes = cosim_smoke.first_changes(events)
    assert changes["rst_n"] == (0, (1.01046e-07, 1))
    assert changes["lock"] == (0, (7.601046e-06, 1))
    assert changes["fw_done"] == (None, (2e-06, 0))


@pytest.mark.parametrize("text", [
    EPRINT.replace("1.010460000e-07    0s    1s", "1.010460000e-07    0s"),
    EPRINT.replace("7.601046000e-06    1s    1s", "7.601046000e-06    1s    Xs"),
    EPRINT.replace("1.010460000e-07", "1.01O46e-07"),
    "Time or Step\n\n\n0.0 0s\n",
    "Time or Step\nlock\n\n\n",
])
def test_parse_eprint_refuses_garbled_tables(text):
    with pytest.raises(SmokeError):
        cosim_smoke.parse_eprint(text)


def good_events():
    """A clean bring-up: every output settles low except those the sequence raises."""
    rises = {"rst_n": 100e-9, "n2": 220e-9, "en_bias": 240e-9, "bias_fast": 240e-9,
             "en_ring": 240e-9, "band3": 1.5e-6, "breg3": 1.5e-6, "en_cp": 6.3e-6, "lock": 7.6e-6,
             "lock_seen": 7.64e-6, "fw_done": 7.68e-6}
    events = {name: [(0.0, 0)] for name in cosim_smoke.OUTPUTS}
    for name, time in rises.items():
        events[name].append((time, 1))
    events["preset"] = [(0.0, 0), (240e-9, 1), (6.3e-6, 0)]
    return events


def test_check_passes_a_clean_sequence():
    changes = cosim_smoke.check_lock(good_events())
    assert changes["lock_seen"][1] == (7.64e-6, 1)
    assert "lock_seen" in cosim_smoke.report(changes)


def bad(edit):
    events = good_events()
    edit(events)
    return events


@pytest.mark.parametrize("events", [
    bad(lambda e: e.pop("lock_seen")),
    bad(lambda e: e.__setitem__("fw_fail", [(0.0, 0), (7.68e-6, 1)])),
    bad(lambda e: e.__setitem__("cal_fail", [(0.0, 0), (7.0e-6, 1)])),
    bad(lambda e: e.__setitem__("lock_seen", [(0.0, 0), (7.5e-6, 1)])),
    bad(lambda e: e.__setitem__("lock_seen", [(0.0, 0), (7.6e-6, 1)])),
    bad(lambda e: e.__setitem__("fw_done", [(0.0, 0)])),
    bad(lambda e: e.__setitem__("preset", [(0.0, 0), (240e-9, 1)])),
    bad(lambda e: (e.__setitem__("n2", [(0.0, 0)]), e.__setitem__("n0", [(0.0, 0), (220e-9, 1)]))),
    bad(lambda e: e.__setitem__("rst_n", [(0.0, 0), (300e-9, 1)])),
    bad(lambda e: e.__setitem__("vmode", [(0.0, 0), (200e-9, 1)])),
    bad(lambda e: e.__setitem__("breg3", [(0.0, 0)])),
    bad(lambda e: e.__setitem__("breg0", [(0.0, 0), (1.5e-6, 1)])),
])
def test_check_refuses_a_broken_sequence(events):
    with pytest.raises(SmokeError):
        cosim_smoke.check_lock(events)


def vmode_events():
    """A clean bring-up in vmode: vmode taken with the start write, the ring's band at 15, band 6 on band_reg."""
    events = good_events()
    events["vmode"] = [(0.0, 0), (230e-9, 1)]
    for name in cosim_smoke.BAND:
        events[name] = [(0.0, 0), (250e-9, 1)]
    events["breg3"] = [(0.0, 0)]
    events["breg2"] = [(0.0, 0), (1.5e-6, 1)]
    events["breg1"] = [(0.0, 0), (1.5e-6, 1)]
    return events


def test_vmode_check_passes_a_clean_sequence():
    changes = cosim_smoke.check_vmode(vmode_events())
    assert changes["vmode"] == (0, (230e-9, 1))
    with pytest.raises(SmokeError):
        cosim_smoke.check_lock(vmode_events())


@pytest.mark.parametrize("edit", [
    lambda e: e.__setitem__("vmode", [(0.0, 0)]),
    lambda e: e.__setitem__("vmode", [(0.0, 0), (230e-9, 1), (5e-6, 0)]),
    lambda e: e.__setitem__("vmode", [(0.0, 0), (300e-9, 1)]),
    lambda e: e.__setitem__("band0", [(0.0, 0), (250e-9, 1), (1e-6, 0)]),
    lambda e: e.__setitem__("breg1", [(0.0, 0), (1.5e-6, None)]),
    lambda e: e.__setitem__("fw_fail", [(0.0, 0), (7.68e-6, 1)]),
])
def test_vmode_check_refuses_a_broken_sequence(edit):
    events = vmode_events()
    edit(events)
    with pytest.raises(SmokeError):
        cosim_smoke.check_vmode(events)


def exhausted_events():
    events = {name: [(0.0, 0)] for name in cosim_smoke.OUTPUTS}
    for name, time in {"rst_n": 100e-9, "n2": 220e-9, "en_bias": 240e-9, "en_cp": 6.3e-6,
                       "cal_fail": 16.3e-6, "fw_done": 16.4e-6, "fw_fail": 16.4e-6}.items():
        events[name].append((time, 1))
    return events


def test_check_exhaust_passes_a_reported_failure():
    changes = cosim_smoke.check_exhaust(exhausted_events())
    assert changes["fw_fail"] == (0, (16.4e-6, 1))


@pytest.mark.parametrize("edit", [
    lambda e: e.__setitem__("fw_fail", [(0.0, 0)]),
    lambda e: e.__setitem__("fw_fail", [(0.0, 0), (16.5e-6, 1)]),
    lambda e: e.__setitem__("lock_seen", [(0.0, 0), (10e-6, 1)]),
    lambda e: e.__setitem__("lock", [(0.0, 0), (10e-6, 1), (10.3e-6, 0)]),
    lambda e: e.__setitem__("cal_fail", [(0.0, 0), (16.5e-6, 1)]),
    lambda e: e.pop("cal_fail"),
])
def test_check_exhaust_refuses_a_missed_failure(edit):
    events = exhausted_events()
    edit(events)
    with pytest.raises(SmokeError):
        cosim_smoke.check_exhaust(events)


def test_lock_check_refuses_an_exhausted_run():
    with pytest.raises(SmokeError):
        cosim_smoke.check_lock(exhausted_events())


def test_smoke_runs_in_ngspice(tmp_path):
    """Builds pll_cosim.so from rtl/ and runs both decks; a missing tool or file fails."""
    cosim_smoke.build_cosim.build(str(tmp_path), os.path.join(cosim_smoke.ROOT, "rtl"))
    for case, check in cosim_smoke.CHECKS.items():
        print(case)
        print(cosim_smoke.report(check(cosim_smoke.simulate(str(tmp_path), case))))


CLASS_HEADER = """class alignas(VL_CACHE_LINE_BYTES) Vlng VL_NOT_FINAL : public VerilatedModel {
    VL_IN16(&pins_in,9,0);
    VL_OUT(&pins_out,26,0);
"""


def test_port_tables_from_class_header(tmp_path):
    (tmp_path / "Vlng.h").write_text(CLASS_HEADER)
    ports = cosim_smoke.build_cosim.port_headers(str(tmp_path))
    assert ports["IN"] == ["VL_DATA(16,pins_in,9,0)"]
    assert (tmp_path / "outputs.h").read_text().splitlines()[1] == "VL_DATA(,pins_out,26,0)"
    assert (tmp_path / "inouts.h").read_text().count("VL_DATA") == 0


@pytest.mark.parametrize("header", [
    CLASS_HEADER.replace("VL_OUT(&pins_out,26,0);", ""),
    CLASS_HEADER + "    VL_IN8(&req,2,0);\n",
    CLASS_HEADER + "    VL_INOUT8(&pad,0,0);\n",
])
def test_port_tables_refuse_split_ports(tmp_path, header):
    (tmp_path / "Vlng.h").write_text(header)
    with pytest.raises(cosim_smoke.build_cosim.BuildError):
        cosim_smoke.build_cosim.port_headers(str(tmp_path))


def test_port_tables_need_the_class_header(tmp_path):
    with pytest.raises(OSError):
        cosim_smoke.build_cosim.port_headers(str(tmp_path))
