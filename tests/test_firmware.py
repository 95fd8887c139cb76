"""Bring-up code against a mock platform that logs every access."""

import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
FIRMWARE = os.path.join(ROOT, "firmware")
MOCK = os.path.join(ROOT, "tests", "firmware", "mock_platform.c")

OK, N_RANGE, CAL_FAIL, TIMEOUT, MODE = 0, 1, 2, 3, 4
BUSY, LOCK, CAL_FAIL_BIT, EDGE = 0x04, 0x01, 0x08, 0x10
VMODE = 0x10


def header_value(name):
    with open(os.path.join(FIRMWARE, "pll.h")) as handle:
        match = re.search(rf"#define {name}\s+(\d+)u?\b", handle.read())
    assert match, f"{name} not in pll.h"
    return int(match.group(1))


def parse_log(text):
    """Log lines as tuples; any line that is not an access or the final return fails."""
    accesses = []
    final = None
    for line in text.splitlines():
        if match := re.fullmatch(r"(reset|wait) (\d+)", line):
            accesses.append((match.group(1), int(match.group(2))))
        elif match := re.fullmatch(r"(write|read) (\d) ([0-9a-f]{2})", line):
            accesses.append((match.group(1), int(match.group(2)), int(match.group(3), 16)))
        elif match := re.fullmatch(r"return (\d+) band (\d+) status ([0-9a-f]{2}) polls (\d+)", line):
            assert final is None, "two return lines"
            final = {"code": int(match.group(1)), "band": int(match.group(2)),
                     "status": int(match.group(3), 16), "polls": int(match.group(4))}
        else:
            raise ValueError(f"unparsed log line: {line!r}")
    if final is None:
        raise ValueError("no return line")
    return accesses, final


@pytest.fixture(scope="module")
def mock(tmp_path_factory):
    compiler = shutil.which("gcc")
    assert compiler, "gcc is not on PATH"
    program = str(tmp_path_factory.mktemp("firmware") / "mock_bringup")
    result = subprocess.run(
        [compiler, "-std=c99", "-pedantic", "-Wall", "-Wextra", "-Werror", "-O2",
         "-I", FIRMWARE, os.path.join(FIRMWARE, "bringup.c"), MOCK, "-o", program],
        capture_output=True, text=True)
    assert result.returncode == 0, f"compile failed:\n{result.stderr}"
    return program


