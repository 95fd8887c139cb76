"""Loop bench: a settling run with the fitted oscillator and divider, a short transistor run started in lock, and the open-loop step sweep."""

import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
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
STEP_CHECK = 50e-12
SETTLE = 2.5e-6
LOCKED_CYCLES = 10
MODEL_STEP = 20e-12

# The reference starts before the ring, so its first edge reaches the PFD ahead of the first fb edge
REF_START = 1e-9
CLOSE_AFTER = 70e-9

# transistor run
TR_CYCLES = 12
TR_PERIOD_CYCLES = 5
IDLE_CHECK = 1e-9

# settling run
SETTLE_STEP = 1e-9
FB_SHARPNESS = 200
FB_TAU = 10e-12
FB_RISE_LIMIT = 100e-12

# The ring's period settles within about 0.01% some 60 ns after its start, so settled figures start there
SETTLED_FROM = 60e-9
JITTER_LIMIT = 20e-12
PERIOD_LIMIT = 1e-3

# Largest trap step per corner that adds under 0.3 ps rms of period jitter open loop (doc/notes/loop-step.md)
MAX_STEP = {"tt": 18e-12, "ss": 18e-12, "ff": 18e-12}

# Open-loop step runs
SWEEP = [27e-12, 18e-12, 12e-12, 9e-12]
SWEEP_STOP = 250e-9

PINS = ["ref", "en_bias", "bias_fast", "en_ring", "en_cp", "preset", "vmode", "r3", "r2", "r1", "r0",
        "b3", "b2", "b1", "b0",
        "icp3", "icp2", "icp1", "icp0", "n2", "n1", "n0"]


def bits(value, width):
    return [(value >> k) & 1 for k in reversed(range(width))]


