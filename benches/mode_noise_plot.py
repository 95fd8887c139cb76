"""Phase noise by source in the current mode and in vmode, from the compare bench's comparison.json, as a small PNG."""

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
    "vi_source": "vi and source legs",
    "regulator": "vreg, OTA",
    "ladder": "vreg, ladder",
    "pump": "pump",
    "resistor": "filter resistor",
}
MODES = {"current": ("current feed", ["ring_flicker", "ring_white", "bias", "vi_source", "pump", "resistor"]),
         "vmode": ("vmode", list(LABELS))}
COLOURS = dict(zip(LABELS, plt.rcParams["axes.prop_cycle"].by_key()["color"]))


def load(path, corner):
    try:
        with open(path) as handle:
            record = json.load(handle)
    except (OSError, ValueError) as err:
        raise SystemExit(f"mode noise plot: cannot read {path} ({err})")
    for key in ("corner", "run", "freq", "modes", "f_low", "f_high"):
        if key not in record:
            raise SystemExit(f"mode noise plot: {path} has no {key}")
    if record["corner"] != corner:
        raise SystemExit(f"mode noise plot: {path} is a run at {record['corner']}, not {corner}")
    freq = np.asarray(record["freq"], dtype=float)
    if freq.ndim != 1 or freq.size < 2 or not np.all(np.isfinite(freq)) or np.any(np.diff(freq) <= 0):
        raise SystemExit(f"mode noise plot: {path} has a garbled frequency grid")
    for mode, (_, sources) in MODES.items():
        spectra = record["modes"].get(mode, {}).get("spectra")
        if spectra is None:
            raise SystemExit(f"mode noise plot: {path} has no {mode} spectra")
        missing = [name for name in sources if name not in spectra]
        if missing:
            raise SystemExit(f"mode noise plot: {path} lacks the {mode} spectra {', '.join(missing)}")
        for name in sources:
            values = np.asarray(spectra[name], dtype=float)
            if values.shape != freq.shape or not np.all(np.isfinite(values)) or np.any(values < 0):
                raise SystemExit(f"mode noise plot: {mode} spectrum {name} in {path} is garbled")
    return record, freq


def total(record, mode):
    _, sources = MODES[mode]
    return sum(np.asarray(record["modes"][mode]["spectra"][name], dtype=float) for name in sources)


def dbc(density):
    # L(f) = S_phi / 2 in dBc/Hz
    return 10 * np.log10(np.maximum(density / 2, 1e-30))


def plot(records, out, caption):
    figure, grid = plt.subplots(len(records), 2, figsize=(8.0, 3.1 * len(records)), dpi=72, sharex=True,
                                squeeze=False)
    for row, (record, freq) in enumerate(records):
        band = (freq >= record["f_low"] * 0.999) & (freq <= record["f_high"] * 1.001)
        sums = {mode: total(record, mode) for mode in MODES}
        peak = 10 * math.log10(max(max(values[band]) for values in sums.values()) / 2)
        for column, (mode, (title, sources)) in enumerate(MODES.items()):
            axes = grid[row][column]
            for name in sources:
                density = np.asarray(record["modes"][mode]["spectra"][name], dtype=float)
                axes.semilogx(freq[band], dbc(density[band]), color=COLOURS[name], linewidth=1, label=LABELS[name])
            other = "vmode" if mode == "current" else "current"
            axes.semilogx(freq[band], dbc(sums[other][band]), color="0.6", linestyle="--", linewidth=1.5,
                          label=f"sum, {MODES[other][0]}")
            axes.semilogx(freq[band], dbc(sums[mode][band]), "k", linewidth=2, label="sum")
            rj = record["modes"][mode].get("figures", {}).get("rj_ps")
            name = f"{title}, {record['corner']}" + (f", rj {rj:.2f} ps" if rj is not None else "")
            axes.set_title(name, fontsize=9)
            axes.set_ylim(peak - 70, peak + 5)
            axes.grid(True, which="both", alpha=0.3)
            axes.tick_params(labelsize=7)
            if column == 0:
                axes.set_ylabel("L(f) (dBc/Hz)", fontsize=8)
            if row == len(records) - 1:
                axes.set_xlabel("offset frequency (Hz)", fontsize=8)
        for column in range(2):
            grid[0][column].legend(fontsize=6, loc="lower left")
    figure.suptitle(f"Phase noise at 750 MHz by source, locked (estimate)\n{caption}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_folder", help="the signoff sim folder (its --out) of the compare bench")
    parser.add_argument("image")
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--target", required=True, help="the make target of the run")
    parser.add_argument("--commit", required=True, help="the commit the run was made at")
    args = parser.parse_args(argv)

    records = []
    for corner in args.corners:
        path = os.path.join(args.run_folder, "spec", "compare", corner, "comparison.json")
        records.append(load(path, corner))
    os.makedirs(os.path.dirname(os.path.abspath(args.image)), exist_ok=True)
    plot(records, args.image, f"{args.target} at {args.commit}, compare bench at {', '.join(args.corners)}; "
                              "divider and buffers are a 2 ps allowance, not drawn")
    print(f"mode noise plot: drew {args.image}")


if __name__ == "__main__":
    main(sys.argv[1:])