def bringup(mock, n, auto_recal, band, statuses, vmode=0, refused=None):
    options = ["-k", str(refused)] if refused is not None else []
    result = subprocess.run([mock, *options, str(n), str(auto_recal), str(vmode), str(band), *map(str, statuses)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return parse_log(result.stdout)


def bus(accesses):
    return [access for access in accesses if access[0] in ("write", "read")]


def status_reads(accesses):
    return [access for access in accesses if access[:2] == ("read", 2)]


def test_lock_sequence(mock):
    accesses, final = bringup(mock, 15, 1, 9, [BUSY, BUSY, LOCK])

    assert accesses[0] == ("reset", 0)
    release = accesses.index(("reset", 1))
    first_bus = accesses.index(bus(accesses)[0])
    assert 0 < release < first_bus
    assert any(access[0] == "wait" for access in accesses[1:release])

    assert [access for access in accesses if access[0] == "write"] == [
        ("write", 1, 7), ("write", 0, 0x03)]
    assert bus(accesses)[-1] == ("read", 3, 9)
    assert len(status_reads(accesses)) == 3
    assert final == {"code": OK, "band": 9, "status": LOCK, "polls": 3}


@pytest.mark.parametrize("n, auto_recal, vmode, div, ctrl", [
    (8, 0, 0, 0, 0x01), (8, 1, 0, 0, 0x03), (12, 0, 0, 4, 0x01), (15, 0, 0, 7, 0x01),
    (8, 0, 1, 0, 0x11), (13, 1, 1, 5, 0x13)])
def test_divider_and_start_bits(mock, n, auto_recal, vmode, div, ctrl):
    accesses, final = bringup(mock, n, auto_recal, 3, [LOCK], vmode)
    assert bus(accesses)[:2] == [("write", 1, div), ("write", 0, ctrl)]
    assert final["code"] == OK


def test_vmode_reads_back_the_mode_in_use(mock):
    accesses, final = bringup(mock, 12, 1, 6, [BUSY, LOCK], vmode=1)
    assert bus(accesses) == [("write", 1, 4), ("write", 0, 0x13), ("read", 0, 0x12),
                             ("read", 2, BUSY), ("read", 2, LOCK), ("read", 3, 6)]
    assert final == {"code": OK, "band": 6, "status": LOCK, "polls": 2}


def test_current_mode_does_not_read_ctrl(mock):
    accesses, _ = bringup(mock, 12, 1, 6, [LOCK], vmode=0)
    assert ("read", 0) not in [access[:2] for access in accesses]


def test_vmode_refused_by_the_logic(mock):
    accesses, final = bringup(mock, 12, 0, 6, [LOCK], vmode=1, refused=VMODE)
    assert final["code"] == MODE
    assert status_reads(accesses) == []
    assert bus(accesses)[-2:] == [("read", 0, 0x00), ("read", 3, 6)]
    # a refused bit that was never asked for changes nothing
    _, final = bringup(mock, 12, 0, 6, [LOCK], vmode=0, refused=VMODE)
    assert final["code"] == OK


def test_cal_fail(mock):
    accesses, final = bringup(mock, 15, 1, 15, [BUSY, BUSY, CAL_FAIL_BIT | EDGE])
    assert final == {"code": CAL_FAIL, "band": 15, "status": CAL_FAIL_BIT | EDGE, "polls": 3}
    assert bus(accesses)[-1] == ("read", 3, 15)


@pytest.mark.parametrize("status", [CAL_FAIL_BIT | LOCK, 0xff])
def test_cal_fail_wins_over_lock(mock, status):
    _, final = bringup(mock, 10, 0, 2, [BUSY, status])
    assert final["code"] == CAL_FAIL


def test_timeout_is_bounded(mock):
    limit = header_value("PLL_POLL_LIMIT")
    accesses, final = bringup(mock, 11, 1, 6, [BUSY])
    assert final["code"] == TIMEOUT
    assert final["polls"] == limit
    assert len(status_reads(accesses)) == limit
    assert bus(accesses)[-1] == ("read", 3, 6)


def test_lock_on_the_last_poll(mock):
    limit = header_value("PLL_POLL_LIMIT")
    _, final = bringup(mock, 11, 1, 6, [BUSY] * (limit - 1) + [LOCK])
    assert (final["code"], final["polls"]) == (OK, limit)
    _, final = bringup(mock, 11, 1, 6, [BUSY] * limit + [LOCK])
    assert (final["code"], final["polls"]) == (TIMEOUT, limit)


def test_lost_alone_keeps_polling(mock):
    _, final = bringup(mock, 9, 1, 5, [BUSY, 0x02, BUSY, LOCK | 0x02])
    assert (final["code"], final["polls"]) == (OK, 4)


@pytest.mark.parametrize("n", [0, 7, 16, 255])
def test_n_out_of_range_touches_nothing(mock, n):
    accesses, final = bringup(mock, n, 1, 9, [LOCK])
    assert accesses == []
    assert final["code"] == N_RANGE


def test_return_codes_are_distinct():
    codes = [header_value(name) for name in
             ("PLL_OK", "PLL_ERR_N_RANGE", "PLL_ERR_CAL_FAIL", "PLL_ERR_TIMEOUT", "PLL_ERR_MODE")]
    assert codes == [OK, N_RANGE, CAL_FAIL, TIMEOUT, MODE]


def test_poll_covers_a_held_lock_in_an_end_band():
    # bias wait, six counts, 500 cycles to the first lock and the logic's 2048-cycle hold
    worst = 2 + 64 + 6 * 40 + 500 + 2048
    assert header_value("PLL_POLL_LIMIT") * (header_value("PLL_POLL_GAP") + 2) > worst


@pytest.mark.parametrize("arguments", [["15", "1", "0", "9"], ["15", "1", "0", "9", "0x1zz"], ["15", "2", "0", "9", "1"],
                                       ["15", "1", "2", "9", "1"], ["-k", "0x1zz", "15", "1", "0", "9", "1"]])
def test_mock_refuses_bad_script(mock, arguments):
    result = subprocess.run([mock, *arguments], capture_output=True, text=True)
    assert result.returncode != 0


@pytest.mark.parametrize("text", ["reset 0\nwrite 1 7\nreturn 0 band 0 status 01 polls 1\n",
                                  "reset 0\nwait 4\n", ""])
def test_log_parser_refuses_garbled_log(text):
    with pytest.raises(ValueError):
        parse_log(text)
