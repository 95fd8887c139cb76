"""vmode bench: the voltage-fed band table, the vmode fit and the loop model in vmode."""

import os
import sys
from pathlib import Path

import numpy as np

BENCHES = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, BENCHES)
sys.path.insert(0, str(Path(BENCHES).parent / "model"))

import measure  # noqa: E402
import modelfit  # noqa: E402
import vmodefit  # noqa: E402
import temperature  # noqa: E402
from bias import VMID_RATIO  # noqa: E402
import pumpdiode  # noqa: E402
import ring  # noqa: E402
import spicerun  # noqa: E402
import stimulus  # noqa: E402

BAND_PINS = ("b0", "b1", "b2", "b3")


# ring at a held core voltage

class HeldDeck:
    """The extracted ring at band 15 with VRING held by a bench source, for ring.run_points.

    A point is (15, VRING). The gate line is held at vdd, so the legs are off and the held source
    carries the whole core current. With VRING held the legs' state does not reach the ring. shift
    moves the rough curve that sizes the runs along VRING.
    """

    columns = ring.COLUMNS + ["i(vhold_vring)"]

    def __init__(self, shift=0.0):
        self.shift = shift

    def key(self, vdd, temp):
        return ("held", self.shift, vdd, temp)

    def head(self, vdd, temp, includes):
        lines = [
            "* vmode bench, ring at a held core voltage",
            includes,
            stimulus.DRIVER,
            f'.include "{ring.DIV_NETLIST}"',
            f".temp {temp}",
            f"vdd vdd 0 {vdd}",
            stimulus.line("en", vdd),
            *(stimulus.line(pin, vdd) for pin in BAND_PINS),
            stimulus.line("nsel", 0),
            "* held nodes: the gate line at vdd and the core node at the point's VRING",
            f"vhold_vgp vgp 0 {vdd}",
            "vhold_vring vring 0 1.0",
            f"xcascode vdd 0 vgp vcas {stimulus.CASCODE}",
            "xring vdd 0 en b3 b2 b1 b0 vgp vcas vring tap ring_osc",
            "xbuffer vdd 0 en tap clk_out clk_div buffer",
            "cload_clk_out clk_out 0 100f",
            "xdiv vdd 0 clk_div nsel nsel nsel fb div",
            f".ic v({ring.START_NODE})=0",
            f".save {' '.join(self.columns)}",
        ]
        return "\n".join(lines)

    def alters(self, point, vdd):
        return [f"alter vhold_vring dc={point[1]:.5f}"]

    def expected(self, point, vdd):
        return held_frequency(point[1] - self.shift)

    def analyse(self, data, step):
        try:
            result = ring.analyse(data, self.columns[:4], step)
        except measure.MeasureError:
            # A run far slower than its rough size counts too few periods. Its last whole period sizes
            # the rerun that run_points makes of a run with no counted period.
            rises = measure.crossings(data["time"], data["v(tap)"], 0.5 * float(np.mean(data["v(vring)"])), "rise")
            if rises.size < 2:
                raise
            return {"f": 1.0 / (rises[-1] - rises[-2]), "cycles": 0, "steps_per_cycle": 0.0}
        result["i_ring"] = measure.average(data["time"], -data["i(vhold_vring)"], result["first"], result["last"])
        return result


# The ring at a held VRING on the extracted layout at tt and 27 C (scratch runs), only to size runs
ROUGH_VRING = (0.86, 0.90, 0.94, 0.98, 1.02, 1.06, 1.10, 1.14, 1.18, 1.22, 1.26, 1.30, 1.34)
ROUGH_MHZ = (57.3, 112.5, 202.6, 331.6, 494.0, 679.1, 877.7, 1084.0, 1293.3, 1503.1, 1711.6, 1917.8, 2120.0)
ROUGH_MA = (0.063, 0.128, 0.245, 0.424, 0.670, 0.972, 1.322, 1.714, 2.143, 2.603, 3.091, 3.607, 4.15)


def rough(table, vring):
    """ln-linear in the rough table, carried on at its end slopes."""
    x, y = np.array(ROUGH_VRING), np.log(np.array(table))
    if vring < x[0]:
        return float(np.exp(y[0] + (vring - x[0]) * (y[1] - y[0]) / (x[1] - x[0])))
    if vring > x[-1]:
        return float(np.exp(y[-1] + (vring - x[-1]) * (y[-1] - y[-2]) / (x[-1] - x[-2])))
    return float(np.exp(np.interp(vring, x, y)))


def held_frequency(vring):
    """Rough ring frequency at a held VRING, only to size a run."""
    return 1e6 * rough(ROUGH_MHZ, vring)


def held_current(vring):
    """Rough core current at a held VRING, for the closed corners' loads only."""
    return 1e-3 * rough(ROUGH_MA, vring)


def rough_shift(vring, freq):
    """The VRING shift that puts the rough curve through (vring, freq)."""
    low, high = -0.4, 0.4
    for _ in range(50):
        middle = 0.5 * (low + high)
        if held_frequency(vring - middle) > freq:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


