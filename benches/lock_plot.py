"""Draws doc/img/lock_tt.png from a loop bench run and names the rows that signoff sim did not mark met."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

T_REF_NS = 20.0
RUN = Path("loop") / "tt"
FAILING = ("missed", "not measured")


class TableError(ValueError):
    pass


def draw(run, target, caption=None):
    vctrl = np.loadtxt(run / "vctrl.txt", ndmin=2)
    errors = np.loadtxt(run / "phase_error.txt", ndmin=1)
    transistor_errors = transistor_vctrl = None
    if (run / "tr_phase_error.txt").is_file() and (run / "tr_vctrl.txt").is_file():
        transistor_errors = np.loadtxt(run / "tr_phase_error.txt", ndmin=1)
        transistor_vctrl = np.loadtxt(run / "tr_vctrl.txt", ndmin=2)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    top.plot(vctrl[:, 0] * 1e6, vctrl[:, 1], lw=0.8, label="settling run")
    bottom.plot(np.arange(len(errors)) * T_REF_NS / 1e3, errors * 1e12, ".-", ms=2, lw=0.6, label="settling run")
    if transistor_errors is not None:
        top.plot(transistor_vctrl[:, 0] * 1e6, transistor_vctrl[:, 1], lw=0.8, color="tab:red", label="transistor run")
        bottom.plot(np.arange(len(transistor_errors)) * T_REF_NS / 1e3, transistor_errors * 1e12, "o", ms=3,
                    mfc="none", color="tab:red", label="transistor run")
        bottom.legend(fontsize=7)
    top.set_ylabel("vctrl (V)")
    bottom.set_ylabel("fb − ref (ps)")
    bottom.set_xlabel("time after the pump is enabled (µs)")
    bottom.axhline(0, color="grey", lw=0.5)
    top.set_title("Phase step of 0.5 ns at tt, N = 15 (loop bench): settling run with the fitted oscillator\n"
                  "and divider, and the transistor run's cycles (extracted ring, other blocks schematic)", fontsize=8)
    if caption:
        figure.text(0.5, 0.005, caption, ha="center", va="bottom", fontsize=7, color="dimgrey")
    figure.tight_layout(rect=(0, 0.03 if caption else 0, 1, 1))
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=90)


def split(line):
    """Cells of a table line; a row's description may hold an escaped bar."""
    return [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip().strip("|"))]


def failing_rows(table_path):
    """Rows of signoff's table.md whose status is missed or not measured, stretch rows left out."""
    try:
        lines = Path(table_path).read_text().splitlines()
    except OSError as error:
        raise TableError(f"cannot read {table_path} ({error.strerror})")
    header = split(lines[0]) if lines else []
    if "Row" not in header or "Status" not in header:
        raise TableError(f"{table_path} has no Row and Status columns")
    rows = [line for line in lines[2:] if line.strip()]
    if not rows:
        raise TableError(f"{table_path} lists no rows")

    failing = []
    for line in rows:
        cells = split(line)
        if len(cells) != len(header):
            raise TableError(f"{table_path}: cannot read the line {line!r}")
        status = cells[header.index("Status")]
        if status.endswith("(stretch)"):
            continue
        if status.startswith(FAILING):
            failing.append(f"{cells[header.index('Row')]} ({status})")
        elif not status.startswith(("met", "measured")):
            raise TableError(f"{table_path}: unknown status {status!r}")
    return failing


def main(spec_folder, target, caption=None):
    spec_folder = Path(spec_folder)
    run = spec_folder / RUN
    if (run / "vctrl.txt").is_file() and (run / "phase_error.txt").is_file():
        draw(run, target, caption)
        print(f"lock_plot: drew {target} from {run}")
    else:
        print(f"lock_plot: the loop run left no lock transient in {run}, so {target} was not drawn")

    try:
        failing = failing_rows(spec_folder / "table.md")
    except TableError as error:
        print(f"lock_plot: cannot tell which rows were met: {error}")
        return 1
    if failing:
        print("lock_plot: rows not met at tt: " + "; ".join(failing))
        return 1
    return 0


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: lock_plot.py SPEC_FOLDER OUTPUT.png [CAPTION]")
    sys.exit(main(*sys.argv[1:]))
