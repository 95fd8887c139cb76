"""Batch ngspice runs and wrdata files for the benches."""

import os
import re
import resource
import subprocess

import numpy as np


class SimulationError(RuntimeError):
    pass


SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"

ERROR_STARTS = (
    "Error", "error", "Fatal", "doAnalyses:", "Timestep too small",
    "simulation(s) aborted", "no such vector",
    "could not find a valid modelname", "singular matrix",
)

# ngspice prints "tran simulation(s) aborted", so these two are matched anywhere
ERROR_ANYWHERE = ("simulation(s) aborted", "Timestep too small")


def _first_error(log_text):
    for line in log_text.splitlines():
        text = line.strip()
        if text.startswith(ERROR_STARTS) or any(word in text for word in ERROR_ANYWHERE):
            return text
    return None


def run(deck_text, folder, name, max_minutes=30):
    os.makedirs(folder, exist_ok=True)
    deck_path = os.path.join(folder, name + ".cir")
    log_path = os.path.join(folder, name + ".log")
    with open(deck_path, "w") as handle:
        handle.write(deck_text)
    if os.path.exists(log_path):
        os.remove(log_path)

    # A bench under signoff already has its own init folder, so keep it
    env = dict(os.environ)
    if not env.get("SPICE_USERINIT_DIR"):
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(SPICEINIT)
        env["SPICE_USERINIT_DIR"] = os.path.abspath(folder)

    command = ["ngspice", "-b", "-o", name + ".log", name + ".cir"]
    before = child_cpu_seconds()
    try:
        result = subprocess.run(command, cwd=folder, env=env, capture_output=True,
                                text=True, timeout=max_minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {max_minutes} min, see {log_path}")
    except OSError as err:
        raise SimulationError(f"{name}: cannot start ngspice ({err})")

    # CPU of this run alone, for tools/bench_cpu.py
    with open(os.path.join(folder, name + ".cpu"), "w") as handle:
        handle.write(f"{child_cpu_seconds() - before:.2f}\n")

    if not os.path.exists(log_path):
        detail = (result.stderr or result.stdout).strip().splitlines()
        raise SimulationError(f"{name}: no log written ({detail[-1] if detail else 'no output'})")
    with open(log_path, errors="replace") as handle:
        log_text = handle.read()

    error = _first_error(log_text)
    if error:
        raise SimulationError(f"{name}: {error}, see {log_path}")
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit code {result.returncode}, see {log_path}")
    if "No. of Data Rows" not in log_text:
        raise SimulationError(f"{name}: no analysis ran, see {log_path}")
    return log_text


# Operating points from nodesets

# Node voltages of an operating point, by the circuit text of a deck up to its .control block (or by a
# bench's own key)
_nodesets = {}

IC_PAIR = re.compile(r"v\(([^)]+)\)\s*=\s*(\S+)", re.I)
PRINTED = re.compile(r"^(\S+) = (\S+)$")


def circuit_lines(deck_text):
    """The lines of a deck before its .control block (or .end)."""
    lines = deck_text.splitlines()
    for index, line in enumerate(lines):
        if line.split()[:1] and line.split()[0].lower() in (".control", ".end"):
            return lines[:index], lines[index:]
    raise SimulationError("the deck has no .control block or .end")


def held_nodes(circuit):
    """{node: value} of the .ic cards of a circuit."""
    held = {}
    for line in circuit:
        word = line.split()[:1]
        if not word or word[0].lower() != ".ic":
            continue
        pairs = IC_PAIR.findall(line)
        if not pairs:
            raise SimulationError(f"cannot read the initial condition {line.strip()}")
        for node, value in pairs:
            try:
                held[node] = float(value)
            except ValueError:
                raise SimulationError(f"cannot read the initial condition {line.strip()}")
    return held


def operating_point_deck(circuit):
    """An op of the circuit with every .ic node held by a source at its value, printing every vector."""
    lines, held = [], 0
    for line in circuit:
        word = line.split()[:1]
        word = word[0].lower() if word else ""
        if word == ".save":
            continue
        if word == ".ic":
            pairs = IC_PAIR.findall(line)
            if not pairs:
                raise SimulationError(f"cannot read the initial condition {line.strip()}")
            for node, value in pairs:
                lines.append(f"vnodeset_hold{held} {node} 0 {value}")
                held += 1
            continue
        lines.append(line)
    return "\n".join(lines + [".control", "op", "print all", ".endc", ".end", ""])


def node_voltages(log_text):
    """{node: V} for the node voltages that `print all` wrote after an op."""
    voltages = {}
    for line in log_text.splitlines():
        found = PRINTED.match(line.strip())
        if not found or "#" in found.group(1):
            continue
        try:
            voltages[found.group(1)] = float(found.group(2))
        except ValueError:
            raise SimulationError(f"garbled operating point line: {line.strip()}")
    if not voltages:
        raise SimulationError("the operating point printed no node voltage")
    return voltages


def nodeset_cards(log_text):
    """.nodeset cards for the node voltages that `print all` wrote after an op."""
    return [f".nodeset v({node})={value:.7e}" for node, value in node_voltages(log_text).items()]


def operating_point(deck_text, folder, name, key=None):
    """Node voltages of an op of deck_text's circuit with its .ic nodes held, run once a process for
    that circuit, or for key where a bench gives one."""
    circuit, _ = circuit_lines(deck_text)
    key = "\n".join(circuit) if key is None else key
    if key not in _nodesets:
        _nodesets[key] = node_voltages(run(operating_point_deck(circuit), folder, name))
    return _nodesets[key]


def with_nodesets(deck_text, folder, name, key=None):
    """deck_text with a .nodeset card for every node, from an op of its circuit run once a process.

    Without them every operating point of a run, and every op after an alter, starts cold and takes
    some 1000 Newton iterations of gmin stepping, a quarter of a short ring run. From the nodesets
    it takes under 20, and the solution is the same within the Newton tolerance. The .ic nodes are
    held by sources in that op, as the transient's own operating point holds them.

    With a key, every deck of the process under that key takes the cards of the first one's op, so
    decks that differ only in a source level or an .ic value share one op run. A node that the deck
    holds by .ic gets the deck's own value.
    """
    circuit, rest = circuit_lines(deck_text)
    voltages = dict(operating_point(deck_text, folder, name, key))
    voltages.update((node, value) for node, value in held_nodes(circuit).items() if node in voltages)
    cards = [f".nodeset v({node})={value:.7e}" for node, value in voltages.items()]
    return "\n".join(circuit + ["* operating point guess"] + cards + rest) + "\n"


def bench_cpu_seconds():
    """CPU seconds of this process and of every child it has waited for."""
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(usage.ru_utime + usage.ru_stime for usage in used)


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def read_wrdata(path, names):
    if not os.path.exists(path):
        raise SimulationError(f"no wrdata file {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise SimulationError(f"{path}: fewer than 2 data rows")
    try:
        table = np.array(lines[1:], dtype=float)
    except ValueError:
        raise SimulationError(f"{path}: ragged or non-numeric rows")
    return wrdata_columns(path, lines[0], table, names)


def wrdata_columns(path, header, table, names):
    """The named columns and time of a wrdata table already read, after the same checks as read_wrdata."""
    header = [word.lower() for word in header]
    if not header or header[0] != "time":
        raise SimulationError(f"{path}: first column is {header[0] if header else 'missing'}, not time "
                              "(set wr_singlescale and wr_vecnames)")
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(header):
        raise SimulationError(f"{path}: rows do not match the header")
    if not np.all(np.isfinite(table)):
        raise SimulationError(f"{path}: NaN or infinite values")

    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise SimulationError(f"{path}: time does not increase")

    data = {"time": time}
    for name in names:
        key = name.lower()
        if key not in header:
            raise SimulationError(f"{path}: no column {name} (have {' '.join(header)})")
        data[name] = table[:, header.index(key)]
    return data


def include_lines():
    lines = []
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(variable)
        if not path:
            raise SimulationError(f"{variable} is not set (run the bench through signoff sim)")
        if not os.path.isfile(path):
            raise SimulationError(f"{variable} points to a missing file {path}")
        lines.append(f'.include "{path}"')
    return "\n".join(lines)


def stats(log_text):
    """Time points and elapsed seconds from `rusage all` placed after the analysis."""
    steps = re.findall(r"^\s*Transient timepoints\s*=\s*(\d+)", log_text, re.M)
    elapsed = re.findall(r"^\s*Total elapsed time \(seconds\)\s*=\s*([0-9.eE+-]+)", log_text, re.M)
    if not steps or not elapsed:
        raise SimulationError("no rusage figures in the log (put `rusage all` after the analysis)")
    return {"steps": int(steps[-1]), "elapsed_s": float(elapsed[-1])}