class HeldCurve:
    """Frequency and mean core current over VRING from held runs at one temperature.

    Between the runs both follow a cubic in their logarithm through the four nearest runs. Beyond
    the outer runs by more than reach (V) a value is refused, because the curve bends hard near the
    sum of the two thresholds.
    """

    def __init__(self, vring, freq, current, reach=0.01):
        order = np.argsort(measure._vector(vring, "held VRING", 4))
        self.vring = measure._vector(vring, "held VRING", 4)[order]
        self.freq = measure._vector(freq, "held frequencies", self.vring.size)[order]
        self.current = measure._vector(current, "held currents", self.vring.size)[order]
        if not (self.freq.size == self.current.size == self.vring.size):
            raise measure.MeasureError("held VRING, frequency and current lists differ in length")
        if np.any(np.diff(self.vring) <= 0):
            raise measure.MeasureError("held VRING values repeat")
        if np.any(self.freq <= 0) or np.any(self.current <= 0):
            raise measure.MeasureError("a held run has no positive frequency or current")
        if np.any(np.diff(self.freq) <= 0) or np.any(np.diff(self.current) <= 0):
            raise measure.MeasureError("held frequency or current does not rise with VRING")
        self.reach = reach

    def _cubic(self, values, vring):
        vring = measure._scalar(vring, "VRING")
        if not self.vring[0] - self.reach <= vring <= self.vring[-1] + self.reach:
            raise measure.MeasureError(f"VRING {vring:.4f} V is outside the held runs "
                                       f"({self.vring[0]:.4f} to {self.vring[-1]:.4f} V)")
        nearest = np.sort(np.argsort(np.abs(self.vring - vring), kind="stable")[:4])
        x, y = self.vring[nearest], np.log(values[nearest])
        total = 0.0
        for j in range(4):
            others = [m for m in range(4) if m != j]
            total += y[j] * np.prod([(vring - x[m]) / (x[j] - x[m]) for m in others])
        return float(np.exp(total))

    def frequency(self, vring):
        return self._cubic(self.freq, vring)

    def core_current(self, vring):
        return self._cubic(self.current, vring)

    def vring_for(self, freq):
        """VRING that gives freq, by bisection inside the held runs."""
        freq = measure._scalar(freq, "frequency")
        low, high = self.vring[0], self.vring[-1]
        if not self.frequency(low) <= freq <= self.frequency(high):
            raise measure.MeasureError(f"{freq / 1e6:.1f} MHz is outside the held runs "
                                       f"({self.freq[0] / 1e6:.1f} to {self.freq[-1] / 1e6:.1f} MHz)")
        for _ in range(60):
            middle = 0.5 * (low + high)
            if self.frequency(middle) < freq:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)


def held_points(low, high, spacing=0.065, least=6):
    """VRING values for the held runs, evenly over [low, high], at least least of them."""
    low, high = measure._scalar(low, "lowest VRING"), measure._scalar(high, "highest VRING")
    if not high > low:
        raise measure.MeasureError(f"VRING span {low:.4f} to {high:.4f} V is empty")
    count = max(least, int(np.ceil((high - low) / spacing)) + 1)
    return [float(v) for v in np.linspace(low, high, count)]


def held_curve(span, vdd, temp, folder, name, includes):
    """The held curve over span(shift), the VRING range that the rough curve shifted by shift asks for.

    A run in the middle of span(0) goes first, and the rough curve shifted through it gives both the
    range and the size of every other run.
    """
    middle = float(np.mean(span(0.0)))
    first = ring.run_points([(15, middle)], vdd, temp, folder, name + "_middle", includes=includes,
                            deck=HeldDeck())[0]
    deck = HeldDeck(rough_shift(middle, first["f"]))
    # the shifted curve goes through the middle run, so it needs no scale of its own
    ring._speed[deck.key(vdd, temp)] = [1.0] * 16
    rest = held_points(*span(deck.shift))
    found = dict(zip(rest, ring.run_points([(15, v) for v in rest], vdd, temp, folder, name, includes=includes,
                                           deck=deck)))
    found[middle] = first
    vrings = sorted(found)
    results = [found[v] for v in vrings]
    return HeldCurve(vrings, [r["f"] for r in results], [r["i_ring"] for r in results]), results


def rough_vring(freq, shift):
    """VRING at which the rough curve shifted by shift gives freq."""
    low, high = 0.5, 1.7
    for _ in range(50):
        middle = 0.5 * (low + high)
        if held_frequency(middle - shift) < freq:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


# regulation at DC

# the legs that band 15 turns on, 4 base legs and 1 + 2 + 4 + 8
LEGS = 19
HEADROOM_BELOW_VDD = 0.5
# past the compliance range, where a held band may need vctrl
WINDOW_REACH = 0.1

# A series resistor either holds a node to its bench source (HOLD) or leaves it free (FREE)
HOLD, FREE = 1e-3, 1e12


