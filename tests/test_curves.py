"""arupump/curves.py on small run folders written here (post.log and cells.spice only: the
curves that read waveforms use arupump.measure and arupump.waves, tested in test_measure.py)."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT)]
from arupump import curves  # noqa: E402


def pump_run(base, load, mean, vmin, rp, netlist="* The cells of bench pump\n* nolclk\n* pump\n"):
    d = base / "spec" / "pump" / f"tt_1v80_27_iload_{load}"
    d.mkdir(parents=True)
    (d / "post.log").write_text(f"vout_min_v = {vmin}\nvres_mean_v = {mean}\nrp_kohm = {rp}\n")
    (d / "cells.spice").write_text(netlist)
    return d


@pytest.mark.parametrize("order", [(1.10, 1.05), (1.05, 1.10)])
def test_vres_load_sorted_by_load(tmp_path, order):
    # folder names sort as 100u, 25u, 50u; the curve runs by load, and the Rp range is
    # min-max whichever load holds which
    pump_run(tmp_path, "100u", 3.45, 3.43, 1.07)
    pump_run(tmp_path, "25u", 3.53, 3.52, order[0])
    pump_run(tmp_path, "50u", 3.50, 3.49, order[1])
    fig, folder, caption = curves.vres_load(tmp_path, "tt_1v80_27", tmp_path, curves.plt_module())
    assert "25, 50, 100 uA" in caption
    assert "Rp 1.05-1.10 kohm" in caption
    line = fig.axes[0].lines[0]
    assert list(line.get_xdata()) == [25, 50, 100]
    assert list(line.get_ydata()) == [3.53, 3.50, 3.45]
    assert curves.netlists(folder) == "schematic"


def test_vres_load_needs_three_loads_and_its_figures(tmp_path):
    pump_run(tmp_path, "25u", 3.53, 3.52, 1.1)
    pump_run(tmp_path, "50u", 3.50, 3.49, 1.1)
    with pytest.raises(curves.CurveError, match="need 3 or more"):
        curves.vres_load(tmp_path, "tt_1v80_27", tmp_path, curves.plt_module())
    d = pump_run(tmp_path, "100u", 3.45, 3.43, 1.07)
    (d / "post.log").write_text("vres_mean_v = 3.45\n")
    with pytest.raises(curves.CurveError, match="no vout_min_v, rp_kohm"):
        curves.vres_load(tmp_path, "tt_1v80_27", tmp_path, curves.plt_module())


def test_netlists_extracted(tmp_path):
    d = pump_run(tmp_path, "25u", 3.5, 3.5, 1.1,
                 netlist="* The cells of bench rail\n* regulator, extracted by Magic\n* nolclk\n")
    assert curves.netlists(d) == "extracted regulator (Magic), the rest schematic"
    (d / "cells.spice").unlink()
    with pytest.raises(curves.CurveError, match="cells.spice"):
        curves.netlists(d)


def test_load_ua():
    assert curves.load_ua("0") == 0
    assert curves.load_ua("100u") == 100
    with pytest.raises(curves.CurveError):
        curves.load_ua("100m")


def test_missing_runs_fail_and_write_nothing(tmp_path):
    out = tmp_path / "doc"
    out.mkdir()
    r = subprocess.run([sys.executable, "-m", "arupump.curves", "--whole", str(tmp_path / "none"),
                        "--pump", str(tmp_path / "none"), "--corner", "tt_1v80_27", "--out", str(out),
                        "--root", str(ROOT)], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert r.returncode == 1
    assert "no such run folder" in r.stderr
    assert list(out.iterdir()) == []
