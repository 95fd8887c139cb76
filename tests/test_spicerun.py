import os

import numpy as np
import pytest

import spicerun
from spicerun import SimulationError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")

RC_DECK = """rc step
V1 in 0 PULSE(0 1 1n 100p 100p 5n 10n)
R1 in out 1k
C1 out 0 1p
.control
set wr_singlescale
set wr_vecnames
tran 10p 30n
wrdata rc.dat v(in) v(out)
rusage all
.endc
.end
"""


def write(path, text):
    path.write_text(text)
    return str(path)


# wrdata files

def test_read_wrdata_of_real_file():
    data = spicerun.read_wrdata(os.path.join(CASES, "rc_wrdata.dat"), ["V(OUT)", "v(in)"])
    assert list(data) == ["time", "V(OUT)", "v(in)"]
    assert data["time"].size == 20
    assert data["time"][0] == pytest.approx(1.355e-9)
    assert data["V(OUT)"][-1] == pytest.approx(0.390175672)
    assert np.all(data["v(in)"] == 1.0)


GOOD_HEADER = " time v(a) v(b)\n"


@pytest.mark.parametrize("text", [
    "",
    GOOD_HEADER,
    GOOD_HEADER + " 0 1 2\n",
    GOOD_HEADER + " 0 1 2\n 1e-9 1 nan\n",
    GOOD_HEADER + " 0 1 2\n 1e-9 1 x\n",
    GOOD_HEADER + " 0 1 2\n 1e-9 1\n",
    GOOD_HEADER + " 0 1 2\n 2e-9 1 2\n 1e-9 1 2\n",
    GOOD_HEADER + " 0 1 2\n 0 1 2\n",
    " v(a) v(b)\n 1 2\n 3 4\n",
])
def test_read_wrdata_rejects_garbled_file(tmp_path, text):
    with pytest.raises(SimulationError):
        spicerun.read_wrdata(write(tmp_path / "bad.dat", text), ["v(a)"])


def test_read_wrdata_missing_file_or_column(tmp_path):
    with pytest.raises(SimulationError):
        spicerun.read_wrdata(str(tmp_path / "none.dat"), ["v(a)"])
    path = write(tmp_path / "ok.dat", GOOD_HEADER + " 0 1 2\n 1e-9 3 4\n")
    assert spicerun.read_wrdata(path, ["v(b)"])["v(b)"] == pytest.approx([2, 4])
    with pytest.raises(SimulationError):
        spicerun.read_wrdata(path, ["v(c)"])


# include lines

def test_include_lines(tmp_path, monkeypatch):
    header = write(tmp_path / "header.spice", "* models\n")
    netlist = write(tmp_path / "netlist.spice", "* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", header)
    monkeypatch.setenv("SIGNOFF_NETLIST", netlist)
    assert spicerun.include_lines() == f'.include "{header}"\n.include "{netlist}"'

    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    with pytest.raises(SimulationError):
        spicerun.include_lines()
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(SimulationError):
        spicerun.include_lines()


# rusage figures

def test_stats_from_real_log():
    with open(os.path.join(CASES, "rc_rusage.log")) as handle:
        figures = spicerun.stats(handle.read())
    assert figures == {"steps": 4056, "elapsed_s": pytest.approx(0.027)}


def test_stats_takes_last_run_and_raises_when_absent():
    log = ("Total elapsed time (seconds) = 9.5\nTransient timepoints = 12\n"
           "Total elapsed time (seconds) = 7.25\nTransient timepoints = 30\n")
    assert spicerun.stats(log) == {"steps": 30, "elapsed_s": 7.25}
    with pytest.raises(SimulationError):
        spicerun.stats("No. of Data Rows : 59\n")


# ngspice runs

