import os
import shutil

import pytest

import cold_start_plot
from cold_start_plot import ColdStartError

CASE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "cold15_synthetic.txt")
HEADER = open(CASE).readline()


def events(**changes):
    base = {"rst_n": 0.4e-6, "lock": 8.0e-6, "cal_fail": None, "fw_done": 9.4e-6, "fw_fail": None,
            "lock_seen": 9.2e-6}
    return base | changes


def test_lock_time_of_a_known_cold_start():
    start = cold_start_plot.read(CASE)
    # the reset rises on the later row of a repeated time point
    assert start["events"]["rst_n"] == pytest.approx(0.4e-6)
    assert start["events"]["lock_seen"] == pytest.approx(9.2e-6)
    assert start["events"]["cal_fail"] is None
    assert cold_start_plot.lock_time(start["events"]) == pytest.approx(8.8e-6, abs=1e-12)


def test_codes_read_most_significant_bit_first():
    start = cold_start_plot.read(CASE)
    at = {round(t * 1e7): (band, icp) for t, band, icp in zip(start["time"], start["band"], start["icp_code"])}
    assert at[0] == (0, 0)
    assert at[10] == (8, 6)
    assert at[24] == (12, 6)
    assert at[120] == (11, 6)


@pytest.mark.parametrize("changes", [{"rst_n": None}, {"lock_seen": None}, {"fw_done": None},
                                     {"fw_fail": 9.5e-6}, {"cal_fail": 5e-6},
                                     {"rst_n": 9.3e-6}])
def test_lock_time_refuses_a_start_without_clean_lock(changes):
    with pytest.raises(ColdStartError):
        cold_start_plot.lock_time(events(**changes))


def test_missing_or_garbled_file_fails(tmp_path):
    rows = open(CASE).read().splitlines()
    broken = {
        "missing.txt": None,
        "empty.txt": "",
        "text.txt": "\n".join(rows[:6] + [rows[6].replace("0.875", "x.875")] + rows[7:]) + "\n",
        "short_row.txt": "\n".join(rows[:6] + [rows[6].rsplit(" ", 1)[0]] + rows[7:]) + "\n",
        "no_lock_seen.txt": "\n".join([rows[0].replace("v(lock_seen_a)", "v(other_a)")] + rows[1:]) + "\n",
        "backwards.txt": "\n".join(rows[:3] + [rows[8]] + rows[3:]) + "\n",
    }
    for name, text in broken.items():
        if text is not None:
            (tmp_path / name).write_text(text)
        with pytest.raises(ColdStartError):
            cold_start_plot.read(tmp_path / name)


def run_folder(tmp_path, corner="tt"):
    folder = tmp_path / "spec" / "model" / corner
    folder.mkdir(parents=True)
    shutil.copy(CASE, folder / "cold15.txt")
    return tmp_path


def test_main_draws_a_small_image(tmp_path, capsys):
    image = tmp_path / "img" / "cold.png"
    cold_start_plot.main([str(run_folder(tmp_path)), str(image), "--corner", "tt",
                          "--target", "make cold-start", "--commit", "abc1234"])
    assert 1000 < image.stat().st_size < 100_000
    assert "lock 8.800 us" in capsys.readouterr().out


def test_main_fails_on_a_corner_that_was_not_run(tmp_path):
    with pytest.raises(ColdStartError, match="no wrdata file"):
        cold_start_plot.main([str(run_folder(tmp_path)), str(tmp_path / "cold.png"), "--corner", "ss",
                              "--target", "make cold-start", "--commit", "abc1234"])
    assert not (tmp_path / "cold.png").exists()


def test_main_fails_without_lock_and_draws_nothing(tmp_path):
    folder = run_folder(tmp_path)
    path = folder / "spec" / "model" / "tt" / "cold15.txt"
    rows = path.read_text().splitlines()
    index = HEADER.split().index("v(lock_seen_a)")
    cleared = [" ".join("0" if column == index else value for column, value in enumerate(row.split()))
               for row in rows[1:]]
    path.write_text("\n".join([rows[0]] + cleared) + "\n")
    with pytest.raises(ColdStartError, match="no clean lock"):
        cold_start_plot.main([str(folder), str(tmp_path / "cold.png"), "--corner", "tt",
                              "--target", "make cold-start", "--commit", "abc1234"])
    assert not (tmp_path / "cold.png").exists()
