"""Supply rejection (arupump.measure.psr) on synthetic records of known figures.

The inputs are the run folders psr_* and loop_psr in tests/cases/, written by
tests/cases/synth.py (tests/test_measure.py checks that the committed copies
equal what it writes); each is measured through the CLI (python -m
arupump.post psr, and loop for the loop bench's two records) and through the
functions of arupump.measure.
"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path[:0] = [str(ROOT), str(CASES)]
from arupump import measure, post, waves  # noqa: E402
import synth  # noqa: E402

LINE = re.compile(r"^[a-z0-9_]+ = -?\d+(\.\d+)?$")
PSR_KEYS = ["t0", "t1", "f0", "settle_mv"]
FREQS = [synth.PSR_F0 * h for h in synth.PSR_TONES]
NAMES = [f"{f / 1e3:g}k" for f in FREQS]            # 100k ... 4000k
TOL_DB = 1e-4                                       # a factor of 2 is 6.02 dB


def cli(bench, folder):
    """Run the post CLI on a run folder; return (exit code, {name: value}, stderr)."""
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    r = subprocess.run([sys.executable, "-m", "arupump.post", bench, "--dir", str(folder)],
                       cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)
    figs = {}
    for line in r.stdout.splitlines():
        assert LINE.match(line), f"not a plain 'name = value' line: {line!r}"
        name, value = line.split(" = ")
        figs[name] = float(value)
    return r.returncode, figs, r.stderr


def load(case, stem="psr"):
    d = waves.read_wrdata(CASES / case / f"{stem}.dat", ["vdd", "vout", "vres"])
    p = waves.read_par(CASES / case / f"{stem}.par")
    kw = {k: p.float(k) for k in PSR_KEYS} | {"tones": p.ints("tones")}
    if "others" in p:
        kw["others"] = p.ints("others")
    return d, kw


def measured(case):
    d, kw = load(case)
    return measure.psr(d["time"], d["vdd"], d["vout"], d["vres"], **kw)


def expected(rej, gain):
    """The figures of a case whose tones are rej dB under vdd on vout and gain dB over it on vres."""
    worst = int(np.argmin(rej))
    out = {"psr_db": rej[worst], "psr_worst_khz": FREQS[worst] / 1e3}
    out |= {f"psr_{n}_db": r for n, r in zip(NAMES, rej)}
    out |= {f"vres_{n}_db": g for n, g in zip(NAMES, gain)}
    return out


def check(got, want, tol=TOL_DB):
    assert list(got) == list(want), f"figure names {list(got)} != {list(want)}"
    for name, value in want.items():
        assert got[name] == pytest.approx(value, abs=0 if name == "psr_worst_khz" else tol), name


CASES_KNOWN = {
    "psr_first": expected(synth.PSR_REJ, synth.PSR_GAIN),
    "psr_last": expected(synth.PSR_REJ[::-1], synth.PSR_GAIN[::-1]),
    "psr_gain": expected([-3.0, -6.0, -5.0, -4.0, -3.0, -2.0, -1.0, -0.5], synth.PSR_GAIN),
}


# --- known answers ----------------------------------------------------------------

@pytest.mark.parametrize("case", CASES_KNOWN)
def test_psr_cli(case):
    rc, figs, err = cli("psr", CASES / case)
    assert rc == 0, err
    check(figs, CASES_KNOWN[case])


@pytest.mark.parametrize("case", CASES_KNOWN)
def test_psr_function(case):
    check(measured(case), CASES_KNOWN[case])


def test_psr_20db_ratio():
    # 3 mV on vdd, 0.3 mV on vout: 20 dB at every tone; 6 mV on vres: +6.0206 dB.
    # The tolerance is 1e-4 dB: a factor of 2 on either tone (6.02 dB) fails.
    got = measured("psr_20db")
    assert got["psr_db"] == pytest.approx(20.0, abs=TOL_DB)
    for n in NAMES:
        assert got[f"psr_{n}_db"] == pytest.approx(20.0, abs=TOL_DB), n
        assert got[f"vres_{n}_db"] == pytest.approx(20 * math.log10(2), abs=TOL_DB), n


def test_psr_sign():
    # vout's tones larger than vdd's: negative rejection, the worst (-6 dB) at 500 kHz
    got = measured("psr_gain")
    assert got["psr_db"] == pytest.approx(-6.0, abs=TOL_DB)
    assert got["psr_worst_khz"] == 500.0
    assert got["psr_100k_db"] == pytest.approx(-3.0, abs=TOL_DB)


def test_psr_worst_in_both_orders():
    first, last = measured("psr_first"), measured("psr_last")
    assert first["psr_db"] == pytest.approx(10.0, abs=TOL_DB) and first["psr_worst_khz"] == 100.0
    assert last["psr_db"] == pytest.approx(10.0, abs=TOL_DB) and last["psr_worst_khz"] == 4000.0
    assert first["psr_4000k_db"] == pytest.approx(31.0, abs=TOL_DB)
    assert last["psr_100k_db"] == pytest.approx(31.0, abs=TOL_DB)


def test_psr_phasors_exact():
    # On a uniform grid (the extra samples lie on its segments) the linear record of
    # A sin(w t + p) holds A sinc^2(w h / 2) exp(j (p - pi/2)) at w, exactly.
    d, kw = load("psr_first")
    f, p = measure.psr_tones(d["time"], d["vdd"], d["vout"], d["vres"], **kw)
    assert f == pytest.approx(FREQS)
    w, h = 2 * np.pi * f, synth.PSR_H
    want = synth.PSR_VDD * np.sinc(w * h / (2 * np.pi)) ** 2 * np.exp(1j * (np.array(synth.PSR_PHASES) - np.pi / 2))
    assert np.abs(p["vdd"] - want).max() < 3e-9
    # vout lags vdd by 0.3 rad a tone (synth.psr_columns)
    lag = np.angle(p["vout"] / p["vdd"])
    assert lag == pytest.approx(-0.3 * np.arange(1, 9), abs=1e-5)


def test_tone_names():
    assert measure.tone_name(20e3) == "20k"
    assert measure.tone_name(2.8e6) == "2800k"
    assert measure.tone_name(12.5e3) == "12p5k"


# --- the Fourier integral --------------------------------------------------------------

def test_fourier_exact_on_linear_record():
    # y = t on [0, T] (two segments, then the same line cut into uneven pieces):
    # 2/T * int_0^T t exp(-j w t) dt with w T = 2 pi m is 2 j / w, exactly.
    T = 1e-5
    for m in (1, 3, 40):
        w = 2 * math.pi * m / T
        want = 2j / w
        for t in (np.array([0.0, T / 3, T]), np.sort(np.concatenate(([0, T], np.random.default_rng(1).uniform(0, T, 50))))):
            got = measure.fourier(t, t.copy(), 0.0, T, [m / T])[0]
            assert got == pytest.approx(want, rel=1e-9, abs=1e-18)


def test_fourier_weights_continuous_at_switch():
    # the series and the closed form agree where one hands over to the other
    th = measure.SERIES_THETA
    lo = measure._weights(np.array([th * (1 - 1e-9)]))
    hi = measure._weights(np.array([th * (1 + 1e-9)]))
    for a, b in zip(lo, hi):
        assert a[0] == pytest.approx(b[0], rel=1e-8)


def test_fourier_ignores_repeated_points():
    t = np.array([0.0, 0.25, 0.25, 0.5, 1.0])
    y = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    a = measure.fourier(t, y, 0.0, 1.0, [1.0, 3.0])
    b = measure.fourier(np.delete(t, 2), np.delete(y, 2), 0.0, 1.0, [1.0, 3.0])
    assert a == pytest.approx(b, rel=1e-12)


# --- the 20 MHz ripple: no aliasing ----------------------------------------------------

def test_psr_ripple_does_not_move_the_figures():
    # 80 mV p-p of 20 MHz triangle on vres (2 mV on vout): the figures are psr_first's
    check(measured("psr_ripple"), CASES_KNOWN["psr_first"])


def test_psr_ripple_would_alias_on_a_coarse_grid():
    # The case has teeth: resampled onto 210 points over the window, the ripple's
    # 200 cycles fold onto the 10th harmonic (1 MHz), and vres's tone there is wrong.
    d, kw = load("psr_ripple")
    n = 210
    g = kw["t0"] + np.arange(n) * (kw["t1"] - kw["t0"]) / n
    X = {c: np.fft.rfft(np.interp(g, d["time"], d[c])) for c in ("vdd", "vres")}
    coarse = 20 * math.log10(abs(X["vres"][10]) / abs(X["vdd"][10]))
    assert abs(coarse - synth.PSR_GAIN[3]) > 5.0
    assert measured("psr_ripple")["vres_1000k_db"] == pytest.approx(synth.PSR_GAIN[3], abs=TOL_DB)


# --- drift ----------------------------------------------------------------------------

def test_psr_creep_measured_exactly():
    # vout and vres drift 0.3 mV over the window, under settle_mv = 1 mV: measured; the
    # fitted line is taken out of the tones, so the figures are psr_first's
    check(measured("psr_creep"), CASES_KNOWN["psr_first"], tol=1e-3)


def test_tone_fit_drift_known():
    d, kw = load("psr_drift")
    for col, mv in (("vdd", 0.0), ("vout", 5.0), ("vres", 0.0)):
        _, drift = measure.tone_fit(d["time"], d[col], kw["t0"], kw["t1"], kw["f0"], kw["tones"])
        assert drift * 1e3 == pytest.approx(mv, abs=1e-3), col


def test_tone_fit_drift_immune_to_ripple():
    d, kw = load("psr_ripple")
    _, drift = measure.tone_fit(d["time"], d["vres"], kw["t0"], kw["t1"], kw["f0"], kw["tones"])
    assert abs(drift) < 1e-6


@pytest.mark.parametrize("column,mv", [("vdd", 5.0), ("vout", -5.0), ("vres", 5.0), ("vout", 1.2)])
def test_psr_drift_refused_on_any_column(column, mv):
    d, kw = load("psr_first")
    cols = {c: d[c].copy() for c in ("vdd", "vout", "vres")}
    cols[column] += mv * 1e-3 * (d["time"] - kw["t0"]) / (kw["t1"] - kw["t0"])
    with pytest.raises(measure.NotSettled, match=rf"mV \({column}\)$") as e:
        measure.psr(d["time"], cols["vdd"], cols["vout"], cols["vres"], **kw)
    assert float(re.search(r"drift (\S+) mV", str(e.value)).group(1)) == pytest.approx(abs(mv), abs=1e-3)


def test_tone_fit_refuses_when_tones_hide_a_drift():
    # every odd harmonic up to 99 in one period: a line is nearly their sum
    t = np.linspace(0, 1e-5, 20001)
    with pytest.raises(measure.MeasureError, match="no room"):
        measure.tone_fit(t, np.zeros_like(t), 0.0, 1e-5, 1e5, list(range(1, 100, 2)))


def test_tones_and_others_must_differ():
    d, kw = load("psr_first")
    with pytest.raises(measure.MeasureError, match="distinct"):
        measure.psr(d["time"], d["vdd"], d["vout"], d["vres"], **{**kw, "others": [5]})


# --- the loop bench: two records, neither measure moves the other ---------------------------

def loop_psr_loop_figures(supply):
    t, extra = synth.psr_grid()
    tl, (vx, vy) = synth.psr_record(t, synth.loop2_columns(t, supply=supply), extra)
    kw = dict(t0=synth.LOOP2_PAR["t0"], t1=synth.LOOP2_PAR["t1"], f0=synth.PSR_F0, tones=synth.LOOP2_TONES,
              settle_mv=1, others=synth.PSR_TONES)
    return measure.loop(tl, vx, vy, **kw)


def test_loop_bench_both_records():
    rc, figs, err = cli("loop", CASES / "loop_psr")
    assert rc == 0, err
    loop_names = ["pm_deg", "ugf_khz", "dc_sign", "gain_low_db", "p2_khz"]
    assert list(figs)[:5] == loop_names
    # the loop: pm 55 deg at 697.8 kHz (T of synth.loop_T), and the same figures as
    # the same loop record without the supply tones
    assert figs["pm_deg"] == pytest.approx(55.0, abs=1.0)
    assert figs["ugf_khz"] == pytest.approx(synth.LOOP_FC / 1e3, rel=0.03)
    alone = loop_psr_loop_figures(supply=False)
    for name in loop_names:
        assert figs[name] == pytest.approx(alone[name], rel=1e-4), name
    # the supply: psr_first's figures, with the loop tones and the ripple on the record
    check({k: v for k, v in figs.items() if k not in loop_names}, CASES_KNOWN["psr_first"])


def test_loop_bench_psr_record_alone():
    # the psr post reads psr.dat alone (how a run with the loop tones off is read)
    rc, figs, err = cli("psr", CASES / "loop_psr")
    assert rc == 0, err
    check(figs, CASES_KNOWN["psr_first"])


def without_others(tmp_path, stem):
    shutil.copytree(CASES / "loop_psr", tmp_path / "run")
    f = tmp_path / "run" / f"{stem}.par"
    text = "".join(ln for ln in f.read_text().splitlines(keepends=True) if not ln.startswith("others"))
    f.write_text(text)
    return tmp_path / "run"


@pytest.mark.parametrize("stem,column", [("loop", r"v[xy]"), ("psr", "vout")])
def test_loop_bench_needs_the_other_tones_fitted(tmp_path, stem, column):
    # without 'others' the other set's tones look like a drift and the run is refused
    rc, figs, err = cli("loop", without_others(tmp_path, stem))
    assert rc == 1 and figs == {}
    assert re.search(rf"{stem} window not settled: drift \S+ mV .*\({column}\)", err), err


def test_loop_bench_fails_without_psr(tmp_path):
    shutil.copytree(CASES / "loop_psr", tmp_path / "run")
    (tmp_path / "run" / "psr.dat").unlink()
    rc, figs, err = cli("loop", tmp_path / "run")
    assert rc == 1 and figs == {} and "psr.dat" in err


# --- refusals: nothing printed, non-zero exit ------------------------------------------

FAILS = [
    ("psr_drift", "psr window not settled: drift 5 mV"),
    ("psr_absent", "absent from vdd"),
    ("psr_truncated", "truncated"),
    ("psr_sparse", "too few points for tone 40*f0"),
    ("psr_nonwhole", "not a whole number"),
    ("psr_garbled", "not a number"),
    ("psr_nocolumn", "no column 'vres'"),
]


@pytest.mark.parametrize("case,msg", FAILS, ids=[c for c, _ in FAILS])
def test_psr_refused_cli(case, msg):
    rc, figs, err = cli("psr", CASES / case)
    assert rc == 1
    assert figs == {}
    assert msg in err


@pytest.mark.parametrize("case,msg", FAILS, ids=[c for c, _ in FAILS])
def test_psr_refused_function(case, msg):
    with pytest.raises((waves.WaveError, measure.MeasureError), match=re.escape(msg)):
        post.figures("psr", CASES / case)