def test_run_rc_deck(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    folder = str(tmp_path / "run")
    log = spicerun.run(RC_DECK, folder, "rc")
    assert "set num_threads=1" in (tmp_path / "run" / ".spiceinit").read_text()
    assert spicerun.stats(log)["steps"] > 100

    # the RC output must reach 1 - exp(-5) by the end of the 5 ns pulse
    data = spicerun.read_wrdata(os.path.join(folder, "rc.dat"), ["v(in)", "v(out)"])
    end_of_pulse = np.interp(6.1e-9, data["time"], data["v(out)"])
    assert end_of_pulse == pytest.approx(1 - np.exp(-5.0), abs=0.01)

    # the run's own CPU time, a few seconds at most for this deck
    assert 0 < float((tmp_path / "run" / "rc.cpu").read_text()) < 10


def test_run_keeps_given_init_folder(tmp_path, monkeypatch):
    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text("set num_threads=1\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    spicerun.run(RC_DECK, str(tmp_path / "run"), "rc")
    assert not (tmp_path / "run" / ".spiceinit").exists()


@pytest.mark.parametrize("deck", [
    "bad model\nM1 d g 0 0 nosuchmodel W=1u L=1u\nV1 d 0 1\nV2 g 0 1\n"
    ".control\ntran 1n 10n\n.endc\n.end\n",
    "no analysis\nR1 a 0 1k\nV1 a 0 1\n.end\n",
    "missing vector\nR1 a 0 1k\nV1 a 0 1\n.control\ntran 1n 10n\nwrdata x.dat v(b)\n.endc\n.end\n",
])
def test_run_bad_deck_raises(tmp_path, monkeypatch, deck):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    with pytest.raises(SimulationError) as failure:
        spicerun.run(deck, str(tmp_path), "bad")
    assert "bad.log" in str(failure.value)


def test_run_past_bound_is_a_failure(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    slow = RC_DECK.replace("tran 10p 30n", "tran 1f 10u 0 1f")
    with pytest.raises(SimulationError, match="ran past"):
        spicerun.run(slow, str(tmp_path), "slow", max_minutes=0.01)


def test_bench_cpu_counts_waited_children():
    import subprocess
    import sys
    before = spicerun.bench_cpu_seconds()
    subprocess.run([sys.executable, "-c", "import time\nend = time.process_time() + 0.3\nwhile time.process_time() < end: pass"],
                   check=True)
    assert spicerun.bench_cpu_seconds() - before >= 0.25


# nodesets from an operating point

DIVIDER_DECK = """divider
V1 in 0 1.8
R1 in mid 1k
R2 mid 0 2k
R3 mid low 1k
C1 low 0 1p
.ic v(low)=0.3 v(mid)=0.5
.save v(low)
.control
tran 10p 1n
.endc
.end
"""


def test_operating_point_deck_holds_the_initial_conditions():
    circuit, rest = spicerun.circuit_lines(DIVIDER_DECK)
    assert rest[0] == ".control" and circuit[-1] == ".save v(low)"
    deck = spicerun.operating_point_deck(circuit).splitlines()
    assert "vnodeset_hold0 low 0 0.3" in deck and "vnodeset_hold1 mid 0 0.5" in deck
    assert not any(line.startswith((".ic", ".save")) for line in deck)
    assert deck[-5:] == [".control", "op", "print all", ".endc", ".end"]


def test_circuit_lines_needs_a_control_block_or_end():
    with pytest.raises(SimulationError):
        spicerun.circuit_lines("title\nR1 a 0 1k\n")


def test_nodeset_cards_reads_node_voltages_only():
    log = "Note: ok\nmid = 1.200000e+00\nv1#branch = -6.0e-04\nlow = 3.0e-01\nxr.a#body = 1\n"
    assert spicerun.nodeset_cards(log) == [".nodeset v(mid)=1.2000000e+00", ".nodeset v(low)=3.0000000e-01"]
    with pytest.raises(SimulationError):
        spicerun.nodeset_cards("Note: nothing printed\n")
    with pytest.raises(SimulationError):
        spicerun.nodeset_cards("mid = 1.2x\n")


def test_with_nodesets_runs_the_op_once_for_a_circuit(tmp_path, monkeypatch):
    monkeypatch.setattr(spicerun, "_nodesets", {})
    first = spicerun.with_nodesets(DIVIDER_DECK, str(tmp_path), "guess")
    # the held nodes read their held values, the free one its divider value
    assert ".nodeset v(low)=3.0000000e-01" in first and ".nodeset v(mid)=5.0000000e-01" in first
    assert ".nodeset v(in)=1.8000000e+00" in first
    assert first.index(".nodeset") < first.index(".control")
    (tmp_path / "guess.log").unlink()
    again = spicerun.with_nodesets(DIVIDER_DECK.replace("tran 10p 1n", "tran 10p 2n"), str(tmp_path), "guess")
    assert not (tmp_path / "guess.log").exists()
    assert again.replace("tran 10p 2n", "tran 10p 1n") == first


def test_with_nodesets_under_a_key_shares_the_first_op(tmp_path, monkeypatch):
    monkeypatch.setattr(spicerun, "_nodesets", {})
    first = spicerun.with_nodesets(DIVIDER_DECK, str(tmp_path), "guess", key="divider")
    (tmp_path / "guess.log").unlink()
    other = DIVIDER_DECK.replace("V1 in 0 1.8", "V1 in 0 1.5").replace("v(low)=0.3", "v(low)=0.25")
    again = spicerun.with_nodesets(other, str(tmp_path), "guess", key="divider")
    assert not (tmp_path / "guess.log").exists()
    # the free nodes keep the first op's values, the held one takes this deck's own
    assert ".nodeset v(in)=1.8000000e+00" in again and ".nodeset v(mid)=5.0000000e-01" in again
    assert ".nodeset v(low)=2.5000000e-01" in again and ".nodeset v(low)=3.0000000e-01" not in again
    assert spicerun.operating_point(other, str(tmp_path), "guess", key="divider")["low"] == pytest.approx(0.3)


def test_held_nodes_reads_every_pair_and_rejects_garbled_values():
    assert spicerun.held_nodes([".ic v(a)=0 v(xring.ring1)=0.5", "R1 a 0 1k"]) == {"a": 0.0, "xring.ring1": 0.5}
    with pytest.raises(SimulationError):
        spicerun.held_nodes([".ic v(a)=zero"])
    with pytest.raises(SimulationError):
        spicerun.held_nodes([".ic a=0"])
