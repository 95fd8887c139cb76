import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import bench_cpu  # noqa: E402


def record(folder, name, cpu, rows=None):
    path = folder / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.with_suffix(".cpu").write_text(cpu)
    if rows is not None:
        path.with_suffix(".log").write_text("".join(f"No. of Data Rows : {count}\n" for count in rows))
    return path


def test_runs_in_the_order_they_ended(tmp_path):
    first = record(tmp_path, "table", "12.50\n", [100, 250])
    second = record(tmp_path, "sub/late", "3.25\n")
    os.utime(first.with_suffix(".cpu"), (1000, 1000))
    os.utime(second.with_suffix(".cpu"), (2000, 2000))
    assert bench_cpu.runs(tmp_path) == [("table", 12.5, 350), ("sub/late", 3.25, None)]

    # the other order on disk gives the other order in the table
    os.utime(first.with_suffix(".cpu"), (3000, 3000))
    assert [name for name, _, _ in bench_cpu.runs(tmp_path)] == ["sub/late", "table"]


def test_table_totals_every_run(tmp_path, capsys):
    record(tmp_path, "a", "1.5\n", [10])
    record(tmp_path, "b", "2.0\n", [20])
    bench_cpu.main([str(tmp_path)])
    assert "| all runs | 3.5 | |" in capsys.readouterr().out


@pytest.mark.parametrize("text", ["", "fast\n"])
def test_garbled_record_fails(tmp_path, text):
    record(tmp_path, "bad", text)
    with pytest.raises(SystemExit):
        bench_cpu.runs(tmp_path)


def test_folder_without_records_fails(tmp_path):
    with pytest.raises(SystemExit):
        bench_cpu.main([str(tmp_path)])
    with pytest.raises(SystemExit):
        bench_cpu.main([])