def regulation_deck(vdd, temp, includes, closed=(), held=()):
    """bias, vi in vmode, vreg and the ring's legs at band 15, in one of two states a point.

    closed (band, vctrl, ohms): VRING and vgp free, so vreg regulates a resistor that stands for the
    ring core's mean current. held (band, vctrl, vring, vgp): VRING and vgp held by bench sources,
    and vreg's output current into vgp and the legs' current into VRING are read. The regulated point
    is where vreg's current is zero and the legs carry the ring's own current.
    """
    circuit = [
        "* vmode bench, regulation at DC",
        includes,
        stimulus.DRIVER,
        stimulus.leg_copy(),
        f".temp {temp}",
        f"vdd vdd 0 {vdd}",
        "* vreg on a supply of its own, for its current",
        f"vdd_reg vdd_reg 0 {vdd}",
        f"vctrl vctrl 0 {VMID_RATIO * vdd:.4f}",
        stimulus.line("en_bias", vdd),
        stimulus.line("fast", 0),
        stimulus.line("en", vdd),
        stimulus.line("vmode", vdd),
        "* vreg's band code from bench sources, since at DC a logic output sits at its rail. The circuit",
        "* as written holds band 8 near mid-range, where its operating point gives the nodesets.",
        *(f"vs_{pin} {pin} 0 {vdd if pin == 'b3' else 0}" for pin in BAND_PINS),
        "xbias vdd 0 en_bias fast i_vi i_cp i_reg vmid bias",
        "* the pump's input diode, so the bias sees its usual load on i_cp",
        *pumpdiode.diode_lines(),
        "xvi vdd 0 en fast vmode i_vi vctrl vgp vcas vi",
        "xvreg vdd_reg 0 vmode fast b3 b2 b1 b0 i_reg vctrl vring vgp vreg",
        "* band 15 on the ring: every leg on, cascoded by vcas",
        *(f"xleg{index} vdd vgp vcas vring {stimulus.LEG_COPY}" for index in range(LEGS)),
        "* the ring core's mean current in a closed point",
        f"rload_ring vring 0 {FREE:g}",
        "* held nodes, each through a series resistor that holds it or leaves it free",
        "vhold_vring hold_vring 0 1.02",
        f"rser_vring hold_vring vring {HOLD:g}",
        "vhold_vgp hold_vgp 0 1.11",
        f"rser_vgp hold_vgp vgp {HOLD:g}",
        "cwire_vgp vgp 0 10f",
    ]
    control = [".control", "op", 'echo "vmid $&v(vmid)"']

    def codes(band, vctrl):
        return [f"alter vs_{pin} dc={vdd if (band >> bit) & 1 else 0}" for bit, pin in enumerate(BAND_PINS)] + [
            f"alter vctrl dc={vctrl:.5f}"]

    if closed:
        control += [f"alter rser_vring r={FREE:g}", f"alter rser_vgp r={FREE:g}"]
    for index, (band, vctrl, load) in enumerate(closed):
        control += codes(band, vctrl) + [f"alter rload_ring r={load:.6g}", "op",
                                         f'echo "closed {index} $&v(vring) $&v(vgp)"']
    control += [f"alter rser_vring r={HOLD:g}", f"alter rser_vgp r={HOLD:g}", f"alter rload_ring r={FREE:g}"]
    for index, (band, vctrl, vring, vgp) in enumerate(held):
        control += codes(band, vctrl) + [f"alter vhold_vring dc={vring:.6f}", f"alter vhold_vgp dc={vgp:.6f}",
                                         "op", f'echo "held {index} $&i(vhold_vgp) $&i(vhold_vring) $&i(vdd_reg)"']
    return "\n".join(circuit + control + [".endc", ".end", ""])


def read_regulation(log_text, closed, held):
    """vmid, the closed points' (VRING, vgp) and the held points' (vreg's current into vgp, the legs'
    current into VRING, vreg's supply current) from a regulation log."""
    vmid, rows = [], {"closed": {}, "held": {}}
    for line in log_text.splitlines():
        words = line.split()
        if words[:1] == ["vmid"]:
            if len(words) != 2:
                raise measure.MeasureError(f"garbled vmid line: {line.strip()}")
            vmid.append(measure._scalar(words[1], "vmid"))
        elif words[:1] in (["closed"], ["held"]):
            size = 4 if words[0] == "closed" else 5
            try:
                index = int(words[1]) if len(words) == size else -1
            except ValueError:
                index = -1
            count = closed if words[0] == "closed" else held
            if not 0 <= index < count or index in rows[words[0]]:
                raise measure.MeasureError(f"garbled regulation line: {line.strip()}")
            rows[words[0]][index] = tuple(measure._scalar(word, "regulation figure") for word in words[2:])
    if len(vmid) != 1:
        raise measure.MeasureError(f"the regulation log has {len(vmid)} values of vmid")
    for kind, count in (("closed", closed), ("held", held)):
        if len(rows[kind]) != count:
            raise measure.MeasureError(f"the regulation log has {len(rows[kind])} of {count} {kind} points")
    return vmid[0], [rows["closed"][k] for k in range(closed)], [rows["held"][k] for k in range(held)]


