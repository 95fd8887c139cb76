"""Whole-loop bench on transistors: a phase step from the lock voltage, and the open-loop step sweep behind each corner's time step."""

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
VMID_RATIO = 0.486
REF_LEAD = 0.5e-9
RING_START = 2e-9
OPEN_CYCLES = 20
CLOSE_AFTER = 70e-9
REF_START = 10e-9
STEP_CHECK = 50e-12
SETTLE = 1.5e-6
LOCKED_CYCLES = 10
SCAN_STOP = 30e-9
SCAN_FROM = 12e-9
SCAN_STEP = 27e-12

# The ring's period settles within about 0.01% some 60 ns after en_ring, so settled figures start there
SETTLED_FROM = 60e-9
JITTER_LIMIT = 20e-12
PERIOD_LIMIT = 1e-3

# Largest trap step per corner that adds under 0.3 ps rms of period jitter open loop (doc/notes/loop-step.md)
MAX_STEP = {"tt": 18e-12, "ss": 18e-12, "ff": 18e-12}

# Open-loop step runs
SWEEP = [27e-12, 18e-12, 12e-12, 9e-12]
SWEEP_STOP = 250e-9
SWEEP_REFERENCE = 9e-12

# Stand-in for the lock voltage, a secant on vctrl in short open-loop runs
GAIN_GUESS = 450e6
SECANT_STOP = 100e-9
SECANT_RUNS = 3
SECANT_TOLERANCE = 2e-4

PINS = ["ref", "en_bias", "bias_fast", "en_ring", "en_cp", "preset", "b3", "b2", "b1", "b0",
        "icp3", "icp2", "icp1", "icp0", "n2", "n1", "n0"]


def bits(value, width):
    return [(value >> k) & 1 for k in reversed(range(width))]


def deck(vdd, band, stop, step, vctrl=None, ref_rises=None, close_at=None,
         save=("ref", "fb", "clk_out")):
    """One transient of the whole loop.

    Without vctrl the preset holds vctrl at vmid. With vctrl, the preset is low, vctrl and vc1 start
    there by .ic and hold on the filter while the pump is off, and close_at enables the pump.
    """
    if ref_rises is None:
        ref_rises = REF_START + T_REF * np.arange(int(stop / T_REF) + 1)
    static = dict(zip(["icp3", "icp2", "icp1", "icp0"], bits(ICP_CODE, 4)))
    static |= dict(zip(["n2", "n1", "n0"], bits(N_CODE, 3)))
    # The operating point starts with the bias settled, so bias_fast stays low and the filter stays in
    static |= {"en_bias": 1, "bias_fast": 0, "preset": int(vctrl is None)}
    static |= dict(zip(["b3", "b2", "b1", "b0"], bits(band, 4)))
    if vctrl is None:
        static["en_cp"] = 0
    tie = {pin: ("tie_high" if level else "tie_low") for pin, level in static.items()}

    lines = [stimulus.line("high", vdd, "tie_high", "vdrv"), stimulus.line("low", 0, "tie_low", "vdrv")]
    lines.append(stimulus.line("en_ring", f"pwl(0 0 {RING_START} 0 {RING_START + 100e-12} {vdd})", supply="vdrv"))
    if vctrl is not None:
        # The pump line is there even when it stays off, so that the open and closed decks are the same until close
        enable = stop + 1e-9 if close_at is None else close_at
        lines.append(stimulus.line("en_cp", f"pwl(0 0 {enable} 0 {enable + 100e-12} {vdd})", supply="vdrv"))
    lines.append(stimulus.line("ref", reference_wave(ref_rises, vdd), supply="vdrv"))
    ports = " ".join(tie.get(pin, pin) for pin in PINS)
    vectors = " ".join(f"v({name})" for name in save)
    start = "" if vctrl is None else f".ic v(xpll.vctrl)={vctrl:.6f} v(xpll.vc1)={vctrl:.6f}"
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
{start}
.options method=trap
.save {vectors} i(vsup)
.control
tran 10p {stop} 0 {step}
rusage all
set wr_singlescale
set wr_vecnames
wrdata loop.txt {vectors} i(vsup)
.endc
.end
"""


def open_frequency(folder, vdd, band, step, vctrl=None, stop=SCAN_STOP, start=SCAN_FROM, name="scan"):
    spicerun.run(deck(vdd, band, stop, step, vctrl, save=("clk_out",)), folder, name)
    wave = spicerun.read_wrdata(folder / "loop.txt", ["v(clk_out)"])
    return measure.frequency(wave["time"], wave["v(clk_out)"], vdd / 2, start=start)


# Temporary stand-ins for the model's fit.search_band(n) and fit.lock_voltage(band, f_target), which
# replace these two once the model lands. They run the transistor ring, buffer and divider open loop.

def search_band(folder, vdd, target, step):
    """The logic's search at the preset: MSB first, then the nearer of the result and the band above."""
    found, band = {}, 0
    for bit in (8, 4, 2, 1):
        trial = band | bit
        found[trial] = open_frequency(folder, vdd, trial, step, name=f"scan{trial}")
        if found[trial] < target:
            band = trial
    for trial in (band, band + 1):
        if trial not in found and trial <= 15:
            found[trial] = open_frequency(folder, vdd, trial, step, name=f"scan{trial}")
    nearer = min((trial for trial in (band, band + 1) if trial in found), key=lambda trial: abs(found[trial] - target))
    return nearer, found