def deck(vdd, band, icp_code, vctrl, stop, step, ref_rises=None, close_at=None,
         save=("ref", "fb", "clk_out"), vmode=None):
    """One transient of the whole loop.

    The preset is low, vctrl and vc1 start at vctrl by .ic and hold on the filter while the pump is
    off, and close_at enables the pump (never, without it). vmode, a dictionary of the regulated
    vring and vgp, runs the loop in vmode with band on vreg's band pins and the ring's at 15.
    """
    if ref_rises is None:
        ref_rises = REF_START + T_REF * np.arange(int(stop / T_REF) + 1)
    static = dict(zip(["icp3", "icp2", "icp1", "icp0"], bits(icp_code, 4)))
    static |= dict(zip(["n2", "n1", "n0"], bits(N_CODE, 3)))
    # The operating point starts with the bias settled, so bias_fast stays low and the filter stays in
    static |= {"en_bias": 1, "bias_fast": 0, "preset": 0, "vmode": 0, "r3": 0, "r2": 0, "r1": 0, "r0": 0}
    static |= dict(zip(["b3", "b2", "b1", "b0"], bits(band, 4)))
    start = f"v(xpll.vctrl)={vctrl:.6f} v(xpll.vc1)={vctrl:.6f} v(xpll.xring.ring1)=0"
    title = f"whole loop, band {band}, pump code {icp_code}"
    if vmode is not None:
        static |= {"vmode": 1} | dict(zip(["r3", "r2", "r1", "r0"], bits(band, 4)))
        static |= dict(zip(["b3", "b2", "b1", "b0"], bits(15, 4)))
        start += f" v(xpll.vring)={vmode['vring']:.5f} v(xpll.vgp)={vmode['vgp']:.5f}"
        title = f"whole loop in vmode, vreg band {band}, pump code {icp_code}"
    tie = {pin: ("tie_high" if level else "tie_low") for pin, level in static.items()}

    lines = [stimulus.line("high", vdd, "tie_high", "vdrv"), stimulus.line("low", 0, "tie_low", "vdrv")]
    # en_ring is high in the operating point, because vcas takes a few hundred ns to come down from an
    # en_ring edge, and ring1 held low by .ic starts the ring from the state that en_ring's clamp leaves
    lines.append(stimulus.line("en_ring", vdd, supply="vdrv"))
    # The pump line is there even when it stays off, so that the open and closed decks are the same until close
    enable = stop + 1e-9 if close_at is None else close_at
    lines.append(stimulus.line("en_cp", f"pwl(0 0 {enable} 0 {enable + 100e-12} {vdd})", supply="vdrv"))
    lines.append(stimulus.line("ref", reference_wave(ref_rises, vdd), supply="vdrv"))
    ports = " ".join(tie.get(pin, pin) for pin in PINS)
    vectors = " ".join(f"v({name})" for name in save)
    return f"""* {title}
{spicerun.include_lines()}
.include "{ROOT / 'spice' / 'div.spice'}"
.include "{ROOT / 'spice' / 'pll.spice'}"
{stimulus.DRIVER}
vsup vdd 0 {vdd}
vdrv vdrv 0 {vdd}
{chr(10).join(lines)}
xpll vdd 0 {ports} clk_out fb up dn ref_late fb_late pll
cload clk_out 0 100f
.ic {start}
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
    data = modelfit.search_fit(folder, vdd, temp, corner, N_DIV)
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
        points += [f"{rise:.9e} 0", f"{rise + 100e-12:.9e} {vdd}", f"{rise + 100e-12 + high:.9e} {vdd}",
                   f"{rise + 200e-12 + high:.9e} 0"]
    return "pwl(" + " ".join(points) + ")"


def idle_edges(fb_edges, time, up, dn, vdd):
    """The fb edges after which the PFD is idle: UP and DN both low IDLE_CHECK later."""
    fb = np.asarray(fb_edges, dtype=float)
    fb = fb[fb + IDLE_CHECK <= time[-1]]
    later = fb + IDLE_CHECK
    quiet = (np.interp(later, time, up) < vdd / 2) & (np.interp(later, time, dn) < vdd / 2)
    return fb[quiet]


def phase_step(ref_edges, fb_edges, idle, rises, stop, fb_period):
    """Pump enable time and the ref rises of the closed run, from the edges of the open run.

    The closed run keeps the open run's ref rises up to the first fb edge after CLOSE_AFTER that
    leaves the PFD idle (idle holds those edges), drops the next rise, and restarts the train
    REF_LEAD ahead of the fb edge one fb_period later. The pump is enabled in the idle half cycle
    before the new train.
    """
    if ref_edges.size == 0 or ref_edges.size > rises.size:
        raise measure.MeasureError(f"{ref_edges.size} ref edges in the open-loop run for {rises.size} rises")
    if not abs(fb_period / T_REF - 1) < 0.05:
        raise measure.MeasureError(f"fb period {fb_period * 1e9:.3f} ns is not near the reference's")
    latency = float(np.mean(ref_edges - rises[:ref_edges.size]))
    candidates = np.asarray(idle, dtype=float)
    candidates = candidates[candidates > CLOSE_AFTER]
    if candidates.size == 0:
        raise measure.MeasureError(f"the open-loop run's PFD is not idle after any fb edge past {CLOSE_AFTER * 1e9:g} ns")
    idle_from = candidates[0]
    if not np.any(np.isclose(fb_edges, idle_from, rtol=0, atol=1e-15)):
        raise measure.MeasureError("the idle edge is not one of the open run's fb edges")
    paired = ref_edges[ref_edges <= idle_from]
    if paired.size == 0 or not 0 < idle_from - paired[-1] < T_REF:
        raise measure.MeasureError("the open-loop run has no ref edge in the cycle before the idle fb edge")
    first = idle_from + fb_period - REF_LEAD
    kept = rises[rises + latency <= idle_from]
    new = first - latency + T_REF * np.arange(int((stop - first) / T_REF) + 2)
    return first - T_REF / 2, np.concatenate((kept, new))


def count_check(ref_edges, fb_edges, out_period):
    """Exactly one fb edge within half a reference period of each ref edge, and the output period within PERIOD_LIMIT."""
    ref = np.asarray(ref_edges, dtype=float)
    fb = np.asarray(fb_edges, dtype=float)
    if ref.size < 2:
        raise measure.MeasureError(f"{ref.size} ref edges, the count check needs 2")
    counts = [int(np.count_nonzero((fb >= edge - T_REF / 2) & (fb < edge + T_REF / 2))) for edge in ref]
    period_error = out_period / (T_REF / N_DIV) - 1
    ok = all(count == 1 for count in counts) and abs(period_error) < PERIOD_LIMIT
    return {"ok": int(ok), "counts": counts, "period_error": period_error}


def sign_check(errors, time, vctrl, ref_edges, kvco):
    """The phase error falls from the step toward zero and vctrl moves the way that removes it.

    The error must shrink at each of the first three edges and end under half the step. vctrl's mean
    over the three cycles after the first edge is compared with its mean over the half cycle before.
    """
    e = np.asarray(errors, dtype=float)
    ref = np.asarray(ref_edges, dtype=float)
    if e.size < 4 or ref.size < 4:
        raise measure.MeasureError(f"{e.size} phase errors and {ref.size} ref edges, the sign check needs 4")
    if not kvco or not np.isfinite(kvco):
        raise measure.MeasureError(f"Kvco {kvco!r} gives no sign")
    direction = np.sign(e[0])
    falling = bool(np.all(direction * np.diff(e[:4]) < 0)) and abs(e[-1]) < abs(e[0]) / 2
    before = (time >= ref[0] - T_REF / 2) & (time < ref[0])
    after = (time >= ref[0]) & (time < ref[3])
    if np.count_nonzero(before) < 2 or np.count_nonzero(after) < 2:
        raise measure.MeasureError("too few vctrl samples around the step")
    move = float(np.mean(vctrl[after]) - np.mean(vctrl[before]))
    # fb late (positive error) needs a faster ring
    correcting = direction * np.sign(kvco) * move > 0
    return {"ok": int(falling and correcting), "falling": int(falling), "vctrl_move": move}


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


# The VI's transconductor gate is the main load on vctrl, so the settling run keeps its input branch and
# the input diode on i_vi: these devices of the VI in the netlist that signoff simulates, with the
# transconductor's enable switch of tens of ohm left out and its drain on vdd instead of the gate line.
VI_INPUT_DEVICES = ("xmref", "xmgm", "xrgm")


def vi_input(path=None):
    """The VI's input branch as a subcircuit of its own, read from the VI in $SIGNOFF_NETLIST (or path)."""
    path = path or os.environ.get("SIGNOFF_NETLIST")
    if not path or not os.path.isfile(path):
        raise measure.MeasureError("SIGNOFF_NETLIST is not set or missing (run through signoff sim)")
    found, inside = {}, False
    for line in Path(path).read_text().splitlines():
        fields = line.lower().split()
        if fields[:2] == [".subckt", "vi"]:
            inside = True
        elif inside and fields[:1] == [".ends"]:
            break
        elif inside and fields and fields[0] in VI_INPUT_DEVICES:
            if fields[0] in found:
                raise measure.MeasureError(f"the VI in {path} has {fields[0]} twice")
            found[fields[0]] = line.split("$")[0].rstrip()
    missing = [name for name in VI_INPUT_DEVICES if name not in found]
    if missing:
        raise measure.MeasureError(f"the VI in {path} has no {', '.join(missing)}")
    resistor = found["xrgm"].split()
    if [node.lower() for node in resistor[1:3]] != ["gms", "gmb"]:
        raise measure.MeasureError(f"XRgm in {path} runs {' to '.join(resistor[1:3])}, not gms to gmb")
    found["xrgm"] = " ".join(resistor[:2] + ["vss"] + resistor[3:])
    transconductor = found["xmgm"].split()
    found["xmgm"] = " ".join(transconductor[:1] + ["vdd"] + transconductor[2:])
    return "\n".join([".subckt vi_input vdd vss vctrl i_vi", *found.values(), ".ends vi_input"])


