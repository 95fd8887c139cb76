"""Behavioural loop model: block fits at the corner, loop gain, and the model deck."""

import fcntl
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
from bias import VMID_RATIO  # noqa: E402
import pfd_late  # noqa: E402
import ring  # noqa: E402
import spicerun  # noqa: E402
import stimulus  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = ("vco", "pump", "filter")

F_REF = 50e6
T_REF = 1 / F_REF
N_RANGE = range(8, 16)
VCTRL_LOW = 0.45
HEADROOM = 0.5
COUNT_CYCLES = 32
ICP_CODES = range(16)

# vctrl points in the bands that N = 8 and 15 pick, besides vmid itself
SHAPE_OFFSETS = (-0.2, -0.08, 0.08, 0.2)
SLOPE_OFFSET = 0.08

# Four ring periods a point moved the fitted gain by under 1%, but at ff they bent band 15's
# extrapolated curve enough for the saturated exhaust case to lock, so the fit counts six.
FIT_CYCLES = 6

PFD_OFFSETS = (0.0, -20e-12, 20e-12)
PFD_CYCLE = 20e-9
PFD_FIRST = 1e-9
# The first cycle starts from the operating point and is left out. The second is measured, and the run
# ends once its pulses and late taps are over, since cycles after it repeat it to 0.07 ps.
PFD_TAIL = 3e-9

AC_POINTS = (1e3, 1e6, 1e9)

# Pump currents over vctrl, at one code and as fractions of their value at vmid. The points below vmid
# are absolute and those above it sit below vdd, densest near vdd - 0.4 V, where the top-start case
# begins and where the DN side of cp_gm ran out of headroom at -40 C.
PUMP_TABLE_CODE = 6
PUMP_TABLE_LOW = (0.0, 0.15, 0.3, 0.45)
PUMP_TABLE_HIGH = (0.6, 0.5, 0.45, 0.4, 0.35, 0.3, 0.2, 0.1, 0.0)
PUMP_TABLE_SIZE = len(PUMP_TABLE_LOW) + 1 + len(PUMP_TABLE_HIGH)


class FitError(ValueError):
    pass


# tuning curve

def shape_coefficients(vctrl, freq, vmid, f_vmid):
    """Least-squares a1..a3 of f / f_vmid - 1 = a1 dv + a2 dv^2 + a3 dv^3, with the vmid point held exactly."""
    v = np.asarray(vctrl, dtype=float)
    f = np.asarray(freq, dtype=float)
    if v.size != f.size or v.ndim != 1:
        raise FitError("vctrl and frequency lists differ in length")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(f))) or np.any(f <= 0) or not f_vmid > 0:
        raise FitError("tuning points must be finite and positive")
    dv = v - vmid
    use = np.abs(dv) > 1e-6
    if np.count_nonzero(use) < 3:
        raise FitError(f"{np.count_nonzero(use)} tuning points off vmid, the cubic needs 3")
    basis = np.column_stack([dv[use], dv[use] ** 2, dv[use] ** 3])
    coefficients, *_ = np.linalg.lstsq(basis, f[use] / f_vmid - 1, rcond=None)
    return [float(c) for c in coefficients]


def curvature(band, band_lo, band_hi, a_lo, a_hi):
    """Shape coefficients at band, taken linearly between the two fitted bands and held outside them."""
    weight = min(max((band - band_lo) / (band_hi - band_lo), 0.0), 1.0) if band_hi > band_lo else 0.0
    return [lo + weight * (hi - lo) for lo, hi in zip(a_lo, a_hi)]


def slope_from_point(f_vmid, vctrl, freq, vmid, a2, a3):
    """a1 of a band from its vmid point and one more, with the curvature a2, a3 given."""
    dv = vctrl - vmid
    if abs(dv) < 1e-3 or not (f_vmid > 0 and freq > 0):
        raise FitError(f"slope point at {vctrl} V, {freq} Hz is unusable")
    return (freq / f_vmid - 1 - a2 * dv * dv - a3 * dv ** 3) / dv


class Fit:
    """The fitted model of one corner, read from the fit.json dictionary.

    frequency(band, vctrl) and kvco(band, vctrl) give the ring frequency (Hz) and its slope (Hz/V)
    as the model's oscillator has them. search_band(n) is the logic's search at vmid for N = 8 + n,
    lock_voltage(band, f_target) the vctrl at which that band gives f_target, and
    operating_point(n) both of them with Kvco and the pump code there.
    """

    def __init__(self, data):
        try:
            self.data = data
            self.vdd = float(data["vdd"])
            self.vmid = float(data["vmid"])
            self.v_low = float(data["vctrl_low"])
            self.v_high = float(data["vctrl_high"])
            self.partial = bool(data.get("partial", False))
            self.f_vmid = [None] * 16
            for entry in data["bands"]:
                index = int(entry["band"])
                if not 0 <= index < 16 or self.f_vmid[index] is not None:
                    raise FitError(f"band {entry['band']} out of range or repeated")
                v, f = np.asarray(entry["vctrl"], dtype=float), np.asarray(entry["freq_hz"], dtype=float)
                if v.size != f.size or v.size == 0 or np.any(np.diff(v) <= 0):
                    raise FitError(f"band {index}: vctrl must be ascending and match freq_hz")
                at_vmid = np.nonzero(np.abs(v - self.vmid) < 1e-6)[0]
                if at_vmid.size != 1:
                    raise FitError(f"band {index} has no point at vmid")
                self.f_vmid[index] = float(f[at_vmid[0]])
            missing = [band for band, f in enumerate(self.f_vmid) if f is None]
            if missing and not self.partial:
                raise FitError(f"bands {missing} missing from the fit")
            shape = data["shape"]
            self.band_lo, self.band_hi = int(shape["band_lo"]), int(shape["band_hi"])
            self.a_lo = [float(x) for x in shape["a_lo"]]
            self.a_hi = [float(x) for x in shape["a_hi"]]
            self.slope = [None if x is None else float(x) for x in shape["slope"]]
            self.icp_a = [float(x) for x in data["icp_a"]]
            if len(self.icp_a) != 16 or min(self.icp_a) <= 0:
                raise FitError("icp_a needs 16 positive currents")
            self.r = float(data["r_ohm"])
            self.c1 = float(data["c1_f"])
            self.c2 = float(data["c2_f"])
            self.reset = float(data["pfd_reset_s"])
            self.mismatch = float(data["pump_mismatch"])
            self.late = [float(x) for x in data["pfd_late_s"]]
            self.pump_table = self._pump_table(data.get("pump_table"))
        except (KeyError, TypeError, ValueError) as error:
            if isinstance(error, FitError):
                raise
            raise FitError(f"fit data incomplete or garbled: {error!r}")
        if len(self.a_lo) != 3 or len(self.a_hi) != 3 or len(self.slope) != 16:
            raise FitError("shape needs three coefficients at each end and a slope for every band")
        for band in (self.band_lo, self.band_hi):
            if not 0 <= band < 16 or self.f_vmid[band] is None or self.slope[band] is None:
                raise FitError(f"shape band {band} has no fitted curve")
        if not (self.r > 0 and self.c1 > 0 and self.c2 > 0 and self.reset > 0):
            raise FitError("filter and reset values must be positive")
        if len(self.late) != 2 or min(self.late) <= 0:
            raise FitError("pfd_late_s needs the ref and fb tap delays")

    def _pump_table(self, table):
        """The fitted table, or for a fit without one a pump that is full everywhere but at the rail it can't push past."""
        if table is None:
            vctrl = pump_table_vctrl(self.vdd)
            full = [1.0] * PUMP_TABLE_SIZE
            return {"vctrl": vctrl, "up": full[:-1] + [0.0], "dn": [0.0] + full[1:]}
        vctrl, up, dn = ([float(x) for x in table[key]] for key in ("vctrl", "up", "dn"))
        if not (len(vctrl) == len(up) == len(dn) == PUMP_TABLE_SIZE) or np.any(np.diff(vctrl) <= 0):
            raise FitError(f"pump_table needs {PUMP_TABLE_SIZE} ascending points")
        if min(up + dn) < 0 or not all(math.isfinite(x) for x in up + dn):
            raise FitError("pump_table shares must be finite and not negative")
        return {"vctrl": vctrl, "up": up, "dn": dn}

    @classmethod
    def load(cls, path):
        try:
            with open(path) as handle:
                return cls(json.load(handle))
        except (OSError, json.JSONDecodeError) as error:
            raise FitError(f"cannot read fit {path}: {error}")

    def at_vmid(self, band):
        if not 0 <= band < 16 or self.f_vmid[band] is None:
            raise FitError(f"band {band} was not fitted")
        return self.f_vmid[band]

    def _coefficients(self, band):
        self.at_vmid(band)
        if self.slope[band] is None:
            raise FitError(f"band {band} has no fitted slope")
        _, a2, a3 = curvature(band, self.band_lo, self.band_hi, self.a_lo, self.a_hi)
        return self.slope[band], a2, a3

    def frequency(self, band, vctrl):
        a1, a2, a3 = self._coefficients(band)
        dv = min(max(vctrl, self.v_low), self.v_high) - self.vmid
        return self.at_vmid(band) * (1 + dv * (a1 + dv * (a2 + dv * a3)))

    def kvco(self, band, vctrl):
        if not self.v_low <= vctrl <= self.v_high:
            return 0.0
        a1, a2, a3 = self._coefficients(band)
        dv = vctrl - self.vmid
        return self.f_vmid[band] * (a1 + 2 * a2 * dv + 3 * a3 * dv * dv)

    def search_band(self, n):
        """The logic's band search at vmid for N = 8 + n (see search_path)."""
        return search_path(n, self.at_vmid)

    def lock_voltage(self, band, f_target):
        """vctrl at which band gives f_target, by bisection over the compliance range."""
        low, high = self.v_low, self.v_high
        f_low, f_high = self.frequency(band, low) - f_target, self.frequency(band, high) - f_target
        if f_low * f_high > 0:
            raise FitError(f"band {band} does not reach {f_target / 1e6:.2f} MHz inside "
                           f"{low:.3f} to {high:.3f} V")
        for _ in range(60):
            middle = 0.5 * (low + high)
            f_middle = self.frequency(band, middle) - f_target
            if f_middle * f_low > 0:
                low, f_low = middle, f_middle
            else:
                high = middle
        return 0.5 * (low + high)

    def operating_point(self, n, icp_code=None):
        """Band of the fit's search, lock voltage, Kvco and the logic's pump code for N = 8 + n."""
        divide = 8 + n
        band = self.search_band(n)
        v_lock = self.lock_voltage(band, divide * F_REF)
        kvco = self.kvco(band, v_lock)
        if icp_code is None:
            icp_code = logic_icp_code(band, divide)
        return {"n": divide, "band": band, "vctrl": v_lock, "kvco": kvco, "icp_code": icp_code,
                "icp": self.icp_a[icp_code]}


