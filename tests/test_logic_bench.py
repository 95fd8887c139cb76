import os
import runpy

import pytest

import logic
from logic import LogError, parse_log

GOOD = """check power_on/reset_known_at_once: pass
check power_on/reset_zero_at_once: pass
# lock_n8: band 2, icp 6, edge 0, lock after 423 cycles
check lock_n8/lock: pass
check above_reach/cal_fail: pass
failures = 0
exhaust_flagged = 1
reset_unknowns = 0
checks = 4
/work/tests/logic/pll_ctrl_tb.sv:481: $finish called at 468210000000 (1fs)
"""


def test_good_log():
    figures = parse_log(GOOD)
    assert figures["failures"] == 0
    assert figures["exhaust_flagged"] == 1
    assert figures["reset_unknowns"] == 0
    assert figures["failed"] == []


def test_failing_check_is_counted():
    text = GOOD.replace("check lock_n8/lock: pass", "check lock_n8/lock: fail (lock 0 cal_fail 1 after 826 cycles)")
    text = text.replace("failures = 0", "failures = 1")
    figures = parse_log(text)
    assert figures["failures"] == 1
    assert figures["failed"] == ["lock_n8/lock"]


def test_unknowns_and_exhaust_pass_through():
    text = GOOD.replace("reset_unknowns = 0", "reset_unknowns = 3").replace("exhaust_flagged = 1", "exhaust_flagged = 0")
    figures = parse_log(text)
    assert (figures["reset_unknowns"], figures["exhaust_flagged"]) == (3, 0)


@pytest.mark.parametrize("text", [
    GOOD.replace("failures = 0\n", ""),
    GOOD.replace("reset_unknowns = 0\n", ""),
    GOOD.replace("exhaust_flagged = 1\n", ""),
    GOOD.replace("checks = 4\n", "checks = 5\n"),
    GOOD.replace("failures = 0", "failures = 2"),
    GOOD.replace("exhaust_flagged = 1", "exhaust_flagged = 2"),
    GOOD.replace("check lock_n8/lock: pass", "check lock_n8/lock: maybe"),
    GOOD.replace("# lock_n8", "lock_n8"),
    GOOD.replace("check lock_n8/lock: pass", "error: band table is short or garbled"),
    GOOD.replace("failures = 0", "failures = 0\nfailures = 0"),
    "".join(GOOD.splitlines(True)[:-1]),
    GOOD + "check late/one: pass\n",
    GOOD.replace("failures = 0\n", "").replace("checks = 4\n", "checks = 4\nfailures = 0\ncheck x/y: pass\n"),
    "",
])
def test_garbled_or_missing_lines_fail(text):
    with pytest.raises(LogError):
        parse_log(text)


def test_no_checks_fails():
    text = "failures = 0\nexhaust_flagged = 1\nreset_unknowns = 0\nchecks = 0\nx.sv:1: $finish called at 5 (1fs)\n"
    with pytest.raises(LogError):
        parse_log(text)


def test_bench_without_signoff_dir_exits(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        logic.main()


def test_import_does_not_run_main(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    namespace = runpy.run_path(logic.__file__, run_name="imported")
    assert callable(namespace["main"])


def test_compile_error_fails(monkeypatch, tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken (\n")
    monkeypatch.setattr(logic, "TESTBENCH", [str(broken)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    with pytest.raises(SystemExit) as exit_info:
        logic.main()
    assert "iverilog" in str(exit_info.value)


def test_missing_table_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(logic, "TABLE", str(tmp_path / "none.txt"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    with pytest.raises(SystemExit):
        logic.main()