def settling_deck(fit, osdi, vdd, band, icp_code, vctrl, scale, stop, rises, close_at):
    """Transistor bias, pfd, cp and lf with the fitted oscillator and divider in place of vi, ring, buffer and div."""
    static = dict(zip(["icp3", "icp2", "icp1", "icp0"], bits(icp_code, 4)))
    static |= dict(zip(["n2", "n1", "n0"], bits(N_CODE, 3)))
    static |= dict(zip(["b3", "b2", "b1", "b0"], bits(band, 4)))
    tie = {pin: ("tie_high" if level else "tie_low") for pin, level in static.items()}
    lines = [stimulus.line("high", vdd, "tie_high", "vdrv"), stimulus.line("low", 0, "tie_low", "vdrv")]
    lines.append(stimulus.line("en_cp", f"pwl(0 0 {close_at} 0 {close_at + 100e-12} {vdd})", supply="vdrv"))
    lines.append(stimulus.line("ref", reference_wave(rises, vdd), supply="vdrv"))
    pump_codes = " ".join(tie[pin] for pin in ("icp3", "icp2", "icp1", "icp0"))
    oscillator_codes = " ".join(tie[pin] for pin in ("b3", "b2", "b1", "b0", "n2", "n1", "n0"))
    # a sharper fb edge than the model deck's, so the transistor PFD sees an edge like the divider's
    cards = modelfit.model_cards(fit, scale).replace(".model vco_fit vco ", f".model vco_fit vco sharpness={FB_SHARPNESS} tau={FB_TAU:.3e} ", 1)
    return f"""* loop settling run, band {band}, pump code {icp_code}, fitted oscillator and divider
{spicerun.include_lines()}
{stimulus.DRIVER}
{vi_input()}
vsup vdd 0 {vdd}
vdrv vdrv 0 {vdd}
{chr(10).join(lines)}
xbias vdd 0 tie_high tie_low i_vi i_cp i_reg vmid bias
{stimulus.reg_load()}
xpfd vdd 0 ref fb up upb dn dnb ref_late fb_late pfd
xcp vdd 0 en_cp tie_low {pump_codes} i_cp vmid up upb dn dnb vctrl vc1 cp
xlf vctrl vc1 0 lf
* the VI's input diode on i_vi and its transconductor on vctrl
xvi_input vdd 0 vctrl i_vi vi_input
nvco vctrl tie_high {oscillator_codes} fb vco_fit
{cards}
cwire_vctrl vctrl 0 5f
cwire_fb fb 0 5f
cload_ref_late ref_late 0 3f
cload_fb_late fb_late 0 3f
.ic v(vctrl)={vctrl:.6f} v(vc1)={vctrl:.6f}
* A vctrl error of 1 mV held for one cycle moves fb by some 16 ps, and the default reltol lets vctrl
* settle only to about 1 mV, so the tail wandered by several ps. At reltol 1e-4 the tail still moved
* in steps of about 0.6 ps, enough to tip the slope of the last 10 cycles over 0.1 ps at ss.
.options method=trap reltol=1e-5 vntol=1e-7
.control
pre_osdi {osdi['vco']}
tran 10p {stop:.6e} 0 {SETTLE_STEP:.4e}
rusage all
set wr_singlescale
set wr_vecnames
wrdata settle.txt v(ref) v(fb) v(vctrl)
.endc
.end
"""


