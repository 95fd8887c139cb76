"""Whole-loop bench on transistors: band search, open-loop preset run, then the locked run."""

import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spicerun  # noqa: E402
import stimulus  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
F_REF = 50e6
T_REF = 1 / F_REF
N_CODE = 7
N_DIV = 8 + N_CODE
ICP_CODE = 6
REF_LEAD = 0.5e-9
RING_START = 2e-9
OPEN_CYCLES = 20
SETTLE = 2.4e-6
LOCKED_CYCLES = 10
MAX_STEP = 27e-12
SCAN_STOP = 30e-9
SCAN_FROM = 12e-9
JITTER_LIMIT = 20e-12
PERIOD_LIMIT = 1e-3

PINS = ["ref", "en_bias", "bias_fast", "en_ring", "en_cp", "preset", "b3", "b2", "b1", "b0",
        "icp3", "icp2", "icp1", "icp0", "n2", "n1", "n0"]


def bits(value, width):
    return [(value >> k) & 1 for k in reversed(range(width))]


def deck(vdd, band, stop, ref_delay, close_at=None, save=("ref", "fb", "clk_out")):
    """One transient of the whole loop. Without close_at the preset holds vctrl at vmid throughout."""
    static = dict(zip(["icp3", "icp2", "icp1", "icp0"], bits(ICP_CODE, 4)))
    static |= dict(zip(["n2", "n1", "n0"], bits(N_CODE, 3)))
    # The operating point starts with the bias settled, so bias_fast stays low and the filter stays in
    static |= {"en_bias": 1, "bias_fast": 0}
    tie = {pin: ("tie_high" if level else "tie_low") for pin, level in static.items()}

    lines = [stimulus.line("high", vdd, "tie_high", "vdrv"), stimulus.line("low", 0, "tie_low", "vdrv")]
    lines += [stimulus.line(pin, vdd * level, supply="vdrv") for pin, level in zip(["b3", "b2", "b1", "b0"], bits(band, 4))]
    lines.append(stimulus.line("en_ring", f"pwl(0 0 {RING_START} 0 {RING_START + 100e-12} {vdd})", supply="vdrv"))
    if close_at is None:
        lines.append(stimulus.line("preset", vdd, supply="vdrv"))
        lines.append(stimulus.line("en_cp", 0, supply="vdrv"))
    else:
        lines.append(stimulus.line("preset", f"pwl(0 {vdd} {close_at} {vdd} {close_at + 100e-12} 0)", supply="vdrv"))
        lines.append(stimulus.line("en_cp", f"pwl(0 0 {close_at} 0 {close_at + 100e-12} {vdd})", supply="vdrv"))
    high = T_REF / 2 - 100e-12
    lines.append(stimulus.line("ref", f"pulse(0 {vdd} {ref_delay} 100p 100p {high} {T_REF})", supply="vdrv"))
    ports = " ".join(tie.get(pin, pin) for pin in PINS)
    vectors = " ".join(f"v({name})" for name in save)
    return f"""* whole loop, band {band}
{spicerun.include_lines()}
.include "{ROOT / 'spice' / 'div.spice'}"
.include "{ROOT / 'spice' / 'pll.spice'}"
{stimulus.DRIVER}
vsup vdd 0 {vdd}
vdrv vdrv 0 {vdd}
{chr(10).join(lines)}
xpll vdd 0 {ports} clk_out fb pll
cload clk_out 0 100f
.options method=trap
.save {vectors} i(vsup)
.control
tran 10p {stop} 0 {MAX_STEP}
rusage all
set wr_singlescale
set wr_vecnames
wrdata loop.txt {vectors} i(vsup)
.endc
.end
"""


def band_frequency(folder, vdd, band):
    spicerun.run(deck(vdd, band, SCAN_STOP, 10e-9, save=("clk_out",)), folder, f"scan{band}")
    wave = spicerun.read_wrdata(folder / "loop.txt", ["v(clk_out)"])
    return measure.frequency(wave["time"], wave["v(clk_out)"], vdd / 2, start=SCAN_FROM)


def search_band(folder, vdd, target):
    """The logic's search at the preset: MSB first, then the nearer of the result and the band above."""
    found, band = {}, 0
    for bit in (8, 4, 2, 1):
        trial = band | bit
        found[trial] = band_frequency(folder, vdd, trial)
        if found[trial] < target:
            band = trial
    for trial in (band, band + 1):
        if trial not in found and trial <= 15:
            found[trial] = band_frequency(folder, vdd, trial)
    nearer = min((trial for trial in (band, band + 1) if trial in found), key=lambda trial: abs(found[trial] - target))
    return nearer, found


