"""Logic bench: the self-checking testbench of pll_ctrl around the loop model, in Icarus."""

import glob
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TABLE = os.path.join(ROOT, "tests", "cases", "logic_table_tt.txt")
TIMESCALE = os.path.join(ROOT, "tests", "logic", "timescale.sv")
TESTBENCH = [os.path.join(ROOT, "tests", "logic", name) for name in ("pll_loop_model.sv", "pll_ctrl_tb.sv")]
FIGURES = ("failures", "exhaust_flagged", "reset_unknowns", "checks")
RUN_LIMIT_S = 300


class LogError(ValueError):
    pass


CHECK = re.compile(r"^check (\S+): (pass|fail)( \(.*\))?$")
FIGURE = re.compile(r"^(\w+) = (\d+)$")
FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$")


def parse_log(text):
    """Figures from the testbench's log. Any line out of place raises LogError."""
    passed, failed = [], []
    figures = {}
    finished = False
    for number, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()
        if finished:
            raise LogError(f"line {number} after the end of the run: {line!r}")
        if not line or line.startswith("# "):
            continue
        match = CHECK.match(line)
        if match:
            if figures:
                raise LogError(f"line {number}: a check after the figures")
            (passed if match.group(2) == "pass" else failed).append(match.group(1))
            continue
        match = FIGURE.match(line)
        if match and match.group(1) in FIGURES:
            if match.group(1) in figures:
                raise LogError(f"line {number}: {match.group(1)} printed twice")
            figures[match.group(1)] = int(match.group(2))
            continue
        if FINISH.match(line):
            finished = True
            continue
        raise LogError(f"line {number} not understood: {line!r}")

    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise LogError(f"no {', '.join(missing)} in the log")
    if not finished:
        raise LogError("the run did not reach $finish")
    if figures["checks"] != len(passed) + len(failed) or figures["checks"] == 0:
        raise LogError(f"{figures['checks']} checks counted, {len(passed) + len(failed)} printed")
    if figures["failures"] != len(failed):
        raise LogError(f"{figures['failures']} failures counted, {len(failed)} printed")
    if figures["exhaust_flagged"] not in (0, 1):
        raise LogError(f"exhaust_flagged is {figures['exhaust_flagged']}")
    figures["failed"] = failed
    return figures


def run(command, folder, what):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=RUN_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise LogError(f"{what} ran past {RUN_LIMIT_S} s")
    except OSError as err:
        raise LogError(f"cannot start {what} ({err})")
    if result.returncode != 0:
        detail = (result.stderr or result.stdout).strip().splitlines()
        raise LogError(f"{what} exited with {result.returncode}: {detail[-1] if detail else 'no output'}")
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("logic bench: SIGNOFF_DIR is not set (run it through signoff sim)")
    os.makedirs(folder, exist_ok=True)
    sources = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
    if not sources or not os.path.isfile(TABLE):
        raise SystemExit("logic bench: no RTL or no band table")

    try:
        image = os.path.join(folder, "pll_ctrl_tb.vvp")
        compiled = run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", image, "-s", "pll_ctrl_tb", TIMESCALE] + sources + TESTBENCH,
                       folder, "iverilog")
        for line in compiled.stderr.splitlines():
            print(f"# iverilog: {line}")
        result = run(["vvp", "-n", image, f"+table={TABLE}"], folder, "vvp")
        with open(os.path.join(folder, "pll_ctrl_tb.log"), "w") as handle:
            handle.write(result.stdout)
        if result.stderr.strip():
            raise LogError(f"vvp wrote to stderr: {result.stderr.strip().splitlines()[0]}")
        figures = parse_log(result.stdout)
    except LogError as err:
        raise SystemExit(f"logic bench failed: {err}")

    for name in figures["failed"]:
        print(f"# failed: {name}")
    print(f"# checks run: {figures['checks']}")
    print(f"failures = {figures['failures']}")
    print(f"exhaust_flagged = {figures['exhaust_flagged']}")
    print(f"reset_unknowns = {figures['reset_unknowns']}")


if __name__ == "__main__":
    main()
