"""ctrl's Icarus benches (rtl/tb/run.sh): the known answer on the product RTL and on planted bugs.

Each case copies rtl/ into a temporary folder, applies a deliberate test bug from
tests/faults/ when it names one, and runs the bench there as signoff does (from the
folder's root, SIGNOFF_DIR set). The product RTL must give 0 for both figures; each planted
bug must give more than 0 on the bench that guards it; a missing or broken RTL file must
make the runner exit non-zero, with no figure.
"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"

def run(tmp_path, bench, patch=None, edit=None):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    if patch:
        subprocess.run(["patch", "-s", "-p1", "-i", str(FAULTS / patch)], cwd=tmp_path, check=True)
    if edit:
        edit(tmp_path / "rtl" / "ctrl.sv")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"))
    return subprocess.run(["bash", "rtl/tb/run.sh", bench], cwd=tmp_path, env=env,
                          capture_output=True, text=True)


def figure(out, name):
    found = re.findall(rf"^{name} = (\d+)$", out.stdout, flags=re.M)
    assert len(found) == 1, out.stdout + out.stderr
    return int(found[0])


@pytest.mark.parametrize("bench,name", [("ctrl_tb", "failures"), ("ctrl_reset_tb", "unknown_outputs")])
def test_product_rtl_passes(tmp_path, bench, name):
    out = run(tmp_path, bench)
    assert out.returncode == 0, out.stderr
    assert figure(out, name) == 0


@pytest.mark.parametrize("patch", ["ctrl_sync_clear_edge.patch", "ctrl_tb_gate_no_latch.patch",
                                   "ctrl_tb_one_flop.patch", "ctrl_tb_enb_from_ens.patch",
                                   "ctrl_tb_latch_open_high.patch"])
def test_bench_catches_planted_bug(tmp_path, patch):
    out = run(tmp_path, "ctrl_tb", patch)
    assert out.returncode == 0, out.stderr
    assert figure(out, "failures") > 0


def test_reset_test_catches_clear_on_the_wrong_edge(tmp_path):
    # EN's fall no longer clears the synchroniser: ENS is unknown until a CLK edge comes
    out = run(tmp_path, "ctrl_reset_tb", "ctrl_sync_clear_edge.patch")
    assert out.returncode == 0, out.stderr
    assert figure(out, "unknown_outputs") > 0


@pytest.mark.parametrize("bench", ["ctrl_tb", "ctrl_reset_tb"])
def test_missing_rtl_fails(tmp_path, bench):
    out = run(tmp_path, bench, edit=lambda p: p.unlink())
    assert out.returncode != 0
    assert " = " not in out.stdout


@pytest.mark.parametrize("bench", ["ctrl_tb", "ctrl_reset_tb"])
def test_broken_rtl_fails(tmp_path, bench):
    out = run(tmp_path, bench, edit=lambda p: p.write_text(p.read_text().replace("endmodule", "")))
    assert out.returncode != 0
    assert " = " not in out.stdout