def lock_voltage(folder, vdd, band, target, step, f_vmid):
    """vctrl for the target frequency in the band: two steps of a guessed gain from vmid, then a secant."""
    vctrl = VMID_RATIO * vdd + (target - f_vmid) / GAIN_GUESS
    points = []
    for run in range(SECANT_RUNS):
        frequency = open_frequency(folder, vdd, band, step, vctrl, SECANT_STOP, SETTLED_FROM, f"secant{run}")
        points.append((vctrl, frequency))
        if abs(frequency / target - 1) < SECANT_TOLERANCE:
            return vctrl, points
        if run == 0:
            vctrl += (target - frequency) / GAIN_GUESS
            continue
        (v0, f0), (v1, f1) = points[-2:]
        if f1 == f0:
            raise measure.MeasureError(f"the ring did not move between vctrl {v0:.4f} and {v1:.4f} V")
        vctrl = v1 + (target - f1) * (v1 - v0) / (f1 - f0)
    return vctrl, points


def operating_point(folder, vdd, target, step):
    band, found = search_band(folder, vdd, target, SCAN_STEP)
    vctrl, points = lock_voltage(folder, vdd, band, target, step, found[band])
    for trial, frequency in sorted(found.items()):
        print(f"f_band{trial}_mhz = {frequency / 1e6:.3f}")
    for run, (voltage, frequency) in enumerate(points):
        print(f"secant{run}_v = {voltage:.5f}")
        print(f"secant{run}_mhz = {frequency / 1e6:.4f}")
    print(f"band = {band}")
    print(f"vctrl_lock_v = {vctrl:.5f}")
    return band, vctrl


def lock_figures(errors, out_period):
    """Lock test over the last 10 reference cycles: fb wander, the mean output period and the error's slope."""
    if len(errors) < LOCKED_CYCLES:
        raise measure.MeasureError(f"only {len(errors)} phase errors, the lock test needs {LOCKED_CYCLES}")
    last = np.asarray(errors[-LOCKED_CYCLES:], dtype=float)
    wander = float(np.ptp(last))
    period_error = out_period / (T_REF / N_DIV) - 1
    locked = int(wander < JITTER_LIMIT and abs(period_error) < PERIOD_LIMIT)
    return {"wander": wander, "period_error": period_error, "locked": locked, "spe": abs(float(np.mean(last))),
            "slope": measure.slope_per_cycle(last)}


def edges(wave, name, vdd):
    return measure.crossings(wave["time"], wave[name], vdd / 2, "rise")


