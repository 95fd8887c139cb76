"""Generates doc/img/lock_tt.png from a loop bench run folder: vctrl and the phase error at each reference edge."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

T_REF_NS = 20.0


def main(folder, target):
    folder = Path(folder)
    for name in ("vctrl.txt", "phase_error.txt"):
        if not (folder / name).is_file():
            sys.exit(f"lock_plot: {folder / name} is missing; run the loop bench first")
    vctrl = np.loadtxt(folder / "vctrl.txt", ndmin=2)
    errors = np.loadtxt(folder / "phase_error.txt", ndmin=1)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=False)
    top.plot(vctrl[:, 0] * 1e6, vctrl[:, 1], lw=0.8)
    top.set_ylabel("vctrl (V)")
    top.set_xlabel("time (µs)")
    bottom.plot(np.arange(len(errors)) * T_REF_NS / 1e3, errors * 1e12, ".-", ms=2, lw=0.6)
    bottom.set_ylabel("fb − ref (ps)")
    bottom.set_xlabel("time after the preset is released (µs)")
    bottom.axhline(0, color="grey", lw=0.5)
    top.set_title("Lock transient, transistors, tt, N = 15 (loop bench)", fontsize=9)
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: lock_plot.py RUN_FOLDER OUTPUT.png")
    main(*sys.argv[1:])
