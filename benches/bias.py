#!/usr/bin/env python3
"""Bias block bench: start-up into the preset load, sink compliance, filter corner, temperature and supply."""

import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicerun  # noqa: E402
import stimulus  # noqa: E402

# vmid's design ratio, which every bench takes from here
VMID_RATIO = 0.486
TEMPERATURES = (-40, 27, 125)
EN_RISE = 10e-9
FAST_FALL = 1.01e-6
STOP = 6e-6
COMPLIANCE_V = 0.3
SUPPLY_RANGE = (1.71, 1.89)
SUPPLY_STEP = 0.01


# reference diodes of vi, cp and vreg
LOADS = """xload_vi i_vi_load i_vi_load vddl vddl sky130_fd_pr__pfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xload_reg i_reg_load i_reg_load vddl vddl sky130_fd_pr__pfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xload_cp1 i_cp_load i_cp_load vddl vddl sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_cp2 i_cp_load i_cp_load vddl vddl sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_cp3 i_cp_load i_cp_load vddl vddl sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_cp4 i_cp_load i_cp_load vddl vddl sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_cp5 i_cp_load i_cp_load vddl vddl sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58"""


def environment():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as err:
        raise spicerun.SimulationError(f"SIGNOFF_DIR, SIGNOFF_VDD and SIGNOFF_TEMP must be set ({err})")
    return folder, vdd, temp


def common(vdd, temp, ac=""):
    return f"""{spicerun.include_lines()}
.option temp={temp:g}
vsup vdd 0 {vdd}
vload vddl 0 {vdd}
vbias vddb 0 dc {vdd} {ac}
{stimulus.DRIVER}
{stimulus.driver("en", "en_src")}
{stimulus.driver("fast", "fast_src")}
xdut vddb 0 en fast i_vi i_cp i_reg vmid bias
"""


def startup_deck(vdd, temp):
    """en and fast rise together, fast falls 1 us later, and every node starts at 0 V."""
    rise = EN_RISE * 1e9
    fall = FAST_FALL * 1e9
    return f"""* bias start-up into the preset load
{common(vdd, temp)}
ven en_src 0 PWL(0 0 {rise:g}n 0 {rise + 0.1:g}n {vdd})
vfast fast_src 0 PWL(0 0 {rise:g}n 0 {rise + 0.1:g}n {vdd} {fall:g}n {vdd} {fall + 0.1:g}n 0)

* reference diodes of vi, cp and vreg
vsense_vi i_vi_load i_vi 0
vsense_cp i_cp_load i_cp 0
vsense_reg i_reg_load i_reg 0
{LOADS}

* preset switches into the loop filter, closed with en
xsw1 vmid en vctrl 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw2 vmid en_b vctrl vddl sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw3 vmid en vc1 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw4 vmid en_b vc1 vddl sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlf vctrl vc1 0 lf
.ic v(vctrl)=0 v(vc1)=0

.control
set wr_singlescale
set wr_vecnames
tran 1n {STOP * 1e6:g}u 0 1n
wrdata startup.dat i(vsense_vi) i(vsense_cp) v(vmid) v(vctrl) v(vc1) i(vbias)
.endc
.end
"""


