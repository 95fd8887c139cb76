"""The pump's input diode, copied from the pump's netlist for benches that load i_cp without the pump."""

import os

import spicerun

CP_SCHEMATIC = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "spice", "cp.spice")
DIODE_COPY = "cp_input_diode_copy"


class DiodeError(spicerun.SimulationError):
    pass


def diode_copy(path=CP_SCHEMATIC):
    """Subckt DIODE_COPY (vdd i_cp) holding every device of the pump with its drain and gate on i_cp."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise DiodeError(f"cannot read the pump's netlist: {error}")

    devices, inside, closed = [], False, False
    for line in text.splitlines():
        fields = line.split("$")[0].split()
        words = [word.lower() for word in fields]
        if words[:2] == [".subckt", "cp"]:
            if "i_cp" not in words[2:] or "vdd" not in words[2:]:
                raise DiodeError(f"subckt cp in {path} has no port i_cp or vdd")
            inside = True
        elif inside and words[:1] == [".subckt"]:
            raise DiodeError(f"subckt cp in {path} has no .ends before the next subckt")
        elif inside and words[:1] == [".ends"]:
            closed = True
            break
        elif inside and len(words) >= 6 and words[1] == words[2] == "i_cp":
            if words[3] != "vdd" or "pfet" not in words[5]:
                raise DiodeError(f"device {fields[0]} on i_cp in {path} is not a pfet from vdd")
            devices.append(" ".join(fields))
    if not closed:
        raise DiodeError(f"no whole subckt cp in {path}")
    if not devices:
        raise DiodeError(f"subckt cp in {path} has no diode on i_cp")
    return "\n".join([f".subckt {DIODE_COPY} vdd i_cp", *devices, f".ends {DIODE_COPY}"])


def diode_lines(label="XMcp_load", supply="vdd", node="i_cp", path=CP_SCHEMATIC):
    """The copy's subckt and one instance of it, as deck lines."""
    return [diode_copy(path), f"{label} {supply} {node} {DIODE_COPY}"]
