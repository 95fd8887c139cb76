"""Each block's shortest bench at the crossings, side by side, and a table of what signoff printed."""

import argparse
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "crossings")

LOOP = "crossings/pll.toml"
CORE = "crossings/ring_osc.toml"
RANGE_CROSSINGS = ["ss_cold", "ff_hot_low", "tt_rc_high", "tt_rc_low"]

# bench, block it stands for, crossings; the longest first so the pool ends together
# repairs of the design review at -40 C and 1.71 V: supply figure and top start on the model, the pump's match
REPAIR_CROSSINGS = ["ss_cold", "ff_hot_low"]

RUNS = (
    [(LOOP, "model", "model (current path, pump)", "ss_cold")]
    + [(LOOP, "pump", "cp", corner) for corner in REPAIR_CROSSINGS]
    + [(LOOP, "ring", "ring_osc", corner) for corner in RANGE_CROSSINGS]
    + [(LOOP, "buffer", "buffer", corner) for corner in RANGE_CROSSINGS + ["sf", "fs"]]
    + [(LOOP, "noise", "vi", corner) for corner in RANGE_CROSSINGS]
    + [(LOOP, "preset", "cp, lf", corner) for corner in RANGE_CROSSINGS]
    + [(LOOP, "divider", "div23", corner) for corner in RANGE_CROSSINGS]
    + [(LOOP, "bias", "bias", corner) for corner in RANGE_CROSSINGS]
    + [(LOOP, "pfd_late", "pfd", corner) for corner in RANGE_CROSSINGS]
    + [(CORE, "ringcore", "ring_osc (drawn)", corner) for corner in RANGE_CROSSINGS]
    + [(LOOP, "vreg", "vreg", corner) for corner in REPAIR_CROSSINGS]
)

UNMEASURED_LINE = re.compile(r"^row (\w+), (not measured): (.+)$")
ROW_LINE = re.compile(r"^row (\w+), ([^:]+): (.+?) at (\w+)(?: sample \d+; (.+))?$")


class CrossingError(RuntimeError):
    pass


def parse_log(text, bench, corner):
    """The bench's figure line and signoff's row lines from one signoff sim log."""
    figures = None
    rows = []
    prefixes = (f"{bench} {corner}:", f"{bench} {corner} mismatch:")
    for line in text.splitlines():
        line = line.strip()
        prefix = next((prefix for prefix in prefixes if line.startswith(prefix)), None)
        if prefix:
            figures = line[len(prefix):].strip()
        elif line.startswith("row "):
            unmeasured = UNMEASURED_LINE.match(line)
            if unmeasured:
                if f"at {corner}," not in line:
                    raise CrossingError(f"unmeasured row line of another corner: {line}")
                rows.append(unmeasured.groups())
                continue
            match = ROW_LINE.match(line)
            if not match:
                raise CrossingError(f"unreadable row line: {line}")
            name, status, value, where, spread = match.groups()
            if where != corner:
                raise CrossingError(f"row {name} is at {where}, not {corner}")
            rows.append((name, status, f"{value}, worst sample; {spread}" if spread else value))
    if figures is None:
        raise CrossingError(f"no figure line for {bench} at {corner}")
    if not rows:
        raise CrossingError(f"no row line for {bench} at {corner}")
    return figures, rows


def folder(config, bench, corner):
    stem = os.path.splitext(os.path.basename(config))[0]
    return os.path.join(OUT, f"{stem}.{bench}.{corner}")


def run_one(job):
    config, bench, _, corner = job
    out = folder(config, bench, corner)
    log_path = out + ".log"
    os.makedirs(OUT, exist_ok=True)
    start = time.time()
    print(f"start {bench} at {corner}", flush=True)
    with open(log_path, "w") as log:
        status = subprocess.call(["signoff", "sim", config, bench, "--corner", corner, "-j", "1",
                                  "--out", out], stdout=log, stderr=subprocess.STDOUT, cwd=ROOT)
    with open(out + ".exit", "w") as handle:
        handle.write(f"{status}\n")
    print(f"done {bench} at {corner}: exit {status}, {time.time() - start:.0f} s", flush=True)
    return status


def collect(jobs):
    """Markdown table of every run, failures included."""
    lines = ["| Block | Bench | Crossing | Exit | Row | Status | Figure |",
             "|---|---|---|---|---|---|---|"]
    failures = 0
    for config, bench, block, corner in jobs:
        log_path = folder(config, bench, corner) + ".log"
        status_path = folder(config, bench, corner) + ".exit"
        try:
            with open(log_path) as handle:
                text = handle.read()
            with open(status_path) as handle:
                status = int(handle.read())
            figures, rows = parse_log(text, bench, corner)
        except (OSError, ValueError, CrossingError) as error:
            lines.append(f"| {block} | {bench} | {corner} | – | – | not read: {error} | – |")
            failures += 1
            continue
        for name, row_status, value in rows:
            lines.append(f"| {block} | {bench} | {corner} | {status} | {name} | {row_status} | {value} |")
            if not row_status.startswith("met"):
                failures += 1
        lines.append(f"| {block} | {bench} | {corner} | {status} | (printed) | | {figures} |")
    return "\n".join(lines) + "\n", failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=4, help="runs side by side, one core each")
    parser.add_argument("--collect", action="store_true", help="only write the table from earlier runs")
    parser.add_argument("--only", help="benches to run, with commas between them")
    args = parser.parse_args()

    jobs = RUNS
    if args.only:
        wanted = args.only.split(",")
        unknown = set(wanted) - {job[1] for job in RUNS}
        if unknown:
            sys.exit(f"crossings: no such bench: {', '.join(sorted(unknown))}")
        jobs = [job for job in RUNS if job[1] in wanted]

    if not args.collect:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            list(pool.map(run_one, jobs))

    table, failures = collect(jobs)
    path = os.path.join(OUT, "table.md")
    with open(path, "w") as handle:
        handle.write(table)
    print(table)
    print(f"wrote {path}; {failures} rows missed or not read")


if __name__ == "__main__":
    main()