def regulate(vdd, temp, folder, name, includes, closed=(), held=()):
    closed, held = list(closed), list(held)
    sub = os.path.join(folder, "regulation")
    deck = regulation_deck(vdd, temp, includes, closed, held)
    log = spicerun.run(spicerun.with_nodesets(deck, sub, f"regulation_op_{temperature.label(temp)}"), sub, name)
    vmid, closed_rows, held_rows = read_regulation(log, len(closed), len(held))
    if not 0.3 * vdd < vmid < 0.7 * vdd:
        raise measure.MeasureError(f"{name}: vmid of {vmid:.4f} V is far from mid-supply")
    return vmid, closed_rows, held_rows


# held points a regulated point takes: VRING this far either side of its estimate, and at the
# probe points a third with vgp this much higher
PAIR_STEP = 0.004
PROBE_STEP = 0.03
# a root further than this from its estimate is outside the pair's straight line, and is run again
PAIR_REACH = 0.015


def corner_points(vdd):
    """The compliance range's corners, bands 0 and 15 at both ends of vctrl."""
    return [(band, vctrl) for band in (0, 15) for vctrl in (ring.VCTRL_LOW, vdd - HEADROOM_BELOW_VDD)]


class Estimate:
    """VRING and vgp over band and vctrl, straight between the four corners of the compliance range."""

    def __init__(self, corners, rows, vdd):
        self.low, self.high = ring.VCTRL_LOW, vdd - HEADROOM_BELOW_VDD
        self.values = dict(zip(corners, rows))

    def _weights(self, band, vctrl):
        x = (vctrl - self.low) / (self.high - self.low)
        y = band / 15.0
        return {(0, self.low): (1 - x) * (1 - y), (0, self.high): x * (1 - y),
                (15, self.low): (1 - x) * y, (15, self.high): x * y}

    def at(self, band, vctrl):
        weights = self._weights(band, vctrl)
        return tuple(sum(weights[key] * self.values[key][k] for key in weights) for k in range(2))

    def vctrl_for(self, band, vring):
        """vctrl at which the straight estimate gives vring in the band."""
        at_low, at_high = self.at(band, self.low)[0], self.at(band, self.high)[0]
        return self.low + (vring - at_low) * (self.high - self.low) / (at_high - at_low)


def held_ops(points, estimate, probes):
    """The held operating points of every (band, vctrl): a VRING pair at the estimated vgp, and at
    the probe points one more with vgp PROBE_STEP higher."""
    ops = []
    for band, vctrl in points:
        vring, vgp = estimate(band, vctrl)
        ops += [(band, vctrl, vring - PAIR_STEP, vgp), (band, vctrl, vring + PAIR_STEP, vgp)]
        if (band, vctrl) in probes:
            ops.append((band, vctrl, vring - PAIR_STEP, vgp + PROBE_STEP))
    return ops


class LegCurve:
    """The nineteen legs' current over vgp at one held VRING, from held operating points."""

    def __init__(self, vgp, current, vring):
        order = np.argsort(measure._vector(vgp, "legs' vgp", 4))
        self.vgp = measure._vector(vgp, "legs' vgp", 4)[order]
        self.current = measure._vector(current, "legs' current", self.vgp.size)[order]
        if self.current.size != self.vgp.size or np.any(np.diff(self.vgp) <= 0):
            raise measure.MeasureError("the legs' vgp and current lists differ or repeat")
        if np.any(self.current <= 0) or np.any(np.diff(self.current) >= 0):
            raise measure.MeasureError("the legs' current is not positive and falling with vgp")
        self.vring = vring

    def current_at(self, vgp):
        return float(np.exp(lagrange(self.vgp, np.log(self.current), vgp)))

    def vgp_for(self, current):
        """vgp at which the legs carry current, by bisection inside the grid."""
        current = measure._scalar(current, "legs' current")
        low, high = self.vgp[0], self.vgp[-1]
        if not self.current[-1] <= current <= self.current[0]:
            raise measure.MeasureError(f"{current * 1e3:.3f} mA is outside the legs' grid "
                                       f"({self.current[-1] * 1e3:.3f} to {self.current[0] * 1e3:.3f} mA)")
        for _ in range(50):
            middle = 0.5 * (low + high)
            if self.current_at(middle) > current:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)


# the legs' grid over vgp, held at this VRING
LEG_VRING = 1.02
LEG_GRID = tuple(round(0.6 + 0.05 * k, 3) for k in range(19))