def search_path(n, at_vmid):
    """The logic's band search at vmid for N = 8 + n, on counts of fb edges over 32 reference cycles.

    at_vmid(band) gives a band's frequency at vmid and is asked only for the bands that the search
    counts. A trial bit is kept while the count is at most 32. The result and the band above are
    then counted again and the band above is kept only if its count is strictly nearer 32. Counts
    are taken as the nearest whole number, so a band within half an edge of a tie can come out
    either way in the logic itself.
    """
    divide = 8 + n

    def count(band):
        return round(COUNT_CYCLES * at_vmid(band) / (divide * F_REF))

    band = 0
    for bit in (8, 4, 2, 1):
        if count(band | bit) <= COUNT_CYCLES:
            band |= bit
    if band < 15 and abs(count(band + 1) - COUNT_CYCLES) < abs(count(band) - COUNT_CYCLES):
        band += 1
    return band


# loop gain

def open_loop_gain(frequency, icp, kvco, divide, r, c1, c2, t_ref=T_REF):
    """Open-loop gain of the charge-pump loop at frequency (Hz), with the PFD's half-period sampling delay."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    impedance = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
    return icp * kvco * impedance / (divide * s) * np.exp(-s * t_ref / 2)


def crossover(icp, kvco, divide, r, c1, c2, t_ref=T_REF):
    """Unity-gain frequency (Hz) and phase margin (degrees) of the open-loop gain."""
    for name, value in (("icp", icp), ("kvco", kvco), ("divide", divide), ("r", r), ("c1", c1), ("c2", c2)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise FitError(f"{name} = {value!r} must be a positive number")

    def magnitude(f):
        return abs(open_loop_gain(f, icp, kvco, divide, r, c1, c2, t_ref))

    # |G| falls monotonically for this network, so bisect on a log scale
    low, high = 1e2, 1e10
    if magnitude(low) < 1 or magnitude(high) > 1:
        raise FitError("no unity-gain crossing between 100 Hz and 10 GHz")
    for _ in range(100):
        middle = math.sqrt(low * high)
        if magnitude(middle) > 1:
            low = middle
        else:
            high = middle
    f_c = math.sqrt(low * high)
    phase = np.angle(open_loop_gain(f_c, icp, kvco, divide, r, c1, c2, t_ref), deg=True)
    margin = 180 + float(phase)
    if margin > 180:
        margin -= 360
    return f_c, margin


# filter values from small-signal admittance

def filter_from_admittance(points):
    """R, C1 and C2 from the admittance Y(f) seen at vctrl: [(f, Y), ...] with one point well below
    the zero, one near it and one far above the pole."""
    if len(points) < 3:
        raise FitError("filter fit needs three admittance points")
    points = sorted((float(f), complex(y)) for f, y in points)
    for f, y in points:
        if not (f > 0 and math.isfinite(y.real) and math.isfinite(y.imag)):
            raise FitError(f"bad admittance point at {f} Hz")
    (f_low, y_low), (f_mid, y_mid), (f_high, y_high) = points[0], points[len(points) // 2], points[-1]
    w_low, w_mid, w_high = (2 * math.pi * f for f in (f_low, f_mid, f_high))
    if y_low.imag <= 0 or y_high.real <= 0:
        raise FitError("admittance is not that of a series RC with a shunt C")

    total = y_low.imag / w_low
    c2 = 0.0
    r = c1 = None
    for _ in range(20):
        series = 1 / (y_mid - 1j * w_mid * c2)
        r = series.real
        c1 = -1 / (w_mid * series.imag)
        c2 = y_high.imag / w_high - c1 / (1 + (w_high * r * c1) ** 2)
    if not (r > 0 and c1 > 0 and c2 > 0):
        raise FitError(f"filter fit gave R = {r}, C1 = {c1}, C2 = {c2}")
    if abs((c1 + c2) / total - 1) > 0.05:
        raise FitError(f"C1 + C2 = {c1 + c2:.3e} F disagrees with the low-frequency {total:.3e} F")
    return r, c1, c2


# block runs

def environment():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        raise spicerun.SimulationError(f"SIGNOFF_DIR, SIGNOFF_VDD and SIGNOFF_TEMP must be set ({error})")
    return folder, vdd, temp


def echoed(log_text, tag):
    """Values printed by `echo TAG key... value` lines in a log."""
    rows = []
    for line in log_text.splitlines():
        words = line.split()
        if words and words[0] == tag:
            try:
                rows.append((words[1:-1], float(words[-1])))
            except ValueError:
                raise spicerun.SimulationError(f"garbled line in the log: {line.strip()}")
    return rows


def pump_deck(vdd, temp, table=True, codes=ICP_CODES):
    static = {"en_bias": vdd, "fast": 0, "en_cp": vdd, "preset": 0,
              "up": 0, "upb": vdd, "dn": 0, "dnb": vdd, "icp3": 0, "icp2": 0, "icp1": 0, "icp0": 0}
    lines = [stimulus.line(pin, level) for pin, level in static.items()]
    control = ["op", "let vm = v(vmid)", "echo fitpoint vmid $&vm", "alter vhold dc = $&vm"]
    for code in codes:
        control += [f"alter vs_icp{bit} dc={vdd * ((code >> bit) & 1)}" for bit in range(4)]
        for side, (up, dn) in (("up", (1, 0)), ("dn", (0, 1))):
            control += [f"alter vs_up dc={vdd * up}", f"alter vs_upb dc={vdd * (1 - up)}",
                        f"alter vs_dn dc={vdd * dn}", f"alter vs_dnb dc={vdd * (1 - dn)}",
                        "op", "let ih = i(vhold)", f"echo fitpoint {side} {code} $&ih"]
    if table:
        control += [f"alter vs_icp{bit} dc={vdd * ((PUMP_TABLE_CODE >> bit) & 1)}" for bit in range(4)]
    for index, vctrl in enumerate(pump_table_vctrl(vdd) if table else []):
        control.append(f"alter vhold dc={vctrl:.4f}")
        for side, (up, dn) in (("up", (1, 0)), ("dn", (0, 1))):
            control += [f"alter vs_up dc={vdd * up}", f"alter vs_upb dc={vdd * (1 - up)}",
                        f"alter vs_dn dc={vdd * dn}", f"alter vs_dnb dc={vdd * (1 - dn)}",
                        "op", "let ih = i(vhold)", f"echo fittable {side} {index} $&ih"]
    return f"""* pump current per code, vctrl held at vmid, and one code over vctrl
{spicerun.include_lines()}
{stimulus.DRIVER}
.temp {temp}
vdd vdd 0 {vdd}
{chr(10).join(lines)}
xbias vdd 0 en_bias fast i_vi i_cp i_reg vmid bias
{stimulus.reg_load()}
xcp vdd 0 en_cp preset icp3 icp2 icp1 icp0 i_cp vmid up upb dn dnb vctrl vc1 cp
xlf vctrl vc1 0 lf
* the VI's input diode on i_vi
xvi_load i_vi i_vi vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* held at the design ratio until the first operating point reads the bias's own vmid
vhold vctrl 0 {VMID_RATIO * vdd:.4f}
.control
{chr(10).join(control)}
.endc
.end
"""


def pump_table_vctrl(vdd):
    return [*PUMP_TABLE_LOW, VMID_RATIO * vdd, *(vdd - offset for offset in PUMP_TABLE_HIGH)]


def pump_table(vctrl, up, dn, vmid_index):
    """UP and DN over vctrl as fractions of their values at the vmid point, from the held node's
    current (UP positive, DN negative). A side that reverses reads as zero."""
    v = np.asarray(vctrl, dtype=float)
    up, dn = np.asarray(up, dtype=float), -np.asarray(dn, dtype=float)
    if not (v.size == up.size == dn.size == PUMP_TABLE_SIZE) or np.any(np.diff(v) <= 0):
        raise FitError(f"the pump table needs {PUMP_TABLE_SIZE} ascending points with UP and DN at each")
    if not (np.all(np.isfinite(up)) and np.all(np.isfinite(dn))):
        raise FitError("the pump table holds a current that is not finite")
    if not (up[vmid_index] > 0 and dn[vmid_index] > 0):
        raise FitError(f"the pump table's vmid point has UP {up[vmid_index]:.3e} A and DN {dn[vmid_index]:.3e} A")
    return {"code": PUMP_TABLE_CODE, "vctrl": [float(x) for x in v],
            "up": [float(x) for x in np.clip(up / up[vmid_index], 0, None)],
            "dn": [float(x) for x in np.clip(dn / dn[vmid_index], 0, None)]}


def pump_run(folder, vdd, temp, table, codes, name="fit_pump"):
    """One run of the pump deck: vmid, {(side, code): current} and the table points."""
    deck = spicerun.with_nodesets(pump_deck(vdd, temp, table, codes), folder, "fit_pump_op")
    log = spicerun.run(deck, folder, name)
    rows = echoed(log, "fitpoint")
    points = {(key[0], int(key[1])): value for key, value in echoed(log, "fittable")}
    if len(points) != (2 * PUMP_TABLE_SIZE if table else 0):
        raise spicerun.SimulationError(f"pump fit printed {len(points)} table points")
    vmid = [value for key, value in rows if key == ["vmid"]]
    currents = {(key[0], int(key[1])): value for key, value in rows if len(key) == 2}
    if len(vmid) != 1 or sorted(currents) != sorted((side, code) for code in codes for side in ("up", "dn")):
        raise spicerun.SimulationError(f"pump fit printed {len(rows)} of {2 * len(codes) + 1} points")
    return vmid[0], currents, points


def pump_currents(currents, codes):
    """Pump current (mean of UP and DN) and mismatch at each code, from pump_run's currents."""
    # UP pushes current into the held node, so it reads positive and DN negative
    icp, mismatch = {}, {}
    for code in codes:
        up, dn = currents[("up", code)], -currents[("dn", code)]
        if not (up > 0 and dn > 0):
            raise measure.MeasureError(f"pump code {code}: UP {up:.3e} A, DN {dn:.3e} A, not both sourcing and sinking")
        icp[code] = 0.5 * (up + dn)
        mismatch[code] = (up - dn) / dn
    return icp, mismatch


