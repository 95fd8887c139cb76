"""Preset bench: bias, pump and filter from 0 V, vctrl against vmid at the first band count."""

import os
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

VECTORS = "v(vctrl) v(vc1) v(vmid) v(i_cp) i(vsup)"

def deck(vdd):
    def ns(seconds):
        return f"{seconds * 1e9:.3f}n"

    rise = f"pwl(0 0 {ns(T_ENABLE)} 0 {ns(T_ENABLE + EDGE)} {vdd})"
    fast_off = T_ENABLE + FAST_HOLD
    fast = (f"pwl(0 0 {ns(T_ENABLE)} 0 {ns(T_ENABLE + EDGE)} {vdd} "
            f"{ns(fast_off)} {vdd} {ns(fast_off + EDGE)} 0)")
    static = {"en_cp": 0, "up": 0, "upb": vdd, "dn": 0, "dnb": vdd}
    static.update({f"icp{bit}": vdd * ((ICP_CODE >> bit) & 1) for bit in range(4)})

    lines = [stimulus.line("en_bias", rise), stimulus.line("preset", rise), stimulus.line("fast", fast)]
    lines += [stimulus.line(pin, level) for pin, level in static.items()]

    return f"""* preset from 0 V, vctrl and vc1 against vmid
{spicerun.include_lines()}
{stimulus.DRIVER}
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 0.1
{chr(10).join(lines)}

xbias vdd 0 en_bias fast i_vi i_cp vmid bias
xcp vdd 0 en_cp preset icp3 icp2 icp1 icp0 i_cp vmid up upb dn dnb vctrl vc1 cp
xlf vctrl vc1 0 lf

* the VI's input diode on i_vi
xvi_load i_vi i_vi vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cwire_vctrl vctrl 0 5f

.options method=trap
.control
tran 1n {STOP:.4g} 0 {MAX_STEP:.4g} uic
set wr_singlescale
set wr_vecnames
wrdata preset.txt {VECTORS}
.endc
.end
"""


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    try:
        spicerun.run(deck(vdd), folder, "preset")
        wave = spicerun.read_wrdata(folder / "preset.txt", VECTORS.split())
    except spicerun.SimulationError as err:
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

    supply = -wave["i(vsup)"][window]
    print(f"vmid_v = {vmid_settled:.4f}")
    print(f"vctrl_error_mv = {1e3 * np.max(vctrl_error[window]):.4f}")
    print(f"vc1_error_mv = {1e3 * np.max(vc1_error[window]):.4f}")
    print(f"vctrl_ready_us = {1e6 * settle:.3f}")
    print(f"icp_port_v = {np.mean(wave['v(i_cp)'][window]):.4f}")
    print(f"supply_ma = {1e3 * np.mean(supply):.4f}")


if __name__ == "__main__":
    main()