def solve_points(points, ops, rows, probes, legs, current_of):
    """The regulated VRING and vgp of each point from its held operating points.

    Near a point vreg's current is straight in VRING and vgp. The pair gives its slope in VRING and
    the probes its slope in vgp. The legs carry current_of(VRING), the ring's own mean current, at
    the vgp that their grid gives, moved by their own slope in VRING from the pair. The regulated
    point has vreg's current at zero there.
    """
    table, probed, cursor = {}, [], 0
    for band, vctrl in points:
        count = 3 if (band, vctrl) in probes else 2
        chunk, values = ops[cursor:cursor + count], rows[cursor:cursor + count]
        cursor += count
        (_, _, va, vgp), (_, _, vb, _) = chunk[:2]
        (oa, la, supply), (ob, lb, _) = values[:2]
        gv, lv = (ob - oa) / (vb - va), (lb - la) / (vb - va)
        if not (gv > 0 and la > 0):
            raise measure.MeasureError(f"band {band} at {vctrl:.3f} V: vreg's current does not rise with VRING "
                                       f"or the legs carry none ({oa:.3e}, {ob:.3e}, {la:.3e} A)")
        entry = {"va": va, "vgp0": vgp, "oa": oa, "la": la, "gv": gv, "lv": lv, "supply": supply}
        if count == 3:
            entry["gg"] = (values[2][0] - oa) / PROBE_STEP
            probed.append(entry)
        table[(band, vctrl)] = entry
    if not probed:
        raise measure.MeasureError("no probe point gave vreg's slope in vgp")
    gg = float(np.mean([entry["gg"] for entry in probed]))

    solved = {}
    for key, entry in table.items():
        vring, vgp = entry["va"] - entry["oa"] / entry["gv"], entry["vgp0"]
        share = entry["lv"] / entry["la"]
        for _ in range(20):
            vgp = legs.vgp_for(current_of(vring) / (1 + share * (vring - legs.vring)))
            vring = entry["va"] - (entry["oa"] + gg * (vgp - entry["vgp0"])) / entry["gv"]
        solved[key] = {"vring": float(vring), "vgp": float(vgp), "supply": entry["supply"],
                       "reach": abs(vring - entry["va"] - PAIR_STEP), "vgp_step": abs(vgp - entry["vgp0"])}
    return solved


