"""Flow bench: pll_ctrl through the stock ORFS flow on sky130hd, then violations, slack and derate."""

import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
SCENES = ("slow", "fast")

# Timing of the final routed design in the flow's own corners, SDC and extracted SPEF.
# The derate is read back from the timer: the worst setup and hold paths of each scene are
# reported again with the derate removed, and the ratio of their delays inside the block
# (from the launching port onwards, clock tree included) is the derate that was applied.
# The JSON report rounds to four digits, too coarse for that ratio, so these are text.
TIMING_TCL = r"""
define_corners {*}$::env(CORNERS)
foreach scene $::env(CORNERS) {
  foreach file $::env([string toupper $scene]_LIB_FILES) {
    read_liberty -corner $scene $file
  }
}
set sta_recovery_removal_checks_enabled 1
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
check_setup -verbose

proc worst_path {scene delay} {
  set worst ""
  foreach end [find_timing_paths -scenes $scene -path_delay $delay -sort_by_slack -group_path_count 1] {
    if {$worst == "" || [$end slack] < [$worst slack]} { set worst $end }
  }
  if {$worst == ""} { error "no $delay path in scene $scene" }
  return $worst
}

# launching register's clock pin, or the input port
proc launch_pin {end} {
  set pins [lreverse [[$end path] pins]]
  foreach pin $pins {
    if {[lsearch -exact $::clock_pins [get_full_name $pin]] >= 0} { return $pin }
  }
  return [lindex $pins 0]
}

set clock_pins {}
foreach pin [all_registers -clock_pins] { lappend clock_pins [get_full_name $pin] }

set worst {}
foreach scene $::env(CORNERS) {
  foreach {delay check} {max setup min hold} {
    set end [worst_path $scene $delay]
    puts "figure ${check}_slack_${scene}_ns [expr {[$end slack] * 1e9}]"
    lappend worst $scene $delay [launch_pin $end] [$end pin]
  }
}
puts "figure max_slew_violations [sta::max_slew_violation_count]"
puts "figure max_capacitance_violations [sta::max_capacitance_violation_count]"

foreach derate {derated plain} {
  if {$derate == "plain"} { unset_timing_derate }
  foreach {scene delay from to} $worst {
    report_checks -scenes $scene -path_delay $delay -from $from -to $to \
      -format full_clock_expanded -digits 9 -no_line_splits > $::env(REPORTS)/path_${scene}_${delay}_${derate}.rpt
  }
}
puts "figure timing_done 1"
"""


class FlowError(RuntimeError):
    pass


FIGURE = re.compile(r"^figure (\w+) (\S+)$")


def read_figures(text):
    """`figure NAME VALUE` lines of the timing script."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name = match.group(1)
        try:
            value = float(match.group(2))
        except ValueError:
            raise FlowError(f"unreadable figure line: {line.strip()!r}")
        if not math.isfinite(value):
            raise FlowError(f"figure {name} is not finite: {line.strip()!r}")
        if name in figures:
            raise FlowError(f"figure {name} printed twice")
        figures[name] = value
    if "timing_done" not in figures:
        raise FlowError("the timing script did not finish")
    return figures


def figure(figures, name):
    if name not in figures:
        raise FlowError(f"no {name} in the timing report")
    return figures[name]


def worst_slack(figures, check, scenes=SCENES):
    """Least slack of one check over the scenes."""
    return min(figure(figures, f"{check}_slack_{scene}_ns") for scene in scenes)


POINT = re.compile(r"^\s*-?\d+\.\d+\s+(-?\d+\.\d+) [\^v] \S+ \(in\)$")
ARRIVAL = re.compile(r"^\s*(-?\d+\.\d+)\s+data arrival time$")


def path_delay(text):
    """Startpoint, endpoint and delay inside the block of the one path in a path report:
    the data arrival less the time at the launching port, in ns."""
    starts = re.findall(r"^Startpoint: (\S+)", text, re.M)
    ends = re.findall(r"^Endpoint: (\S+)", text, re.M)
    if len(starts) != 1 or len(ends) != 1:
        raise FlowError(f"a path report with {len(starts)} paths")
    port = arrival = None
    for line in text.splitlines():
        match = POINT.match(line)
        if match and port is None:
            port = float(match.group(1))
        match = ARRIVAL.match(line)
        if match:
            arrival = float(match.group(1))
            break
    if port is None or arrival is None:
        raise FlowError(f"the path {starts[0]} to {ends[0]} has no {'port' if port is None else 'arrival'} line")
    delay = arrival - port
    if not delay > 0:
        raise FlowError(f"the path {starts[0]} to {ends[0]} has no delay to compare")
    return starts[0], ends[0], delay


def derate_pct(reports, scenes=SCENES):
    """Least derate in percent, late on max paths and early on min paths, from each path's
    delay with the derate and without it. reports maps (scene, delay, 'derated' or 'plain') to report text."""
    applied = []
    for scene in scenes:
        for delay, sign in (("max", 1), ("min", -1)):
            missing = [kind for kind in ("derated", "plain") if (scene, delay, kind) not in reports]
            if missing:
                raise FlowError(f"no {delay} path report at {scene} ({', '.join(missing)})")
            with_derate = path_delay(reports[scene, delay, "derated"])
            without = path_delay(reports[scene, delay, "plain"])
            if with_derate[:2] != without[:2]:
                raise FlowError(f"the {delay} path at {scene} changed without the derate: {with_derate[:2]} and {without[:2]}")
            applied.append(sign * (with_derate[2] / without[2] - 1) * 100)
    return min(applied)


def setup_warnings(text):
    """Count of check_setup's findings, such as unconstrained endpoints or unclocked registers."""
    return sum(int(count) for count in re.findall(r"^Warning: There (?:is|are) (\d+) ", text, re.M))


