"""PFD late-tap bench: delay from ref and fb to ref_late and fb_late."""

import os
import sys

import numpy as np

BENCHES = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, BENCHES)

import measure  # noqa: E402
import spicerun  # noqa: E402
import stimulus  # noqa: E402

PERIOD = 20e-9
FB_LAG = 3e-9
CYCLES = 3
STEP = 2e-12
VECTORS = "v(ref) v(fb) v(ref_late) v(fb_late)"


def deck(vdd, temp, includes):
    ref = f"pulse(0 {vdd} 1n 50p 50p {PERIOD / 2:.4e} {PERIOD:.4e})"
    fb = f"pulse(0 {vdd} {1e-9 + FB_LAG:.4e} 50p 50p {PERIOD / 2:.4e} {PERIOD:.4e})"
    return f"""* pfd late taps
{includes}
{stimulus.DRIVER}
.temp {temp}
vdd vdd 0 {vdd}
{stimulus.line("ref", ref)}
{stimulus.line("fb", fb)}
xpfd vdd 0 ref fb up upb dn dnb ref_late fb_late pfd
* one pump steering gate on each output, the logic's input on each tap
cload_up up 0 4f
cload_upb upb 0 4f
cload_dn dn 0 4f
cload_dnb dnb 0 4f
cload_ref_late ref_late 0 3f
cload_fb_late fb_late 0 3f
.options method=trap
.control
set wr_singlescale
set wr_vecnames
tran {STEP:.3e} {(CYCLES + 0.2) * PERIOD:.4e} 0 {STEP:.3e}
wrdata late.txt {VECTORS}
.endc
.end
"""


def tap_delay(t, v_in, v_out, level, edge="rise"):
    """Mean delay from each input edge to the next output edge of the same direction."""
    inputs = measure.crossings(t, v_in, level, edge)
    outputs = measure.crossings(t, v_out, level, edge)
    delays = []
    for moment in inputs:
        later = outputs[outputs > moment]
        if later.size == 0:
            raise measure.MeasureError(f"no {edge} on the tap after the input's {edge} at {moment:.3e} s")
        delays.append(later[0] - moment)
    if len(delays) < 2:
        raise measure.MeasureError(f"fewer than two {edge} edges on the input")
    delays = np.asarray(delays)
    if np.ptp(delays) > 0.1 * np.mean(delays):
        raise measure.MeasureError(f"{edge} delays spread from {delays.min():.3e} to {delays.max():.3e} s")
    return float(np.mean(delays))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("pfd_late bench: SIGNOFF_DIR is not set (run it through signoff sim)")
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    try:
        spicerun.run(deck(vdd, temp, spicerun.include_lines()), folder, "late")
        wave = spicerun.read_wrdata(os.path.join(folder, "late.txt"), VECTORS.split())
        t = wave["time"]
        level = vdd / 2
        ref_rise = tap_delay(t, wave["v(ref)"], wave["v(ref_late)"], level, "rise")
        fb_rise = tap_delay(t, wave["v(fb)"], wave["v(fb_late)"], level, "rise")
        ref_fall = tap_delay(t, wave["v(ref)"], wave["v(ref_late)"], level, "fall")
        fb_fall = tap_delay(t, wave["v(fb)"], wave["v(fb_late)"], level, "fall")
    except (spicerun.SimulationError, measure.MeasureError) as error:
        raise SystemExit(f"pfd_late bench failed: {error}")
    print(f"# falling edges: ref {ref_fall * 1e9:.3f} ns, fb {fb_fall * 1e9:.3f} ns")
    print(f"ref_late_ns = {ref_rise * 1e9:.3f}")
    print(f"fb_late_ns = {fb_rise * 1e9:.3f}")
    print(f"late_mismatch_ps = {abs(fb_rise - ref_rise) * 1e12:.1f}")


if __name__ == "__main__":
    main()
