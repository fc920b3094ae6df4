"""seq_flow bench (command, no corners): lufhr8_seq through the kit's stock OpenROAD-flow-scripts, then
sign-off reports of the routed layout at the slow and the fast corner, each corner loaded alone.

1. make finish of $FLOW_HOME (platform ihp-sg13g2, flow/config.mk: CORNERS = slow fast, SDC
   flow/constraint.sdc with its 5 % derate), one thread, work folder build/seq_flow (emptied first).
2. openroad flow/report.tcl once per corner on 6_final.odb with OpenRCX's 6_final.spef and that corner's
   Liberty alone: worst setup and hold slack (recovery and removal included), max slew and capacitance
   violators, antenna violations, signal nets without wire.
Figures (worst over the two corners):
  violations       detailed-routing DRC markers (5_route_drc.rpt) + antenna nets + unrouted nets + max slew
                   and max capacitance violators
  setup_slack_ns, hold_slack_ns, and each corner's own; cpu_min, the CPU time of the flow and reports
Any step that fails, a missing report or log line, or an unparsed value exits non-zero with no figure.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

FLOW = Path(__file__).resolve().parent
CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
DESIGN = "lufhr8_seq"
KEYS = ("setup_slack_ns", "hold_slack_ns", "endpoints", "slew_violations", "cap_violations", "antenna_nets",
        "unrouted_nets")
MIN_ENDPOINTS = 20   # the routed design has 40 timed endpoints; far fewer means the SDC did not take


class FlowError(RuntimeError):
    """A step of the flow or its reports failed."""


def drc_count(report):
    """Number of violations in a detailed router's DRC report (one 'violation type:' line each)."""
    report = Path(report)
    if not report.is_file():
        raise FlowError(f"missing routing DRC report {report}")
    return sum(1 for line in report.read_text().splitlines() if line.strip().lower().startswith("violation type"))


def route_log_violations(log):
    """The detailed router's last 'Number of violations = N' in its log text."""
    found = re.findall(r"Number of violations = (\d+)", log)
    if "Complete detail routing" not in log or not found:
        raise FlowError("the routing log has no completed detailed routing")
    return int(found[-1])


def parse_report(text, corner):
    """The SEQ_FLOW lines of one corner's report as a dict; raises FlowError on a missing or garbled one."""
    lines = [line.split() for line in text.splitlines() if line.startswith("SEQ_FLOW")]
    if ["SEQ_FLOW", "done"] not in lines:
        raise FlowError(f"{corner}: report did not finish")
    got = {}
    for words in lines:
        if len(words) == 3 and words[1] in KEYS:
            try:
                value = float(words[2])
            except ValueError as exc:
                raise FlowError(f"{corner}: garbled {words[1]} '{words[2]}'") from exc
            if value != value or abs(value) > 1e6:
                raise FlowError(f"{corner}: {words[1]} is {words[2]} (no constrained path?)")
            got[words[1]] = value
    missing = [k for k in KEYS if k not in got]
    if missing:
        raise FlowError(f"{corner}: report lacks {', '.join(missing)}")
    if got["endpoints"] < MIN_ENDPOINTS:
        raise FlowError(f"{corner}: only {got['endpoints']:.0f} timed endpoints")
    return got


def figures(drc, route_log_count, reports):
    """The bench's figures from the DRC count, the router log's count and {corner: parsed report}."""
    if drc != route_log_count:
        raise FlowError(f"DRC report holds {drc} markers, the router's log says {route_log_count}")
    if set(reports) != set(CORNERS):
        raise FlowError(f"reports of {sorted(reports)}, expected {sorted(CORNERS)}")
    out = {}
    electrical = max(r["slew_violations"] + r["cap_violations"] for r in reports.values())
    antenna = max(r["antenna_nets"] for r in reports.values())
    unrouted = max(r["unrouted_nets"] for r in reports.values())
    out["violations"] = int(drc + antenna + unrouted + electrical)
    out["drc_markers"] = drc
    out["antenna_nets"] = int(antenna)
    out["unrouted_nets"] = int(unrouted)
    out["drv_violations"] = int(electrical)
    out["setup_slack_ns"] = min(r["setup_slack_ns"] for r in reports.values())
    out["hold_slack_ns"] = min(r["hold_slack_ns"] for r in reports.values())
    for corner, r in reports.items():
        out[f"setup_slack_{corner}_ns"] = r["setup_slack_ns"]
        out[f"hold_slack_{corner}_ns"] = r["hold_slack_ns"]
    return out


def run(cmd, log, **kw):
    done = subprocess.run(cmd, capture_output=True, text=True, **kw)
    Path(log).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise FlowError(f"{' '.join(map(str, cmd[:3]))} ... exited {done.returncode} (log {log})")
    return done.stdout + done.stderr


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        print("seq_flow: FLOW_HOME is not an OpenROAD-flow-scripts tree", file=sys.stderr)
        return 1
    out = Path(os.environ.get("SIGNOFF_DIR", "build/seq_flow_report")).resolve()
    work = Path("build/seq_flow").resolve()   # relative to the project root, where signoff starts the bench
    try:
        shutil.rmtree(work, ignore_errors=True)
        work.mkdir(parents=True)
        out.mkdir(parents=True, exist_ok=True)
        run(["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"FLOW_DIR={FLOW}",
             f"WORK_HOME={work}", "NUM_CORES=1", "finish"], out / "orfs.log")
        sub = Path("ihp-sg13g2") / DESIGN / "base"
        results, reports, logs = work / "results" / sub, work / "reports" / sub, work / "logs" / sub
        drc = drc_count(reports / "5_route_drc.rpt")
        route_log = logs / "5_2_route.log"
        if not route_log.is_file():
            raise FlowError(f"missing {route_log}")
        n_log = route_log_violations(route_log.read_text())
        parsed = {}
        for corner, lib in CORNERS.items():
            env = os.environ | {"ODB": str(results / "6_final.odb"), "SPEF": str(results / "6_final.spef"),
                                "LIB": str(Path(flow_home) / "platforms" / "ihp-sg13g2" / "lib" / lib),
                                "SDC": str(FLOW / "constraint.sdc"), "CORNER": corner}
            for key in ("ODB", "SPEF", "LIB"):
                if not Path(env[key]).is_file():
                    raise FlowError(f"missing {env[key]}")
            text = run(["openroad", "-exit", "-no_init", "-threads", "1", str(FLOW / "report.tcl")],
                       out / f"report_{corner}.log", env=env)
            parsed[corner] = parse_report(text, corner)
        found = figures(drc, n_log, parsed)
    except (FlowError, OSError) as exc:
        print(f"seq_flow: {exc}", file=sys.stderr)
        return 1
    t = os.times()
    found["cpu_min"] = (t.children_user + t.children_system) / 60
    for name, value in found.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