def static_deck(vdd, temp):
    """Ports held by sources: compliance, vmid under load, filter corner, temperature and en low."""
    load_ohm = 0.875 / 20e-6
    load_length = (load_ohm - 690) / 931 - 0.25
    temps = " ".join(str(value) for value in TEMPERATURES)
    return f"""* bias static checks
{common(vdd, temp, ac="ac 1")}
ven en_src 0 dc {vdd}
vfast fast_src 0 dc 0
vport_vi i_vi 0 dc {vdd - 0.8:.3f}
vport_cp i_cp 0 dc {vdd - 0.8:.3f}
vport_reg i_reg 0 dc {vdd - 0.8:.3f}

* I_VI as a voltage for the noise analysis
hnoise noise_out 0 vport_vi 1

* about 20 uA drawn from vmid when vdrain is at 0 V
xdrain vmid drain 0 sky130_fd_pr__res_high_po w=0.35 l={load_length:.1f}
vdrain drain 0 dc 0

.control
set wr_singlescale
set wr_vecnames
alter vdrain dc={VMID_RATIO * vdd:.4f}
op
echo "fig vmid_free $&v(vmid)"
echo "fig idd_on $&i(vbias)"
echo "fig i_vi_ref $&i(vport_vi)"
echo "fig i_cp_ref $&i(vport_cp)"
echo "fig i_reg_ref $&i(vport_reg)"
alter vdrain dc=0
op
echo "fig vmid_loaded $&v(vmid)"
echo "fig drain_current $&i(vdrain)"
alter vdrain dc={VMID_RATIO * vdd:.4f}

alter vport_vi dc={COMPLIANCE_V}
alter vport_cp dc={COMPLIANCE_V}
alter vport_reg dc={COMPLIANCE_V}
op
echo "fig i_vi_low $&i(vport_vi)"
echo "fig i_cp_low $&i(vport_cp)"
echo "fig i_reg_low $&i(vport_reg)"
alter vport_vi dc={vdd - 0.8:.3f}
alter vport_cp dc={vdd - 0.8:.3f}
alter vport_reg dc={vdd - 0.8:.3f}

ac dec 40 100 10meg
let ratio = mag(v(xdut.vf) / v(xdut.sd))
meas ac filter_hz when ratio=0.7071 fall=1
echo "fig filter_hz $&filter_hz"

foreach t {temps}
  set temp=$t
  op
  echo "fig i_vi_$t $&i(vport_vi)"
  echo "fig i_cp_$t $&i(vport_cp)"
end
set temp={temp:g}

noise v(noise_out) vbias dec 10 1k 100meg
* the spectrum is the plot before the integrated noise
setplot previous
wrdata noise.dat onoise_spectrum

alter ven dc=0
op
echo "fig idd_off $&i(vbias)"
echo "fig i_vi_off $&i(vport_vi)"
echo "fig i_cp_off $&i(vport_cp)"
.endc
.end
"""


def supply_deck(vdd, temp):
    """Every supply swept together with the reference diodes as loads, for the unit currents' slope."""
    low, high = SUPPLY_RANGE[0] - SUPPLY_STEP, SUPPLY_RANGE[1] + SUPPLY_STEP
    return f"""* bias supply sweep
{spicerun.include_lines()}
.option temp={temp:g}
vsup vdd 0 {vdd}
vload vddl vdd 0
vbias vddb vdd 0
ven en vdd 0
vfast fast 0 0
xdut vddb 0 en fast i_vi i_cp i_reg vmid bias

vsense_vi i_vi_load i_vi 0
vsense_cp i_cp_load i_cp 0
vsense_reg i_reg_load i_reg 0
{LOADS}
.control
set wr_singlescale
set wr_vecnames
op
echo "fig mc_x_vds $&@m.xdut.xmc_x.msky130_fd_pr__nfet_01v8[vds]"
echo "fig mc_x_vdsat $&@m.xdut.xmc_x.msky130_fd_pr__nfet_01v8[vdsat]"
echo "fig quarter_vds $&@m.xdut.xuc_sum_1.xm.msky130_fd_pr__pfet_01v8_lvt[vds]"
echo "fig quarter_vdsat $&@m.xdut.xuc_sum_1.xm.msky130_fd_pr__pfet_01v8_lvt[vdsat]"
dc vsup {low:.3f} {high:.3f} {SUPPLY_STEP}
wrdata supply.dat i(vsense_vi) i(vsense_cp)
.endc
.end
"""


