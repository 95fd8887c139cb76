"""Ring core bench: band 15 over band 0 on the drawn core alone, with its gate line held by a source."""

import os
import re
import sys

import numpy as np

BENCHES = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, BENCHES)

import measure  # noqa: E402
import ring  # noqa: E402
import spicerun  # noqa: E402
import stimulus  # noqa: E402

VI_SCHEMATIC = os.path.join(os.path.dirname(BENCHES), "spice", "vi.spice")

# One source leg's current at the gate voltage used, near band 10's share at 750 MHz
I_UNIT = 80e-6

BANDS = (0, 15)
GUESS_HZ = {0: 240e6, 15: 900e6}
RELEASE_NS = 1.0
SKIP_CYCLES = ring.SKIP_CYCLES
CYCLES = ring.CYCLES

# This configuration holds ring_osc alone, so the cascode bias is a copy of the VI's own
CASCODE_COPY = "vi_cascode_copy"


def cascode_copy(path=VI_SCHEMATIC):
    return stimulus.leg_copy(path, stimulus.CASCODE, CASCODE_COPY)


def gate_deck(vdd, temp, includes):
    """A diode-connected copy of one leg's source device at I_UNIT for vgp, and the VI's cascode bias on it for vcas."""
    return "\n".join([
        "* ringcore gate voltage",
        includes,
        cascode_copy(),
        f".temp {temp}",
        f"vdd vdd 0 {vdd}",
        f"XMdiode vgp vgp vdd vdd {stimulus.leg_device('xmsrc')}",
        f"iunit vgp 0 {I_UNIT}",
        f"xcascode vdd 0 vgp vcas {CASCODE_COPY}",
        ".control",
        "op",
        'echo "vgp_op = $&v(vgp)"',
        'echo "vcas_op = $&v(vcas)"',
        ".endc",
        ".end",
        "",
    ])


def echoed(log_text, name):
    found = re.findall(rf"^{name} = ([-+0-9.eE]+)\s*$", log_text, re.M)
    if not found:
        raise measure.MeasureError(f"no {name} in the log")
    return measure._scalar(found[-1], name)


def band_deck(vdd, temp, vgp, vcas, includes, lengths):
    lines = [
        "* ringcore bench",
        includes,
        f".temp {temp}",
        f"vdd vdd 0 {vdd}",
        f"vgp vgp 0 {vgp:.4f}",
        f"vcas vcas 0 {vcas:.4f}",
        f"ven en 0 pwl(0 0 {RELEASE_NS}n 0 {RELEASE_NS + 0.05}n {vdd})",
        *(f"v{pin} {pin} 0 0" for pin in ("b0", "b1", "b2", "b3")),
        "xring vdd 0 en b3 b2 b1 b0 vgp vcas vring tap ring_osc",
        ".save v(tap)",
        ring.OPTIONS,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for band, (step, stop) in zip(BANDS, lengths):
        lines += [f"alter v{pin} dc={vdd if (band >> bit) & 1 else 0}"
                  for bit, pin in enumerate(("b0", "b1", "b2", "b3"))]
        lines += [f"tran {step:.3e} {stop + RELEASE_NS * 1e-9:.3e} 0 {step:.3e}",
                  f"wrdata band{band}.txt v(tap)",
                  "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def band_frequency(time, tap, start=0.0, skip=SKIP_CYCLES):
    """Tap frequency over whole periods after start, less the first skip rising edges.

    The tap swings from 0 to about VRING, not to vdd, so it is cut at the middle of its own swing
    over the last half of the run.
    """
    time, tap = measure._waveform(time, tap)
    late = time >= 0.5 * (time[0] + time[-1])
    swing = tap[late]
    if swing.size < 2 or np.ptp(swing) < 0.1:
        raise measure.MeasureError("the tap does not swing over the last half of the run")
    level = 0.5 * (swing.max() + swing.min())
    rises = measure.crossings(time, tap, level, "rise")
    rises = rises[rises >= measure._scalar(start, "start")]
    if rises.size < skip + 3:
        raise measure.MeasureError(f"{rises.size} rising edges after the start, need {skip + 3}")
    counted = rises[skip:]
    return (counted.size - 1) / (counted[-1] - counted[0]), counted.size - 1


def span_ratio(f_band0, f_band15):
    low = measure._scalar(f_band0, "band 0 frequency")
    high = measure._scalar(f_band15, "band 15 frequency")
    if low <= 0 or high <= 0:
        raise measure.MeasureError("frequencies must be positive")
    return high / low


def run_bands(vdd, temp, vgp, vcas, folder, includes, guesses, name, fast=1.0):
    lengths = [ring.run_length(guesses[band], CYCLES, fast=fast) for band in BANDS]
    spicerun.run(band_deck(vdd, temp, vgp, vcas, includes, lengths), folder, name)
    results = {}
    for band, (step, _) in zip(BANDS, lengths):
        data = spicerun.read_wrdata(os.path.join(folder, f"band{band}.txt"), ["v(tap)"])
        frequency, cycles = band_frequency(data["time"], data["v(tap)"], RELEASE_NS * 1e-9)
        results[band] = {"f": frequency, "cycles": cycles, "steps_per_cycle": 1.0 / (frequency * step)}
    return results


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("ringcore bench: SIGNOFF_DIR is not set (run it through signoff sim)")
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    includes = spicerun.include_lines()

    log = spicerun.run(gate_deck(vdd, temp, includes), folder, "gate")
    vgp = echoed(log, "vgp_op")
    vcas = echoed(log, "vcas_op")

    # A run that counted too few periods, or too few steps a period, is rerun sized from what it measured
    results = run_bands(vdd, temp, vgp, vcas, folder, includes, GUESS_HZ, "bands", fast=1.2)
    if any(result["cycles"] < CYCLES or result["steps_per_cycle"] < ring.STEPS_PER_CYCLE for result in results.values()):
        measured = {band: result["f"] for band, result in results.items()}
        results = run_bands(vdd, temp, vgp, vcas, folder, includes, measured, "bands_again")
        for band, result in results.items():
            if result["cycles"] < CYCLES or result["steps_per_cycle"] < ring.STEPS_PER_CYCLE:
                raise measure.MeasureError(f"band {band} counted {result['cycles']} periods at "
                                           f"{result['steps_per_cycle']:.0f} steps a period after a rerun")

    print(f"vgp_v = {vgp:.4f}")
    print(f"vcas_v = {vcas:.4f}")
    print(f"f0_mhz = {results[0]['f'] / 1e6:.1f}")
    print(f"f15_mhz = {results[15]['f'] / 1e6:.1f}")
    print(f"span_ratio = {span_ratio(results[0]['f'], results[15]['f']):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, measure.MeasureError, stimulus.LegError) as error:
        raise SystemExit(f"ringcore bench failed: {error}")
