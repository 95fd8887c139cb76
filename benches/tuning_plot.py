"""Tuning bench (ring frequency over band and vctrl at one corner) and its plot over tt, ss and ff."""

import argparse
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES))
sys.path.insert(0, str(BENCHES.parent / "model"))

import measure  # noqa: E402
import modelfit  # noqa: E402
import ring  # noqa: E402
import spicerun  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

BANDS = [0, 3, 7, 11, 15]
VCTRL_POINTS = 9
CORNERS = ["tt", "ss", "ff"]
RECORD = "tuning.json"
OUTPUT_MHZ = (400, 750)


class TuningError(ValueError):
    pass


# bench, under signoff sim

def netlist_source(netlist_path):
    """Whether the ring comes into the run as its extraction or its schematic, from signoff's label
    above the ring's subcircuit."""
    try:
        text = Path(netlist_path).read_text(errors="replace")
    except OSError as error:
        raise TuningError(f"cannot read the netlist {netlist_path} ({error.strerror})")
    if re.search(r"^\* ring_osc, extracted\b", text, re.M):
        return "extracted layout"
    if re.search(r"^\* ring_osc\s*$", text, re.M):
        return "schematic"
    raise TuningError(f"{netlist_path} does not say how ring_osc was made")


def vctrl_points(vdd):
    return [float(value) for value in np.linspace(ring.VCTRL_LOW, vdd - 0.5, VCTRL_POINTS)]


def record(corner, vdd, temp, source, vctrl, frequencies):
    """The run's points as they go to tuning.json, frequencies keyed by (band, vctrl) in Hz."""
    return {"bench": "tuning", "corner": corner, "vdd": vdd, "temp": temp, "source": source,
            "bands": BANDS, "vctrl": vctrl,
            "f_mhz": [[frequencies[(band, value)] / 1e6 for value in vctrl] for band in BANDS]}


def bench():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise TuningError("SIGNOFF_DIR is not set (run the bench through signoff sim)")
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    source = netlist_source(os.environ.get("SIGNOFF_NETLIST", ""))

    vctrl = vctrl_points(vdd)
    points = [(band, value) for band in BANDS for value in vctrl]
    results = ring.run_points(points, vdd, temp, folder, "tuning")
    frequencies = {point: result["f"] for point, result in zip(points, results)}

    data = record(corner, vdd, temp, source, vctrl, frequencies)
    with open(os.path.join(folder, RECORD), "w") as handle:
        json.dump(data, handle, indent=1)
    for band, row in zip(BANDS, data["f_mhz"]):
        print(f"# band {band:2d}: {row[0]:7.1f} to {row[-1]:7.1f} MHz")
    print(f"f_min_mhz = {min(min(row) for row in data['f_mhz']):.1f}")
    print(f"f_max_mhz = {max(max(row) for row in data['f_mhz']):.1f}")
    print(f"# ring from the {source}, points in {os.path.join(folder, RECORD)}")


# plot

def load(path):
    """One corner's tuning.json, checked."""
    try:
        with open(path) as handle:
            data = json.load(handle)
    except OSError as error:
        raise TuningError(f"cannot read {path} ({error.strerror})")
    except ValueError as error:
        raise TuningError(f"{path} is not JSON ({error})")
    if not isinstance(data, dict):
        raise TuningError(f"{path} holds no record")
    for key in ("corner", "vdd", "temp", "source", "bands", "vctrl", "f_mhz"):
        if key not in data:
            raise TuningError(f"{path} has no {key}")
    try:
        vctrl = np.asarray(data["vctrl"], dtype=float)
        freq = np.asarray(data["f_mhz"], dtype=float)
    except (TypeError, ValueError):
        raise TuningError(f"{path}: vctrl or f_mhz is not numeric")
    if vctrl.ndim != 1 or vctrl.size < 2 or np.any(np.diff(vctrl) <= 0):
        raise TuningError(f"{path}: vctrl must rise over at least two points")
    if freq.shape != (len(data["bands"]), vctrl.size):
        raise TuningError(f"{path}: f_mhz is {freq.shape}, need {len(data['bands'])} bands by {vctrl.size} points")
    if not np.all(np.isfinite(freq)) or np.any(freq <= 0):
        raise TuningError(f"{path}: f_mhz holds a value that is not a positive frequency")
    data["vctrl"], data["f_mhz"] = vctrl, freq
    return data


def load_corners(run_folder, corners=CORNERS):
    """The tuning records of a signoff sim folder (its --out), one a corner, in the order given."""
    runs = []
    for corner in corners:
        path = Path(run_folder) / "spec" / "tuning" / corner / RECORD
        data = load(path)
        if data["corner"] != corner:
            raise TuningError(f"{path} is a run at {data['corner']}, not {corner}")
        runs.append(data)
    return runs


def draw(runs, target, caption):
    figure, axes = plt.subplots(1, len(runs), figsize=(7.0, 3.8), dpi=100, sharey=True)
    for panel, data in zip(np.atleast_1d(axes), runs):
        for band, row in zip(data["bands"], data["f_mhz"]):
            panel.plot(data["vctrl"], row, marker="o", markersize=2.5, linewidth=1, label=f"band {band}")
        panel.axvline(modelfit.VMID_RATIO * data["vdd"], color="grey", linestyle=":", linewidth=1)
        panel.axhspan(*OUTPUT_MHZ, color="tab:green", alpha=0.1)
        panel.set_title(f"{data['corner']}, {data['vdd']:.2f} V, {data['temp']:g} °C", fontsize=9)
        panel.set_xlabel("vctrl (V)", fontsize=8)
        panel.tick_params(labelsize=7)
        panel.grid(True, linewidth=0.3)
    first = np.atleast_1d(axes)[0]
    first.set_ylabel("ring frequency (MHz)", fontsize=8)
    first.legend(fontsize=6, loc="upper left")
    sources = sorted({data["source"] for data in runs})
    figure.suptitle(f"Ring tuning ({' and '.join(sources)}), vmid dotted, 400 to 750 MHz shaded", fontsize=9)
    figure.text(0.5, 0.01, caption, ha="center", va="bottom", fontsize=7, color="dimgrey")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)
    plt.close(figure)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    modes = parser.add_subparsers(dest="mode", required=True)
    modes.add_parser("bench", help="simulate one corner under signoff sim")
    plot = modes.add_parser("plot", help="draw the three corners of a run")
    plot.add_argument("run_folder", help="the signoff sim folder (its --out) of the tuning bench")
    plot.add_argument("image")
    plot.add_argument("--target", required=True, help="the make target of the run")
    plot.add_argument("--commit", required=True, help="the commit the run was made at")
    args = parser.parse_args(argv)

    if args.mode == "bench":
        bench()
        return
    runs = load_corners(args.run_folder)
    draw(runs, args.image, f"{args.target} at {args.commit}")
    print(f"tuning plot: drew {args.image} from {args.run_folder}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (TuningError, spicerun.SimulationError, measure.MeasureError) as error:
        sys.exit(f"tuning: {error}")
