"""Whole-loop bench on transistors: a phase step from the lock voltage, and the open-loop step sweep behind each corner's time step."""

import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import modelfit  # noqa: E402
import spicerun  # noqa: E402
import stimulus  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
F_REF = 50e6
T_REF = 1 / F_REF
N_CODE = 7
N_DIV = 8 + N_CODE
REF_LEAD = 0.5e-9
RING_START = 2e-9
OPEN_CYCLES = 20
CLOSE_AFTER = 70e-9
REF_START = 10e-9
STEP_CHECK = 50e-12
SETTLE = 1.5e-6
LOCKED_CYCLES = 10
MODEL_STEP = 20e-12

# The ring's period settles within about 0.01% some 60 ns after en_ring, so settled figures start there
SETTLED_FROM = 60e-9
JITTER_LIMIT = 20e-12
PERIOD_LIMIT = 1e-3

# Largest trap step per corner that adds under 0.3 ps rms of period jitter open loop (doc/notes/loop-step.md)
MAX_STEP = {"tt": 18e-12, "ss": 18e-12, "ff": 18e-12}

# Open-loop step runs
SWEEP = [27e-12, 18e-12, 12e-12, 9e-12]
SWEEP_STOP = 250e-9

PINS = ["ref", "en_bias", "bias_fast", "en_ring", "en_cp", "preset", "b3", "b2", "b1", "b0",
        "icp3", "icp2", "icp1", "icp0", "n2", "n1", "n0"]


def bits(value, width):
    return [(value >> k) & 1 for k in reversed(range(width))]


