"""Phase noise by source from a jitter run's phase_noise.json, as a small PNG."""

import argparse
import json
import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

LABELS = {
    "ring_flicker": "ring, flicker",
    "ring_white": "ring, white",
    "bias": "bias",
    "vi_source": "vi and source",
    "pump": "pump",
    "resistor": "filter resistor",
}


def load(path):
    try:
        with open(path) as handle:
            record = json.load(handle)
    except (OSError, ValueError) as err:
        raise SystemExit(f"phase noise plot: cannot read {path} ({err})")
    for key in ("corner", "run", "freq", "spectra", "f_low", "f_high"):
        if key not in record:
            raise SystemExit(f"phase noise plot: {path} has no {key}")
    freq = np.asarray(record["freq"], dtype=float)
    missing = [name for name in LABELS if name not in record["spectra"]]
    if missing:
        raise SystemExit(f"phase noise plot: {path} lacks the spectra {', '.join(missing)}")
    for name in LABELS:
        values = np.asarray(record["spectra"][name], dtype=float)
        if values.shape != freq.shape or not np.all(np.isfinite(values)) or np.any(values < 0):
            raise SystemExit(f"phase noise plot: spectrum {name} is garbled")
    return record, freq


def plot(record, freq, out, caption=None):
    band = (freq >= record["f_low"] * 0.999) & (freq <= record["f_high"] * 1.001)
    figure, axes = plt.subplots(figsize=(6.0, 3.8), dpi=90)
    total = np.zeros(freq.size)
    for name, label in LABELS.items():
        density = np.asarray(record["spectra"][name], dtype=float)
        total += density
        # L(f) = S_phi / 2 in dBc/Hz
        axes.semilogx(freq[band], 10 * np.log10(np.maximum(density[band] / 2, 1e-30)), label=label)
    axes.semilogx(freq[band], 10 * np.log10(total[band] / 2), "k", linewidth=2, label="sum")

    figures = record.get("figures", {})
    title = f"Phase noise at 750 MHz, {record['corner']} (model, estimate)"
    if "rj_ps" in figures:
        title += f", rj {figures['rj_ps']:.2f} ps"
    axes.set_title(f"{title}\n{caption or record['run']}", fontsize=9)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.grid(True, which="both", alpha=0.3)
    peak = 10 * math.log10(max(total[band]) / 2)
    axes.set_ylim(peak - 70, peak + 5)
    axes.legend(fontsize=7, loc="lower left")
    if "rj_divider_ps" in figures:
        axes.text(0.99, 0.97, f"divider and buffers: {figures['rj_divider_ps']:.1f} ps allowance, not drawn",
                  transform=axes.transAxes, ha="right", va="top", fontsize=7)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_folder", help="the signoff sim folder (its --out) of the model bench")
    parser.add_argument("image")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--target", required=True, help="the make target of the run")
    parser.add_argument("--commit", required=True, help="the commit the run was made at")
    args = parser.parse_args(argv)

    path = os.path.join(args.run_folder, "spec", "model", args.corner, "phase_noise.json")
    record, freq = load(path)
    if record["corner"] != args.corner:
        raise SystemExit(f"phase noise plot: {path} is a run at {record['corner']}, not {args.corner}")
    os.makedirs(os.path.dirname(os.path.abspath(args.image)), exist_ok=True)
    plot(record, freq, args.image, f"{args.target} at {args.commit}, {record['run']}")
    print(f"phase noise plot: drew {args.image} from {path}")


if __name__ == "__main__":
    main(sys.argv[1:])