def reference_wave(rises, vdd):
    """PWL of 100 ps edges, high for half a reference period after each rise."""
    high = T_REF / 2 - 100e-12
    points = ["0 0"]
    for rise in rises:
        points += [f"{rise:.6e} 0", f"{rise + 100e-12:.6e} {vdd}", f"{rise + 100e-12 + high:.6e} {vdd}",
                   f"{rise + 200e-12 + high:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def phase_step(ref_edges, fb_edges, rises, stop):
    """Pump enable time and the ref rises of the closed run, from the edges of the open run.

    The open run's ref starts before the ring, so the PFD pairs each ref edge with the next fb edge and is
    idle from an fb edge until the next ref edge. The closed run keeps the ref rises up to the first fb
    edge after CLOSE_AFTER, drops the next one, and restarts the train REF_LEAD ahead of the fb edge after
    that. The pump is enabled in the idle half cycle before the new train.
    """
    if ref_edges.size == 0 or ref_edges.size > rises.size:
        raise measure.MeasureError(f"{ref_edges.size} ref edges in the open-loop run for {rises.size} rises")
    latency = float(np.mean(ref_edges - rises[:ref_edges.size]))
    later = fb_edges[fb_edges > CLOSE_AFTER]
    if later.size < 2:
        raise measure.MeasureError(f"fewer than two fb edges after {CLOSE_AFTER * 1e9:g} ns in the open-loop run")
    idle_from, target = later[:2]
    if fb_edges[0] <= ref_edges[0] or not 0 < idle_from - ref_edges[ref_edges <= idle_from][-1] < T_REF:
        raise measure.MeasureError("the open-loop run's PFD does not pair each ref edge with the next fb edge")
    first = target - REF_LEAD
    kept = rises[rises + latency <= idle_from]
    new = first - latency + T_REF * np.arange(int((stop - first) / T_REF) + 2)
    return first - T_REF / 2, np.concatenate((kept, new))


def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return children.ru_utime + children.ru_stime


def step_sweep(folder, vdd):
    """Open loop at the lock point with each step setting: per-period jitter, frequency and CPU."""
    target = N_DIV * F_REF
    band, vctrl = operating_point(folder, vdd, target, SWEEP_REFERENCE)
    for step in SWEEP:
        label = f"{step * 1e12:.0f}ps"
        before = cpu_seconds()
        log = spicerun.run(deck(vdd, band, SWEEP_STOP, step, vctrl, save=("fb", "clk_out")), folder, f"sweep_{label}")
        cpu = cpu_seconds() - before
        wave = spicerun.read_wrdata(folder / "loop.txt", ["v(fb)", "v(clk_out)"])
        os.replace(folder / "loop.txt", folder / f"sweep_{label}.txt")
        clock = edges(wave, "v(clk_out)", vdd)
        clock = clock[clock > SETTLED_FROM]
        feedback = edges(wave, "v(fb)", vdd)
        feedback = feedback[feedback > SETTLED_FROM]
        print(f"jitter_{label}_ps = {measure.period_jitter(clock, N_DIV) * 1e12:.3f}")
        print(f"fb_jitter_{label}_ps = {measure.period_jitter(feedback) * 1e12:.3f}")
        print(f"period_{label}_ps = {np.mean(np.diff(clock)) * 1e12:.2f}")
        print(f"steps_{label} = {spicerun.stats(log)['steps']}")
        print(f"cpu_per_ns_{label} = {cpu / (SWEEP_STOP * 1e9):.3f}")


def lock_run(folder, vdd, step):
    target = N_DIV * F_REF
    band, vctrl = operating_point(folder, vdd, target, step)

    # open loop at the lock voltage, 20 reference cycles
    open_stop = RING_START + OPEN_CYCLES * T_REF
    rises = REF_START + T_REF * np.arange(int(open_stop / T_REF) + 1)
    spicerun.run(deck(vdd, band, open_stop, step, vctrl, rises), folder, "open")
    wave = spicerun.read_wrdata(folder / "loop.txt", ["v(ref)", "v(fb)", "v(clk_out)"])
    f_open = measure.frequency(wave["time"], wave["v(clk_out)"], vdd / 2, start=SETTLED_FROM)
    print(f"f_preset_mhz = {f_open / 1e6:.4f}")
    print(f"preset_error_pct = {100 * (f_open / target - 1):.4f}")

    # closed loop, the same deck until the reference jumps to REF_LEAD ahead of fb
    stop = CLOSE_AFTER + SETTLE + (LOCKED_CYCLES + 3) * T_REF
    close_at, rises = phase_step(edges(wave, "v(ref)", vdd), edges(wave, "v(fb)", vdd), rises, stop)
    closed = deck(vdd, band, stop, step, vctrl, rises, close_at, save=("ref", "fb", "clk_out", "xpll.vctrl"))
    log = spicerun.run(closed, folder, "closed")
    wave = spicerun.read_wrdata(folder / "loop.txt", ["v(ref)", "v(fb)", "v(clk_out)", "v(xpll.vctrl)", "i(vsup)"])
    np.savetxt(folder / "vctrl.txt", np.column_stack([wave["time"], wave["v(xpll.vctrl)"]])[::20])
    ref_edges, fb_edges = edges(wave, "v(ref)", vdd), edges(wave, "v(fb)", vdd)
    ref_edges = ref_edges[ref_edges > close_at]
    errors = np.array(measure.phase_errors(ref_edges, fb_edges))
    np.savetxt(folder / "phase_error.txt", errors)
    if abs(errors[0] - REF_LEAD) > STEP_CHECK:
        raise measure.MeasureError(f"the phase step started at {errors[0] * 1e12:.0f} ps, not {REF_LEAD * 1e12:.0f} ps")
    window = (stop - LOCKED_CYCLES * T_REF, stop)
    out_period = 1 / measure.frequency(wave["time"], wave["v(clk_out)"], vdd / 2, start=window[0])
    lock = lock_figures(errors, out_period)

    print(f"max_step_ps = {step * 1e12:.0f}")
    print(f"first_error_ps = {errors[0] * 1e12:.2f}")
    print(f"wander_ps = {lock['wander'] * 1e12:.3f}")
    print(f"period_error_pct = {100 * lock['period_error']:.4f}")
    print(f"locked = {lock['locked']}")
    print(f"spe_ps = {lock['spe'] * 1e12:.2f}")
    print(f"spe_slope_ps = {lock['slope'] * 1e12:.4f}")
    print(f"power_mw = {measure.power_mw(wave['time'], wave['i(vsup)'], vdd, *window):.3f}")
    print(f"time_steps = {spicerun.stats(log)['steps']}")

    # CPU of every ngspice run of this bench: search, secant, open loop and closed loop
    print(f"cpu_s = {cpu_seconds():.1f}")


def main():
    if sys.argv[1:] == ["model"]:
        import modelfit
        modelfit.model_bench()
        return
    if sys.argv[1:] not in (["loop"], ["step"]):
        sys.exit("usage: loop.py loop|step|model")
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ["SIGNOFF_CORNER"]
    if sys.argv[1] == "step":
        step_sweep(folder, vdd)
    elif corner not in MAX_STEP:
        sys.exit(f"loop bench failed: no time step chosen for corner {corner}")
    else:
        lock_run(folder, vdd, MAX_STEP[corner])


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, measure.MeasureError, ValueError) as error:
        sys.exit(f"loop bench failed: {error}")
