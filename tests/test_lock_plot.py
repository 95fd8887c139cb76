import os
import shutil

import numpy as np
import pytest

import lock_plot
from lock_plot import TableError

TABLE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "loop_table.md")


def test_failing_rows_of_table():
    assert lock_plot.failing_rows(TABLE) == [
        "whole loop on transistors reaches and holds lock at 750 MHz (missed on the schematic)",
        "largest gap between the model's and the transistors' phase-step responses (not measured)"]


def test_met_table_has_no_failing_rows(tmp_path):
    lines = open(TABLE).read().splitlines()[:4]
    (tmp_path / "table.md").write_text("\n".join(lines) + "\n")
    assert lock_plot.failing_rows(tmp_path / "table.md") == []


@pytest.mark.parametrize("text", ["", "| Row | Limit |\n|---|---|\n| power | at most 14 |\n",
                                  open(TABLE).read().splitlines()[0] + "\n|---|\n",
                                  open(TABLE).read().replace("| met on the schematic |", "| fine |", 1),
                                  open(TABLE).read().replace(" | tt | 3.49 | 3.49 |", " |", 1)])
def test_garbled_table_fails(tmp_path, text):
    (tmp_path / "table.md").write_text(text)
    with pytest.raises(TableError):
        lock_plot.failing_rows(tmp_path / "table.md")
    with pytest.raises(TableError):
        lock_plot.failing_rows(tmp_path / "none.md")


def spec_folder(tmp_path, transient=True):
    run = tmp_path / "loop" / "tt"
    run.mkdir(parents=True)
    shutil.copy(TABLE, tmp_path / "table.md")
    if transient:
        t = np.linspace(0.0, 2e-6, 200)
        np.savetxt(run / "vctrl.txt", np.column_stack([t, 0.95 + 0.01 * np.exp(-t / 3e-7)]))
        np.savetxt(run / "phase_error.txt", 5e-10 * np.exp(-np.arange(100) / 10.0))
    return tmp_path


def test_main_draws_and_fails_on_missed_rows(tmp_path, capsys):
    target = tmp_path / "img" / "lock.png"
    assert lock_plot.main(spec_folder(tmp_path), target) == 1
    assert target.stat().st_size > 1000
    assert "reaches and holds lock" in capsys.readouterr().out


def test_main_without_transient_draws_nothing(tmp_path, capsys):
    target = tmp_path / "lock.png"
    folder = spec_folder(tmp_path, transient=False)
    (folder / "table.md").write_text("\n".join(open(TABLE).read().splitlines()[:4]) + "\n")
    assert lock_plot.main(folder, target) == 0
    assert not target.exists()
    assert "not drawn" in capsys.readouterr().out


def test_main_marks_the_transistor_run(tmp_path):
    folder = spec_folder(tmp_path)
    run = folder / "loop" / "tt"
    t = np.linspace(-2e-8, 2.2e-7, 50)
    np.savetxt(run / "tr_vctrl.txt", np.column_stack([t, 0.95 + 0.002 * (t > 0)]))
    np.savetxt(run / "tr_phase_error.txt", 5e-10 * np.exp(-np.arange(11) / 3.0))
    target = tmp_path / "lock.png"
    lock_plot.main(folder, target)
    plain = tmp_path / "plain.png"
    lock_plot.draw(spec_folder(tmp_path / "other") / "loop" / "tt", plain)
    assert target.stat().st_size > 1000 and target.read_bytes() != plain.read_bytes()
