"""vmode bench: the voltage-fed band table, the vmode fit and the loop model in vmode."""

import os
import sys

import numpy as np

BENCHES = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, BENCHES)

import measure  # noqa: E402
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
    carries the whole core current. With VRING held the legs' state does not reach the ring.
    """

    columns = ring.COLUMNS + ["i(vhold_vring)"]

    def key(self, vdd, temp):
        return ("held", vdd, temp)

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
        return held_frequency(point[1])

    def analyse(self, data, step):
        result = ring.analyse(data, self.columns[:4], step)
        result["i_ring"] = measure.average(data["time"], -data["i(vhold_vring)"], result["first"], result["last"])
        return result


HELD_DECK = HeldDeck()


def held_frequency(vring):
    """Rough ring frequency at a held VRING (tt), only to size a run."""
    return 409e6 * (max(vring - 0.84, 0.02) / 0.16) ** 1.45


def held_current(vring):
    """Rough core current at a held VRING (tt), for the first regulation pass only."""
    return 0.54e-3 * (max(vring - 0.84, 0.02) / 0.16) ** 1.9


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


def held_curve(vrings, vdd, temp, folder, name, includes):
    results = ring.run_points([(15, v) for v in vrings], vdd, temp, folder, name, includes=includes,
                              deck=HELD_DECK)
    return HeldCurve(vrings, [r["f"] for r in results], [r["i_ring"] for r in results]), results


# regulation at DC, the ring as its mean current

# the legs that band 15 turns on, 4 base legs and 1 + 2 + 4 + 8
LEGS = 19


# vctrl sweep of the regulation deck, past the compliance range for the held bands
SWEEP_LOW = 0.35
SWEEP_BELOW_VDD = 0.4
SWEEP_STEP = 0.025
REGULATION_COLUMNS = ["v(vring)", "v(vgp)", "i(vdd_reg)"]


def sweep_grid(vdd):
    count = int(round((vdd - SWEEP_BELOW_VDD - SWEEP_LOW) / SWEEP_STEP))
    return SWEEP_LOW, SWEEP_LOW + count * SWEEP_STEP, count + 1


def regulation_deck(vdd, temp, includes, sweeps):
    """bias, vi in vmode, vreg and the ring's legs, with the ring core as a resistor that stands for its
    mean current. Each sweep (band, ohms) sets vreg's band and the resistor and sweeps vctrl."""
    low, high, _ = sweep_grid(vdd)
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
        "* vreg's band code from bench sources, since at DC a logic output sits at its rail",
        *(f"vs_{pin} {pin} 0 0" for pin in BAND_PINS),
        "xbias vdd 0 en_bias fast i_vi i_cp i_reg vmid bias",
        "* the pump's input diode, so the bias sees its usual load on i_cp",
        *pumpdiode.diode_lines(),
        "xvi vdd 0 en fast vmode i_vi vctrl vgp vcas vi",
        "xvreg vdd_reg 0 vmode fast b3 b2 b1 b0 i_reg vctrl vring vgp vreg",
        "* band 15 on the ring: every leg on, cascoded by vcas",
        *(f"xleg{index} vdd vgp vcas vring {stimulus.LEG_COPY}" for index in range(LEGS)),
        "* the running ring core as a resistor that draws its mean current at the regulated VRING",
        "rload_ring vring 0 1k",
        "cwire_vgp vgp 0 10f",
    ]
    control = [".control", "set wr_singlescale", "set wr_vecnames", "op", 'echo "vmid $&v(vmid)"']
    for index, (band, load) in enumerate(sweeps):
        control += [f"alter vs_{pin} dc={vdd if (band >> bit) & 1 else 0}" for bit, pin in enumerate(BAND_PINS)]
        control += [f"alter rload_ring r={load:.6g}", f"dc vctrl {low:.4f} {high:.4f} {SWEEP_STEP}",
                    f"wrdata sweep_{index}.txt {' '.join(REGULATION_COLUMNS)}", "destroy all"]
    return "\n".join(circuit + control + [".endc", ".end", ""])


def read_sweep(path, vdd):
    """vctrl and the regulation columns of one wrdata file of a vctrl sweep."""
    if not os.path.isfile(path):
        raise spicerun.SimulationError(f"no sweep file {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise spicerun.SimulationError(f"{path}: fewer than 2 data rows")
    header = [word.lower() for word in lines[0]]
    if header[:1] != ["v-sweep"] or any(column not in header for column in REGULATION_COLUMNS):
        raise spicerun.SimulationError(f"{path}: header {' '.join(header)} is not a vctrl sweep of "
                                       f"{' '.join(REGULATION_COLUMNS)}")
    try:
        table = np.array(lines[1:], dtype=float)
    except ValueError:
        raise spicerun.SimulationError(f"{path}: ragged or non-numeric rows")
    if table.ndim != 2 or table.shape[1] != len(header) or not np.all(np.isfinite(table)):
        raise spicerun.SimulationError(f"{path}: rows do not match the header")
    low, high, count = sweep_grid(vdd)
    vctrl = table[:, 0]
    if vctrl.size != count or abs(vctrl[0] - low) > 1e-6 or abs(vctrl[-1] - high) > 1e-6:
        raise spicerun.SimulationError(f"{path}: the sweep has {vctrl.size} points from {vctrl[0]:.4f} to "
                                       f"{vctrl[-1]:.4f} V, not {count} from {low:.4f} to {high:.4f} V")
    columns = {name: table[:, header.index(name)] for name in REGULATION_COLUMNS}
    return {"vctrl": vctrl, "vring": columns["v(vring)"], "vgp": columns["v(vgp)"],
            "i_vreg": -columns["i(vdd_reg)"]}


def regulate(sweeps, vdd, temp, folder, name, includes):
    """vmid and one sweep over vctrl for each (band, ohms)."""
    sub = os.path.join(folder, name)
    deck = regulation_deck(vdd, temp, includes, sweeps)
    log = spicerun.run(spicerun.with_nodesets(deck, sub, name + "_op"), sub, name)
    found = [line.split() for line in log.splitlines() if line.split()[:1] == ["vmid"]]
    if len(found) != 1 or len(found[0]) != 2:
        raise measure.MeasureError(f"{name}: the log has {len(found)} values of vmid")
    vmid = measure._scalar(found[0][1], "vmid")
    if not 0.3 * vdd < vmid < 0.7 * vdd:
        raise measure.MeasureError(f"{name}: vmid of {vmid:.4f} V is far from mid-supply")
    return vmid, [read_sweep(os.path.join(sub, f"sweep_{index}.txt"), vdd) for index in range(len(sweeps))]
