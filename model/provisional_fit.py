#!/usr/bin/env python3
"""Provisional fit file from the ring bench's printed table, until the model bench writes fit.json.

Each band gets three points: vctrl = 0.45 V and vdd - 0.5 V as measured, and vmid, where only
bands 0 and 15 are measured. For the bands between, f(vmid) sits at the same fraction of the
band's span on a log scale, taken linearly across the bands between band 0's and band 15's.
"""

import argparse
import json
import math
import re
import sys

VCTRL_LOW = 0.45
BANDS = 16

# pump code step and filter as designed, for the table generators
ICP_A = [(8 + 2 * code) * 1e-6 for code in range(16)]
R_OHM = 24e3
C1_F = 20e-12
C2_F = 0.5e-12
PFD_RESET_S = 210e-12


class RingLogError(ValueError):
    pass


def parse_ring_log(text):
    bands = {}
    figures = {}
    for line in text.splitlines():
        band = re.match(r"^# band\s+(\d+):\s+([0-9.]+) to\s+([0-9.]+) MHz\s*$", line)
        if band:
            bands[int(band.group(1))] = (float(band.group(2)) * 1e6, float(band.group(3)) * 1e6)
            continue
        figure = re.match(r"^(f0_vmid_mhz|f15_vmid_mhz)\s*=\s*([0-9.eE+-]+)\s*$", line)
        if figure:
            figures[figure.group(1)] = float(figure.group(2)) * 1e6
    if sorted(bands) != list(range(BANDS)):
        raise RingLogError(f"ring log holds bands {sorted(bands)}, not 0 to 15")
    for key in ("f0_vmid_mhz", "f15_vmid_mhz"):
        if key not in figures:
            raise RingLogError(f"ring log has no {key}")
    return bands, figures["f0_vmid_mhz"], figures["f15_vmid_mhz"]


def build_fit(bands, f0_vmid, f15_vmid, vdd=1.8, temp=27, corner="tt"):
    vmid = round(0.486 * vdd, 4)
    vctrl_high = round(vdd - 0.5, 4)

    def share(band, f_vmid):
        low, high = bands[band]
        if not low < f_vmid < high:
            raise RingLogError(f"band {band}: f(vmid) {f_vmid / 1e6:.1f} MHz is outside its span")
        return math.log(f_vmid / low) / math.log(high / low)

    share0 = share(0, f0_vmid)
    share15 = share(15, f15_vmid)
    entries = []
    for band in range(BANDS):
        low, high = bands[band]
        if not high > low:
            raise RingLogError(f"band {band}: frequency does not rise with vctrl")
        fraction = share0 + (share15 - share0) * band / (BANDS - 1)
        middle = low * (high / low) ** fraction
        entries.append({"band": band, "vctrl": [VCTRL_LOW, vmid, vctrl_high], "freq_hz": [low, middle, high]})
    return {
        "generated_by": "model/provisional_fit.py from the ring bench's table at tt (provisional)",
        "corner": corner, "vdd": vdd, "temp": temp, "vmid": vmid,
        "vctrl_low": VCTRL_LOW, "vctrl_high": vctrl_high,
        "bands": entries, "icp_a": ICP_A, "pump_mismatch": 0.0,
        "r_ohm": R_OHM, "c1_f": C1_F, "c2_f": C2_F, "pfd_reset_s": PFD_RESET_S,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("ring_log", help="the ring bench's output (command.log of its run folder)")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        with open(args.ring_log) as handle:
            bands, f0_vmid, f15_vmid = parse_ring_log(handle.read())
        fit = build_fit(bands, f0_vmid, f15_vmid)
    except (OSError, RingLogError) as err:
        sys.exit(f"provisional_fit: {err}")
    with open(args.output, "w") as handle:
        json.dump(fit, handle, indent=1)
        handle.write("\n")


if __name__ == "__main__":
    main()
