"""arupump.simtable: the one table of a `make sim` corner, on small synthetic run folders."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from arupump import simtable  # noqa: E402


def run(folder, out, bench, point, post=None, log=None):
    d = folder / out / "spec" / bench / point
    d.mkdir(parents=True)
    if post is not None:
        (d / "post.log").write_text(post)
    if log is not None:
        (d / "run.log").write_text(log)
    return d


def test_table_rows_units_loads(tmp_path):
    corner = tmp_path / "ss_1v62_m40"
    run(corner, "runs", "rail", "ss_1v62_m40_iload_100u", post="error_mv = 4.5\nripple_mv = 0.381\n")
    run(corner, "runs", "pump", "ss_1v62_m40_iload_175u", post="vout_min_v = 2.944\nrp_kohm = 1.24\n")
    run(corner, "reg", "reg", "ss_1v62_m40_iload_0.0", post="error_mv = 3.2\n")
    # a deck without a post script: the figures of its ngspice log
    run(corner, "runs", "loop_model", "ss_1v62_m40_iload_0.0", log="Circuit: x\npm_deg = 73.0\nnoise\n")
    rows = simtable.rows(corner, ROOT)
    assert ("error", "4.5", "mV", "rail", "100u") in rows
    assert ("ripple", "0.381", "mV", "rail", "100u") in rows
    assert ("vout_min", "2.944", "V", "pump", "175u") in rows
    assert ("rp", "1.24", "kohm", "pump", "175u") in rows
    assert ("error", "3.2", "mV", "reg", "0.0") in rows
    assert ("pm", "73", "deg", "loop_model", "0.0") in rows
    text = simtable.text(corner, ROOT)
    assert text.splitlines()[0].startswith("make sim at ss_1v62_m40")


def test_run_without_figure_is_a_failed_row(tmp_path):
    corner = tmp_path / "tt_1v80_27"
    run(corner, "runs", "step", "tt_1v80_27", post="")
    rows = simtable.rows(corner, ROOT)
    assert len(rows) == 1 and rows[0][0].startswith("FAILED") and rows[0][3] == "step"
    assert simtable.main([str(corner)]) == 0     # the table is written; make sim exits on signoff's status


def test_no_runs_fails(tmp_path):
    (tmp_path / "tt_1v80_27").mkdir()
    with pytest.raises(simtable.TableError):
        simtable.rows(tmp_path / "tt_1v80_27", ROOT)
    assert simtable.main([str(tmp_path / "tt_1v80_27")]) == 1


def test_garbled_line_is_not_a_figure(tmp_path):
    corner = tmp_path / "ff_1v98_85"
    run(corner, "runs", "rail", "ff_1v98_85_iload_0.0", post="error_mv = 4.x7\nripple_mv 0.3\n")
    rows = simtable.rows(corner, ROOT)
    assert len(rows) == 1 and rows[0][0].startswith("FAILED")


def test_deck_with_ngspice_error_is_failed(tmp_path):
    corner = tmp_path / "ss_1v62_m40"
    run(corner, "model", "loop_model", "ss_1v62_m40",
        log="pm_deg = 76.9\nError: no such device or model name m.xreg.xmp\nugf_khz = 79.6\n")
    rows = simtable.rows(corner, ROOT)
    assert len(rows) == 1 and rows[0][0].startswith("FAILED: Error: no such device")
