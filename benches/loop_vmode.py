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


# The trim run reads the ring's frequency after VRING has settled from its start
TRIM_STOP = 60e-9
TRIM_FROM = 20e-9
TRIM_REACH = 0.05


def trim(folder, fit, point, start, table, vdd, step):
    """The lock voltage moved so that the transistor ring runs at N f_ref, from one short open run.

    The vmode table reads the ring at a held VRING, and the whole chain with vreg regulating runs
    about half a percent slower, which the transistor run would take as a frequency step. The new
    point keeps the band and the pump code, and VRING and vgp start from the table at its vctrl.
    """
    band, vctrl, code = point["band"], point["vctrl"], point["icp_code"]
    spicerun.run(loop.deck(vdd, band, code, vctrl, TRIM_STOP, step, save=("clk_out",), vmode=start), folder, "trim")
    wave = spicerun.read_wrdata(Path(folder) / "loop.txt", ["v(clk_out)"])
    os.replace(Path(folder) / "loop.txt", Path(folder) / "trim.txt")
    f_trim = measure.frequency(wave["time"], wave["v(clk_out)"], vdd / 2, start=TRIM_FROM)
    if not point["kvco"] > 0:
        raise measure.MeasureError(f"Kvco {point['kvco']:.3g} Hz/V at the lock voltage cannot trim it")
    shift = (loop.N_DIV * loop.F_REF - f_trim) / point["kvco"]
    if abs(shift) > TRIM_REACH:
        raise measure.MeasureError(f"the trim run at {f_trim / 1e6:.3f} MHz asks for {1e3 * shift:.1f} mV on vctrl")
    moved = dict(point, vctrl=vctrl + shift, kvco=fit.kvco(band, vctrl + shift))
    return f_trim, moved, {"vring": table.vring_at(band, vctrl + shift), "vgp": table.vgp_at(band, vctrl + shift)}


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

    # the lock voltage of the transistor ring
    f_trim, point, start = trim(folder, fit, point, start, table, vdd, loop.MAX_STEP[corner])
    trim_cpu = loop.cpu_seconds() - before - fit_cpu
    print(f"trim_mhz = {f_trim / 1e6:.4f}")
    print(f"vctrl_start_v = {point['vctrl']:.5f}")
    print(f"vring_trim_v = {start['vring']:.5f}")
    print(f"vgp_trim_v = {start['vgp']:.5f}")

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
    print(f"trim_cpu_s = {trim_cpu:.1f}")
    print(f"open_cpu_s = {transistors['open_cpu']:.1f}")
    print(f"closed_cpu_s = {transistors['closed_cpu']:.1f}")
    print(f"settle_cpu_s = {settle_cpu:.1f}")
    print(f"cpu_s = {spicerun.bench_cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, measure.MeasureError, modelfit.FitError, stimulus.LegError, ValueError) as error:
        sys.exit(f"loop_vmode bench failed: {error}")
