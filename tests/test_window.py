"""The rail bench's window start (arupump.window) on synthetic runs of known shares.

The runs are written by tests/cases/window_synth.py into a temporary folder, laid out as
signoff sim leaves them; each offset settles as off*(1 - A*exp(-t/tau)), whose window means
are known in closed form.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tests" / "cases")]
from arupump import window  # noqa: E402
import window_synth as ws  # noqa: E402

SLOW = (-5e-3, 2e-6, 2.0)     # -5 mV, tau 2 us, starting 1x its offset the wrong way
FAST = (3e-3, 1e-6, 3.0)      # +3 mV, tau 1 us
T = 2e-6


def shortest(samples, length=T, share=0.95):
    """The known answer: the first start on the clock grid where every sample holds the share."""
    for t0 in ws.PERIOD * np.arange(200):
        if all(ws.share(s, t0, length) >= share for s in samples):
            return t0
    raise AssertionError("no start")


def cli(folder, *args):
    r = subprocess.run([sys.executable, "-m", "arupump.window", str(folder), *args], cwd=ROOT,
                       env=dict(os.environ), capture_output=True, text=True, timeout=120)
    return r.returncode, r.stdout, r.stderr


@pytest.mark.parametrize("samples", [[SLOW, FAST], [FAST, SLOW]])
def test_known_shares_and_start(tmp_path, samples):
    ws.write_set(tmp_path, samples)
    f = window.shares(tmp_path, 2, T, 0.5e-6, 0.95, 0.1e-3)
    assert f["length"] == pytest.approx(T, rel=1e-9)
    for k, s in enumerate(samples, 1):
        for i in (0, 30, 65, 100):
            t0 = f["starts"][i]
            assert f["table"][k][i] == pytest.approx(ws.share(s, t0, T), abs=2e-4), (k, t0)
    # the slower sample sets the start, whichever sample it is: 6.5 us (6.43 us in closed form)
    assert shortest(samples) == pytest.approx(6.5e-6, abs=1e-12)
    assert f["shortest"] == pytest.approx(shortest(samples), abs=1e-12)
    # its settling fitted: tau and A of the slow one
    k = samples.index(SLOW) + 1
    ref, tau, amp, rest = f["fits"][k]
    assert ref == pytest.approx(ws.held(*SLOW, *ws.T_REF), rel=1e-4)
    assert tau == pytest.approx(2e-6, rel=0.02) and amp == pytest.approx(2.0, rel=0.05)


def test_length_sets_the_start(tmp_path):
    # a window of 4 us holds the share from an earlier start than one of 2 us, and 1 us later
    ws.write_set(tmp_path, [SLOW, FAST])
    for length in (1e-6, 4e-6):
        f = window.shares(tmp_path, 2, length, 0.5e-6, 0.95, 0.1e-3)
        assert f["shortest"] == pytest.approx(shortest([SLOW, FAST], length), abs=1e-12)
    assert shortest([SLOW, FAST], 4e-6) < 6.5e-6 < shortest([SLOW, FAST], 1e-6)


def test_sign_of_the_offset_does_not_matter(tmp_path):
    flipped = (-SLOW[0],) + SLOW[1:]
    ws.write_set(tmp_path / "a", [SLOW, FAST])
    ws.write_set(tmp_path / "b", [flipped, FAST])
    fa = window.shares(tmp_path / "a", 2, T, 0.5e-6, 0.95, 0.1e-3)
    fb = window.shares(tmp_path / "b", 2, T, 0.5e-6, 0.95, 0.1e-3)
    assert np.allclose(fa["table"][1], fb["table"][1], atol=1e-9)
    assert fa["shortest"] == fb["shortest"]


def test_report_and_cli(tmp_path):
    ws.write_set(tmp_path, [SLOW, FAST, (0.02e-3, 2e-6, 2.0)])
    code, out, err = cli(tmp_path, "--samples", "3")
    assert code == 0, err
    assert "shortest start holding 0.95 of every offset (and at every later start): 6.50 us" in out
    m = re.search(r"^sample 1: offset (\S+) mV; settling tau (\S+) us, A (\S+); left in the reference "
                  r"window by the fit (\S+)$", out, re.M)
    assert m, out
    assert m.group(1) == f"{ws.held(*SLOW, *ws.T_REF) * 1e3:+.3f}"
    assert float(m.group(2)) == pytest.approx(2.0, abs=0.05) and float(m.group(3)) == pytest.approx(2.0, abs=0.1)
    assert float(m.group(4)) < 1e-3
    assert "sample 3: offset +0.020 mV, too small to read a share from: left out" in out
    assert (tmp_path / "window.txt").read_text() == out


def test_too_few_readable_samples_fails(tmp_path):
    ws.write_set(tmp_path, [SLOW, (0.02e-3, 2e-6, 2.0)])
    code, _, err = cli(tmp_path, "--samples", "2")
    assert code == 1 and "need 2" in err


def test_share_never_reached_fails(tmp_path):
    # a share of 0.999 is not held before the reference window by the slow sample
    ws.write_set(tmp_path, [SLOW, FAST])
    code, _, err = cli(tmp_path, "--samples", "2", "--share", "0.9999")
    assert code == 1 and "no start" in err


def test_unsettled_reference_fails(tmp_path):
    # tau 5 us: the reference window at 15-17 us still holds 4 % of the distance; read against it
    # the shares reach 0.95 before 15 us, so the tool must refuse the reference, not print a start
    ws.write_set(tmp_path, [SLOW, (-5e-3, 5e-6, 2.0)])
    code, _, err = cli(tmp_path, "--samples", "2")
    assert code == 1 and "the reference window" in err and "later t_win" in err


def damage_missing(bench):
    (bench / f"{ws.POINT}_sample_2" / "rail.dat").unlink()


def damage_garbled(bench):
    p = bench / f"{ws.POINT}_sample_1" / "rail.dat"
    lines = p.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    p.write_text("\n".join(lines) + "\n")


def damage_window(bench):
    (bench / f"{ws.POINT}_sample_1" / "rail.par").write_text(ws.par(12e-6, 14e-6, ws.PERIOD))


def damage_truncated(bench):
    ws.write_run(bench / f"{ws.POINT}_sample_2", ws.nominal, t_end=16e-6)


def damage_nominal(bench):
    for p in (bench / ws.POINT).iterdir():
        p.unlink()
    (bench / ws.POINT).rmdir()


def damage_extra_sample(bench):
    ws.write_run(bench / f"{ws.POINT}_sample_5", ws.nominal)


@pytest.mark.parametrize("damage", [damage_missing, damage_garbled, damage_window, damage_truncated,
                                    damage_nominal, damage_extra_sample])
def test_bad_runs_fail(tmp_path, damage):
    bench = ws.write_set(tmp_path, [SLOW, FAST])
    damage(bench)
    code, out, err = cli(tmp_path, "--samples", "2")
    assert code == 1 and out == "" and "arupump.window: FAIL" in err, damage.__name__
    assert not (tmp_path / "window.txt").exists()


def test_length_not_whole_periods_fails(tmp_path):
    ws.write_set(tmp_path, [SLOW, FAST])
    code, _, err = cli(tmp_path, "--samples", "2", "--length", "1.05e-7")
    assert code == 1 and "whole clock periods" in err


# a per-sample start (benches/rail.sp's dc pass): the sample starts 1 % from its level
NEAR = (4e-3, 2e-6, 0.01)


@pytest.mark.parametrize("samples", [[NEAR, FAST], [FAST, NEAR]])
def test_sample_started_at_its_level(tmp_path, samples):
    ws.write_set(tmp_path, samples)
    f = window.shares(tmp_path, 2, T, 0.5e-6, 0.95, 0.1e-3)
    k = samples.index(NEAR) + 1
    for i in (0, 30, 65):
        assert f["table"][k][i] == pytest.approx(ws.share(NEAR, f["starts"][i], T), abs=2e-4)
    assert f["table"][k][0] > 0.99
    # no tail to fit: reported so, with R near the reference under 1e-3
    ref, tau, amp, rest = f["fits"][k]
    assert not np.isfinite(tau) and rest < 1e-3
    # the fast sample (tau 1 us, A 2) still sets the start
    assert f["shortest"] == pytest.approx(shortest([FAST]), abs=1e-12)
    code, out, err = cli(tmp_path, "--samples", "2")
    assert code == 0, err
    assert re.search(rf"^sample {k}: offset \S+ mV; no settling tail to fit", out, re.M), out


def test_sample_past_its_level_with_no_tail_fails(tmp_path):
    # starts 80 % beyond its level and comes back: nothing to fit, and R is not within 0.5
    ws.write_set(tmp_path, [(4e-3, 2e-6, -0.8), FAST])
    code, _, err = cli(tmp_path, "--samples", "2")
    assert code == 1 and "could not be fitted" in err
