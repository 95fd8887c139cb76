"""Loop bench in vmode: the settling run and the transistor run of the loop bench, with vreg feeding the ring."""

import os
import sys
from pathlib import Path

BENCHES = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, BENCHES)
sys.path.insert(0, str(Path(BENCHES).parent / "model"))

import loop  # noqa: E402
import measure  # noqa: E402
import modelfit  # noqa: E402
import ring  # noqa: E402
import spicerun  # noqa: E402
import stimulus  # noqa: E402
import temperature  # noqa: E402
import vmode  # noqa: E402
import vmodefit  # noqa: E402


def vmode_fit(folder, vdd, temp, corner):
    """The vmode table at the corner's temperature, as the vmode bench makes it, and its fit.

    Only the table's own points and the fit's points are run, because the held band at the
    temperature extremes and the whole-chain check belong to the vmode bench.
    """
    includes = spicerun.include_lines()
    low, high = ring.VCTRL_LOW, vdd - vmode.HEADROOM_BELOW_VDD

    def table_points(vmid, curve, estimate):
        return [(band, vctrl) for band in range(16) for vctrl in (low, vmid, high)]

    table, _ = vmode.first_table(vdd, temp, str(folder), includes, temperature.label(temp), table_points)
    searched = sorted({modelfit.search_path(n - 8, lambda band: table.frequency(band, table.vmid)) for n in (8, 15)})
    fit_points = [(band, vctrl) for band in searched for vctrl in vmodefit.fit_vctrl(table.vmid, vdd)]
    vmode.held_table(table, fit_points, vdd, temp, str(folder), includes, f"held_fit_{temperature.label(temp)}")

    blocks = modelfit.shared_fit("blocks", (vdd, temp), lambda: modelfit.fit_blocks(Path(folder), vdd, temp),
                                 cells=modelfit.BLOCK_CELLS)
    points = {band: [low, table.vmid, high] for band in range(16)}
    for band in searched:
        points[band] = vmodefit.fit_vctrl(table.vmid, vdd)
    data = vmodefit.make_fit(corner, blocks, {band: {v: table.frequency(band, v) for v in grid}
                                              for band, grid in points.items()}, table.vmid)
    vmodefit.save_fit(folder, data)
    return table, modelfit.Fit(data)


def operating_point(fit, table):
    """vreg's band from the search, the lock voltage, the vmode pump code and the regulated start."""
    band = fit.search_band(loop.N_CODE)
    code = modelfit.logic_icp_code(band, loop.N_DIV, vmode=True)
    point = fit.operating_point(loop.N_CODE, code)
    start = {"vring": table.vring_at(band, point["vctrl"]), "vgp": table.vgp_at(band, point["vctrl"])}
    return point, start


def main():
    folder, vdd, temp = modelfit.environment()
    corner = os.environ["SIGNOFF_CORNER"]
    if corner not in loop.MAX_STEP:
        raise measure.MeasureError(f"no time step chosen for corner {corner}")

    # vmode fit
    before = loop.cpu_seconds()
    table, fit = vmode_fit(folder, vdd, temp, corner)
    point, start = operating_point(fit, table)
    fit_cpu = loop.cpu_seconds() - before
    print(f"vmid_v = {table.vmid:.4f}")
    print(f"band_reg = {point['band']}")
    print(f"vctrl_lock_v = {point['vctrl']:.5f}")
    print(f"kvco_mhz_per_v = {point['kvco'] / 1e6:.2f}")
    print(f"icp_code = {point['icp_code']}")
    print(f"icp_ua = {point['icp'] * 1e6:.2f}")
    print(f"vring_start_v = {start['vring']:.5f}")
    print(f"vgp_start_v = {start['vgp']:.5f}")
    print(f"fit_lock_mhz = {fit.frequency(point['band'], point['vctrl']) / 1e6:.3f}")

    # transistors, started in lock
    transistors = loop.transistor_run(folder, fit, point, vdd, loop.MAX_STEP[corner], vmode=start)
    count, sign = transistors["count"], transistors["sign"]
    print("tr_phase_errors_ps = " + " ".join(f"{e * 1e12:.1f}" for e in transistors["errors"]))
    print(f"tr_period_error_pct = {100 * count['period_error']:.4f}")
    print(f"tr_vctrl_move_mv = {1e3 * sign['vctrl_move']:.3f}")
    print(f"tr_fb_rise_ps = {transistors['fb_rise'] * 1e12:.1f}")
    print(f"tr_count_ok = {count['ok']}")
    print(f"tr_sign_ok = {sign['ok']}")
    print(f"power_mw = {transistors['power']:.3f}")

    # settling run with the vmode fit's oscillator
    before = loop.cpu_seconds()
    settling = loop.settling_run(folder, fit, point, transistors["f_open"], transistors["latency"], vdd)
    settle_cpu = loop.cpu_seconds() - before
    lock = settling["lock"]
    print(f"settle_first_error_ps = {settling['errors'][0] * 1e12:.2f}")
    print(f"settle_fb_rise_ps = {settling['fb_rise'] * 1e12:.1f}")
    print(f"wander_ps = {lock['wander'] * 1e12:.3f}")
    print(f"period_error_pct = {100 * lock['period_error']:.4f}")
    print(f"settle_locked = {lock['locked']}")
    print(f"locked = {int(lock['locked'] and count['ok'] and sign['ok'])}")
    print(f"spe_ps = {lock['spe'] * 1e12:.2f}")
    print(f"spe_slope_ps = {lock['slope'] * 1e12:.4f}")

    # CPU
    print(f"fit_cpu_s = {fit_cpu:.1f}")
    print(f"open_cpu_s = {transistors['open_cpu']:.1f}")
    print(f"closed_cpu_s = {transistors['closed_cpu']:.1f}")
    print(f"settle_cpu_s = {settle_cpu:.1f}")
    print(f"cpu_s = {spicerun.bench_cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, measure.MeasureError, modelfit.FitError, stimulus.LegError, ValueError) as error:
        sys.exit(f"loop_vmode bench failed: {error}")
