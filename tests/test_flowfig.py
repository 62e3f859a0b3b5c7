"""The flow's figures (arupump.flowfig) on synthetic flow folders of known figures.

Each folder is written by tests/cases/flow_synth.py into a temporary folder laid
out as flow/run.sh leaves build/flow; it is read through arupump.flowfig's
functions and its CLI (python -m arupump.flowfig).
"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tests" / "cases")]
from arupump import flowfig  # noqa: E402
import flow_synth  # noqa: E402


def cli(folder):
    return subprocess.run([sys.executable, "-m", "arupump.flowfig", str(folder)], cwd=ROOT,
                          capture_output=True, text=True)


def test_known_answer(tmp_path):
    # slow (hot) has the worst setup, fast (cold) the worst hold; 3 DRC violations and 2
    # antenna nets
    flow_synth.write(tmp_path, {"slow_100": (12.5, 0.8), "fast_m40": (30.25, 0.2)},
                     drc=3, antenna=2)
    f = flowfig.figures(tmp_path)
    assert f["setup_slack_ns"] == pytest.approx(12.5)
    assert f["hold_slack_ns"] == pytest.approx(0.2)
    assert f["violations"] == 5
    assert (f["drc"], f["antenna_nets"]) == (3, 2)
    out = cli(tmp_path)
    assert out.returncode == 0, out.stderr
    assert out.stdout.splitlines()[-3:] == ["setup_slack_ns = 12.5000", "hold_slack_ns = 0.2000",
                                            "violations = 5"]


def test_worst_in_the_other_order(tmp_path):
    # fast (hot) now has the worst setup, slow (cold) the worst hold, which is negative
    flow_synth.write(tmp_path, {"slow_m40": (30.25, -0.05), "fast_100": (12.5, 0.8)})
    f = flowfig.figures(tmp_path)
    assert f["setup_slack_ns"] == pytest.approx(12.5)
    assert f["hold_slack_ns"] == pytest.approx(-0.05)
    assert f["violations"] == 0


@pytest.mark.parametrize("defect", [
    {"sta_lines": {"slow_m40": None}},                                    # no sta line
    {"sta_lines": {"fast_m40": "sta fast_m40 setup_slack_ns 1.0 hold_slack_ns"}},   # cut short
    {"sta_lines": {"fast_100": flow_synth.sta_line("fast_100", "abc", 0.2)}},       # not a number
    {"sta_lines": {"fast_m40": flow_synth.sta_line("fast_m40", "nan", 0.2)}},       # NaN
    {"sta_lines": {"slow_100": flow_synth.sta_line("slow_100", 1e30, 0.2)}},        # nothing timed
    {"sta_lines": {"slow_m40": flow_synth.sta_line("fast_m40", 1.0, 0.2)}},         # wrong corner
    {"sta_lines": {"slow_m40": flow_synth.sta_line("slow_m40", 1.0, 0.2, endpoints=0)}},
    {"sta_lines": {"fast_m40": flow_synth.sta_line("fast_m40", 1.0, 0.2, gate_checks=1)}},
    {"metrics": "{not json"},
    {"metrics": {"detailedroute__route__drc_errors": 0}},             # no antenna metric
    {"metrics": {"detailedroute__route__drc_errors": -1,
                 "detailedroute__antenna__violating__nets": 0}},
    {"drc": 2, "rpt_entries": 1},                                     # report and metric differ
    {"antenna": 1, "ant_log": 0},                                     # log and metric differ
    {"ant_log": "none"},                                              # no antenna check
])
def test_defect_fails(tmp_path, defect):
    flow_synth.write(tmp_path, **defect)
    with pytest.raises(flowfig.FlowError):
        flowfig.figures(tmp_path)
    out = cli(tmp_path)
    assert out.returncode == 1
    assert "=" not in out.stdout


def test_sta_line_not_last_fails(tmp_path):
    flow_synth.write(tmp_path)
    log = tmp_path / "sta_slow_m40.log"
    log.write_text(log.read_text() + "Error: something after the figures\n")
    with pytest.raises(flowfig.FlowError):
        flowfig.figures(tmp_path)


def test_missing_file_fails(tmp_path):
    flow_synth.write(tmp_path)
    (tmp_path / "sta_fast_100.log").unlink()
    assert cli(tmp_path).returncode == 1
    flow_synth.write(tmp_path)
    (tmp_path / "reports" / flow_synth.STAGE / "5_route_drc.rpt").unlink()
    assert cli(tmp_path).returncode == 1


def test_missing_folder_fails(tmp_path):
    assert cli(tmp_path / "nothing").returncode == 1