def lock_figures(errors, out_period):
    """Lock test over the last 10 reference cycles: fb wander and the mean output period."""
    if len(errors) < LOCKED_CYCLES:
        raise measure.MeasureError(f"only {len(errors)} phase errors, the lock test needs {LOCKED_CYCLES}")
    last = np.asarray(errors[-LOCKED_CYCLES:], dtype=float)
    wander = float(np.ptp(last))
    period_error = out_period / (T_REF / N_DIV) - 1
    locked = int(wander < JITTER_LIMIT and abs(period_error) < PERIOD_LIMIT)
    return {"wander": wander, "period_error": period_error, "locked": locked, "spe": abs(float(np.mean(last)))}


def edges(wave, name, vdd):
    return measure.crossings(wave["time"], wave[name], vdd / 2, "rise")


def main():
    if sys.argv[1:] == ["model"]:
        import modelfit
        modelfit.model_bench()
        return
    if sys.argv[1:] != ["loop"]:
        sys.exit("usage: loop.py loop | loop.py model")
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    target = N_DIV * F_REF

    # band search at the preset
    band, found = search_band(folder, vdd, target)
    for trial, frequency in sorted(found.items()):
        print(f"f_band{trial}_mhz = {frequency / 1e6:.3f}")
    print(f"band = {band}")

    # open loop at the preset, 20 reference cycles
    open_stop = RING_START + OPEN_CYCLES * T_REF
    spicerun.run(deck(vdd, band, open_stop, 10e-9), folder, "open")
    wave = spicerun.read_wrdata(folder / "loop.txt", ["v(ref)", "v(fb)", "v(clk_out)"])
    f_open = measure.frequency(wave["time"], wave["v(clk_out)"], vdd / 2, start=open_stop / 2)
    print(f"f_preset_mhz = {f_open / 1e6:.4f}")
    print(f"preset_error_pct = {100 * (f_open / target - 1):.3f}")

    # reference placed 0.5 ns ahead of the first fb edge after the preset is released
    ref_edges, fb_edges = edges(wave, "v(ref)", vdd), edges(wave, "v(fb)", vdd)
    fb_period = np.mean(np.diff(fb_edges[len(fb_edges) // 2:]))
    close_at = open_stop - T_REF / 2
    ahead = fb_edges[-1] + np.ceil((close_at - fb_edges[-1]) / fb_period) * fb_period
    wanted = ahead - REF_LEAD
    shift = (wanted - ref_edges[-1]) % T_REF
    ref_delay = (10e-9 + shift) % T_REF

    # closed loop
    stop = close_at + SETTLE + (LOCKED_CYCLES + 1) * T_REF
    closed = deck(vdd, band, stop, ref_delay, close_at, save=("ref", "fb", "clk_out", "xpll.vctrl"))
    log = spicerun.run(closed, folder, "closed")
    wave = spicerun.read_wrdata(folder / "loop.txt", ["v(ref)", "v(fb)", "v(clk_out)", "v(xpll.vctrl)", "i(vsup)"])
    np.savetxt(folder / "vctrl.txt", np.column_stack([wave["time"], wave["v(xpll.vctrl)"]])[::20])
    ref_edges, fb_edges = edges(wave, "v(ref)", vdd), edges(wave, "v(fb)", vdd)
    ref_edges = ref_edges[ref_edges > close_at]
    errors = np.array(measure.phase_errors(ref_edges, fb_edges))
    np.savetxt(folder / "phase_error.txt", errors)
    window = (stop - LOCKED_CYCLES * T_REF, stop)
    out_period = 1 / measure.frequency(wave["time"], wave["v(clk_out)"], vdd / 2, start=window[0])
    lock = lock_figures(errors, out_period)
    steps = spicerun.stats(log)["steps"]

    # CPU of every ngspice run of this bench: search, open loop and closed loop
    children = resource.getrusage(resource.RUSAGE_CHILDREN)

    print(f"first_error_ps = {errors[0] * 1e12:.2f}")
    print(f"wander_ps = {lock['wander'] * 1e12:.3f}")
    print(f"period_error_pct = {100 * lock['period_error']:.4f}")
    print(f"locked = {lock['locked']}")
    print(f"spe_ps = {lock['spe'] * 1e12:.2f}")
    print(f"power_mw = {measure.power_mw(wave['time'], wave['i(vsup)'], vdd, *window):.3f}")
    print(f"time_steps = {steps}")
    print(f"cpu_s = {children.ru_utime + children.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, measure.MeasureError, ValueError) as error:
        sys.exit(f"loop bench failed: {error}")