def deck(vdd, band, icp_code, vctrl, stop, step, ref_rises=None, close_at=None,
         save=("ref", "fb", "clk_out")):
    """One transient of the whole loop.

    The preset is low, vctrl and vc1 start at vctrl by .ic and hold on the filter while the pump is
    off, and close_at enables the pump (never, without it).
    """
    if ref_rises is None:
        ref_rises = REF_START + T_REF * np.arange(int(stop / T_REF) + 1)
    static = dict(zip(["icp3", "icp2", "icp1", "icp0"], bits(icp_code, 4)))
    static |= dict(zip(["n2", "n1", "n0"], bits(N_CODE, 3)))
    # The operating point starts with the bias settled, so bias_fast stays low and the filter stays in
    static |= {"en_bias": 1, "bias_fast": 0, "preset": 0}
    static |= dict(zip(["b3", "b2", "b1", "b0"], bits(band, 4)))
    tie = {pin: ("tie_high" if level else "tie_low") for pin, level in static.items()}

    lines = [stimulus.line("high", vdd, "tie_high", "vdrv"), stimulus.line("low", 0, "tie_low", "vdrv")]
    lines.append(stimulus.line("en_ring", f"pwl(0 0 {RING_START} 0 {RING_START + 100e-12} {vdd})", supply="vdrv"))
    # The pump line is there even when it stays off, so that the open and closed decks are the same until close
    enable = stop + 1e-9 if close_at is None else close_at
    lines.append(stimulus.line("en_cp", f"pwl(0 0 {enable} 0 {enable + 100e-12} {vdd})", supply="vdrv"))
    lines.append(stimulus.line("ref", reference_wave(ref_rises, vdd), supply="vdrv"))
    ports = " ".join(tie.get(pin, pin) for pin in PINS)
    vectors = " ".join(f"v({name})" for name in save)
    return f"""* whole loop, band {band}, pump code {icp_code}
{spicerun.include_lines()}
.include "{ROOT / 'spice' / 'div.spice'}"
.include "{ROOT / 'spice' / 'pll.spice'}"
{stimulus.DRIVER}
vsup vdd 0 {vdd}
vdrv vdrv 0 {vdd}
{chr(10).join(lines)}
xpll vdd 0 {ports} clk_out fb pll
cload clk_out 0 100f
.ic v(xpll.vctrl)={vctrl:.6f} v(xpll.vc1)={vctrl:.6f}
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


def operating_point(folder, vdd, temp, corner):
    """Band, lock voltage and pump code at N = 15 from the model's fit of this corner's blocks."""
    data = modelfit.make_search_fit(folder, vdd, temp, corner, N_DIV)
    fit = modelfit.Fit(data)
    point = fit.operating_point(N_CODE)
    for entry in data["bands"]:
        print(f"f_band{entry['band']}_vmid_mhz = {fit.at_vmid(entry['band']) / 1e6:.3f}")
    print(f"vmid_v = {fit.vmid:.4f}")
    print(f"shape_residual_pct = {100 * data['shape_residual']:.3f}")
    print(f"pump_mismatch_ppm = {1e6 * fit.mismatch:.1f}")
    print(f"band = {point['band']}")
    print(f"vctrl_lock_v = {point['vctrl']:.5f}")
    print(f"kvco_mhz_per_v = {point['kvco'] / 1e6:.2f}")
    print(f"icp_code = {point['icp_code']}")
    print(f"icp_ua = {point['icp'] * 1e6:.2f}")
    return fit, point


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


def step_sweep(folder, vdd, temp, corner):
    """Open loop at the lock point with each step setting: per-period jitter, frequency and CPU."""
    _, point = operating_point(folder, vdd, temp, corner)
    band, vctrl, code = point["band"], point["vctrl"], point["icp_code"]
    for step in SWEEP:
        label = f"{step * 1e12:.0f}ps"
        before = cpu_seconds()
        log = spicerun.run(deck(vdd, band, code, vctrl, SWEEP_STOP, step, save=("fb", "clk_out")), folder, f"sweep_{label}")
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


def lock_run(folder, vdd, temp, corner, step):
    target = N_DIV * F_REF
    fit, point = operating_point(folder, vdd, temp, corner)
    band, vctrl, code = point["band"], point["vctrl"], point["icp_code"]

    # open loop at the lock voltage, 20 reference cycles
    open_stop = RING_START + OPEN_CYCLES * T_REF
    rises = REF_START + T_REF * np.arange(int(open_stop / T_REF) + 1)
    spicerun.run(deck(vdd, band, code, vctrl, open_stop, step, rises), folder, "open")
    wave = spicerun.read_wrdata(folder / "loop.txt", ["v(ref)", "v(fb)", "v(clk_out)"])
    f_open = measure.frequency(wave["time"], wave["v(clk_out)"], vdd / 2, start=SETTLED_FROM)
    print(f"f_preset_mhz = {f_open / 1e6:.4f}")
    print(f"preset_error_pct = {100 * (f_open / target - 1):.4f}")

    # closed loop, the same deck until the reference jumps to REF_LEAD ahead of fb
    stop = CLOSE_AFTER + SETTLE + (LOCKED_CYCLES + 3) * T_REF
    close_at, rises = phase_step(edges(wave, "v(ref)", vdd), edges(wave, "v(fb)", vdd), rises, stop)
    closed = deck(vdd, band, code, vctrl, stop, step, rises, close_at, save=("ref", "fb", "clk_out", "xpll.vctrl"))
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

    # the model's phase step from the same start, trimmed to the transistor run's edges
    _, model = modelfit.phase_step(folder, fit, band, vctrl, f_open, REF_LEAD, N_DIV, stop, MODEL_STEP, code)
    if model.size < errors.size:
        raise measure.MeasureError(f"the model gave {model.size} phase errors, the transistor run {errors.size}")
    model = model[:errors.size]
    if abs(model[0] - REF_LEAD) > STEP_CHECK:
        raise measure.MeasureError(f"the model's step started at {model[0] * 1e12:.0f} ps, not {REF_LEAD * 1e12:.0f} ps")
    np.savetxt(folder / "model_phase_error.txt", model)
    settled = model[-LOCKED_CYCLES:]
    print(f"model_spe_ps = {abs(float(np.mean(settled))) * 1e12:.2f}")
    print(f"model_spe_slope_ps = {measure.slope_per_cycle(settled) * 1e12:.4f}")
    print(f"agree_pct = {measure.trajectory_gap_pct(errors, model, REF_LEAD, LOCKED_CYCLES):.2f}")

    # CPU of every run of this bench: fit, open loop, closed loop and model
    print(f"cpu_s = {cpu_seconds():.1f}")


def main():
    if sys.argv[1:] == ["model"]:
        modelfit.model_bench()
        return
    if sys.argv[1:] not in (["loop"], ["step"]):
        sys.exit("usage: loop.py loop|step|model")
    folder, vdd, temp = modelfit.environment()
    corner = os.environ["SIGNOFF_CORNER"]
    if sys.argv[1] == "step":
        step_sweep(folder, vdd, temp, corner)
    elif corner not in MAX_STEP:
        sys.exit(f"loop bench failed: no time step chosen for corner {corner}")
    else:
        lock_run(folder, vdd, temp, corner, MAX_STEP[corner])


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, measure.MeasureError, modelfit.FitError, ValueError) as error:
        sys.exit(f"loop bench failed: {error}")