def read_sweep(path, names):
    """Columns of a wrdata file from a dc sweep, whose first column is v-sweep."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
        table = np.array(lines[1:], dtype=float)
    except (OSError, ValueError) as err:
        raise spicerun.SimulationError(f"cannot read {path} ({err})")
    header = [word.lower() for word in lines[0]] if lines else []
    if not header or header[0] != "v-sweep":
        raise spicerun.SimulationError(f"{path}: first column is not v-sweep")
    if table.ndim != 2 or table.shape[0] < 3 or table.shape[1] != len(header):
        raise spicerun.SimulationError(f"{path}: rows do not match the header")
    data = {"v-sweep": table[:, 0]}
    for name in names:
        if name.lower() not in header:
            raise spicerun.SimulationError(f"{path}: no column {name}")
        data[name] = table[:, header.index(name.lower())]
    return data


def supply_slopes(vdd, current, nominal):
    """d ln I/d vdd at the nominal supply, and the one of largest size over SUPPLY_RANGE.

    Each slope is a central difference over the neighbouring points of the sweep.
    """
    vdd = np.asarray(vdd, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    if vdd.ndim != 1 or vdd.shape != current.shape or len(vdd) < 3:
        raise spicerun.SimulationError("supply sweep: too few points or unequal columns")
    if not (np.all(np.isfinite(vdd)) and np.all(np.isfinite(current))):
        raise spicerun.SimulationError("supply sweep: NaN or infinite values")
    if np.any(np.diff(vdd) <= 0):
        raise spicerun.SimulationError("supply sweep: vdd does not rise")
    if np.any(current < 1e-9):
        raise spicerun.SimulationError("supply sweep: a unit current is off")
    slope = (np.log(current[2:]) - np.log(current[:-2])) / (vdd[2:] - vdd[:-2])
    inner = vdd[1:-1]
    tolerance = 1e-6
    inside = (inner >= SUPPLY_RANGE[0] - tolerance) & (inner <= SUPPLY_RANGE[1] + tolerance)
    if inner[0] > SUPPLY_RANGE[0] + tolerance or inner[-1] < SUPPLY_RANGE[1] - tolerance:
        raise spicerun.SimulationError(f"supply sweep does not cover {SUPPLY_RANGE[0]} to {SUPPLY_RANGE[1]} V")
    here = np.nonzero(np.abs(inner - nominal) < tolerance)[0]
    if len(here) != 1:
        raise spicerun.SimulationError(f"supply sweep has no point at {nominal} V")
    worst = slope[inside][np.argmax(np.abs(slope[inside]))]
    return float(slope[here[0]]), float(worst)


def echoed(log_text):
    values = {}
    for match in re.finditer(r"^fig (\S+) (\S+)\s*$", log_text, re.MULTILINE):
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise spicerun.SimulationError(f"figure {match.group(1)} is not a number ({match.group(2)})")
        if not np.isfinite(values[match.group(1)]):
            raise spicerun.SimulationError(f"figure {match.group(1)} is not a number ({match.group(2)})")
    return values


def window_mean(time, values, start, stop):
    # Trap rings on the current through a voltage source, so currents are averaged over a window.
    mask = (time >= start) & (time <= stop)
    if not mask.any():
        raise spicerun.SimulationError(f"no samples between {start:g} and {stop:g} s")
    if not np.all(np.isfinite(values[mask])):
        raise spicerun.SimulationError(f"NaN or infinite samples between {start:g} and {stop:g} s")
    return float(np.mean(values[mask]))


def settle_time(time, values, final, tolerance):
    if final == 0 or not np.isfinite(final) or not np.all(np.isfinite(values)):
        raise spicerun.SimulationError(f"I_VI has no trace to settle (final {final:g} A)")

    # A trailing 10-sample average keeps the one-step spike at the fast edge out of the figure.
    smooth = np.convolve(values, np.ones(10) / 10, mode="valid")
    time = time[9:]
    outside = np.nonzero(np.abs(smooth - final) > tolerance * abs(final))[0]
    if len(outside) == 0:
        return 0.0
    if outside[-1] + 1 >= len(time):
        raise spicerun.SimulationError("I_VI never settled within the run")
    return float(time[outside[-1] + 1] - EN_RISE)


def noise_fraction(path, current, frequencies):
    """Fractional noise density (1/Hz) of I_VI at the given frequencies."""
    try:
        table = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as err:
        raise spicerun.SimulationError(f"cannot read {path} ({err})")
    if table.ndim != 2 or table.shape[1] < 2 or len(table) < 10:
        raise spicerun.SimulationError(f"{path}: no noise spectrum")
    if not np.all(np.isfinite(table)):
        raise spicerun.SimulationError(f"{path}: NaN or infinite values")
    frequency, density = table[:, 0], table[:, 1]
    if frequencies[0] < frequency[0] or frequencies[-1] > frequency[-1]:
        raise spicerun.SimulationError(f"{path}: spectrum does not cover {frequencies}")
    return [float(np.interp(value, frequency, density) / current) ** 2 for value in frequencies]


def main():
    folder, vdd, temp = environment()
    os.makedirs(folder, exist_ok=True)
    figures = {}

    spicerun.run(startup_deck(vdd, temp), folder, "startup")
    wave = spicerun.read_wrdata(os.path.join(folder, "startup.dat"),
                                ["i(vsense_vi)", "i(vsense_cp)", "v(vmid)", "v(vctrl)", "v(vc1)", "i(vbias)"])
    time = wave["time"]
    i_vi = wave["i(vsense_vi)"]
    i_cp = wave["i(vsense_cp)"]
    final_vi = window_mean(time, i_vi, STOP - 0.2e-6, STOP)
    final_cp = window_mean(time, i_cp, STOP - 0.2e-6, STOP)
    vmid_final = float(wave["v(vmid)"][-1])
    at_1us = np.searchsorted(time, EN_RISE + 1e-6)
    figures["i_vi_ua"] = 1e6 * final_vi
    figures["i_cp_ua"] = 1e6 * final_cp
    figures["i_vi_1us_pct"] = 100 * (window_mean(time, i_vi, 0.96e-6, 1.0e-6) / final_vi - 1)
    figures["settle_ns"] = 1e9 * settle_time(time, i_vi, final_vi, 0.01)
    figures["vmid_error_mv"] = 1e3 * (vmid_final - VMID_RATIO * vdd)
    figures["vctrl_1us_mv"] = 1e3 * (wave["v(vctrl)"][at_1us] - vmid_final)
    figures["vc1_1us_mv"] = 1e3 * (wave["v(vc1)"][at_1us] - vmid_final)
    figures["idd_start_peak_ua"] = -1e6 * float(np.min(wave["i(vbias)"]))

    log_text = spicerun.run(static_deck(vdd, temp), folder, "static")
    values = echoed(log_text)
    needed = ["i_vi_ref", "i_cp_ref", "i_reg_ref", "i_vi_low", "i_cp_low", "i_reg_low", "vmid_free", "vmid_loaded",
              "drain_current", "idd_on", "filter_hz", "idd_off", "i_vi_off", "i_cp_off"]
    needed += [f"i_{port}_{t}" for t in TEMPERATURES for port in ("vi", "cp")]
    missing = [name for name in needed if name not in values]
    if missing:
        raise spicerun.SimulationError(f"static deck gave no {', '.join(missing)}")
    figures["vmid_load_mv"] = 1e3 * (values["vmid_loaded"] - values["vmid_free"])
    figures["vmid_load_ua"] = 1e6 * values["drain_current"]
    figures["idd_ua"] = -1e6 * values["idd_on"]
    figures["idd_off_na"] = -1e9 * values["idd_off"]
    figures["i_off_na"] = 1e9 * max(abs(values["i_vi_off"]), abs(values["i_cp_off"]))
    figures["filter_khz"] = 1e-3 * values["filter_hz"]
    for t in TEMPERATURES:
        label = f"m{-t}" if t < 0 else str(t)
        figures[f"i_vi_{label}c_ua"] = -1e6 * values[f"i_vi_{t}"]
        figures[f"i_cp_{label}c_ua"] = -1e6 * values[f"i_cp_{t}"]
    figures["i_vi_low_pct"] = 100 * (values["i_vi_low"] / values["i_vi_ref"] - 1)
    figures["i_cp_low_pct"] = 100 * (values["i_cp_low"] / values["i_cp_ref"] - 1)
    figures["i_reg_ua"] = -1e6 * values["i_reg_ref"]
    figures["i_reg_ratio"] = values["i_reg_ref"] / values["i_vi_ref"]
    figures["i_reg_low_pct"] = 100 * (values["i_reg_low"] / values["i_reg_ref"] - 1)

    noise = noise_fraction(os.path.join(folder, "noise.dat"), -values["i_vi_ref"], (1e4, 1e6, 1e7))
    figures["i_vi_noise_10k_per_hz"] = noise[0]
    figures["i_vi_noise_1m_per_hz"] = noise[1]
    figures["i_vi_noise_10m_per_hz"] = noise[2]

    log_text = spicerun.run(supply_deck(vdd, temp), folder, "supply")
    values = echoed(log_text)
    missing = [name for name in ("mc_x_vds", "mc_x_vdsat", "quarter_vds", "quarter_vdsat") if name not in values]
    if missing:
        raise spicerun.SimulationError(f"supply deck gave no {', '.join(missing)}")
    figures["mc_x_margin_mv"] = 1e3 * (abs(values["mc_x_vds"]) - abs(values["mc_x_vdsat"]))
    figures["quarter_margin_mv"] = 1e3 * (abs(values["quarter_vds"]) - abs(values["quarter_vdsat"]))
    sweep = read_sweep(os.path.join(folder, "supply.dat"), ["i(vsense_vi)", "i(vsense_cp)"])
    worst = []
    for port in ("vi", "cp"):
        here, extreme = supply_slopes(sweep["v-sweep"], sweep[f"i(vsense_{port})"], vdd)
        figures[f"i_{port}_supply_per_v"] = here
        worst.append(abs(extreme))
    figures["supply_slope_per_v"] = max(worst)

    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except spicerun.SimulationError as err:
        print(f"bias bench failed: {err}", file=sys.stderr)
        sys.exit(1)