def lagrange(x, y, at, points=4):
    """The polynomial through the points of (x, y) nearest to at, evaluated there."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    nearest = np.sort(np.argsort(np.abs(x - at), kind="stable")[:points])
    total = 0.0
    for j in nearest:
        others = [m for m in nearest if m != j]
        total += y[j] * np.prod([(at - x[m]) / (x[j] - x[m]) for m in others])
    return float(total)


class Table:
    """The vmode band table at one temperature: regulated VRING at the points run, and the held curve."""

    def __init__(self, vmid, curve, solved, vdd):
        self.vmid, self.curve, self.solved, self.vdd = vmid, curve, dict(solved), vdd

    def add(self, solved):
        self.solved.update(solved)

    def _band(self, band):
        points = sorted((vctrl, value) for (b, vctrl), value in self.solved.items() if b == band)
        if not points:
            raise measure.MeasureError(f"band {band} has no regulated point")
        return points

    def vring_at(self, band, vctrl):
        if (band, vctrl) in self.solved:
            return self.solved[(band, vctrl)]["vring"]
        points = self._band(band)
        return lagrange([v for v, _ in points], [p["vring"] for _, p in points], vctrl, min(len(points), 3))

    def vgp_at(self, band, vctrl):
        if (band, vctrl) in self.solved:
            return self.solved[(band, vctrl)]["vgp"]
        points = self._band(band)
        return lagrange([v for v, _ in points], [p["vgp"] for _, p in points], vctrl, min(len(points), 3))

    def frequency(self, band, vctrl):
        return self.curve.frequency(self.vring_at(band, vctrl))

    def vctrl_for(self, band, vring):
        """vctrl at which the band regulates to vring, straight between its two nearest points, and
        whether it lies inside the window the held bands may use (else that window's nearer end)."""
        low, high = ring.VCTRL_LOW - WINDOW_REACH, self.vdd - HEADROOM_BELOW_VDD + WINDOW_REACH
        points = self._band(band)
        if len(points) < 2:
            raise measure.MeasureError(f"band {band} has one regulated point, a held band needs two")
        if not np.isfinite(vring):
            return (low, False) if vring < 0 else (high, False)
        nearest = sorted(sorted(points, key=lambda item: abs(item[1]["vring"] - vring))[:2])
        (v0, p0), (v1, p1) = nearest
        if p1["vring"] == p0["vring"]:
            raise measure.MeasureError(f"band {band}: VRING does not move with vctrl")
        vctrl = v0 + (vring - p0["vring"]) * (v1 - v0) / (p1["vring"] - p0["vring"])
        if vctrl < low:
            return low, False
        if vctrl > high:
            return high, False
        return float(vctrl), True


# held runs reach this far past the compliance range's corners
HELD_MARGIN = 0.01


def first_table(vdd, temp, folder, includes, label, points, extreme=False):
    """Corners closed on rough loads and the legs' grid, the held runs, then the points held. The
    held runs span the corners, or with extreme only the bands at vmid and the held cases' targets.
    Returns the table and the held runs."""
    corners = corner_points(vdd)
    closed = [(band, vctrl, 1.0 / held_current(1.0)) for band, vctrl in corners]
    grid = [(8, VMID_RATIO * vdd, LEG_VRING, vgp) for vgp in LEG_GRID]
    vmid, closed_rows, grid_rows = regulate(vdd, temp, folder, f"closed_{label}", includes, closed=closed,
                                            held=grid)
    legs = LegCurve(LEG_GRID, [row[1] for row in grid_rows], LEG_VRING)
    estimate = Estimate(corners, closed_rows, vdd)

    def span(shift):
        if not extreme:
            spread = [row[0] for row in closed_rows]
            return min(spread) - HELD_MARGIN, max(spread) + HELD_MARGIN
        ends = [estimate.at(0, vmid)[0], estimate.at(15, vmid)[0]]
        ends += [rough_vring(target, shift) for target in temperature.TARGETS.values()]
        return min(ends) - TARGET_MARGIN, max(ends) + TARGET_MARGIN

    curve, runs = held_curve(span, vdd, temp, folder, f"held_{label}", includes)
    table = Table(vmid, curve, {}, vdd)
    table.estimate, table.legs = estimate, legs
    held_table(table, points(vmid, curve, estimate), vdd, temp, folder, includes, f"held_ops_{label}")
    return table, runs


# held runs at a temperature extreme reach this far past the rough targets and the bands at vmid
TARGET_MARGIN = 0.02


def held_table(table, points, vdd, temp, folder, includes, name):
    """Hold and solve the points in the table, and run again once the points whose root fell
    outside the pair's reach, around their roots."""
    points = sorted(set(points) - set(table.solved))
    probes = set(point for point in points if point[0] in (0, 15)) or set(points[:1])
    span = (table.curve.vring[0] - table.curve.reach, table.curve.vring[-1] + table.curve.reach)

    def current_of(vring):
        return table.curve.core_current(float(np.clip(vring, *span)))

    def estimate(band, vctrl):
        vring = table.estimate.at(band, vctrl)[0]
        return vring, table.legs.vgp_for(current_of(vring))

    for attempt in range(2):
        ops = held_ops(points, estimate, probes)
        _, _, rows = regulate(vdd, temp, folder, f"{name}_{attempt}", includes, held=ops)
        solved = solve_points(points, ops, rows, probes, table.legs, current_of)
        table.add(solved)
        far = [point for point in points if solved[point]["reach"] > PAIR_REACH]
        if not far:
            return
        known = dict(solved)
        points, probes = far, set(far)

        def estimate(band, vctrl, known=known):
            return known[(band, vctrl)]["vring"], known[(band, vctrl)]["vgp"]
    raise measure.MeasureError(f"{name}: {len(points)} points still outside the pair's reach after a rerun")


# vreg regulating the running ring

class RegulatedDeck:
    """The whole vmode chain with the extracted ring running at band 15 and vreg's band and vctrl
    set for one point (band, vctrl), for ring.run_points. VRING and vgp start from the regulation
    table, so the loop starts near its running state."""

    columns = ring.COLUMNS

    def __init__(self, band, vctrl, vring, vgp, expected):
        self.band, self.vctrl, self.vring, self.vgp, self.estimate = band, vctrl, vring, vgp, expected

    def key(self, vdd, temp):
        return ("regulated", vdd, temp)

    def head(self, vdd, temp, includes):
        band_lines = [stimulus.line(f"r{bit}", vdd if (self.band >> bit) & 1 else 0) for bit in range(4)]
        lines = [
            f"* vmode bench, vreg regulating the running ring, band {self.band}",
            includes,
            stimulus.DRIVER,
            f'.include "{ring.DIV_NETLIST}"',
            f".temp {temp}",
            f"vdd vdd 0 {vdd}",
            f"vctrl vctrl 0 {self.vctrl:.5f}",
            stimulus.line("en_bias", vdd),
            stimulus.line("fast", 0),
            stimulus.line("en", vdd),
            stimulus.line("vmode", vdd),
            *(stimulus.line(pin, vdd) for pin in BAND_PINS),
            *band_lines,
            stimulus.line("nsel", 0),
            "xbias vdd 0 en_bias fast i_vi i_cp i_reg vmid bias",
            "* the pump's input diode, so the bias sees its usual load on i_cp",
            *pumpdiode.diode_lines(),
            "xvi vdd 0 en fast vmode i_vi vctrl vgp vcas vi",
            "xvreg vdd 0 vmode fast r3 r2 r1 r0 i_reg vctrl vring vgp vreg",
            "xring vdd 0 en b3 b2 b1 b0 vgp vcas vring tap ring_osc",
            "xbuffer vdd 0 en tap clk_out clk_div buffer",
            "cload_clk_out clk_out 0 100f",
            "xdiv vdd 0 clk_div nsel nsel nsel fb div",
            "cwire_vgp vgp 0 10f",
            f".ic v({ring.START_NODE})=0 v(vring)={self.vring:.5f} v(vgp)={self.vgp:.5f}",
            f".save {' '.join(self.columns)}",
        ]
        return "\n".join(lines)

    def alters(self, point, vdd):
        return []

    def expected(self, point, vdd):
        return self.estimate

    def analyse(self, data, step):
        result = ring.analyse(data, self.columns, step)
        time, tap, vring = data["time"], data["v(tap)"], data["v(vring)"]
        rises = measure.crossings(time, tap, 0.5 * result["vring"], "rise")
        rises = rises[(rises >= result["first"]) & (rises <= result["last"])]
        middle = rises[rises.size // 2]
        result["f_late"] = (rises.size - 1 - rises.size // 2) / (rises[-1] - middle)
        result["vring_drift"] = (measure.average(time, vring, middle, result["last"])
                                 - measure.average(time, vring, result["first"], middle))
        return result


REGULATED_CYCLES = 12


def regulated_run(table, band, vctrl, vdd, temp, folder, includes):
    """One run of the whole chain at (band, vctrl), started from the table's VRING and vgp."""
    deck = RegulatedDeck(band, vctrl, table.vring_at(band, vctrl), table.vgp_at(band, vctrl),
                         table.frequency(band, vctrl))
    return ring.run_points([(band, vctrl)], vdd, temp, folder, f"regulated_b{band}", includes=includes,
                           cycles=REGULATED_CYCLES, deck=deck)[0]


def shortcut_error_pct(pairs):
    """Largest |full / shortcut - 1| in percent over (full, shortcut) pairs."""
    if not pairs:
        raise measure.MeasureError("no full runs to check the shortcut against")
    errors = []
    for full, short in pairs:
        full, short = measure._scalar(full, "full run"), measure._scalar(short, "shortcut")
        if not (full > 0 and short > 0):
            raise measure.MeasureError(f"frequencies {full:g} and {short:g} Hz are not both positive")
        errors.append(abs(100.0 * (full / short - 1.0)))
    return max(errors)


# a band chosen at vmid at one temperature extreme, held at the other

COLD, HOT = temperature.COLD, temperature.HOT


def held_bands(tables, vdd):
    """The temperature bench's held cases on the vmode tables {temp: Table}: the band that the search
    takes at vmid at one extreme (and the other band of its pair within a count), held at the other
    extreme at the vctrl that gives the target there. Returns (case, band, vctrl, inside) rows."""
    rows = []
    for divide, target in temperature.TARGETS.items():
        for chosen_at, held_at in ((COLD, HOT), (HOT, COLD)):
            chosen, held = tables[chosen_at], tables[held_at]
            at_vmid = {band: chosen.frequency(band, chosen.vmid) for band in range(16)}
            band, deciding = temperature.search_band([at_vmid[b] for b in range(16)], target)
            other = temperature.count_alternative(at_vmid, band, deciding, target)
            case = f"n{divide}_{temperature.label(chosen_at)}_to_{temperature.label(held_at)}"
            # a target past the held runs puts the held band past the sweep's end
            if target < held.curve.freq[0]:
                vring = -np.inf
            elif target > held.curve.freq[-1]:
                vring = np.inf
            else:
                vring = held.curve.vring_for(target)
            for kept, suffix in ((band, ""), (other, "_alt")):
                if kept is None:
                    continue
                vctrl, inside = held.vctrl_for(kept, vring)
                rows.append((case + suffix, kept, vctrl, inside))
    return rows


def hold_points(vmid, curve, estimate, vdd):
    """Every band at vmid, and in every band a pair of points either side of the vctrl that the straight
    estimate gives for each target of the held cases, inside the window the held bands may use."""
    low, high = ring.VCTRL_LOW - WINDOW_REACH, vdd - HEADROOM_BELOW_VDD + WINDOW_REACH
    points = [(band, vmid) for band in range(16)]
    for target in temperature.TARGETS.values():
        if not curve.freq[0] <= target <= curve.freq[-1]:
            continue
        vring = curve.vring_for(target)
        for band in range(16):
            centre = estimate.vctrl_for(band, vring)
            if low - HOLD_STEP <= centre <= high + HOLD_STEP:
                points += [(band, round(float(np.clip(centre + side, low, high)), 4)) for side in (-HOLD_STEP, HOLD_STEP)]
            else:
                # the band's VRING there lies past the window, which the window's nearer end tells
                points.append((band, round(low if centre < low else high, 4)))
    return sorted(set(points))


HOLD_STEP = 0.03

# bands run in the whole chain against the shortcut
CHECK_BANDS = (0, 8, 15)


def main():
    folder, vdd, temp = modelfit.environment()
    folder = str(folder)
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    includes = spicerun.include_lines()
    low, high = ring.VCTRL_LOW, vdd - HEADROOM_BELOW_VDD

    # table at the corner's temperature: every band at both ends and vmid, then the fit's points in
    # the bands that the search takes for N = 8 and 15
    before = spicerun.bench_cpu_seconds()

    def table_points(vmid, curve, estimate):
        points = [(band, vctrl) for band in range(16) for vctrl in (low, vmid, high)]
        if temp in (COLD, HOT):
            points += hold_points(vmid, curve, estimate, vdd)
        return points

    label = temperature.label(temp)
    table, runs = first_table(vdd, temp, folder, includes, label, table_points)
    searched = sorted({modelfit.search_path(n - 8, lambda band: table.frequency(band, table.vmid)) for n in (8, 15)})
    fit_points = [(band, vctrl) for band in searched for vctrl in vmodefit.fit_vctrl(table.vmid, vdd)]
    held_table(table, fit_points, vdd, temp, folder, includes, f"held_fit_{label}")

    f_min = [table.frequency(band, low) for band in range(16)]
    f_max = [table.frequency(band, high) for band in range(16)]
    for band in range(16):
        print(f"# band {band:2d}: {f_min[band] / 1e6:7.1f} to {f_max[band] / 1e6:7.1f} MHz, VRING "
              f"{table.vring_at(band, low):.4f} to {table.vring_at(band, high):.4f} V")
    for run in runs:
        print(f"# held VRING {run['vring']:.4f} V: {run['f'] / 1e6:.1f} MHz, {run['i_ring'] * 1e3:.3f} mA")
    inside = [value for (band, vctrl), value in table.solved.items() if low - 1e-9 <= vctrl <= high + 1e-9]
    print(f"vmid_v = {table.vmid:.4f}")
    print(f"held_runs = {len(runs)}")
    print(f"regulated_points = {len(table.solved)}")
    print(f"vgp_correction_mv = {1e3 * max(value['vgp_step'] for value in table.solved.values()):.2f}")
    print(f"pair_reach_mv = {1e3 * max(value['reach'] for value in table.solved.values()):.2f}")
    print(f"vreg_supply_ma = {1e3 * max(-value['supply'] for value in inside):.4f}")
    print(f"f_low_mhz = {min(f_min) / 1e6:.1f}")
    print(f"f_high_mhz = {max(f_max) / 1e6:.1f}")
    print(f"overlap_pct = {measure.band_overlap_pct(f_min, f_max):.1f}")
    print(f"f0_vmid_mhz = {table.frequency(0, table.vmid) / 1e6:.1f}")
    print(f"f15_vmid_mhz = {table.frequency(15, table.vmid) / 1e6:.1f}")
    print(f"table_cpu_s = {spicerun.bench_cpu_seconds() - before:.1f}")

    # a few bands with vreg regulating the running ring
    before = spicerun.bench_cpu_seconds()
    pairs = []
    for band in CHECK_BANDS:
        full = regulated_run(table, band, table.vmid, vdd, temp, folder, includes)
        short = table.frequency(band, table.vmid)
        pairs.append((full["f_late"], short))
        print(f"full{band}_mhz = {full['f_late'] / 1e6:.2f}")
        print(f"shortcut{band}_mhz = {short / 1e6:.2f}")
        print(f"full{band}_vring_v = {full['vring']:.4f}")
        print(f"shortcut{band}_vring_v = {table.vring_at(band, table.vmid):.4f}")
        print(f"full{band}_drift_mv = {1e3 * full['vring_drift']:.3f}")
    print(f"shortcut_error_pct = {shortcut_error_pct(pairs):.3f}")
    print(f"full_cpu_s = {spicerun.bench_cpu_seconds() - before:.1f}")

    # the held band at both temperature extremes, at this corner's process and supply
    before = spicerun.bench_cpu_seconds()
    tables = {temp: table}
    for extreme in (COLD, HOT):
        if extreme not in tables:
            tables[extreme], extra = first_table(vdd, extreme, folder, includes, temperature.label(extreme),
                                                 lambda vmid, curve, estimate: hold_points(vmid, curve, estimate, vdd),
                                                 extreme=True)
            print(f"held_runs_{temperature.label(extreme)} = {len(extra)}")
    vctrls = []
    for case, band, vctrl, inside in held_bands(tables, vdd):
        margin = temperature.hold_margin_mv([vctrl], low, high)
        reach = "" if inside else " (target beyond the window, margin at most this)"
        print(f"# {case}: band {band} held with vctrl {vctrl:.3f} V, {margin:.0f} mV inside{reach}")
        print(f"band_{case} = {band}")
        print(f"vctrl_{case}_v = {vctrl:.4f}")
        vctrls.append(vctrl)
    print(f"hold_margin_mv = {temperature.hold_margin_mv(vctrls, low, high):.1f}")
    print(f"hold_cpu_s = {spicerun.bench_cpu_seconds() - before:.1f}")

    # the vmode oscillator fitted into the model, then the loop model in vmode
    before = spicerun.bench_cpu_seconds()
    blocks = modelfit.shared_fit("blocks", (vdd, temp), lambda: modelfit.fit_blocks(Path(folder), vdd, temp),
                                 cells=modelfit.BLOCK_CELLS)
    points = {band: [low, table.vmid, high] for band in range(16)}
    for band in searched:
        points[band] = vmodefit.fit_vctrl(table.vmid, vdd)
    data = vmodefit.make_fit(corner, blocks, {band: {v: table.frequency(band, v) for v in grid}
                                              for band, grid in points.items()}, table.vmid)
    vmodefit.save_fit(folder, data)
    fit = modelfit.Fit(data)
    print(f"fit_band_lo = {fit.band_lo}")
    print(f"fit_band_hi = {fit.band_hi}")
    print(f"fit_residual_pct = {100 * data['shape_residual']:.3f}")
    for name, text in vmodefit.model_rows(folder, fit):
        print(name if text is None else f"{name} = {text}")
    print(f"model_cpu_s = {spicerun.bench_cpu_seconds() - before:.1f}")
    print(f"cpu_s = {spicerun.bench_cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, measure.MeasureError, modelfit.FitError, stimulus.LegError) as error:
        raise SystemExit(f"vmode bench failed: {error}")