def fit_pump(folder, vdd, temp, table=True):
    """Pump current by code (mean of UP and DN), the mismatch by code, vmid from the bias block, and
    the table of UP and DN over vctrl at PUMP_TABLE_CODE (None when table is false)."""
    vmid, currents, points = pump_run(folder, vdd, temp, table, ICP_CODES)
    by_code, mismatch_by_code = pump_currents(currents, ICP_CODES)
    icp = [by_code[code] for code in ICP_CODES]
    mismatch = [mismatch_by_code[code] for code in ICP_CODES]
    if not table:
        return vmid, icp, mismatch, None
    grid = range(PUMP_TABLE_SIZE)
    shares = pump_table(pump_table_vctrl(vdd), [points[("up", k)] for k in grid], [points[("dn", k)] for k in grid],
                        len(PUMP_TABLE_LOW))
    return vmid, icp, mismatch, shares


def filter_deck(vmid, temp):
    control = []
    for f in AC_POINTS:
        control += [f"ac lin 1 {f:g} {f:g}", "let yr = -real(i(vac))", "let yi = -imag(i(vac))",
                    f"echo fitpoint {f:g} $&yr", f"echo fitpointi {f:g} $&yi"]
    return f"""* loop filter admittance at vctrl
{spicerun.include_lines()}
.temp {temp}
vac vctrl 0 dc {vmid:.4f} ac 1
xlf vctrl vc1 0 lf
.control
{chr(10).join(control)}
.endc
.end
"""


def fit_filter(folder, vmid, temp):
    log = spicerun.run(filter_deck(vmid, temp), folder, "fit_filter")
    real = {float(key[0]): value for key, value in echoed(log, "fitpoint")}
    imag = {float(key[0]): value for key, value in echoed(log, "fitpointi")}
    if sorted(real) != sorted(AC_POINTS) or sorted(imag) != sorted(AC_POINTS):
        raise spicerun.SimulationError("filter fit did not print every AC point")
    return filter_from_admittance([(f, complex(real[f], imag[f])) for f in AC_POINTS])


def pfd_deck(vdd, temp):
    stop = PFD_FIRST + PFD_CYCLE + PFD_TAIL
    high = PFD_CYCLE / 2
    lines, saves = [], []
    for index, offset in enumerate(PFD_OFFSETS):
        lines.append(stimulus.line(f"ref{index}", f"pulse(0 {vdd} {PFD_FIRST} 50p 50p {high} {PFD_CYCLE})"))
        lines.append(stimulus.line(f"fb{index}", f"pulse(0 {vdd} {PFD_FIRST + offset} 50p 50p {high} {PFD_CYCLE})"))
        lines.append(f"xpfd{index} vdd 0 ref{index} fb{index} up{index} upb{index} dn{index} dnb{index} "
                     f"ref_late{index} fb_late{index} pfd")
        lines += [f"cload_ref_late{index} ref_late{index} 0 3f", f"cload_fb_late{index} fb_late{index} 0 3f"]

        # each output drives one steering gate of the pump
        for pin, kind in (("up", "pfet"), ("upb", "pfet"), ("dn", "nfet"), ("dnb", "nfet")):
            width = 3 if kind == "pfet" else 1.5
            bulk = "vdd" if kind == "pfet" else "0"
            lines.append(f"xload_{pin}{index} load_{pin}{index} {pin}{index} load_{pin}{index} {bulk} "
                         f"sky130_fd_pr__{kind}_01v8 W={width} L=0.15 ad={0.29 * width:.3f} "
                         f"as={0.29 * width:.3f} pd={2 * width + 0.58:.2f} ps={2 * width + 0.58:.2f}")
        saves += [f"v(up{index})", f"v(dn{index})"]
    saves += ["v(ref0)", "v(fb0)", "v(ref_late0)", "v(fb_late0)"]
    return f"""* pfd reset pulse and gain near zero offset
{spicerun.include_lines()}
{stimulus.DRIVER}
.temp {temp}
vdd vdd 0 {vdd}
{chr(10).join(lines)}
.options method=trap
.control
tran 2p {stop:.4g} 0 4p
set wr_singlescale
set wr_vecnames
wrdata fit_pfd.txt {' '.join(saves)}
.endc
.end
""", saves


def pulse_widths(t, v, level, start):
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    widths = []
    for rise in rises[rises >= start]:
        after = falls[falls > rise]
        if after.size:
            widths.append(after[0] - rise)
    if not widths:
        raise measure.MeasureError("no complete pulse after the start")
    return float(np.mean(widths))


def fit_pfd(folder, vdd, temp):
    """Reset pulse (the shorter of UP and DN at zero offset), d(UP - DN)/d(offset) near zero, and the
    rising delays of the ref and fb late taps."""
    deck, saves = pfd_deck(vdd, temp)
    spicerun.run(deck, folder, "fit_pfd")
    wave = spicerun.read_wrdata(folder / "fit_pfd.txt", saves)
    start = PFD_FIRST + PFD_CYCLE - 1e-9
    net = []
    widths0 = None
    for index in range(len(PFD_OFFSETS)):
        up = pulse_widths(wave["time"], wave[f"v(up{index})"], vdd / 2, start)
        dn = pulse_widths(wave["time"], wave[f"v(dn{index})"], vdd / 2, start)
        net.append(up - dn)
        if index == 0:
            widths0 = (up, dn)
    gain = (net[2] - net[1]) / (PFD_OFFSETS[2] - PFD_OFFSETS[1])
    late = [pfd_late.tap_delay(wave["time"], wave[f"v({pin}0)"], wave[f"v({pin}_late0)"], vdd / 2, "rise")
            for pin in ("ref", "fb")]
    return min(widths0), gain, late


def shape_vctrl(vmid, vdd):
    low, high = VCTRL_LOW, vdd - HEADROOM
    points = [min(max(vmid + offset, low), high) for offset in SHAPE_OFFSETS]
    return sorted(set(points) - {vmid})


def ring_points(points, vdd, temp, folder, name, cycles=ring.CYCLES):
    results = ring.run_points(points, vdd, temp, str(folder), name, cycles=cycles)
    short = [index for index, result in enumerate(results) if result["cycles"] < cycles]
    if short:
        rerun = ring.run_points([points[index] for index in short], vdd, temp, str(folder), name + "_long", slow=3.0)
        for index, result in zip(short, rerun):
            results[index] = result
    return [result["f"] for result in results]


# The cell that the PFD's fit deck holds
PFD_CELLS = ("pfd",)


def fit_blocks(folder, vdd, temp):
    """Pump, filter and PFD runs: every entry of the fit besides the ring's."""
    vmid, icp, mismatch, shares = fit_pump(folder, vdd, temp)
    r, c1, c2 = fit_filter(folder, vmid, temp)
    # The PFD's run holds the pfd alone, so a fault in another cell reads it back
    reset, pfd_gain, late = shared_fit("pfd", (vdd, temp), lambda: fit_pfd(folder, vdd, temp), cells=PFD_CELLS)
    return {"vdd": vdd, "temp": temp, "vmid": vmid, "vctrl_low": VCTRL_LOW, "vctrl_high": vdd - HEADROOM,
            "icp_a": icp, "pump_mismatch_by_code": mismatch, "pump_table": shares, "r_ohm": r, "c1_f": c1,
            "c2_f": c2, "pfd_reset_s": reset, "pfd_gain": pfd_gain, "pfd_late_s": late}


