"""Preset bench: bias, pump, filter and VI from 0 V, vctrl and I_unit at the first band count."""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402
import stimulus  # noqa: E402

T_REF = 20e-9
T_ENABLE = 10e-9
EDGE = 100e-12
FAST_HOLD = 1e-6

# The sequencer waits 64 cycles, then 8 more before the first 32-cycle count.
COUNT_START = T_ENABLE + 72 * T_REF
COUNT_STOP = COUNT_START + 32 * T_REF
STOP = COUNT_STOP + 20e-9
MAX_STEP = 1e-9

# code 6, near the nominal 21 uA
ICP_CODE = 6

# band 10, so the VI drives fourteen source legs with the core node held near its running voltage
LEGS = 14
VRING_SHARE = 0.6

VECTORS = "v(vctrl) v(vc1) v(vmid) v(i_cp) i(vsup) i(vcore)"


def deck(vdd, settled=False):
    """From 0 V through the enable edges, or with settled=True the operating point at the end."""
    def ns(seconds):
        return f"{seconds * 1e9:.3f}n"

    rise = f"pwl(0 0 {ns(T_ENABLE)} 0 {ns(T_ENABLE + EDGE)} {vdd})"
    fast_off = T_ENABLE + FAST_HOLD
    fast = (f"pwl(0 0 {ns(T_ENABLE)} 0 {ns(T_ENABLE + EDGE)} {vdd} "
            f"{ns(fast_off)} {vdd} {ns(fast_off + EDGE)} 0)")
    if settled:
        rise, fast = vdd, 0
    static = {"en_cp": 0, "up": 0, "upb": vdd, "dn": 0, "dnb": vdd}
    static.update({f"icp{bit}": vdd * ((ICP_CODE >> bit) & 1) for bit in range(4)})

    lines = [stimulus.line("en_bias", rise), stimulus.line("preset", rise), stimulus.line("fast", fast),
             stimulus.line("en_ring", rise)]
    lines += [stimulus.line(pin, level) for pin, level in static.items()]
    legs = [stimulus.leg_copy()] + [f"xleg{index} vdd vgp vcas core {stimulus.LEG_COPY}" for index in range(1, LEGS + 1)]

    if settled:
        analysis = ["op", 'echo "fig i_core $&i(vcore)"']
    else:
        analysis = [f"tran 1n {STOP:.4g} 0 {MAX_STEP:.4g} uic", "set wr_singlescale", "set wr_vecnames",
                    f"wrdata preset.txt {VECTORS}"]

    return f"""* preset from 0 V, vctrl and vc1 against vmid, I_unit against its settled value
{spicerun.include_lines()}
{stimulus.DRIVER}
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 0.1
{chr(10).join(lines)}

xbias vdd 0 en_bias fast i_vi i_cp i_reg vmid bias
{stimulus.vreg_off(vring="core")}
xcp vdd 0 en_cp preset icp3 icp2 icp1 icp0 i_cp vmid up upb dn dnb vctrl vc1 cp
xlf vctrl vc1 0 lf
xvi vdd 0 en_ring fast 0 i_vi vctrl vgp vcas vi
cwire_vctrl vctrl 0 5f
cwire_vgp vgp 0 10f

* source legs into a held core node
{chr(10).join(legs)}
vcore core 0 {VRING_SHARE * vdd:.4f}

.options method=trap
.control
{chr(10).join(analysis)}
.endc
.end
"""


def settled_current(log_text):
    """I_core from the settled operating point's echo line."""
    match = re.search(r"^fig i_core (\S+)\s*$", log_text, re.MULTILINE)
    if not match:
        raise spicerun.SimulationError("the settled run printed no I_core")
    try:
        value = float(match.group(1))
    except ValueError:
        raise spicerun.SimulationError(f"settled I_core is not a number ({match.group(1)})")
    if not np.isfinite(value) or value == 0:
        raise spicerun.SimulationError(f"settled I_core is {value}")
    return value


def unit_current_error_pct(time, current, settled, start, stop):
    """Largest distance of the current from its settled value over [start, stop], in percent."""
    if not np.isfinite(settled) or settled == 0:
        raise spicerun.SimulationError(f"no settled current to compare with ({settled})")
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 10:
        raise spicerun.SimulationError("too few samples in the count window")
    if not np.all(np.isfinite(current[window])):
        raise spicerun.SimulationError("NaN in the current over the count window")
    return float(100 * np.max(np.abs(current[window] / settled - 1)))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    try:
        spicerun.run(deck(vdd), folder, "preset")
        wave = spicerun.read_wrdata(folder / "preset.txt", VECTORS.split())
        i_core_settled = settled_current(spicerun.run(deck(vdd, settled=True), folder, "settled"))
    except (spicerun.SimulationError, stimulus.LegError) as err:
        sys.exit(f"preset bench: simulation failed: {err}")

    time = wave["time"]
    window = (time >= COUNT_START) & (time <= COUNT_STOP)
    if np.count_nonzero(window) < 10 or time[-1] < COUNT_STOP:
        sys.exit("preset bench: the run does not cover the first count window")

    vmid = wave["v(vmid)"]
    vctrl_error = np.abs(wave["v(vctrl)"] - vmid)
    vc1_error = np.abs(wave["v(vc1)"] - vmid)

    # last time vctrl was more than 10 mV from its settled vmid, counted from the enable edge
    vmid_settled = np.mean(vmid[window])
    outside = np.nonzero(np.abs(wave["v(vctrl)"] - vmid_settled) > 0.010)[0]
    settle = time[outside[-1]] - T_ENABLE if len(outside) else 0.0

    try:
        unit_error = unit_current_error_pct(time, wave["i(vcore)"], i_core_settled, COUNT_START, COUNT_STOP)
    except spicerun.SimulationError as err:
        sys.exit(f"preset bench: {err}")

    supply = -wave["i(vsup)"][window]
    print(f"vmid_v = {vmid_settled:.4f}")
    print(f"vctrl_error_mv = {1e3 * np.max(vctrl_error[window]):.4f}")
    print(f"vc1_error_mv = {1e3 * np.max(vc1_error[window]):.4f}")
    print(f"vctrl_ready_us = {1e6 * settle:.3f}")
    print(f"icp_port_v = {np.mean(wave['v(i_cp)'][window]):.4f}")
    print(f"supply_ma = {1e3 * np.mean(supply):.4f}")
    print(f"i_unit_ua = {1e6 * i_core_settled / LEGS:.3f}")
    print(f"i_unit_error_pct = {unit_error:.4f}")


if __name__ == "__main__":
    main()
