"""The sequencer's flow script (flow/run_flow.py): routing DRC counts, the per-corner report's lines and the
worst over the two corners, in both orders, with missing and garbled inputs (no flow is run here)."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("run_flow", ROOT / "flow" / "run_flow.py")
flow = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(flow)


def report(setup=48.3, hold=0.6, endpoints=40, slew=0, cap=0, ant=0, unrouted=0, done=True):
    lines = ["[INFO] something", "SEQ_FLOW corner x", f"SEQ_FLOW setup_slack_ns {setup}",
             f"SEQ_FLOW hold_slack_ns {hold}", f"SEQ_FLOW endpoints {endpoints}", f"SEQ_FLOW slew_violations {slew}",
             f"SEQ_FLOW cap_violations {cap}", f"SEQ_FLOW antenna_nets {ant}", f"SEQ_FLOW unrouted_nets {unrouted}"]
    return "\n".join(lines + (["SEQ_FLOW done"] if done else [])) + "\n"


def test_drc_report_count(tmp_path):
    rpt = tmp_path / "5_route_drc.rpt"
    rpt.write_text("violation type: Short\n  srcs: net1 net2\n  bbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\n"
                   "violation type: Metal2.a\n  srcs: net3\n  bbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\n")
    assert flow.drc_count(rpt) == 2
    rpt.write_text("")
    assert flow.drc_count(rpt) == 0
    with pytest.raises(flow.FlowError):
        flow.drc_count(tmp_path / "missing.rpt")


def test_route_log_takes_the_last_count():
    log = ("[INFO DRT-0199]   Number of violations = 104.\n[INFO DRT-0199]   Number of violations = 7.\n"
           "[INFO DRT-0198] Complete detail routing.\n")
    assert flow.route_log_violations(log) == 7
    with pytest.raises(flow.FlowError):
        flow.route_log_violations("[INFO DRT-0199]   Number of violations = 3.\n")   # routing never completed


def test_parse_report_known_answer():
    got = flow.parse_report(report(setup=12.5, hold=-0.25, ant=2), "slow")
    assert got["setup_slack_ns"] == 12.5 and got["hold_slack_ns"] == -0.25 and got["antenna_nets"] == 2


@pytest.mark.parametrize("text", [
    report(done=False),                                      # the report stopped early
    report().replace("SEQ_FLOW hold_slack_ns 0.6\n", ""),    # a line missing
    report(setup="abc"),                                     # garbled
    report(setup="1e+30"),                                   # no constrained path: infinite slack
    report(hold="nan"),
    report(endpoints=3),                                     # the SDC did not take
    "",
])
def test_parse_report_rejects(text):
    with pytest.raises(flow.FlowError):
        flow.parse_report(text, "fast")


@pytest.mark.parametrize("first,second", [("slow", "fast"), ("fast", "slow")])
def test_figures_take_the_worst_corner_in_either_order(first, second):
    reports = {first: flow.parse_report(report(setup=40.0, hold=0.9, slew=1), first),
               second: flow.parse_report(report(setup=45.0, hold=0.1, unrouted=2), second)}
    got = flow.figures(3, 3, reports)
    assert got["setup_slack_ns"] == 40.0
    assert got["hold_slack_ns"] == 0.1
    assert got["violations"] == 3 + 2 + 1
    assert got[f"setup_slack_{first}_ns"] == 40.0 and got[f"hold_slack_{second}_ns"] == 0.1


def test_figures_reject_disagreeing_counts_and_a_missing_corner():
    one = flow.parse_report(report(), "slow")
    with pytest.raises(flow.FlowError):
        flow.figures(0, 2, {"slow": one, "fast": one})
    with pytest.raises(flow.FlowError):
        flow.figures(0, 0, {"slow": one})