def route_metrics(text):
    """Final DRC count and antenna violations from the detailed router's metrics (5_2_route.json)."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as err:
        raise FlowError(f"route metrics are not JSON ({err})")
    counts = {}
    for name, key in (("drc_errors", "detailedroute__route__drc_errors"),
                      ("antenna_nets", "detailedroute__antenna__violating__nets")):
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowError(f"route metrics have no count {key} (found {value!r})")
        counts[name] = value
    return counts


def run_flow(work, log_path):
    """The stock flow to its final report, with a line for each stage as it starts."""
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "NUM_CORES=1"]
    start = time.monotonic()
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            stage = re.search(r"scripts/flow\.sh (\S+)", line)
            if stage:
                print(f"# flow: {stage.group(1)} at {time.monotonic() - start:.0f} s", flush=True)
        code = process.wait()
    if code != 0:
        raise FlowError(f"the flow exited with {code}, see {log_path}")
    return time.monotonic() - start


def flow_variables(names):
    command = ["make", "-s", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}"] + [f"print-{name}" for name in names]
    result = subprocess.run(command, capture_output=True, text=True)
    found = dict(re.findall(r"^(\w+): (.*)$", result.stdout, re.M))
    missing = [name for name in names if not found.get(name, "").strip()]
    if result.returncode != 0 or missing:
        raise FlowError(f"the flow does not set {', '.join(missing) or names}")
    return found


def time_design(results, folder, corners):
    """Runs the timing script on the final design: its figures, its path reports and its log."""
    script = os.path.join(folder, "timing.tcl")
    with open(script, "w") as handle:
        handle.write(TIMING_TCL)
    for name in os.listdir(folder):
        if name.startswith("path_") and name.endswith(".rpt"):
            os.remove(os.path.join(folder, name))
    environment = dict(os.environ, RESULTS=results, REPORTS=folder, **corners)
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", script], env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "timing.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise FlowError(f"the timing script exited with {result.returncode}, see {folder}/timing.log")
    figures = read_figures(result.stdout)

    reports = {}
    for scene in SCENES:
        for delay in ("max", "min"):
            for derate in ("derated", "plain"):
                path = os.path.join(folder, f"path_{scene}_{delay}_{derate}.rpt")
                if not os.path.isfile(path):
                    raise FlowError(f"no path report {path}")
                with open(path) as handle:
                    reports[scene, delay, derate] = handle.read()
    return figures, reports, log


def main():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.path.isdir(os.environ.get(name, "")):
            raise SystemExit(f"flow bench: {name} is not set or not a folder")
    folder = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow"))
    work = os.path.join(folder, "orfs")
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    results = os.path.join(work, "results", "sky130hd", "pll_ctrl", "base")
    logs = os.path.join(work, "logs", "sky130hd", "pll_ctrl", "base")

    try:
        corners = flow_variables(["CORNERS", "SLOW_LIB_FILES", "FAST_LIB_FILES"])
        if corners["CORNERS"].split() != list(SCENES):
            raise FlowError(f"the flow's corners are {corners['CORNERS']!r}, not {' '.join(SCENES)}")
        print(f"# flow: {CONFIG} into {work}", flush=True)
        wall_s = run_flow(work, os.path.join(folder, "flow.log"))
        flow_cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"# flow: done in {wall_s:.0f} s", flush=True)

        route_path = os.path.join(logs, "5_2_route.json")
        if not os.path.isfile(route_path):
            raise FlowError(f"no route metrics at {route_path}")
        with open(route_path) as handle:
            route = route_metrics(handle.read())

        print("# flow: timing the routed design", flush=True)
        figures, reports, log = time_design(results, folder, corners)
        electrical = {name: int(figure(figures, f"max_{name}_violations")) for name in ("slew", "capacitance")}
        setup = worst_slack(figures, "setup")
        hold = worst_slack(figures, "hold")
        derate = derate_pct(reports)
        warnings = setup_warnings(log)
    except FlowError as err:
        raise SystemExit(f"flow bench failed: {err}")

    violations = route["drc_errors"] + route["antenna_nets"] + sum(electrical.values())
    print(f"drc_errors = {route['drc_errors']}")
    print(f"antenna_nets = {route['antenna_nets']}")
    for name, count in electrical.items():
        print(f"max_{name}_violations = {count}")
    print(f"route_violations = {violations}")
    for scene in SCENES:
        print(f"setup_slack_{scene}_ns = {figure(figures, f'setup_slack_{scene}_ns'):.4f}")
        print(f"hold_slack_{scene}_ns = {figure(figures, f'hold_slack_{scene}_ns'):.4f}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"derate_pct = {derate:.3f}")
    print(f"check_setup_warnings = {warnings}")
    print(f"flow_wall_s = {wall_s:.0f}")
    print(f"flow_cpu_s = {flow_cpu.ru_utime + flow_cpu.ru_stime:.0f}")


if __name__ == "__main__":
    sys.exit(main())