def settling_run(folder, fit, point, f_open, latency, vdd):
    """The phase step from the lock voltage with the fitted oscillator, SETTLE long and then LOCKED_CYCLES.

    The oscillator starts a quarter fb cycle before its first rising edge and holds its frequency
    while the pump is off, so its fb edges are known in advance. One ref edge REF_LEAD ahead of the
    first fb edge leaves the PFD idle, the pump is enabled half a cycle later, and the train then
    runs REF_LEAD ahead of the second fb edge.
    """
    band, vctrl, code = point["band"], point["vctrl"], point["icp_code"]
    osdi = modelfit.compile_models(folder)
    scale = f_open / fit.frequency(band, vctrl)
    fb_period = N_DIV / f_open
    first_fb = 0.25 * fb_period
    close_at = first_fb + T_REF / 2
    stop = close_at + SETTLE + (LOCKED_CYCLES + 3) * T_REF
    train = first_fb + fb_period - REF_LEAD - latency
    rises = np.concatenate(([first_fb - REF_LEAD - latency], train + T_REF * np.arange(int((stop - train) / T_REF) + 1)))
    deck = settling_deck(fit, osdi, vdd, band, code, vctrl, scale, stop, rises, close_at)
    log = spicerun.run(deck, folder, "settle")
    wave = spicerun.read_wrdata(folder / "settle.txt", ["v(ref)", "v(fb)", "v(vctrl)"])
    ref_edges, fb_edges = edges(wave, "v(ref)", vdd), edges(wave, "v(fb)", vdd)
    errors = np.array(measure.phase_errors(ref_edges[ref_edges > close_at], fb_edges))
    if abs(errors[0] - REF_LEAD) > STEP_CHECK:
        raise measure.MeasureError(f"the settling run's step started at {errors[0] * 1e12:.0f} ps, not {REF_LEAD * 1e12:.0f} ps")

    # fb from the oscillator model must look like the divider's edge to the transistor PFD
    rise = measure.rise_time(wave["time"], wave["v(fb)"], 0.1 * vdd, 0.9 * vdd, start=close_at)
    swing = (float(np.min(wave["v(fb)"])), float(np.max(wave["v(fb)"])))
    if rise > FB_RISE_LIMIT or swing[0] > 0.05 * vdd or swing[1] < 0.95 * vdd:
        raise measure.MeasureError(f"the model's fb edge is not sane: {rise * 1e12:.0f} ps rise, {swing[0]:.3f} to {swing[1]:.3f} V")

    window = float(wave["time"][-1]) - LOCKED_CYCLES * T_REF
    out_period = 1 / (N_DIV * measure.frequency(wave["time"], wave["v(fb)"], vdd / 2, start=window))
    time = wave["time"] - close_at
    keep = time >= -T_REF
    np.savetxt(folder / "vctrl.txt", np.column_stack([time[keep], wave["v(vctrl)"][keep]])[::10])
    np.savetxt(folder / "phase_error.txt", errors)
    return {"errors": errors, "lock": lock_figures(errors, out_period), "stop": stop, "fb_rise": rise,
            "steps": spicerun.stats(log)["steps"]}


