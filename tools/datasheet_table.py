"""Writes the datasheet's results table from the values.csv files of one signoff run."""

import argparse
import csv
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ["tt", "ss", "ff"]
START = "<!-- results table: written by tools/datasheet_table.py -->"
END = "<!-- end of results table -->"

# where each bench's figures come from
SOURCES = {
    "ring": "extracted ring, other blocks schematic (ring bench)",
    "ringcore": "extracted ring core alone (ringcore bench)",
    "temperature": "extracted ring, other blocks schematic (temperature bench)",
    "buffer": "extracted ring, other blocks schematic (buffer bench)",
    "pump": "schematic pump and filter, extracted ring's gain (pump bench)",
    "divider": "schematic (divider bench)",
    "preset": "schematic (preset bench)",
    "bias": "schematic (bias bench)",
    "pfd_late": "schematic (pfd_late bench)",
    "noise": "schematic, .noise (noise bench)",
    "vmode": "extracted ring at held VRING, schematic bias, vi and vreg at DC, and the model fitted to them (vmode bench)",
    "loop": "transistors, extracted ring (loop bench)",
    "model": "model fitted at the corner (model bench)",
    "gain": "model's search fit at the corner (gain bench)",
    "logic": "RTL in Icarus (logic bench)",
    "cosim": "RTL and bring-up code in ngspice (cosim bench)",
    "flow": "stock OpenROAD flow (flow bench)",
}

# rows whose figure comes from one of the loop bench's two runs, or is an estimate
NOTES = {
    "static_phase_error": "loop bench's settling run: transistor bias, pfd, cp and lf with the fitted oscillator and divider",
    "spe_settled": "loop bench's settling run",
    "jitter": "model fitted at the corner, estimate (model bench)",
    "jitter_typical": "model fitted at the corner, estimate (model bench)",
    "ripple_jitter": "model fitted at the corner, estimate (model bench)",
    "supply_sensitivity": "extracted ring, bias, vi and buffer schematic, free-running pair at vdd ± 10 mV (model bench)",
    "bandwidth_held": "model fitted at the corner, held lock from ring runs at both temperature extremes (model bench)",
    "phase_margin_held": "model fitted at the corner, held lock from ring runs at both temperature extremes (model bench)",
}


class TableError(RuntimeError):
    pass


def load_config(path, seen=None):
    """Every [[spec]] row of a configuration and the files it includes, in order."""
    seen = seen or set()
    if path in seen:
        raise TableError(f"{path} includes itself")
    seen.add(path)
    try:
        with open(os.path.join(ROOT, path), "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"cannot read {path}: {error}") from error
    rows = []
    includes = data.get("include", [])
    for included in [includes] if isinstance(includes, str) else includes:
        rows += load_config(included, seen)
    return rows + data.get("spec", [])


def load_values(path):
    """{(row, corner): [values]} from a values.csv; samples of one corner are gathered."""
    values = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise TableError(f"{path} has no row, where and value columns")
            for record in reader:
                match = re.fullmatch(r"(\w+)(?: sample \d+)?", record["where"] or "")
                if not match:
                    raise TableError(f"{path}: unreadable place '{record['where']}'")
                try:
                    value = float(record["value"])
                except (TypeError, ValueError) as error:
                    raise TableError(f"{path}: unreadable value in row {record['row']}") from error
                values.setdefault((record["row"], match.group(1)), []).append(value)
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from error
    if not values:
        raise TableError(f"{path} holds no values")
    return values


def number(value):
    return f"{value:.4g}".replace("-", "−")


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        text = f"{number(row['min'])} to {number(row['max'])}{unit}"
    elif "min" in row:
        text = f"≥ {number(row['min'])}{unit}"
    elif "max" in row:
        text = f"≤ {number(row['max'])}{unit}"
    else:
        text = "printed"
    return text + (" (stretch)" if row.get("stretch") else "")


def cell(row, corner, values):
    if "corners" in row and corner not in row["corners"]:
        return "–"
    found = values.get((row["name"], corner))
    if not found:
        return "not measured"
    if len(found) == 1:
        return number(found[0])
    return f"{number(min(found))} to {number(max(found))}"


def table(rows, values):
    lines = ["| Row | What | Limit | tt | ss | ff | Source |", "|---|---|---|---|---|---|---|"]
    for row in rows:
        bench = row["figure"].split(".")[0]
        source = NOTES.get(row["name"], SOURCES.get(bench))
        if source is None:
            raise TableError(f"row {row['name']} comes from bench {bench}, which has no source")
        what = row.get("about", "").split(" (")[0]
        cells = " | ".join(cell(row, corner, values) for corner in CORNERS)
        lines.append(f"| {row['name']} | {what} | {limit_text(row)} | {cells} | {source} |")
    return "\n".join(lines) + "\n"


def replace_block(text, block):
    if text.count(START) != 1 or text.count(END) != 1:
        raise TableError("the datasheet must hold the table's start and end markers once each")
    head, rest = text.split(START)
    _, tail = rest.split(END)
    return f"{head}{START}\n{block}{END}{tail}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="words naming the run, printed above the table")
    parser.add_argument("loop_values", help="spec/values.csv of signoff run signoff/pll.toml")
    parser.add_argument("core_values", help="spec/values.csv of signoff run signoff/ring_osc.toml")
    parser.add_argument("--datasheet", default=os.path.join(ROOT, "doc", "datasheet.md"))
    args = parser.parse_args()

    try:
        rows = load_config("signoff/pll.toml") + load_config("signoff/ring_osc.toml")
        values = load_values(args.loop_values) | load_values(args.core_values)
        block = f"Figures of {args.run}.\n\n" + table(rows, values)
        with open(args.datasheet) as handle:
            text = handle.read()
        text = replace_block(text, block)
    except TableError as error:
        sys.exit(f"datasheet table: {error}")
    with open(args.datasheet, "w") as handle:
        handle.write(text)
    print(f"wrote the results table into {args.datasheet}")


if __name__ == "__main__":
    main()