def band_shape(table, band, vmid):
    """Shape coefficients of a band's points and the largest misfit of the cubic among them."""
    points = table[band]
    a1, a2, a3 = shape_coefficients(list(points), list(points.values()), vmid, points[vmid])
    residual = 0.0
    for v, f in points.items():
        dv = v - vmid
        residual = max(residual, abs(points[vmid] * (1 + dv * (a1 + dv * (a2 + dv * a3))) / f - 1))
    return [a1, a2, a3], residual


def assemble(corner, blocks, table, searched, shapes, slope, residual, mismatch_code, partial=False):
    """The fit dictionary from the block runs and the ring's points {band: {vctrl: f}}."""
    data = {"corner": corner, **blocks,
            "bands": [{"band": band, "vctrl": sorted(table[band]),
                       "freq_hz": [table[band][v] for v in sorted(table[band])]} for band in sorted(table)],
            "pump_mismatch": blocks["pump_mismatch_by_code"][mismatch_code],
            "shape": {"band_lo": searched[0], "band_hi": searched[-1],
                      "a_lo": shapes[searched[0]], "a_hi": shapes[searched[-1]], "slope": slope},
            "shape_residual": residual}
    if partial:
        data["partial"] = True
    return data


# Sources whose change makes a shared fit stale
SHARED_SOURCES = ("benches/*.py", "model/*.py", "model/*.va", "spice/*.spice")
SHARED_FOLDER = ROOT / "build" / "shared_fits"


def netlist_lines(path):
    """A netlist's lines without comments, so the cells of two benches that differ only in their title compare equal."""
    return [line for line in Path(path).read_text().splitlines() if not line.lstrip().startswith("*")]


# The subckts that the block fits simulate, so that benches with other cells around them share the fit
BLOCK_CELLS = ("bias", "pfd", "cp", "lf")


def subckt_blocks(lines):
    """{name: lines} of every .subckt in a netlist's lines, with continuation lines joined."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    blocks, name = {}, None
    for line in joined:
        words = line.lower().split()
        if words[:1] == [".subckt"] and len(words) > 1:
            name = words[1]
            blocks[name] = []
        if name is not None:
            blocks[name].append(line)
        if words[:1] == [".ends"]:
            name = None
    return blocks


def used_subckts(blocks, roots):
    """Names of the subckts that roots are or instantiate, at any depth."""
    used, waiting = set(), [root.lower() for root in roots]
    while waiting:
        name = waiting.pop()
        if name in used or name not in blocks:
            continue
        used.add(name)
        for line in blocks[name][1:]:
            words = [word for word in line.lower().split() if "=" not in word]
            if words and words[0].startswith("x"):
                waiting.append(words[-1])
    return used


def shared_key(kind, values, cells=None):
    """A digest of kind, values, the run's header and netlist and the project's sources, or None
    outside signoff (no header or netlist set).

    With cells, only the subckts of the netlist that those cells hold enter, and of the SPICE sources
    only theirs, so a change to another cell, or another cell in the bench, leaves the key as it was.
    """
    digest = hashlib.sha256(repr((kind, tuple(values))).encode())
    used = None
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(variable)
        if not path or not os.path.isfile(path):
            return None
        lines = netlist_lines(path)
        if cells is not None and variable == "SIGNOFF_NETLIST":
            blocks = subckt_blocks(lines)
            missing = [cell for cell in cells if cell.lower() not in blocks]
            if missing:
                raise FitError(f"the netlist has no subckt {', '.join(missing)}")
            used = used_subckts(blocks, cells)
            lines = [line for name in sorted(used) for line in blocks[name]]
        digest.update("\n".join(lines).encode())
    for pattern in SHARED_SOURCES:
        for path in sorted(ROOT.glob(pattern)):
            if used is not None and path.suffix == ".spice" and path.stem.lower() not in used:
                continue
            digest.update(path.name.encode() + path.read_bytes())
    return digest.hexdigest()[:24]


def shared_fit(kind, values, make, folder=None, cells=None):
    """make() run once for the bench processes that ask for the same kind and values on the same
    netlists and sources, so the model, loop, gain and vmode benches at a corner fit the blocks once
    and the loop and gain benches share one search fit. The first process holds a lock while it
    makes the dictionary, and the others wait and read the JSON it leaves. With cells, only those
    cells of the netlist count (shared_key).
    """
    key = shared_key(kind, values, cells)
    if key is None:
        return make()
    folder = Path(folder or SHARED_FOLDER)
    folder.mkdir(parents=True, exist_ok=True)
    result = folder / f"{kind}_{key}.json"
    with open(folder / f"{kind}_{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if result.is_file():
            try:
                with open(result) as handle:
                    return json.load(handle)
            except (OSError, json.JSONDecodeError) as error:
                raise FitError(f"cannot read the shared fit {result}: {error}")
        data = make()
        partial = result.with_suffix(".part")
        with open(partial, "w") as handle:
            json.dump(data, handle)
        os.replace(partial, result)
        return data


def shared_publish(kind, values, record, folder=None):
    """Leave record for any later bench process that asks shared_record for the same kind, values,
    netlists and sources. Nothing is left outside signoff."""
    key = shared_key(kind, values)
    if key is None:
        return None
    folder = Path(folder or SHARED_FOLDER)
    folder.mkdir(parents=True, exist_ok=True)
    result = folder / f"{kind}_{key}.json"
    partial = result.with_suffix(".part")
    with open(partial, "w") as handle:
        json.dump(record, handle)
    os.replace(partial, result)
    return result


def shared_record(kind, values, folder=None):
    """The record that shared_publish left for this kind, values, netlists and sources, or None."""
    key = shared_key(kind, values)
    if key is None:
        return None
    result = Path(folder or SHARED_FOLDER) / f"{kind}_{key}.json"
    if not result.is_file():
        return None
    try:
        with open(result) as handle:
            return json.load(handle)
    except (OSError, json.JSONDecodeError) as error:
        raise FitError(f"cannot read the shared record {result}: {error}")


def save_fit(folder, data):
    with open(Path(folder) / "fit.json", "w") as handle:
        json.dump(data, handle, indent=1)


def make_fit(folder, vdd, temp, corner="tt"):
    """Every block run of the fit, written to folder/fit.json. Returns the dictionary."""
    blocks = shared_fit("blocks", (vdd, temp), lambda: fit_blocks(folder, vdd, temp), cells=BLOCK_CELLS)
    vmid = blocks["vmid"]

    # every band at vmid, for the search
    f_vmid = ring_points([(band, vmid) for band in range(16)], vdd, temp, folder, "fit_vmid", FIT_CYCLES)
    table = {band: {vmid: f} for band, f in enumerate(f_vmid)}
    searched = sorted({search_path(n - 8, lambda band: table[band][vmid]) for n in (N_RANGE[0], N_RANGE[-1])})

    # tuning curve in the bands that N = 8 and 15 pick
    # Every other band gets one more point, so the pump table has a slope in each band
    extra = [(band, v) for band in searched for v in shape_vctrl(vmid, vdd)]
    extra += [(band, vmid + SLOPE_OFFSET) for band in range(16) if band not in searched]
    for (band, v), f in zip(extra, ring_points(extra, vdd, temp, folder, "fit_shape", FIT_CYCLES)):
        table[band][v] = f
    shapes, residual = {}, 0.0
    for band in searched:
        shapes[band], misfit = band_shape(table, band, vmid)
        residual = max(residual, misfit)
    slope = []
    for band in range(16):
        if band in shapes:
            slope.append(shapes[band][0])
        else:
            _, a2, a3 = curvature(band, searched[0], searched[-1], shapes[searched[0]], shapes[searched[-1]])
            v = vmid + SLOPE_OFFSET
            slope.append(slope_from_point(table[band][vmid], v, table[band][v], vmid, a2, a3))

    code = int(np.argmin([abs(current - 21e-6) for current in blocks["icp_a"]]))
    data = assemble(corner, blocks, table, searched, shapes, slope, residual, code)
    save_fit(folder, data)
    return data


# The cells that the ring decks hold
RING_CELLS = ("bias", "vi", "ring_osc", "buffer", "div23")


def search_ring(folder, vdd, temp, vmid, divide):
    """The search fit's ring runs: the bands at vmid as the search for N = divide asks for them, then
    the shape points of the band that it ends in. Returns {"band", "at_vmid": {band: f}, "shape": [f]},
    the shape's frequencies in the order of shape_vctrl."""
    at_vmid = {}

    def frequency(band):
        if band not in at_vmid:
            at_vmid[band] = ring_points([(band, vmid)], vdd, temp, folder, f"fit_vmid{band}")[0]
        return at_vmid[band]

    band = search_path(divide - 8, frequency)
    shape = ring_points([(band, v) for v in shape_vctrl(vmid, vdd)], vdd, temp, folder, "fit_shape")
    return {"band": band, "at_vmid": {str(trial): f for trial, f in at_vmid.items()}, "shape": shape}


