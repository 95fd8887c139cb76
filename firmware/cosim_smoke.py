#!/usr/bin/env python3
"""Smoke runs of pll_cosim.so in ngspice: fb aligned must lock in either mode, fb slow at every band must fail."""

import argparse
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(ROOT, "tests", "cases")
DECKS = {"lock": os.path.join(CASES, "cosim_smoke.cir"),
         "exhaust": os.path.join(CASES, "cosim_exhaust.cir"),
         "vmode": os.path.join(CASES, "cosim_vmode.cir")}

sys.path.insert(0, HERE)
import build_cosim  # noqa: E402

OUTPUTS = ["en_bias", "bias_fast", "en_ring", "en_cp", "preset", "band3", "band2", "band1",
           "band0", "icp3", "icp2", "icp1", "icp0", "n2", "n1", "n0", "lock", "cal_fail",
           "rst_n", "fw_done", "fw_fail", "lock_seen", "vmode", "breg3", "breg2", "breg1", "breg0"]
BAND = ["band3", "band2", "band1", "band0"]
BAND_REG = ["breg3", "breg2", "breg1", "breg0"]

# req in the deck, N = 12
EXPECTED_N = {"n2": 1, "n1": 0, "n0": 0}

LOAD_ERRORS = ("failed to load", "Cannot open shared library", "Error", "error:")


class SmokeError(RuntimeError):
    pass


class SimulationError(SmokeError):
    pass


def parse_eprint(text):
    """Event lists printed by eprint, as {node: [(time_s, state), ...]} with state 0, 1 or None."""
    lines = text.splitlines()
    events = {}
    index = 0
    while index < len(lines):
        if lines[index].strip() != "Time or Step":
            index += 1
            continue

        names = []
        index += 1
        while index < len(lines) and lines[index].strip():
            names.append(lines[index].strip())
            index += 1
        while index < len(lines) and not lines[index].strip():
            index += 1
        if not names:
            raise SmokeError("eprint table without node names")

        rows = 0
        while index < len(lines) and lines[index].strip():
            fields = lines[index].split()
            if len(fields) != len(names) + 1:
                raise SmokeError(f"eprint row does not match {len(names)} nodes: {lines[index]!r}")
            try:
                time = float(fields[0])
            except ValueError:
                raise SmokeError(f"eprint row without a time: {lines[index]!r}")
            for name, value in zip(names, fields[1:]):
                if len(value) != 2 or value[0] not in "01U" or value[1] not in "srzu":
                    raise SmokeError(f"unknown digital value {value!r} for {name}")
                state = None if value[0] == "U" else int(value[0])
                events.setdefault(name, []).append((time, state))
            rows += 1
            index += 1
        if rows == 0:
            raise SmokeError(f"eprint table for {names[0]} has no rows")
    return events


def first_changes(events):
    """For each node: its state at the first row, and the time and state of its first change."""
    changes = {}
    for name, history in events.items():
        start = history[0][1]
        change = next(((time, state) for time, state in history[1:] if state != start), None)
        changes[name] = (start, change)
    return changes


def rise_time(changes, name):
    start, change = changes[name]
    if start != 0 or change is None or change[1] != 1:
        raise SmokeError(f"{name} never rose (start {start}, first change {change})")
    return change[0]


def checked_changes(events):
    missing = [name for name in OUTPUTS if name not in events]
    if missing:
        raise SmokeError(f"no events printed for {', '.join(missing)}")
    return first_changes(events)


def final_n(events):
    final = {name: events[name][-1][1] for name in EXPECTED_N}
    if final != EXPECTED_N:
        raise SmokeError(f"n ended at {final}, expected {EXPECTED_N}")


def final_code(events, names):
    return [events[name][-1][1] for name in names]


def check_lock(events, vmode=False):
    changes = checked_changes(events)
    if not vmode:
        if any(state != 0 for _, state in events["vmode"]):
            raise SmokeError("vmode was raised in current mode")
        if final_code(events, BAND_REG) != final_code(events, BAND):
            raise SmokeError(f"band_reg ended at {final_code(events, BAND_REG)}, band at {final_code(events, BAND)}")

    for name in ("fw_fail", "cal_fail"):
        if any(state != 0 for _, state in events[name]):
            raise SmokeError(f"{name} was raised")

    # sequence order: reset release, bias, loop closed, lock, lock read, return
    order = ["rst_n", "en_bias", "en_cp", "lock", "lock_seen", "fw_done"]
    times = [rise_time(changes, name) for name in order]
    for (first, t_first), (second, t_second) in zip(zip(order, times), zip(order[1:], times[1:])):
        if t_second < t_first:
            raise SmokeError(f"{second} rose at {t_second * 1e9:.1f} ns, before {first} "
                             f"at {t_first * 1e9:.1f} ns")
    if times[-2] <= times[-3]:
        raise SmokeError("lock_seen rose no later than lock")

    preset_rise = rise_time(changes, "preset")
    preset_fall = next((time for time, state in events["preset"] if time > preset_rise and state == 0), None)
    if preset_fall is None or preset_fall > times[order.index("en_cp")] + 1e-9:
        raise SmokeError(f"preset was not released when en_cp rose (fall at {preset_fall})")

    final_n(events)
    return changes


