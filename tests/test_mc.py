"""The mismatch histogram (arupump.mc) on synthetic sample sets of known figures.

The sets are written by tests/cases/mc_synth.py into a temporary folder, laid
out as signoff sim leaves them; each is read through the functions of
arupump.mc and through its CLI (python -m arupump.mc).
"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tests" / "cases")]
from arupump import mc  # noqa: E402
import mc_synth  # noqa: E402

# Eight samples: one below the band, one above, both band edges, one on a bin edge.
# mean 10/8 = 1.25 mV; sigma (N-1) sqrt(14567.5/7) = 45.61876 mV; worst -75 mV, sample 2.
SET_A = [3.0, -75.0, 12.0, 61.0, -50.0, 50.0, 0.0, 9.0]
HIST_A = [1, 1, 0, 0, 0, 0, 3, 1, 0, 0, 1, 1]
# The same mirrored: worst +75 mV, sample 2; mean -1.25 mV; same sigma.
SET_B = [-e if e else 0.0 for e in SET_A]
HIST_B = [1, 1, 0, 0, 1, 2, 1, 0, 0, 0, 1, 1]
LABELS = ["< -50", "-50 .. -40", "-40 .. -30", "-30 .. -20", "-20 .. -10", "-10 .. 0",
          "0 .. +10", "+10 .. +20", "+20 .. +30", "+30 .. +40", "+40 .. +50", "> +50"]
SIGMA = 45.61876


def cli(folder, samples):
    env = {k: v for k, v in os.environ.items() if k != "MPLBACKEND"}
    r = subprocess.run([sys.executable, "-m", "arupump.mc", str(folder), "--samples", str(samples)],
                       cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)
    return r.returncode, r.stdout, r.stderr


# --- known figures -----------------------------------------------------------------

@pytest.mark.parametrize("errors, hist, mean, worst, worst_k", [
    (SET_A, HIST_A, 1.25, -75.0, 2),
    (SET_B, HIST_B, -1.25, 75.0, 2),
])
def test_known_set(tmp_path, errors, hist, mean, worst, worst_k):
    mc_synth.write_set(tmp_path, errors)
    point, samples, netlists, _ = mc.collect(tmp_path, len(errors))
    assert point == mc_synth.POINT
    assert [s.k for s in samples] == list(range(1, len(errors) + 1))
    assert [s.error_mv for s in samples] == pytest.approx(errors, abs=1e-6)
    assert mc.histogram([s.error_mv for s in samples]) == list(zip(LABELS, hist))
    f = mc.summary(samples)
    assert f["n"] == 8
    assert f["within"] == 6
    assert f["mean_mv"] == pytest.approx(mean, abs=1e-6)
    assert f["sigma_mv"] == pytest.approx(SIGMA, abs=1e-4)
    assert f["worst_mv"] == pytest.approx(worst, abs=1e-6)
    assert f["worst_sample"] == worst_k
    # the bench's peak error: |e| + 1 mV of half ripple; within flag: |e| + 1 <= 50
    assert f["peak_worst_mv"] == pytest.approx(76.0, abs=1e-6)
    assert f["peak_worst_sample"] == worst_k
    assert f["peak_within"] == 4
    assert netlists == ("regulator (Magic)",)


@pytest.mark.parametrize("first, second, worst, worst_k", [
    (61.0, -75.0, -75.0, 4),     # smaller positive first, larger negative later
    (-75.0, 61.0, -75.0, 1),     # larger negative first
    (75.0, -61.0, 75.0, 1),      # larger positive first
    (-61.0, 75.0, 75.0, 4),      # smaller negative first, larger positive later
])
def test_worst_both_signs_both_orders(tmp_path, first, second, worst, worst_k):
    mc_synth.write_set(tmp_path, [first, 1.0, -2.0, second, 3.0])
    f = mc.summary(mc.collect(tmp_path, 5)[1])
    assert f["worst_mv"] == pytest.approx(worst, abs=1e-6)
    assert f["worst_sample"] == worst_k
    assert f["peak_worst_sample"] == worst_k


def test_histogram_edges():
    # each bin is [lo, hi), the last closed at +50; the band's edges are within
    got = dict(mc.histogram([-50.0001, -50.0, -40.0, -0.001, 0.0, 49.999, 50.0, 50.001]))
    assert got == {"< -50": 1, "-50 .. -40": 1, "-40 .. -30": 1, "-30 .. -20": 0, "-20 .. -10": 0,
                   "-10 .. 0": 1, "0 .. +10": 1, "+10 .. +20": 0, "+20 .. +30": 0, "+30 .. +40": 0,
                   "+40 .. +50": 2, "> +50": 1}


def test_nominal_run_left_out(tmp_path):
    # signoff runs the bench's plain rows at the same point without mismatch: not a sample
    mc_synth.write_set(tmp_path, SET_A, nominal_mv=-300.0)
    f = mc.summary(mc.collect(tmp_path, 8)[1])
    assert f["n"] == 8 and f["worst_mv"] == pytest.approx(-75.0)


def test_schematic_netlists_named(tmp_path):
    mc_synth.write_set(tmp_path, SET_A, cells=mc_synth.CELLS_SCHEMATIC)
    assert mc.collect(tmp_path, 8)[2] == ()
    assert "every cell from its schematic" in mc.report(*mc.collect(tmp_path, 8))


def test_cli_writes_text_and_png(tmp_path):
    mc_synth.write_set(tmp_path, SET_A)
    code, out, err = cli(tmp_path, 8)
    assert code == 0, err
    text = (tmp_path / "mc.txt").read_text()
    assert text in out
    assert "within +-50 mV     6 of 8 (0.750)" in text
    assert "mean               +1.25 mV" in text
    assert "sigma              45.62 mV" in text
    assert "worst              -75.00 mV (sample 2)" in text
    assert "extracted: regulator (Magic)" in text
    assert "\n    0 .. +10       3  ###\n" in text
    png = (tmp_path / "mc_histogram.png").read_bytes()
    assert png[:8] == b"\x89PNG\r\n\x1a\n" and len(png) < 100_000


# --- what must fail ----------------------------------------------------------------

def fails(tmp_path, samples, match):
    with pytest.raises(mc.McError, match=match):
        mc.collect(tmp_path, samples)
    code, out, err = cli(tmp_path, samples)
    assert code == 1 and "FAIL" in err and out == ""
    assert not (tmp_path / "mc.txt").exists() and not (tmp_path / "mc_histogram.png").exists()


def test_missing_sample_folder(tmp_path):
    folders = mc_synth.write_set(tmp_path, SET_A)
    for f in folders[2].iterdir():
        f.unlink()
    folders[2].rmdir()
    fails(tmp_path, 8, r"samples missing \[3\]")


def test_last_sample_missing(tmp_path):
    mc_synth.write_set(tmp_path, SET_A)
    fails(tmp_path, 9, r"samples missing \[9\]")


def test_sample_beyond_n(tmp_path):
    mc_synth.write_set(tmp_path, SET_A)
    fails(tmp_path, 7, r"beyond N = 7: \[8\]")


def test_no_run_folder(tmp_path):
    fails(tmp_path, 8, "no such folder")


def test_two_points(tmp_path):
    mc_synth.write_set(tmp_path, SET_A)
    mc_synth.write_set(tmp_path, SET_A, point="ss_1v62_m40_iload_0.0")
    fails(tmp_path, 8, "2 points")


def test_missing_post_log(tmp_path):
    folders = mc_synth.write_set(tmp_path, SET_A)
    (folders[4] / "post.log").unlink()
    fails(tmp_path, 8, "post.log: no such file")


def test_failed_post_script(tmp_path):
    folders = mc_synth.write_set(tmp_path, SET_A)
    (folders[5] / "post.log").write_text(
        "arupump.post rail: FAIL: rail window: not settled: halves differ by 3.1 mV\n")
    fails(tmp_path, 8, "not a 'name = number' line")


@pytest.mark.parametrize("bad", [
    "vout_v = 2.5O3",            # letter O for zero
    "vout_v = 2.503 V",          # a unit after the number
    "vout_v 2.503",              # no '='
    "vout_v = 2.50",             # with the line below: printed twice
    "vout_v = nan",
])
def test_garbled_post_log(tmp_path, bad):
    folders = mc_synth.write_set(tmp_path, SET_A)
    path = folders[6] / "post.log"
    path.write_text(path.read_text() + bad + "\n")
    fails(tmp_path, 8, r"post.log:6: ")


def test_truncated_post_log(tmp_path):
    folders = mc_synth.write_set(tmp_path, SET_A)
    path = folders[0] / "post.log"
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:3]))
    fails(tmp_path, 8, "no vout_v, within")


def test_figures_disagree(tmp_path):
    # error_mv and vout_v swapped in their values: peak 2.5 mV below |mean error| 3000 mV
    folders = mc_synth.write_set(tmp_path, SET_A)
    (folders[1] / "post.log").write_text("error_mv = 2.5\nripple_mv = 2\nidd_ma = 0.4\nwithin = 1\nvout_v = 5.5\n")
    fails(tmp_path, 8, "is below")


def test_within_not_a_flag(tmp_path):
    folders = mc_synth.write_set(tmp_path, SET_A)
    path = folders[3] / "post.log"
    path.write_text(path.read_text().replace("within = 0", "within = 0.5"))
    fails(tmp_path, 8, "not 0 or 1")


def test_missing_cells_spice(tmp_path):
    folders = mc_synth.write_set(tmp_path, SET_A)
    (folders[7] / "cells.spice").unlink()
    fails(tmp_path, 8, "can't tell which netlists ran")


def test_netlists_differ(tmp_path):
    folders = mc_synth.write_set(tmp_path, SET_A)
    (folders[7] / "cells.spice").write_text(mc_synth.CELLS_SCHEMATIC)
    fails(tmp_path, 8, "different netlists")


def test_stale_output_removed_on_failure(tmp_path):
    mc_synth.write_set(tmp_path, SET_A)
    assert cli(tmp_path, 8)[0] == 0
    fails(tmp_path, 9, r"samples missing \[9\]")


# --- the model's prediction beside the histogram -----------------------------------------

MODEL = {"corner": "ss_1v62_m40", "iload_a": 100e-6,
         "figures": {"systematic_mv": 2.967, "sigma_vout_mv": 7.04, "sigma_divider_mv": 1.83,
                     "sigma_offset_mv": 6.12, "agreement_mv": 0.07},
         "mismatch_samples": [[2.5, 1.2, 1.2]] * 40}


def write_model(path, record):
    import json
    path.write_text(json.dumps(record))
    return path


def cli_model(folder, samples, model):
    env = {k: v for k, v in os.environ.items() if k != "MPLBACKEND"}
    r = subprocess.run([sys.executable, "-m", "arupump.mc", str(folder), "--samples", str(samples),
                        "--model", str(model)], cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)
    return r.returncode, r.stdout, r.stderr


def test_model_line(tmp_path):
    mc_synth.write_set(tmp_path / "set", SET_A)
    m = write_model(tmp_path / "model.json", MODEL)
    code, out, err = cli_model(tmp_path / "set", 8, m)
    assert code == 0, err
    text = (tmp_path / "set" / "mc.txt").read_text()
    assert "sigma              45.62 mV" in text
    assert ("model              systematic +2.97 mV, sigma 7.04 mV (divider 1.83, amplifier 6.12; "
            "predicted: 40-sample block mismatch set of the extracted regulator, ss_1v62_m40, 100 uA)") in text


def test_without_model_no_line(tmp_path):
    mc_synth.write_set(tmp_path, SET_A)
    code, out, err = cli(tmp_path, 8)
    assert code == 0 and "model  " not in out


@pytest.mark.parametrize("record", [
    {k: v for k, v in MODEL.items() if k != "figures"},
    MODEL | {"figures": {k: v for k, v in MODEL["figures"].items() if k != "sigma_vout_mv"}},
    MODEL | {"corner": "tt_1v80_27"},
    "not json",
])
def test_bad_model_fails(tmp_path, record):
    mc_synth.write_set(tmp_path / "set", SET_A)
    m = tmp_path / "model.json"
    if isinstance(record, str):
        m.write_text(record)
    else:
        write_model(m, record)
    code, out, err = cli_model(tmp_path / "set", 8, m)
    assert code == 1 and "FAIL" in err and out == ""
    assert not (tmp_path / "set" / "mc.txt").exists()


def test_missing_model_fails(tmp_path):
    mc_synth.write_set(tmp_path / "set", SET_A)
    code, out, err = cli_model(tmp_path / "set", 8, tmp_path / "absent.json")
    assert code == 1 and "FAIL" in err