def make_search_fit(folder, vdd, temp, corner, divide):
    """The part of the fit that one operating point uses, written to folder/fit.json.

    The ring runs at vmid one band at a time along the search for N = divide, then at the shape
    points of the band that the search ends in. The pump mismatch is the one at the pump code that
    the logic's table gives there. Returns the dictionary, marked partial.

    The ring runs depend on the ring's cells and on vmid alone, which every deck rounds to 0.1 mV,
    so they are shared under that key. A fault in another cell (the filter's) reads them back from
    the run without it.
    """
    blocks = shared_fit("blocks", (vdd, temp), lambda: fit_blocks(folder, vdd, temp), cells=BLOCK_CELLS)
    vmid = blocks["vmid"]
    ring = shared_fit("search_ring", (vdd, temp, f"{vmid:.4f}", divide),
                      lambda: search_ring(folder, vdd, temp, vmid, divide), cells=RING_CELLS)
    band = ring["band"]
    table = {int(trial): {vmid: f} for trial, f in ring["at_vmid"].items()}
    points = shape_vctrl(vmid, vdd)
    if band not in table or len(ring["shape"]) != len(points):
        raise FitError("the search fit's ring runs do not hold the band and shape points that the fit needs")
    for v, f in zip(points, ring["shape"]):
        table[band][v] = f
    shape, residual = band_shape(table, band, vmid)
    slope = [shape[0] if trial == band else None for trial in range(16)]

    code = logic_icp_code(band, divide)
    data = assemble(corner, blocks, table, [band], {band: shape}, slope, residual, code, partial=True)
    save_fit(folder, data)
    return data


def search_fit(folder, vdd, temp, corner, divide):
    """make_search_fit, shared by the bench processes that ask for the same one, in folder/fit.json."""
    data = shared_fit("search", (vdd, temp, corner, divide), lambda: make_search_fit(folder, vdd, temp, corner, divide))
    save_fit(folder, data)
    return data


# model deck

def compile_models(folder):
    """Build the Verilog-A models into folder. Returns {name: path of the .osdi}."""
    compiler = shutil.which("openvaf")
    if compiler is None:
        raise spicerun.SimulationError("openvaf is not installed")
    built = {}
    for name in MODEL_SOURCES:
        source = ROOT / "model" / f"{name}.va"
        target = Path(folder) / f"{name}.osdi"
        result = subprocess.run([compiler, str(source), "-o", str(target)], capture_output=True, text=True)
        if result.returncode != 0 or not target.is_file():
            raise spicerun.SimulationError(f"openvaf failed on {source}: {(result.stderr or result.stdout).strip()[-300:]}")
        built[name] = target
    return built


def bits(value, width):
    return [(value >> k) & 1 for k in reversed(range(width))]


def model_cards(fit, scale=1.0, phase0=-0.25):
    vco = [f"f{band}={f:.6e}" for band, f in enumerate(fit.f_vmid) if f is not None]
    vco += [f"vmid={fit.vmid:.5f}", f"vlow={fit.v_low:.4f}", f"vhigh={fit.v_high:.4f}",
            f"band_lo={fit.band_lo}", f"band_hi={fit.band_hi}"]
    vco += [f"k{band}={a:.6e}" for band, a in enumerate(fit.slope) if a is not None]
    vco += [f"a{k + 1}_lo={a:.6e}" for k, a in enumerate(fit.a_lo) if k]
    vco += [f"a{k + 1}_hi={a:.6e}" for k, a in enumerate(fit.a_hi) if k]
    vco += [f"scale={scale:.9f}", f"vdd={fit.vdd}", f"phase0={phase0:.6f}"]
    pump = [f"i{code}={current:.6e}" for code, current in enumerate(fit.icp_a)]
    pump += [f"mismatch={fit.mismatch:.6e}", f"vmid={fit.vmid:.5f}", f"vdd={fit.vdd}"]
    for key, prefix in (("vctrl", "v"), ("up", "u"), ("dn", "d")):
        pump += [f"{prefix}{k}={x:.6g}" for k, x in enumerate(fit.pump_table[key])]
    return (".model vco_fit vco " + " ".join(vco) + "\n.model pump_fit pump " + " ".join(pump))


def osdi_loads(osdi):
    """pre_osdi lines for the model's compiled Verilog-A blocks."""
    return "\n".join(f"pre_osdi {osdi[name]}" for name in ("vco", "pump", "filter"))


def filter_lines(fit):
    return (f"nfilter vctrl vc1 0 filter_fit\n"
            f".model filter_fit loop_filter r={fit.r:.6e} c1={fit.c1:.6e} c2={fit.c2:.6e}")


# Every XSPICE delay is set here in picoseconds. The flip-flops and bridges get 1 ps, and the
# reset gate carries the rest of the measured reset pulse.
DFF_DELAY = 1e-12


def pfd_lines(fit):
    and_delay = max(fit.reset - 2 * DFF_DELAY, DFF_DELAY)
    return f"""aedges [ref_a fb] [ref fbd] adc_edge
.model adc_edge adc_bridge(in_low={fit.vdd / 2} in_high={fit.vdd / 2} rise_delay={DFF_DELAY} fall_delay={DFF_DELAY})
aup one ref zero rst up upn pfd_ff
adn one fbd zero rst dn dnn pfd_ff
.model pfd_ff d_dff(clk_delay={DFF_DELAY} set_delay={DFF_DELAY} reset_delay={DFF_DELAY} rise_delay={DFF_DELAY} fall_delay={DFF_DELAY})
arst [up dn] rst pfd_reset
.model pfd_reset d_and(rise_delay={and_delay:.4e} fall_delay={DFF_DELAY})
aone one logic_high
azero zero logic_low
.model logic_high d_pullup
.model logic_low d_pulldown
apump [up dn] [up_a dn_a] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1 t_rise=10e-12 t_fall=10e-12)"""


def fixed_code_deck(fit, osdi, band, icp_code, n, stop, max_step, ref_delay, vctrl0, vc10,
                    scale=1.0, phase0=-0.25, save="model.txt"):
    """The model with its codes tied, the preset off and the pump on from t = 0."""
    static = dict(zip(["b3", "b2", "b1", "b0"], bits(band, 4)))
    static |= dict(zip(["c3", "c2", "c1", "c0"], bits(icp_code, 4)))
    static |= dict(zip(["n2", "n1", "n0"], bits(n - 8, 3)))
    sources = [f"v{pin} {pin} 0 {level}" for pin, level in static.items()]
    sources += ["vpreset preset 0 0", "ven_cp en_cp 0 1"]
    high = T_REF / 2 - 50e-12
    return f"""* loop model, fixed codes
vref ref_a 0 pulse(0 {fit.vdd} {ref_delay:.6e} 50p 50p {high:.4e} {T_REF})
vone on 0 1
{chr(10).join(sources)}
{pfd_lines(fit)}
npump up_a dn_a en_cp preset on c3 c2 c1 c0 vctrl vc1 pump_fit
{filter_lines(fit)}
nvco vctrl on b3 b2 b1 b0 n2 n1 n0 fb vco_fit
{model_cards(fit, scale, phase0)}
.ic v(vctrl)={vctrl0:.6f} v(vc1)={vc10:.6f}
.options method=trap
.control
{osdi_loads(osdi)}
tran 20p {stop:.6e} 0 {max_step:.4e} uic
rusage all
set wr_singlescale
set wr_vecnames
wrdata {save} v(ref_a) v(fb) v(vctrl)
.endc
.end
"""


def edge_errors(wave, vdd, after=0.0):
    """Reference rising edges after `after` and fb minus ref at each, paired within half a period."""
    ref = measure.crossings(wave["time"], wave["v(ref_a)"], vdd / 2, "rise")
    fb = measure.crossings(wave["time"], wave["v(fb)"], vdd / 2, "rise")
    ref = ref[ref > after]
    if ref.size < 2 or fb.size < 1:
        raise measure.MeasureError("too few reference or fb edges in the model run")
    times, errors = [], []
    for edge in ref:
        nearest = fb[np.argmin(np.abs(fb - edge))]
        if abs(nearest - edge) <= T_REF / 2:
            times.append(float(edge))
            errors.append(float(nearest - edge))
    return np.array(times), np.array(errors)


def phase_step(folder, fit, band, v_lock, f_open_hz, ref_lead_s, n, stop_s, max_step_s, icp_code=None):
    """Phase-step response of the model with fixed codes.

    folder: a work folder. fit: a Fit, or the fit.json dictionary. band, n: the band code and the
    division ratio N (8 to 15). v_lock: vctrl and vc1 at the start (V). f_open_hz: the output
    frequency that the oscillator is moved to at v_lock. ref_lead_s: how far the reference leads
    fb from the first edge on. stop_s, max_step_s: run length and largest time step (s). icp_code:
    the pump code, by default the one that the logic's table gives for band and n.

    The preset is off and the pump is on from t = 0. Returns (times, errors): each reference edge
    (s) and fb minus ref there (s), so the step starts near +ref_lead_s (fb late).
    """
    fit = fit if isinstance(fit, Fit) else Fit(fit)
    folder = Path(folder)
    osdi = compile_models(folder)
    f_fit = fit.frequency(band, v_lock)
    if not f_open_hz > 0:
        raise FitError("f_open_hz must be positive")
    if icp_code is None:
        icp_code = logic_icp_code(band, n)

    # the oscillator starts a quarter fb cycle before its first rising edge
    first_fb = 0.25 * n / f_open_hz
    ref_delay = first_fb - ref_lead_s
    if ref_delay <= 0:
        raise FitError(f"ref_lead_s = {ref_lead_s} s leaves no room before the first fb edge")
    phase0 = -0.25
    deck = fixed_code_deck(fit, osdi, band, icp_code, n, stop_s, max_step_s, ref_delay, v_lock, v_lock,
                           scale=f_open_hz / f_fit, phase0=phase0, save="phase_step.txt")
    spicerun.run(deck, folder, "phase_step")
    wave = read_wave(folder / "phase_step.txt", ["v(ref_a)", "v(fb)", "v(vctrl)"])
    return edge_errors(wave, fit.vdd)