def check_exhaust(events):
    changes = checked_changes(events)

    for name in ("lock", "lock_seen"):
        if any(state != 0 for _, state in events[name]):
            raise SmokeError(f"{name} was raised with fb slow at every band")

    order = ["rst_n", "en_bias", "en_cp", "cal_fail", "fw_done"]
    times = [rise_time(changes, name) for name in order]
    for (first, t_first), (second, t_second) in zip(zip(order, times), zip(order[1:], times[1:])):
        if t_second < t_first:
            raise SmokeError(f"{second} rose at {t_second * 1e9:.1f} ns, before {first} "
                             f"at {t_first * 1e9:.1f} ns")
    if rise_time(changes, "fw_fail") != times[-1]:
        raise SmokeError("fw_fail did not rise with fw_done")
    final_n(events)
    return changes


def check_vmode(events):
    """A lock as in check_lock, with vmode taken by the start write and the ring's band at 15."""
    changes = check_lock(events, vmode=True)
    vmode_rise = rise_time(changes, "vmode")
    if any(state != 1 for time, state in events["vmode"] if time > vmode_rise):
        raise SmokeError("vmode fell after it rose")
    if vmode_rise > rise_time(changes, "en_bias"):
        raise SmokeError(f"vmode rose at {vmode_rise * 1e9:.1f} ns, after en_bias")
    if final_code(events, BAND) != [1, 1, 1, 1]:
        raise SmokeError(f"the ring's band ended at {final_code(events, BAND)} in vmode, not 15")
    if None in final_code(events, BAND_REG):
        raise SmokeError("band_reg ended unknown")
    return changes


CHECKS = {"lock": check_lock, "exhaust": check_exhaust, "vmode": check_vmode}


def report(changes):
    lines = [f"{'output':<10} {'start':>5} {'first change (ns)':>18} {'to':>3}"]
    for name in OUTPUTS:
        start, change = changes[name]
        when = f"{change[0] * 1e9:18.1f}" if change else f"{'never':>18}"
        to = str(change[1]) if change else "-"
        lines.append(f"{name:<10} {str(start):>5} {when} {to:>3}")
    return "\n".join(lines)


def simulate(folder, case):
    folder = os.path.abspath(folder)
    if not os.path.isfile(os.path.join(folder, "pll_cosim.so")):
        raise SimulationError(f"no pll_cosim.so in {folder}")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=folder)
    result = subprocess.run(["ngspice", "-b", DECKS[case]], cwd=folder, env=env,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"cosim_{case}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode}")
    for line in log.splitlines():
        if any(word in line for word in LOAD_ERRORS):
            raise SimulationError(f"ngspice: {line.strip()}")
    try:
        return parse_eprint(log)
    except SmokeError as err:
        raise SimulationError(str(err))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?",
                        help="build folder for pll_cosim.so and the logs (default $SIGNOFF_DIR/cosim)")
    parser.add_argument("--rtl", default=os.path.join(ROOT, "rtl"))
    parser.add_argument("--no-build", action="store_true", help="use the library already in folder")
    parser.add_argument("--figures", action="store_true",
                        help="exit 0 when a check fails, leaving its figure at 0 (for signoff)")
    args = parser.parse_args()
    folder = args.folder
    if not folder:
        if not os.environ.get("SIGNOFF_DIR"):
            print("cosim_smoke: no folder given and no SIGNOFF_DIR", file=sys.stderr)
            return 1
        folder = os.path.join(os.environ["SIGNOFF_DIR"], "cosim")

    try:
        if not args.no_build:
            shared, _, seconds = build_cosim.build(folder, args.rtl)
            print(f"built {shared} in {seconds:.1f} s")
    except (build_cosim.BuildError, OSError) as err:
        print(f"cosim_smoke: FAIL: {err}", file=sys.stderr)
        return 1

    figures = {}
    for case, check in CHECKS.items():
        try:
            events = simulate(folder, case)
        except (SimulationError, OSError) as err:
            print(f"cosim_smoke: {case}: simulation failed: {err}", file=sys.stderr)
            return 1
        try:
            changes = check(events)
        except SmokeError as err:
            print(f"cosim_smoke: {case}: FAIL: {err}")
            figures[case] = 0
            continue
        print(f"\n{case} ({os.path.basename(DECKS[case])})")
        print(report(changes))
        print(f"cosim_smoke: {case}: PASS")
        figures[case] = 1

    print()
    for case, passed in figures.items():
        print(f"{case}_passed = {passed}")
    if all(figures.values()) or args.figures:
        return 0
    return 1


if __name__ == "__main__":
    sys.exit(main())
