"""Generator of synthetic flow folders for tests/test_flowfig.py.

A folder is what flow/run.sh leaves under build/flow for arupump.flowfig: the
final timing logs sta_CORNER.log (flow/ctrl/sta.tcl's reports and its last
line), and the detailed router's metrics (5_2_route.json), log
(5_2_route.log) and DRC report (5_route_drc.rpt) at the paths ORFS writes them.
The tests write each folder into a temporary one; nothing here is committed
output.
"""

import json
from pathlib import Path

STAGE = Path("sky130hd") / "ctrl" / "base"

STA_REPORT = """Startpoint: sync1 (rising edge-triggered flip-flop clocked by clk)
Endpoint: ENS (rising edge-triggered flip-flop clocked by clk)
                              0.685   slack (MET)
"""

DRC_ENTRY = """violation type: Short
	srcs: net1 net2
	bbox = ( 1.0, 2.0 ) - ( 1.5, 2.1 ) on Layer met1
"""


def sta_line(corner, setup, hold, endpoints=9, gate_checks=2):
    return (f"sta {corner} setup_slack_ns {setup} hold_slack_ns {hold} "
            f"endpoints {endpoints} gate_checks {gate_checks}")


CORNERS = ("slow_m40", "slow_100", "fast_m40", "fast_100")


def write(root, slacks=None, drc=0, antenna=0,
          sta_lines=None, metrics=None, rpt_entries=None, ant_log=None):
    """Write one flow folder under root; slacks maps a corner to (setup_ns, hold_ns)
    (48.0, 0.6 for a corner it leaves out); the other keywords replace one part by a defect."""
    root = Path(root)
    root.mkdir(parents=True, exist_ok=True)
    lines = sta_lines or {}
    slacks = slacks or {}
    for corner in CORNERS:
        setup, hold = slacks.get(corner, (48.0, 0.6))
        line = lines.get(corner, sta_line(corner, setup, hold))
        text = STA_REPORT + ("" if line is None else line + "\n")
        (root / f"sta_{corner}.log").write_text(text)
    logs = root / "logs" / STAGE
    reports = root / "reports" / STAGE
    logs.mkdir(parents=True, exist_ok=True)
    reports.mkdir(parents=True, exist_ok=True)
    m = {"detailedroute__route__drc_errors": drc,
         "detailedroute__antenna__violating__nets": antenna,
         "detailedroute__antenna__violating__pins": antenna}
    if metrics is not None:
        m = metrics
    (logs / "5_2_route.json").write_text(m if isinstance(m, str) else json.dumps(m))
    n = drc if rpt_entries is None else rpt_entries
    (reports / "5_route_drc.rpt").write_text(DRC_ENTRY * n)
    a = antenna if ant_log is None else ant_log
    log = "[INFO DRT-0199]   Number of violations = 0.\n"
    if a != "none":
        log += f"[INFO ANT-0002] Found 7 net violations.\n[INFO ANT-0002] Found {a} net violations.\n"
    (logs / "5_2_route.log").write_text(log)
    return root
