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
