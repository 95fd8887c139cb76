"""The vmode oscillator fit and the loop model in vmode."""

import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import modelfit  # noqa: E402
from modelfit import F_REF, FitError  # noqa: E402

# vctrl points of every band's curve, from vmid; the compliance range's ends are added
FIT_OFFSETS = (-0.2, -0.08, 0.08, 0.2)
FIT_NAME = "vmode_fit.json"


def fit_vctrl(vmid, vdd):
    """vctrl points of the fit: the compliance range's ends, vmid and FIT_OFFSETS around it."""
    low, high = modelfit.VCTRL_LOW, vdd - modelfit.HEADROOM
    points = {low, high, vmid} | {min(max(vmid + offset, low), high) for offset in FIT_OFFSETS}
    return sorted(points)


def fit_bands(table, vmid):
    """Curves of the model's oscillator from {band: {vctrl: f}} with a point at vmid in every band.

    The curvature a2, a3 is fitted in full in the bands that the search picks for N = 8 and 15 and
    taken linearly between them, as the oscillator has it. Every band then gets its own slope a1 by
    least squares with that curvature. Returns the shape dictionary and the largest misfit of the
    model's curve at any point.
    """
    if sorted(table) != list(range(16)):
        raise FitError(f"the vmode table holds bands {sorted(table)}, not 0 to 15")
    f_vmid = []
    for band in range(16):
        points = table[band]
        at_vmid = [v for v in points if abs(v - vmid) < 1e-6]
        if len(at_vmid) != 1:
            raise FitError(f"band {band} has {len(at_vmid)} points at vmid")
        if len(points) < 3:
            raise FitError(f"band {band} has {len(points)} points, its slope needs 3")
        f_vmid.append(float(points[at_vmid[0]]))
    if np.any(np.diff(f_vmid) <= 0):
        raise FitError("the vmode bands at vmid do not rise with the band")

    searched = sorted({modelfit.search_path(n - 8, lambda band: f_vmid[band]) for n in (8, 15)})
    shapes = {}
    for band in searched:
        points = table[band]
        shapes[band] = modelfit.shape_coefficients(list(points), list(points.values()), vmid, f_vmid[band])
    band_lo, band_hi = searched[0], searched[-1]

    slope, residual = [], 0.0
    for band in range(16):
        _, a2, a3 = modelfit.curvature(band, band_lo, band_hi, shapes[band_lo], shapes[band_hi])
        dv = np.array([v - vmid for v in table[band]])
        ratio = np.array([f / f_vmid[band] for f in table[band].values()])
        rest = ratio - 1 - a2 * dv ** 2 - a3 * dv ** 3
        a1 = float(np.sum(dv * rest) / np.sum(dv * dv))
        slope.append(a1)
        model = 1 + dv * (a1 + dv * (a2 + dv * a3))
        residual = max(residual, float(np.max(np.abs(model / ratio - 1))))
    shape = {"band_lo": band_lo, "band_hi": band_hi, "a_lo": shapes[band_lo], "a_hi": shapes[band_hi],
             "slope": slope}
    return shape, residual


def make_fit(corner, blocks, table, vmid):
    """The vmode fit dictionary, in the current mode's format, from the block fits and the vmode
    table {band: {vctrl: f}} at the same corner. vmid is the bias's own vmid in the vmode deck."""
    shape, residual = fit_bands(table, vmid)
    code = int(np.argmin([abs(current - 21e-6) for current in blocks["icp_a"]]))
    data = {"corner": corner, "mode": "vmode", **blocks, "vmid": vmid,
            "bands": [{"band": band, "vctrl": sorted(table[band]),
                       "freq_hz": [table[band][v] for v in sorted(table[band])]} for band in range(16)],
            "pump_mismatch": blocks["pump_mismatch_by_code"][code], "shape": shape, "shape_residual": residual}
    modelfit.Fit(data)
    return data


def save_fit(folder, data):
    with open(Path(folder) / FIT_NAME, "w") as handle:
        json.dump(data, handle, indent=1)


# loop model in vmode

def model_rows(folder, fit):
    """Cold starts in vmode at N = 8 and 15 and the exhaust cases, under the bring-up code, with
    bandwidth and margin in the band and pump code that the logic chose. Returns the printed
    figures as (name, text) pairs."""
    folder = Path(folder)
    osdi = modelfit.compile_models(folder)
    library = modelfit.build_logic(folder)
    rows = []
    starts = {divide: modelfit.cold_start(folder, fit, osdi, library, divide, name=f"vmode_cold{divide}",
                                          vmode=True) for divide in (8, 15)}
    taken = all(events["vmode_on"] and events["ring_band"] == 15 for events in starts.values())
    rows.append(("vmode_taken", f"{int(taken)}"))
    for divide, events in starts.items():
        band, code = events["band"], events["icp_code"]
        rows.append((f"band{divide}", f"{band}"))
        rows.append((f"icp{divide}_code", f"{code}"))
        expected = modelfit.logic_icp_code(band, divide, vmode=True)
        if code != expected:
            rows.append((f"# N = {divide}: pump code {code} against {expected} in the vmode table", None))
        try:
            vctrl = fit.lock_voltage(band, divide * F_REF)
        except FitError as error:
            rows.append((f"# N = {divide}: {error}", None))
            continue
        kvco = fit.kvco(band, vctrl)
        f_c, margin = modelfit.crossover(fit.icp_a[code], kvco, divide, fit.r, fit.c1, fit.c2)
        rows += [(f"vlock{divide}_v", f"{vctrl:.4f}"), (f"kvco{divide}_mhz_per_v", f"{kvco / 1e6:.2f}"),
                 (f"icp{divide}_ua", f"{fit.icp_a[code] * 1e6:.2f}"), (f"bw{divide}_mhz", f"{f_c / 1e6:.3f}"),
                 (f"pm{divide}_deg", f"{margin:.2f}")]
        if modelfit.locked_cleanly(events):
            rows.append((f"lock{divide}_us", f"{(events['lock_seen'] - events['rst_n']) * 1e6:.3f}"))
        else:
            rows.append((f"# N = {divide}: no lock from the bring-up code within "
                         f"{modelfit.COLD_STOP * 1e6:.0f} us ({events})", None))

    exhausts = {}
    for case, (divide, scale) in modelfit.exhaust_scales(fit).items():
        exhausts[case] = modelfit.cold_start(folder, fit, osdi, library, divide, scale,
                                             name=f"vmode_exhaust_{case}", vmode=True)
        rows.append((f"exhaust_{case}_reported", f"{int(modelfit.failure_reported(exhausts[case]))}"))
    summary = modelfit.bringup_figures(starts, exhausts)
    if summary["lock_us"] is not None:
        rows.append(("lock_us", f"{summary['lock_us']:.3f}"))
    rows.append(("fw_locked", f"{summary['fw_locked'] if taken else 0}"))
    rows.append(("fw_exhaust_reported",
                 f"{summary['fw_exhaust_reported'] if all(e['vmode_on'] for e in exhausts.values()) else 0}"))
    return rows
