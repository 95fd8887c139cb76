"""Cold start from reset to lock under the bring-up code, drawn from a model bench run."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import modelfit  # noqa: E402
import spicerun  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

DIVIDE = 15
BAND_BITS = ["b3", "b2", "b1", "b0"]
ICP_BITS = ["c3", "c2", "c1", "c0"]
COLUMNS = ["v(vctrl)"] + [f"v({pin}_a)" for pin in modelfit.WATCHED + modelfit.CODES]

# event, label, colour, line style
MARKERS = [
    ("rst_n", "reset released", "black", "--"),
    ("lock", "lock (logic)", "tab:green", ":"),
    ("lock_seen", "lock seen (bring-up code)", "tab:red", "-"),
    ("fw_done", "bring-up code done", "tab:purple", "-."),
    ("cal_fail", "cal_fail", "tab:orange", "--"),
    ("fw_fail", "fw_fail", "tab:brown", "--"),
]


class ColdStartError(ValueError):
    pass


def read(path):
    """The cold start's vctrl, events (first rise of each watched pin, None if never) and code traces."""
    try:
        wave = modelfit.read_wave(path, COLUMNS)
    except spicerun.SimulationError as error:
        raise ColdStartError(str(error))
    time = wave["time"]
    events = {pin: modelfit.first_rise(time, wave[f"v({pin}_a)"]) for pin in modelfit.WATCHED}
    return {"time": time, "vctrl": wave["v(vctrl)"], "events": events,
            "band": code_trace(wave, BAND_BITS), "icp_code": code_trace(wave, ICP_BITS)}


def code_trace(wave, pins):
    """A code over time from its bit columns, most significant first."""
    code = np.zeros(wave["time"].size, dtype=int)
    for pin in pins:
        code = 2 * code + (wave[f"v({pin}_a)"] > 0.5)
    return code


def lock_time(events):
    """Time from the reset's release to the bring-up code seeing lock (s), as the model bench counts it."""
    if events["rst_n"] is None:
        raise ColdStartError("the reset was never released")
    if not modelfit.locked_cleanly(events):
        seen = ", ".join(f"{pin} at {value * 1e6:.3f} us" for pin, value in events.items() if value is not None)
        raise ColdStartError(f"no clean lock ({seen or 'no event'})")
    if events["lock_seen"] < events["rst_n"]:
        raise ColdStartError("lock_seen rose before the reset was released")
    return events["lock_seen"] - events["rst_n"]


def draw(start, lock, target, corner, caption):
    time_us = start["time"] * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 4.2), dpi=100, sharex=True,
                                         gridspec_kw={"height_ratios": [2.2, 1]})
    top.plot(time_us, start["vctrl"], linewidth=0.8, color="tab:blue")
    for pin, label, colour, style in MARKERS:
        at = start["events"][pin]
        if at is not None:
            for axes in (top, bottom):
                axes.axvline(at * 1e6, color=colour, linestyle=style, linewidth=0.9,
                             label=label if axes is top else None)
    reset, seen = start["events"]["rst_n"] * 1e6, start["events"]["lock_seen"] * 1e6
    level = float(np.max(start["vctrl"])) * 1.05
    top.annotate("", xy=(seen, level), xytext=(reset, level),
                 arrowprops={"arrowstyle": "<->", "linewidth": 0.8})
    top.text(0.5 * (reset + seen), level, f"lock in {lock * 1e6:.2f} µs", ha="center", va="bottom", fontsize=8)
    top.set_ylim(top.get_ylim()[0], level * 1.12)
    top.set_ylabel("vctrl (V)", fontsize=8)
    top.legend(fontsize=6, loc="lower right")
    top.set_title(f"Cold start at {corner}, N = {DIVIDE}, reset to lock (model, bring-up code)\n{caption}",
                  fontsize=8)

    bottom.step(time_us, start["band"], where="post", linewidth=0.9, label="band")
    bottom.step(time_us, start["icp_code"], where="post", linewidth=0.9, label="pump code")
    bottom.set_ylim(-0.5, 15.5)
    bottom.set_yticks([0, 5, 10, 15])
    bottom.set_ylabel("code", fontsize=8)
    bottom.set_xlabel("time (µs)", fontsize=8)
    bottom.legend(fontsize=6, loc="lower right")
    # the trace stays flat after the last event, so the time axis stops a little past it
    last = max(at for at in start["events"].values() if at is not None) * 1e6
    bottom.set_xlim(0, min(time_us[-1], 1.25 * last))
    for axes in (top, bottom):
        axes.tick_params(labelsize=7)
        axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)
    plt.close(figure)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_folder", help="the signoff sim folder (its --out) of the model bench")
    parser.add_argument("image")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--target", required=True, help="the make target of the run")
    parser.add_argument("--commit", required=True, help="the commit the run was made at")
    args = parser.parse_args(argv)

    path = Path(args.run_folder) / "spec" / "model" / args.corner / f"cold{DIVIDE}.txt"
    start = read(path)
    try:
        lock = lock_time(start["events"])
    except ColdStartError as error:
        raise ColdStartError(f"{path}: {error}")
    draw(start, lock, args.image, args.corner, f"{args.target} at {args.commit}, model bench at {args.corner}")
    print(f"cold start plot: lock {lock * 1e6:.3f} us after reset, drew {args.image} from {path}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except ColdStartError as error:
        sys.exit(f"cold start plot: {error}")
