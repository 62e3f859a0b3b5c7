"""Figures of ctrl after the stock OpenROAD flow (flow/run.sh), for the command bench ctrl_flow.

    python3 -m arupump.flowfig build/flow

reads, under the flow's WORK_HOME,
  sta_CORNER.log               the final timing at each corner (flow/ctrl/sta.tcl): slow
                               and fast, each at -40 and 100 C; its last line is "sta CORNER setup_slack_ns S hold_slack_ns H
                               endpoints N gate_checks G";
  logs/sky130hd/ctrl/base/5_2_route.json and 5_2_route.log, reports/.../5_route_drc.rpt
                               the detailed router's DRC count and the antenna check,
and prints
  setup_slack_ns = worst setup slack over the four corners
  hold_slack_ns  = worst hold slack over the four corners
  violations     = detailed-routing DRC violations + nets that break the antenna rule.
Each count is read twice (the flow's metric and its own report or log) and the two must
agree. A missing file, a missing or garbled line, a corner without the clock gate's two
checks or with no endpoint, or an infinite slack (nothing timed) is an error (exit 1):
nothing is printed as a figure then.
Stdlib only: flow/run.sh calls it with the system Python.
"""

import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow_m40", "slow_100", "fast_m40", "fast_100")
STAGE = Path("sky130hd") / "ctrl" / "base"
# slack beyond this is OpenSTA's "no path" (1e30 s read as ns), never a timed figure
MAX_SLACK_NS = 1e6

_STA = re.compile(
    r"^sta (\S+) setup_slack_ns (\S+) hold_slack_ns (\S+) endpoints (\S+) gate_checks (\S+)$")
_ANT_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")


class FlowError(Exception):
    """A report is missing or can't be read."""


def _read(path):
    try:
        return Path(path).read_text()
    except OSError as err:
        raise FlowError(f"{path}: {err.strerror or err}") from None


def _number(text, what, path):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{path}: {what} is not a number: {text!r}") from None
    if not math.isfinite(value) or abs(value) > MAX_SLACK_NS:
        raise FlowError(f"{path}: {what} is {text} (nothing timed)")
    return value


def _count(text, what, path):
    if not re.fullmatch(r"\d+", text):
        raise FlowError(f"{path}: {what} is not a count: {text!r}")
    return int(text)


def read_sta(path, corner):
    """(setup_ns, hold_ns) from one corner's timing log; its last line must be the sta line."""
    lines = [ln.strip() for ln in _read(path).splitlines() if ln.strip()]
    if not lines:
        raise FlowError(f"{path}: empty")
    found = [ln for ln in lines if ln.startswith("sta ")]
    if len(found) != 1 or found[0] != lines[-1]:
        raise FlowError(f"{path}: expected one 'sta ...' line, last; found {len(found)}")
    m = _STA.match(lines[-1])
    if not m:
        raise FlowError(f"{path}: garbled line: {lines[-1]!r}")
    name, setup, hold, ends, gate = m.groups()
    if name != corner:
        raise FlowError(f"{path}: corner {name!r}, expected {corner!r}")
    setup = _number(setup, "setup_slack_ns", path)
    hold = _number(hold, "hold_slack_ns", path)
    if _count(ends, "endpoints", path) == 0:
        raise FlowError(f"{path}: no timing endpoint")
    if _count(gate, "gate_checks", path) != 2:
        raise FlowError(f"{path}: the clock gate has {gate} checks, not 2 (setup and hold)")
    return setup, hold


def read_route(work):
    """(drc, antenna_nets) after detailed routing; metric and report must agree."""
    work = Path(work)
    metrics_path = work / "logs" / STAGE / "5_2_route.json"
    try:
        metrics = json.loads(_read(metrics_path))
    except json.JSONDecodeError as err:
        raise FlowError(f"{metrics_path}: not JSON ({err.msg})") from None
    out = []
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowError(f"{metrics_path}: {key} missing or not a count: {value!r}")
        out.append(value)
    drc, ant = out

    rpt = work / "reports" / STAGE / "5_route_drc.rpt"
    listed = len(re.findall(r"^\s*violation type:", _read(rpt), flags=re.M))
    if listed != drc:
        raise FlowError(f"{rpt}: lists {listed} violations, the flow's metric says {drc}")

    log = work / "logs" / STAGE / "5_2_route.log"
    counts = _ANT_NETS.findall(_read(log))
    if not counts:
        raise FlowError(f"{log}: no antenna check result (ANT-0002)")
    if int(counts[-1]) != ant:
        raise FlowError(f"{log}: last antenna check found {counts[-1]} nets, the metric says {ant}")
    return drc, ant


def figures(work):
    """Dict of the three figures and the per-corner detail."""
    work = Path(work)
    per = {c: read_sta(work / f"sta_{c}.log", c) for c in CORNERS}
    drc, ant = read_route(work)
    return {
        "setup_slack_ns": min(s for s, _ in per.values()),
        "hold_slack_ns": min(h for _, h in per.values()),
        "violations": drc + ant,
        "corners": per,
        "drc": drc,
        "antenna_nets": ant,
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m arupump.flowfig WORK_HOME", file=sys.stderr)
        return 2
    try:
        f = figures(argv[0])
    except FlowError as err:
        print(f"flowfig: {err}", file=sys.stderr)
        return 1
    for corner, (setup, hold) in f["corners"].items():
        print(f"# {corner}: setup slack {setup:.4f} ns, hold slack {hold:.4f} ns")
    print(f"# detailed routing: {f['drc']} DRC violations, {f['antenna_nets']} antenna nets")
    print(f"setup_slack_ns = {f['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {f['hold_slack_ns']:.4f}")
    print(f"violations = {f['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