def transistor_run(folder, fit, point, vdd, step, vmode=None):
    """Every block as transistors: a short open run at the lock voltage, then the same deck closed
    with a REF_LEAD phase step, for TR_CYCLES reference cycles after the step. vmode goes to deck."""
    band, vctrl, code = point["band"], point["vctrl"], point["icp_code"]
    target = N_DIV * F_REF

    # open loop, only as far as the phase placement needs
    open_stop = CLOSE_AFTER + 2 * T_REF + IDLE_CHECK
    rises = REF_START + T_REF * np.arange(int(open_stop / T_REF) + 1)
    before = cpu_seconds()
    spicerun.run(deck(vdd, band, code, vctrl, open_stop, step, rises,
                      save=("ref", "fb", "clk_out", "up", "dn"), vmode=vmode), folder, "open")
    open_cpu = cpu_seconds() - before
    wave = spicerun.read_wrdata(folder / "loop.txt", ["v(ref)", "v(fb)", "v(clk_out)", "v(up)", "v(dn)"])
    os.replace(folder / "loop.txt", folder / "open.txt")
    f_open = measure.frequency(wave["time"], wave["v(clk_out)"], vdd / 2, start=SETTLED_FROM)
    ref_edges, fb_edges = edges(wave, "v(ref)", vdd), edges(wave, "v(fb)", vdd)
    latency = float(np.mean(ref_edges - rises[:ref_edges.size]))
    idle = idle_edges(fb_edges, wave["time"], wave["v(up)"], wave["v(dn)"], vdd)
    print(f"f_preset_mhz = {f_open / 1e6:.4f}")
    print(f"preset_error_pct = {100 * (f_open / target - 1):.4f}")
    print(f"open_first_ref_ns = {ref_edges[0] * 1e9:.3f}")
    print(f"open_first_fb_ns = {fb_edges[0] * 1e9:.3f}")

    # closed, the same deck until the reference jumps to REF_LEAD ahead of fb
    train_stop = open_stop + (TR_CYCLES + 2) * T_REF
    close_at, rises = phase_step(ref_edges, fb_edges, idle, rises, train_stop, N_DIV / f_open)
    stop = close_at + T_REF / 2 + TR_CYCLES * T_REF + T_REF / 4
    before = cpu_seconds()
    log = spicerun.run(deck(vdd, band, code, vctrl, stop, step, rises, close_at,
                            save=("ref", "fb", "clk_out", "xpll.vctrl"), vmode=vmode), folder, "closed")
    closed_cpu = cpu_seconds() - before
    wave = spicerun.read_wrdata(folder / "loop.txt", ["v(ref)", "v(fb)", "v(clk_out)", "v(xpll.vctrl)", "i(vsup)"])
    ref_edges, fb_edges = edges(wave, "v(ref)", vdd), edges(wave, "v(fb)", vdd)
    ref_edges = ref_edges[ref_edges > close_at]
    errors = np.array(measure.phase_errors(ref_edges, fb_edges))
    if abs(errors[0] - REF_LEAD) > STEP_CHECK:
        raise measure.MeasureError(f"the transistor run's step started at {errors[0] * 1e12:.0f} ps, not {REF_LEAD * 1e12:.0f} ps")
    # ngspice can end a hair short of stop, so the windows end at the last time point
    end = float(wave["time"][-1])
    out_period = 1 / measure.frequency(wave["time"], wave["v(clk_out)"], vdd / 2, start=end - TR_PERIOD_CYCLES * T_REF)
    count = count_check(ref_edges, fb_edges, out_period)
    sign = sign_check(errors, wave["time"], wave["v(xpll.vctrl)"], ref_edges, point["kvco"])
    time = wave["time"] - close_at
    keep = time >= -T_REF
    np.savetxt(folder / "tr_vctrl.txt", np.column_stack([time[keep], wave["v(xpll.vctrl)"][keep]])[::20])
    np.savetxt(folder / "tr_phase_error.txt", errors)
    return {"f_open": f_open, "latency": latency, "errors": errors, "count": count, "sign": sign, "stop": stop,
            "power": measure.power_mw(wave["time"], wave["i(vsup)"], vdd, end - LOCKED_CYCLES * T_REF, end),
            "fb_rise": measure.rise_time(wave["time"], wave["v(fb)"], 0.1 * vdd, 0.9 * vdd, start=close_at),
            "steps": spicerun.stats(log)["steps"], "open_cpu": open_cpu, "closed_cpu": closed_cpu}


