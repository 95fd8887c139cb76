"""Flow bench parsing. The reports in tests/cases/flow_* are cut from the flow bench's own run:
path reports of the slow scene with the derate and without it, the router's metrics and
the timing script's output."""

import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import pytest

import flow
from flow import FlowError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def reports(max_derated="flow_path_max_derated.rpt", min_derated="flow_path_min_derated.rpt"):
    texts = {}
    for scene in flow.SCENES:
        texts[scene, "max", "derated"] = case(max_derated)
        texts[scene, "max", "plain"] = case("flow_path_max_plain.rpt")
        texts[scene, "min", "derated"] = case(min_derated)
        texts[scene, "min", "plain"] = case("flow_path_min_plain.rpt")
    return texts


# path delay and derate

def test_path_delay_from_the_port():
    start, end, delay = flow.path_delay(case("flow_path_min_plain.rpt"))
    assert start == "fb_counter.fb_reset.rst_n_out$_DFF_PN0_"
    assert end == "fb_counter.binary[3]$_DFF_PN0_"
    # data arrival 1.727551103 less the fb port at 0.066511787
    assert delay == pytest.approx(1.661039316, abs=1e-9)


def test_path_delay_of_an_input_port():
    start, end, delay = flow.path_delay(case("flow_path_max_plain.rpt"))
    assert (start, end) == ("dn", "phase_check.dn_seen$_DFF_PN0_")
    # data arrival 0.331732959 less the dn port at 0.021168858
    assert delay == pytest.approx(0.310564101, abs=1e-9)


def test_derate_known():
    assert flow.derate_pct(reports()) == pytest.approx(5.0, abs=1e-3)


def test_derate_sign():
    # derated and plain swapped: the late paths got faster and the early ones slower
    swapped = {(scene, delay, kind): text for (scene, delay, other), text in reports().items()
               for kind in ("derated", "plain") if kind != other}
    # late 1/1.05 and early 1/0.95, so the early one is the least
    assert flow.derate_pct(swapped) == pytest.approx(-(1 / 0.95 - 1) * 100, abs=1e-3)


def scaled(text, factor):
    """The report with its data arrival moved so that the delay after the port is factor times its own."""
    delay = flow.path_delay(text)[2]
    arrival = float(re.search(r"(-?\d+\.\d+)\s+data arrival time", text).group(1))
    return re.sub(r"-?\d+\.\d+(\s+data arrival time)", f"{arrival + delay * (factor - 1):.9f}\\1", text, count=1)


def test_derate_least_in_both_orders():
    plain_min = case("flow_path_min_plain.rpt")
    weak = scaled(plain_min, 0.97)
    for first, second in ((weak, case("flow_path_min_derated.rpt")), (case("flow_path_min_derated.rpt"), weak)):
        texts = reports()
        texts["slow", "min", "derated"] = first
        texts["fast", "min", "derated"] = second
        assert flow.derate_pct(texts) == pytest.approx(3.0, abs=1e-3)


def test_derate_other_path_fails():
    texts = reports()
    texts["fast", "min", "plain"] = case("flow_path_max_plain.rpt")
    with pytest.raises(FlowError, match="changed"):
        flow.derate_pct(texts)


def test_path_report_garbled():
    text = case("flow_path_min_plain.rpt")
    with pytest.raises(FlowError, match="arrival"):
        flow.path_delay(text.replace("data arrival time", "data arrival"))
    with pytest.raises(FlowError, match="port"):
        flow.path_delay(text.replace(" (in)", ""))
    with pytest.raises(FlowError, match="2 paths"):
        flow.path_delay(text + text)
    with pytest.raises(FlowError, match="0 paths"):
        flow.path_delay("")


def test_derate_missing_report():
    texts = reports()
    del texts["fast", "max", "plain"]
    with pytest.raises(FlowError, match="no max path report at fast"):
        flow.derate_pct(texts)


# slack and figures

def test_figures_known():
    figures = flow.read_figures(case("flow_timing.log"))
    assert flow.worst_slack(figures, "setup") == pytest.approx(0.19465, abs=1e-5)
    assert flow.worst_slack(figures, "hold") == pytest.approx(0.08665, abs=1e-5)
    assert flow.setup_warnings(case("flow_timing.log")) == 5


def test_worst_slack_in_both_orders():
    for slow, fast in ((-0.3, 0.2), (0.2, -0.3)):
        figures = {"setup_slack_slow_ns": slow, "setup_slack_fast_ns": fast}
        assert flow.worst_slack(figures, "setup") == -0.3


def test_figures_missing_and_garbled():
    text = case("flow_timing.log")
    with pytest.raises(FlowError, match="did not finish"):
        flow.read_figures(text.replace("figure timing_done 1", ""))
    with pytest.raises(FlowError, match="unreadable"):
        flow.read_figures(text.replace("hold_slack_fast_ns 0.0866", "hold_slack_fast_ns x0.0866"))
    with pytest.raises(FlowError, match="not finite"):
        flow.read_figures(text.replace("hold_slack_fast_ns 0.08665329565005209", "hold_slack_fast_ns nan"))
    with pytest.raises(FlowError, match="twice"):
        flow.read_figures(text + "figure hold_slack_fast_ns 1.0\n")
    figures = flow.read_figures(text.replace("figure setup_slack_fast_ns", "figure setup_slack_typ_ns"))
    with pytest.raises(FlowError, match="no setup_slack_fast_ns"):
        flow.worst_slack(figures, "setup")


# router metrics

def test_route_known():
    counts = flow.route_metrics(case("flow_route.json"))
    # the first iteration's 242 are not the final count
    assert counts == {"drc_errors": 0, "antenna_nets": 0}
    text = case("flow_route.json").replace('"detailedroute__route__drc_errors": 0', '"detailedroute__route__drc_errors": 7')
    assert flow.route_metrics(text)["drc_errors"] == 7


def test_route_missing_and_garbled():
    text = case("flow_route.json")
    with pytest.raises(FlowError, match="drc_errors"):
        flow.route_metrics(text.replace('"detailedroute__route__drc_errors":', '"detailedroute__route__drc":'))
    with pytest.raises(FlowError, match="not JSON"):
        flow.route_metrics(text[:200])
    with pytest.raises(FlowError, match="antenna"):
        flow.route_metrics(text.replace('"detailedroute__antenna__violating__nets": 0', '"detailedroute__antenna__violating__nets": "0"'))