# cold start with the logic and the bring-up code

HARNESS_OUTPUTS = ["en_bias", "bias_fast", "en_ring", "en_cp", "preset", "b3", "b2", "b1", "b0",
                   "c3", "c2", "c1", "c0", "n2", "n1", "n0", "lock", "cal_fail", "rst_n",
                   "fw_done", "fw_fail", "lock_seen"]
# vmode and vreg's band code. A current-mode deck leaves them unconnected, and in a vmode deck the
# oscillator takes its band from them, as vreg does, while the ring's band pins sit at 15.
HARNESS_VMODE = ["vmode", "r3", "r2", "r1", "r0"]
WATCHED = ["rst_n", "lock", "cal_fail", "fw_done", "fw_fail", "lock_seen"]
CODES = ["b3", "b2", "b1", "b0", "c3", "c2", "c1", "c0"]
COLD_STOP = 30e-6
COLD_STEP = 200e-12


def build_logic(folder):
    """The logic and the bring-up code as folder/pll_cosim.so, by the firmware's own build rule."""
    sys.path.insert(0, str(ROOT / "firmware"))
    try:
        import build_cosim
    except ImportError as error:
        raise spicerun.SimulationError(f"the d_cosim build rule is missing: {error}")
    try:
        shared, _, _ = build_cosim.build(str(folder), str(ROOT / "rtl"))
    except (build_cosim.BuildError, OSError) as error:
        raise spicerun.SimulationError(f"d_cosim build failed: {error}")
    return Path(shared)


def logic_icp_code(band, divide, path=ROOT / "rtl" / "pll_icp_table.sv", vmode=False):
    """The pump code that the logic's table gives for a band and N, in the current mode or in vmode."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FitError(f"cannot read the logic's pump table: {error}")
    found = re.findall(r"\{4'd(\d+),\s*3'd(\d+)\}\s*:\s*icp\s*=\s*4'd(\d+)", text)
    # the current-mode case comes first, the vmode case after it
    if vmode and len(found) != 256:
        raise FitError(f"{path}: {len(found)} entries in the pump table, so it has no vmode half")
    half = found[128:] if vmode else found[:128]
    table = {(int(b), int(n)): int(code) for b, n, code in half}
    if len(table) != 128 or len(found) not in (128, 256):
        raise FitError(f"{path}: {len(found)} entries in the pump table, need 128 for each mode")
    return table[(band, divide - 8)]


def cold_start_deck(fit, osdi, library, divide, scale=1.0, stop=COLD_STOP, save="cold.txt", vmode=False):
    """Reset released by the bring-up code, every analog node at 0 V, codes from the logic. With vmode
    the bring-up code asks for vmode and the oscillator follows vreg's band code."""
    request = {"req3": int(vmode)} | dict(zip(["req2", "req1", "req0"], bits(divide - 8, 3)))
    constants = "\n".join(f"a{pin} {pin} {'logic_high' if level else 'logic_low'}" for pin, level in request.items())
    bridged = HARNESS_OUTPUTS + (HARNESS_VMODE if vmode else [])
    analog = " ".join(f"{pin}_a" for pin in bridged)
    digital = " ".join(bridged)
    band_pins = " ".join(f"{pin}_a" for pin in (HARNESS_VMODE[1:] if vmode else CODES[:4]))
    watched = " ".join(f"v({pin}_a)" for pin in WATCHED + CODES + (HARNESS_VMODE if vmode else []))
    high = T_REF / 2 - 50e-12
    return f"""* loop model, cold start under the bring-up code
vref ref_a 0 pulse(0 {fit.vdd} 10n 50p 50p {high:.4e} {T_REF})
{pfd_lines(fit)}
{constants}
alate_ref ref ref_late late_ref
alate_fb fbd fb_late late_fb
.model late_ref d_buffer(rise_delay={fit.late[0]:.4e} fall_delay={fit.late[0]:.4e})
.model late_fb d_buffer(rise_delay={fit.late[1]:.4e} fall_delay={fit.late[1]:.4e})
afirmware [ref fbd up dn ref_late fb_late req3 req2 req1 req0] [{" ".join(HARNESS_OUTPUTS + HARNESS_VMODE)}] pll_logic
.model pll_logic d_cosim simulation="{library}" delay=10p
aoutputs [{digital}] [{analog}] to_analog
npump up_a dn_a en_cp_a preset_a en_bias_a c3_a c2_a c1_a c0_a vctrl vc1 pump_fit
{filter_lines(fit)}
nvco vctrl en_ring_a {band_pins} n2_a n1_a n0_a fb vco_fit
{model_cards(fit, scale)}
.ic v(vctrl)=0 v(vc1)=0
.options method=trap
.control
{osdi_loads(osdi)}
tran 20p {stop:.6e} 0 {COLD_STEP:.4e} uic
rusage all
set wr_singlescale
set wr_vecnames
wrdata {save} v(ref_a) v(fb) v(vctrl) {watched}
.endc
.end
"""


