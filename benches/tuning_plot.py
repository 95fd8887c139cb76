"""Generates doc/img/tuning_tt.png, the ring's tuning curves at tt from the schematic."""

import os
import sys

import numpy as np

BENCHES = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, BENCHES)

import ring  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(BENCHES)
FOLDER = os.path.join(ROOT, "build", "tuning_plot")
IMAGE = os.path.join(ROOT, "doc", "img", "tuning_tt.png")
PDK_LIB = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "sky130A", "libs.tech", "combined", "sky130.lib.spice")
CELLS = ["bias", "vi", "ring_osc", "buffer", "div23"]

VDD = 1.8
TEMP = 27
BANDS = [0, 3, 7, 11, 15]
VCTRL_POINTS = 6


def main():
    includes = "\n".join([f'.lib "{PDK_LIB}" tt'] +
                         [f'.include "{os.path.join(ROOT, "spice", cell + ".spice")}"' for cell in CELLS])
    vctrl = np.linspace(ring.VCTRL_LOW, VDD - 0.5, VCTRL_POINTS)
    points = [(band, float(value)) for band in BANDS for value in vctrl]
    results = ring.run_points(points, VDD, TEMP, FOLDER, "tuning", includes=includes)
    table = dict(zip(points, results))

    figure, axes = plt.subplots(figsize=(5.5, 3.8), dpi=100)
    for band in BANDS:
        axes.plot(vctrl, [table[(band, float(value))]["f"] / 1e6 for value in vctrl],
                  marker="o", markersize=3, label=f"band {band}")
    axes.axvline(0.486 * VDD, color="grey", linestyle=":", linewidth=1)
    axes.axhspan(400, 750, color="tab:green", alpha=0.08)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("ring frequency (MHz)")
    axes.set_title("Tuning at tt, 1.8 V, 27 C (schematic)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="upper left")
    figure.tight_layout()
    os.makedirs(os.path.dirname(IMAGE), exist_ok=True)
    figure.savefig(IMAGE)
    print(f"wrote {IMAGE}")


if __name__ == "__main__":
    try:
        main()
    except (ring.spicerun.SimulationError, ring.measure.MeasureError) as error:
        raise SystemExit(f"tuning plot failed: {error}")