def lock_run(folder, vdd, temp, corner, step):
    before = cpu_seconds()
    fit, point = operating_point(folder, vdd, temp, corner)
    fit_cpu = cpu_seconds() - before

    # transistors, started in lock
    transistors = transistor_run(folder, fit, point, vdd, step)
    count, sign = transistors["count"], transistors["sign"]
    print(f"max_step_ps = {step * 1e12:.0f}")
    print(f"tr_first_error_ps = {transistors['errors'][0] * 1e12:.2f}")
    print("tr_phase_errors_ps = " + " ".join(f"{e * 1e12:.1f}" for e in transistors["errors"]))
    print(f"tr_period_error_pct = {100 * count['period_error']:.4f}")
    print(f"tr_vctrl_move_mv = {1e3 * sign['vctrl_move']:.3f}")
    print(f"tr_fb_rise_ps = {transistors['fb_rise'] * 1e12:.1f}")
    print(f"tr_count_ok = {count['ok']}")
    print(f"tr_sign_ok = {sign['ok']}")
    print(f"power_mw = {transistors['power']:.3f}")
    print(f"tr_time_steps = {transistors['steps']}")

    # settling run, fitted oscillator and divider at the transistor run's open-loop frequency
    before = cpu_seconds()
    settling = settling_run(folder, fit, point, transistors["f_open"], transistors["latency"], vdd)
    settle_cpu = cpu_seconds() - before
    lock = settling["lock"]
    print(f"settle_first_error_ps = {settling['errors'][0] * 1e12:.2f}")
    print(f"settle_fb_rise_ps = {settling['fb_rise'] * 1e12:.1f}")
    print(f"wander_ps = {lock['wander'] * 1e12:.3f}")
    print(f"period_error_pct = {100 * lock['period_error']:.4f}")
    print(f"settle_locked = {lock['locked']}")
    print(f"locked = {int(lock['locked'] and count['ok'] and sign['ok'])}")
    print(f"spe_ps = {lock['spe'] * 1e12:.2f}")
    print(f"spe_slope_ps = {lock['slope'] * 1e12:.4f}")
    print(f"settle_time_steps = {settling['steps']}")

    # the model's phase step from the same start
    before = cpu_seconds()
    band, vctrl, code = point["band"], point["vctrl"], point["icp_code"]
    _, model = modelfit.phase_step(folder, fit, band, vctrl, transistors["f_open"], REF_LEAD, N_DIV,
                                   settling["stop"], MODEL_STEP, code)
    model_cpu = cpu_seconds() - before
    errors, settled = transistors["errors"], settling["errors"]
    if model.size < max(errors.size, settled.size) - 2 or model.size < errors.size:
        raise measure.MeasureError(f"the model gave {model.size} phase errors, the runs {errors.size} and {settled.size}")
    if abs(model[0] - REF_LEAD) > STEP_CHECK:
        raise measure.MeasureError(f"the model's step started at {model[0] * 1e12:.0f} ps, not {REF_LEAD * 1e12:.0f} ps")
    np.savetxt(folder / "model_phase_error.txt", model)
    model_settled = float(np.mean(model[-LOCKED_CYCLES:]))
    print(f"model_spe_ps = {abs(model_settled) * 1e12:.2f}")
    print(f"model_spe_slope_ps = {measure.slope_per_cycle(model[-LOCKED_CYCLES:]) * 1e12:.4f}")

    # The transistor run is too short to settle, so its settled value is the settling run's, which has the same PFD and pump
    settle_value = float(np.mean(settled[-LOCKED_CYCLES:]))
    print(f"agree_pct = {measure.offset_gap_pct(errors, model[:errors.size], REF_LEAD, settle_value, model_settled):.2f}")
    common = min(settled.size, model.size)
    print(f"settle_agree_pct = {measure.trajectory_gap_pct(settled[:common], model[:common], REF_LEAD, LOCKED_CYCLES):.2f}")

    # CPU of each run and of the whole bench
    print(f"fit_cpu_s = {fit_cpu:.1f}")
    print(f"open_cpu_s = {transistors['open_cpu']:.1f}")
    print(f"closed_cpu_s = {transistors['closed_cpu']:.1f}")
    print(f"settle_cpu_s = {settle_cpu:.1f}")
    print(f"model_cpu_s = {model_cpu:.1f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


def gain_figures(folder, vdd, temp, corner):
    """Crossover and margin at N = 15 from the search fit alone, the short bench behind the filter fault."""
    fit, point = operating_point(folder, vdd, temp, corner)
    f_c, margin = modelfit.crossover(point["icp"], point["kvco"], N_DIV, fit.r, fit.c1, fit.c2)
    print(f"r_kohm = {fit.r / 1e3:.3f}")
    print(f"c1_pf = {fit.c1 * 1e12:.3f}")
    print(f"c2_pf = {fit.c2 * 1e12:.4f}")
    print(f"bw15_mhz = {f_c / 1e6:.3f}")
    print(f"pm15_deg = {margin:.2f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


def main():
    if sys.argv[1:] == ["model"]:
        modelfit.model_bench()
        return
    if sys.argv[1:] not in (["loop"], ["step"], ["gain"]):
        sys.exit("usage: loop.py loop|step|gain|model")
    folder, vdd, temp = modelfit.environment()
    corner = os.environ["SIGNOFF_CORNER"]
    if sys.argv[1] == "gain":
        gain_figures(folder, vdd, temp, corner)
    elif sys.argv[1] == "step":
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