def read_wave(path, names):
    """wrdata columns, with any repeated time point dropped. XSPICE events can repeat a time point,
    and the later row holds the settled values."""
    path = Path(path)
    if not path.is_file():
        raise spicerun.SimulationError(f"no wrdata file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        if not header:
            raise spicerun.SimulationError(f"{path}: empty")
        try:
            table = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise spicerun.SimulationError(f"{path}: garbled rows ({error})")
    if table.shape[0] < 2 or table.shape[1] != len(header) or not header or header[0].lower() != "time":
        raise spicerun.SimulationError(f"{path}: header and rows do not match")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise spicerun.SimulationError(f"{path}: time runs backwards")
    keep = np.append(np.diff(time) > 0, True)
    return spicerun.wrdata_columns(path, header, table[keep], names)


def first_rise(time, values, level=0.5):
    above = np.nonzero(np.asarray(values) > level)[0]
    return float(time[above[0]]) if above.size else None


def cold_start(folder, fit, osdi, library, divide, scale=1.0, name="cold", vmode=False):
    """One cold start. Returns when rst_n, lock, cal_fail, fw_done, fw_fail and lock_seen first rose
    (None if never), with vctrl, the band and the pump code at the end of the run. With vmode the band
    is vreg's (band_reg), and the ring's band and the vmode output at the end are returned as well."""
    spicerun.run(cold_start_deck(fit, osdi, library, divide, scale, save=f"{name}.txt", vmode=vmode), folder, name)
    pins = WATCHED + CODES + (HARNESS_VMODE if vmode else [])
    columns = ["v(ref_a)", "v(fb)", "v(vctrl)"] + [f"v({pin}_a)" for pin in pins]
    wave = read_wave(Path(folder) / f"{name}.txt", columns)
    events = {pin: first_rise(wave["time"], wave[f"v({pin}_a)"]) for pin in WATCHED}
    events["vctrl_end"] = float(wave["v(vctrl)"][-1])
    final = {pin: int(wave[f"v({pin}_a)"][-1] > 0.5) for pin in pins}

    def code(names):
        return sum(final[pin] << (len(names) - 1 - index) for index, pin in enumerate(names))

    events["band"] = code(CODES[:4])
    events["icp_code"] = code(CODES[4:])
    if vmode:
        events["ring_band"] = events["band"]
        events["band"] = code(HARNESS_VMODE[1:])
        events["vmode_on"] = bool(final["vmode"])
    return events


# model bench

# exhaust cases: band 15 at the top of vctrl this far under the N = 15 target, and band 0 at the
# bottom this far over the N = 8 target
OUT_OF_REACH = 0.8
SATURATED = 0.995
TOO_FAST = 1.25
# band 15 saturated so slightly that the lock windows pass between slips
SATURATED_FINE = 0.9995


def locked_cleanly(events):
    return (events["lock_seen"] is not None and events["fw_done"] is not None
            and events["fw_fail"] is None and events["cal_fail"] is None)


def failure_reported(events):
    return events["fw_done"] is not None and events["fw_fail"] is not None and events["lock_seen"] is None


def saturation_reported(events):
    """The bring-up code returned a failure, and neither it nor the logic ever showed lock."""
    return failure_reported(events) and events["lock"] is None


def bringup_figures(starts, exhausts):
    """lock_us (the worse of the cold starts, None unless every one locked), fw_locked and
    fw_exhaust_reported, from the events of each cold start and each exhaust case."""
    if not starts or not exhausts:
        raise measure.MeasureError("bring-up figures need cold starts and exhaust cases")
    times = []
    for events in starts.values():
        if locked_cleanly(events):
            if events["rst_n"] is None or events["lock_seen"] < events["rst_n"]:
                raise measure.MeasureError("lock_seen before the reset was released")
            times.append(events["lock_seen"] - events["rst_n"])
    locked = len(times) == len(starts)
    return {"lock_us": max(times) * 1e6 if locked else None, "fw_locked": int(locked),
            "fw_exhaust_reported": int(all(failure_reported(events) for events in exhausts.values()))}


REACH_POINTS = 201


def band_reach(fit, band):
    """Lowest and highest frequency of a band over the compliance range."""
    freq = [fit.frequency(band, vctrl) for vctrl in np.linspace(fit.v_low, fit.v_high, REACH_POINTS)]
    return min(freq), max(freq)


def exhaust_scales(fit):
    """Oscillator scales for a ring out of reach (slow at N = 15, fast at N = 8) and band 15 saturated 0.5% slow.

    The cubic can turn over inside the compliance range, so the reach is the curve's extreme there and
    not its value at the end; otherwise the saturated case can still lock on the hump.
    """
    top = band_reach(fit, 15)[1]
    bottom = band_reach(fit, 0)[0]
    return {"slow": (15, OUT_OF_REACH * 15 * F_REF / top), "fast": (8, TOO_FAST * 8 * F_REF / bottom),
            "saturated": (15, SATURATED * 15 * F_REF / top)}


def fine_saturation_scale(fit):
    """Oscillator scale for band 15 saturated 0.05% slow at N = 15, from the same reach."""
    return 15, SATURATED_FINE * 15 * F_REF / band_reach(fit, 15)[1]


# recovery from the top of vctrl

TOP_HEADROOM = 0.4
TOP_STOP = 10e-6
LOCKED_CYCLES = 10
LOCKED_WANDER = 20e-12


def settled_lock(times, errors):
    """Locked when the last LOCKED_CYCLES reference edges each have an fb edge and the phase error
    moves by less than LOCKED_WANDER over them. Returns (locked, mean error of those edges)."""
    times, errors = np.asarray(times, dtype=float), np.asarray(errors, dtype=float)
    if times.size != errors.size or times.size < 2:
        raise measure.MeasureError(f"{times.size} edge times for {errors.size} phase errors")
    if errors.size < LOCKED_CYCLES or not np.all(np.isfinite(errors)):
        return 0, None
    last = errors[-LOCKED_CYCLES:]
    paired = np.all(np.abs(np.diff(times[-LOCKED_CYCLES:]) / T_REF - 1) < 0.01)
    return int(bool(paired) and np.ptp(last) < LOCKED_WANDER), float(np.mean(last))


def top_start(folder, fit, osdi, band, icp_code, divide):
    """The loop with tied codes, the pump on and vctrl and vc1 starting TOP_HEADROOM under vdd."""
    start = fit.vdd - TOP_HEADROOM
    deck = fixed_code_deck(fit, osdi, band, icp_code, divide, TOP_STOP, COLD_STEP, 10e-9, start, start,
                           save="top_start.txt")
    spicerun.run(deck, folder, "top_start")
    wave = read_wave(Path(folder) / "top_start.txt", ["v(ref_a)", "v(fb)", "v(vctrl)"])
    times, errors = edge_errors(wave, fit.vdd)
    locked, error = settled_lock(times, errors)
    return {"start": start, "locked": locked, "error": error, "vctrl_end": float(wave["v(vctrl)"][-1])}


# bandwidth and margin in a band held from one temperature extreme to the other

COLD, HOT = -40.0, 125.0
# The specification's bandwidth row, for picking the held case with the least room
BANDWIDTH_RANGE = (1.5e6, 3.5e6)
HELD_NEAR_COUNTS = 3
HELD_SEARCH_ROUNDS = 4
HELD_DELTA = 0.02
HELD_TOLERANCE = 0.005
HELD_ROUNDS = 5
HELD_REACH = 0.1


def temperature_label(temp):
    return f"m{abs(temp):g}c" if temp < 0 else f"{temp:g}c"


def worst_bandwidth(values, low=BANDWIDTH_RANGE[0], high=BANDWIDTH_RANGE[1]):
    """The crossover with the least room to either end of [low, high], as a ratio."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) and value > 0 for value in values):
        raise measure.MeasureError(f"held crossovers {values!r} are not usable")
    return min(values, key=lambda value: min(value / low, high / value))


class HeldTemperature:
    """One temperature extreme at this corner's process and supply: the pump and filter fitted
    there, and the bands at vmid, simulated as the search asks for them and otherwise taken from
    the corner's fit scaled by the measured drift of the nearest simulated bands."""

    def __init__(self, folder, fit, temp):
        self.folder, self.fit, self.temp = Path(folder), fit, temp
        self.label = temperature_label(temp)
        self.points = 0
        if temp == float(fit.data["temp"]):
            self.vmid, self.icp, self.filter = fit.vmid, dict(enumerate(fit.icp_a)), (fit.r, fit.c1, fit.c2)
            self.measured = dict(enumerate(fit.f_vmid))
            return
        # vmid first, for the search, and the pump only at the codes that the held cases use
        sub = self.folder / f"held_{self.label}"
        self.vmid, _, _ = pump_run(sub, fit.vdd, temp, False, (), "fit_pump_vmid")
        self.icp = {}
        self.filter = fit_filter(sub, self.vmid, temp)
        self.measured = {}

    def pump(self, codes):
        """Pump currents at codes, {code: A}, run once for the codes not known yet."""
        missing = sorted(set(codes) - set(self.icp))
        if missing:
            _, currents, _ = pump_run(self.folder / f"held_{self.label}", self.fit.vdd, self.temp, False, missing)
            self.icp.update(pump_currents(currents, missing)[0])
        return {code: self.icp[code] for code in codes}

    def ring(self, points, name):
        self.points += len(points)
        return ring_points(points, self.fit.vdd, self.temp, self.folder, f"held_{self.label}_{name}", FIT_CYCLES)

    def estimate(self, band):
        if band in self.measured:
            return self.measured[band]
        known = sorted(self.measured)
        if not known:
            return self.fit.at_vmid(band)
        drift = np.interp(band, known, [self.measured[b] / self.fit.at_vmid(b) for b in known])
        return float(drift) * self.fit.at_vmid(band)

    def search(self, divide):
        """The logic's search at vmid, with every band it counts near 32 simulated."""
        for attempt in range(HELD_SEARCH_ROUNDS):
            asked = []

            def at_vmid(band):
                asked.append(band)
                return self.estimate(band)

            band = search_path(divide - 8, at_vmid)
            near = [b for b in dict.fromkeys(asked) if b not in self.measured
                    and abs(COUNT_CYCLES * self.estimate(b) / (divide * F_REF) - COUNT_CYCLES) < HELD_NEAR_COUNTS]
            if not near:
                return band
            for b, f in zip(near, self.ring([(b, self.vmid) for b in near], f"search{divide}_{attempt}")):
                self.measured[b] = f
        raise FitError(f"the band search at {self.temp:g} C for N = {divide} did not settle")


def next_guess(points, target, centre, kvco):
    """The next vctrl for a held lock: the Newton step from the last pair, or, where that leaves the
    bracket that the points so far put around the target, the linear step between its ends."""
    step = centre + (target - np.mean([f for v, f in points[-2:]])) / kvco
    below = [(v, f) for v, f in points if f < target]
    above = [(v, f) for v, f in points if f >= target]
    if below and above:
        # the band's frequency rises with vctrl, so the bracket is the highest point below and the lowest above
        (v_low, f_low), (v_high, f_high) = max(below), min(above)
        if v_low < v_high and not v_low < step < v_high:
            return v_low + (target - f_low) * (v_high - v_low) / (f_high - f_low)
    return step


def held_locks(state, cases):
    """Lock voltage and Kvco of each case {key: (band, target)} at state's temperature, from ring
    pairs HELD_DELTA either side of a guess, moved as next_guess says until within HELD_TOLERANCE.
    A case is left out when its guess leaves the compliance range by more than HELD_REACH, its pair
    has no positive slope, or it has not settled within HELD_ROUNDS."""
    fit = state.fit
    low, high = fit.v_low - HELD_REACH, fit.v_high + HELD_REACH
    guesses, known = {}, {}
    for key, (band, target) in cases.items():
        scaled = target * fit.at_vmid(band) / state.estimate(band)
        try:
            guesses[key] = fit.lock_voltage(band, scaled)
        except FitError:
            guesses[key] = fit.v_high if scaled > fit.frequency(band, fit.vmid) else fit.v_low
        known[key] = [(state.vmid, state.measured[band])] if band in state.measured else []
    found = {}
    for attempt in range(HELD_ROUNDS):
        open_cases = [key for key in guesses if key not in found]
        if not open_cases:
            break
        points = [(cases[key][0], guesses[key] + side * HELD_DELTA) for key in open_cases for side in (-1, 1)]
        freq = state.ring(points, f"lock{attempt}")
        for index, key in enumerate(open_cases):
            f_low, f_high = freq[2 * index], freq[2 * index + 1]
            centre = guesses[key]
            known[key] += [(centre - HELD_DELTA, f_low), (centre + HELD_DELTA, f_high)]
            kvco = (f_high - f_low) / (2 * HELD_DELTA)
            if not kvco > 0:
                guesses.pop(key)
                continue
            v = next_guess(known[key], cases[key][1], centre, kvco)
            if abs(v - centre) <= HELD_TOLERANCE:
                found[key] = {"vctrl": v, "kvco": kvco}
            elif low <= v <= high:
                guesses[key] = v
            else:
                guesses.pop(key)
    return found


def held_figures(folder, fit):
    """Bandwidth and margin at N = 8 and 15 in the band that the search picks at one temperature
    extreme, locked at the other. Returns the cases with their figures and the ring points run."""
    states = {temp: HeldTemperature(folder, fit, temp) for temp in (COLD, HOT)}
    cases = {}
    for divide in (8, 15):
        for chosen, held in ((COLD, HOT), (HOT, COLD)):
            band = states[chosen].search(divide)
            cases[(divide, chosen, held)] = band
    results = {}
    for held, state in states.items():
        held_here = {key: (band, key[0] * F_REF) for key, band in cases.items() if key[2] == held}
        locks = held_locks(state, held_here)
        codes = {key: logic_icp_code(cases[key], key[0]) for key in locks}
        icp = state.pump(set(codes.values()))
        for key, lock in locks.items():
            band, divide, code = cases[key], key[0], codes[key]
            f_c, margin = crossover(icp[code], lock["kvco"], divide, *state.filter)
            results[key] = {"band": band, "vctrl": lock["vctrl"], "offset": lock["vctrl"] - state.vmid,
                            "kvco": lock["kvco"], "icp_code": code, "icp": icp[code], "bw": f_c, "pm": margin}
    missing = [key for key in cases if key not in results]
    return cases, results, missing, sum(state.points for state in states.values())


# The jitter row is set at ss and its stretch row at tt, but the supply-ripple stretch row is printed
# at every corner, so the estimate runs at every corner.
JITTER_FIGURES = ("rj_ps", "rj_ring_ps", "rj_bias_ps", "rj_vi_source_ps", "rj_pump_filter_ps", "ripple_jitter_ps")


def jitter_figures(folder, fit, points):
    """The jitter estimate at N = 15 in the band and pump code of the cold start. Its spectra go to
    phase_noise.json in the run folder for benches/phase_noise_plot.py. Its simulation failures end
    the bench like any other."""
    import jitter

    point = points[15]
    loop = {"f_out": 15 * F_REF, "n": 15, "band": point["band"], "vctrl": point["vctrl"],
            "kvco_hz_per_v": point["kvco"], "icp_a": point["icp"], "icp_code": point["icp_code"], "r_ohm": fit.r, "c1_f": fit.c1,
            "c2_f": fit.c2, "pfd_reset_s": fit.reset}
    try:
        result = jitter.estimate(str(Path(folder) / "jitter"), fit.vdd, float(fit.data["temp"]), loop)
    except jitter.EstimateError as error:
        raise spicerun.SimulationError(f"jitter estimate: {error}")
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    record = jitter.save_spectra(Path(folder) / "phase_noise.json", result, corner, f"model bench at {corner}", loop)

    # the mode comparison takes the current mode's estimate from here rather than run it again
    shared_publish("estimate", (fit.vdd, float(fit.data["temp"]), corner), record)
    return result["figures"]


def model_bench():
    folder, vdd, temp = environment()
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    data = make_fit(folder, vdd, temp, corner)
    fit = Fit(data)

    print(f"vmid_v = {fit.vmid:.4f}")
    print(f"r_kohm = {fit.r / 1e3:.3f}")
    print(f"c1_pf = {fit.c1 * 1e12:.3f}")
    print(f"c2_pf = {fit.c2 * 1e12:.4f}")
    print(f"pfd_reset_ps = {fit.reset * 1e12:.1f}")
    print(f"pfd_gain = {data['pfd_gain']:.3f}")
    print(f"ref_late_ns = {fit.late[0] * 1e9:.3f}")
    print(f"fb_late_ns = {fit.late[1] * 1e9:.3f}")
    print(f"pump_mismatch_ppm = {1e6 * fit.mismatch:.1f}")
    print(f"shape_residual_pct = {100 * data['shape_residual']:.3f}")
    for band in range(16):
        print(f"# band {band:2d} at vmid: {fit.f_vmid[band] / 1e6:7.1f} MHz")

    # cold starts under the bring-up code
    osdi = compile_models(folder)
    library = build_logic(folder)
    starts = {divide: cold_start(folder, fit, osdi, library, divide, name=f"cold{divide}") for divide in (8, 15)}

    # bandwidth and margin in the band and pump code that the logic chose
    points = {}
    for divide, events in starts.items():
        band, code = events["band"], events["icp_code"]
        point = {"n": divide, "band": band, "icp_code": code, "icp": fit.icp_a[code]}
        point["vctrl"] = fit.lock_voltage(band, divide * F_REF)
        point["kvco"] = fit.kvco(band, point["vctrl"])
        points[divide] = point
        f_c, margin = crossover(point["icp"], point["kvco"], divide, fit.r, fit.c1, fit.c2)
        if band != fit.search_band(divide - 8):
            print(f"# N = {divide}: the logic chose band {band}, the fit's search band {fit.search_band(divide - 8)}")
        if band not in (fit.band_lo, fit.band_hi):
            print(f"# N = {divide}: band {band} has its own slope at vmid, its curvature is interpolated")
        print(f"band{divide} = {band}")
        print(f"vlock{divide}_v = {point['vctrl']:.4f}")
        print(f"kvco{divide}_mhz_per_v = {point['kvco'] / 1e6:.2f}")
        print(f"icp{divide}_code = {code}")
        print(f"icp{divide}_ua = {point['icp'] * 1e6:.2f}")
        print(f"bw{divide}_mhz = {f_c / 1e6:.3f}")
        print(f"pm{divide}_deg = {margin:.2f}")
        print(f"cold{divide}_vctrl_v = {events['vctrl_end']:.4f}")

    for divide, events in starts.items():
        if locked_cleanly(events):
            print(f"lock{divide}_us = {(events['lock_seen'] - events['rst_n']) * 1e6:.3f}")
        else:
            print(f"# N = {divide}: no lock from the bring-up code ({events})")

    # cases that the bring-up code must report as failures
    exhausts = {}
    for case, (divide, scale) in exhaust_scales(fit).items():
        exhausts[case] = cold_start(folder, fit, osdi, library, divide, scale, name=f"exhaust_{case}")
        print(f"exhaust_{case}_reported = {int(failure_reported(exhausts[case]))}")

    # band 15 saturated 0.05% slow, which passes the lock windows between slips
    before = spicerun.child_cpu_seconds()
    divide, scale = fine_saturation_scale(fit)
    fine = cold_start(folder, fit, osdi, library, divide, scale, name="saturated_0p05")
    for pin in ("lock", "cal_fail", "fw_done"):
        if fine[pin] is not None and fine["rst_n"] is not None:
            print(f"saturated_0p05_{pin}_us = {(fine[pin] - fine['rst_n']) * 1e6:.3f}")
    print(f"saturated_0p05_cpu_s = {spicerun.child_cpu_seconds() - before:.1f}")

    # recovery from vctrl and vc1 parked near the top
    top = top_start(folder, fit, osdi, points[15]["band"], points[15]["icp_code"], 15)
    print(f"top_start_vctrl_v = {top['start']:.3f}")
    print(f"top_start_vctrl_end_v = {top['vctrl_end']:.4f}")
    if top["error"] is not None:
        print(f"top_start_error_ps = {top['error'] * 1e12:.1f}")
    print(f"top_start_locked = {top['locked']}")

    # a band chosen at one temperature extreme and held at the other
    before = spicerun.child_cpu_seconds()
    cases, held, missing, ring_runs = held_figures(folder, fit)
    for (divide, chosen, kept), band in cases.items():
        name = f"held{divide}_{temperature_label(chosen)}_to_{temperature_label(kept)}"
        print(f"{name}_band = {band}")
        if (divide, chosen, kept) in missing:
            print(f"# {name}: band {band} does not reach {divide * F_REF / 1e6:.0f} MHz near the compliance range")
            continue
        case = held[(divide, chosen, kept)]
        print(f"{name}_vctrl_v = {case['vctrl']:.4f}")
        print(f"{name}_from_vmid_mv = {1e3 * case['offset']:.1f}")
        print(f"{name}_kvco_mhz_per_v = {case['kvco'] / 1e6:.2f}")
        print(f"{name}_icp_ua = {case['icp'] * 1e6:.2f}")
        print(f"{name}_bw_mhz = {case['bw'] / 1e6:.3f}")
        print(f"{name}_pm_deg = {case['pm']:.2f}")
    print(f"held_ring_points = {ring_runs}")
    print(f"held_cpu_s = {spicerun.child_cpu_seconds() - before:.1f}")
    if not missing:
        print(f"bw_held_mhz = {worst_bandwidth([case['bw'] for case in held.values()]) / 1e6:.3f}")
        print(f"pm_held_deg = {min(case['pm'] for case in held.values()):.2f}")

    summary = bringup_figures(starts, exhausts)
    if summary["lock_us"] is not None:
        print(f"lock_us = {summary['lock_us']:.3f}")
    print(f"fw_locked = {summary['fw_locked']}")
    print(f"fw_exhaust_reported = {summary['fw_exhaust_reported']}")
    print(f"fw_saturated_0p05_reported = {int(saturation_reported(fine))}")

    # random jitter is an estimate from .noise and the ring's impulse sensitivity
    figures = jitter_figures(folder, fit, points)
    for name in JITTER_FIGURES:
        print(f"{name} = {figures[name]:.3f}")
    print(f"supply_sensitivity_per_v = {figures['supply_sensitivity_per_v']:.4f}")
    print(f"cpu_s = {spicerun.bench_cpu_seconds():.1f}")
