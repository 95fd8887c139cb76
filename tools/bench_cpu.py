"""CPU seconds of every ngspice run under a bench's run folders, from the NAME.cpu files that spicerun writes."""

import re
import sys
from pathlib import Path


def data_rows(log_path):
    """Sum of the data rows that ngspice reports in a log, or None without a log."""
    if not log_path.is_file():
        return None
    text = log_path.read_text(errors="replace")
    return sum(int(rows) for rows in re.findall(r"No\. of Data Rows\s*:\s*(\d+)", text))


def runs(folder):
    """(name, cpu_s, data rows) for every run under folder, in the order the runs ended."""
    found = []
    for record in sorted(Path(folder).rglob("*.cpu"), key=lambda path: path.stat().st_mtime):
        try:
            cpu = float(record.read_text().split()[0])
        except (IndexError, ValueError):
            raise SystemExit(f"{record}: no CPU figure")
        name = str(record.relative_to(folder).with_suffix(""))
        found.append((name, cpu, data_rows(record.with_suffix(".log"))))
    return found


def main(folders):
    if not folders:
        raise SystemExit("usage: bench_cpu.py RUN_FOLDER...")
    for folder in folders:
        table = runs(folder)
        if not table:
            raise SystemExit(f"{folder}: no .cpu records (run the bench with the present benches/spicerun.py)")
        print(f"## {folder}")
        print("| Run | CPU (s) | Data rows |")
        print("|---|---|---|")
        for name, cpu, rows in table:
            print(f"| {name} | {cpu:.1f} | {'' if rows is None else rows} |")
        print(f"| all runs | {sum(cpu for _, cpu, _ in table):.1f} | |")


if __name__ == "__main__":
    main(sys.argv[1:])
