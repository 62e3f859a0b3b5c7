"""Measures of the whole-circuit benches on synthetic waveforms of known figures.

The inputs are the run folders in tests/cases/, written by tests/cases/synth.py;
each is measured through the CLI (python -m arupump.post) and through the
functions of arupump.measure.
"""

import filecmp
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


def cli(bench, folder, env_dir=None):
    """Run the post CLI on a run folder; return (exit code, {name: value}, stderr)."""
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    if env_dir is not None:
        env["SIGNOFF_DIR"] = str(env_dir)
    r = subprocess.run([sys.executable, "-m", "arupump.post", bench, "--dir", str(folder)],
                       cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)
    figs = {}
    for line in r.stdout.splitlines():
        assert LINE.match(line), f"not a plain 'name = value' line: {line!r}"
        name, value = line.split(" = ")
        figs[name] = float(value)
    return r.returncode, figs, r.stderr


def load(case, stem, columns):
    d = waves.read_wrdata(CASES / case / f"{stem}.dat", columns)
    p = waves.read_par(CASES / case / f"{stem}.par")
    return d, p


def floats(p, keys):
    return {k: p.float(k) for k in keys}


def check(got, want, tol):
    assert list(got) == list(want), f"figure names {list(got)} != {list(want)}"
    for name, value in want.items():
        assert got[name] == pytest.approx(value, abs=tol[name]), name


# --- the committed inputs are what the generator writes --------------------------

def test_cases_equal_generator(tmp_path):
    written = set(synth.write_all(tmp_path))
    committed = {p.relative_to(CASES) for p in CASES.glob("*/*")
                 if p.is_file() and p.parent.name != "__pycache__"}
    assert committed == written
    for rel in sorted(written):
        assert filecmp.cmp(tmp_path / rel, CASES / rel, shallow=False), f"{rel} differs from synth.py output"
        assert (CASES / rel).stat().st_size < 100_000, rel


# --- rail ------------------------------------------------------------------------

RAIL_TOL = dict(error_mv=1e-3, ripple_mv=1e-3, idd_ma=1e-5, within=0, vout_v=1e-6)
RAIL = {
    # 2.5 V + 3 mV triangle; idd 0.1 mA + a 0.4 mA triangle pulse half a period wide
    "rail_tri": dict(error_mv=3.0, ripple_mv=6.0, idd_ma=0.2, within=1, vout_v=2.5),
    # DC offset 12 mV + 1 mV triangle, band 10 mV
    "rail_offset": dict(error_mv=13.0, ripple_mv=2.0, idd_ma=0.3, within=0, vout_v=2.512),
    # worst error positive (+5 / -2 mV), then negative (+3 / -7 mV)
    "rail_pos": dict(error_mv=5.0, ripple_mv=7.0, idd_ma=0.2, within=1, vout_v=2.50075),
    "rail_neg": dict(error_mv=7.0, ripple_mv=10.0, idd_ma=0.2, within=1, vout_v=2.499),
    # settled far out of band: measured, not refused (R9)
    "rail_flat1v": dict(error_mv=1500.0, ripple_mv=0.0, idd_ma=0.2, within=0, vout_v=1.0),
    # drifting but out of band over the whole window: measured (a latched rail, R1's fault);
    # worst at the window's end (low) or at its start (high)
    "rail_drift_low": dict(error_mv=285.7142857, ripple_mv=57.1428571, idd_ma=0.2, within=0,
                           vout_v=2.2428571),
    "rail_drift_high": dict(error_mv=271.4285714, ripple_mv=57.1428571, idd_ma=0.2, within=0,
                            vout_v=2.7428571),
    # ramping through the band and out of it: measured (it fails the band wherever it ends)
    "rail_ramp": dict(error_mv=142.8571429, ripple_mv=228.5714286, idd_ma=0.2, within=0,
                      vout_v=2.5285714),
}


@pytest.mark.parametrize("case", RAIL)
def test_rail_cli(case):
    rc, figs, err = cli("rail", CASES / case)
    assert rc == 0, err
    check(figs, RAIL[case], RAIL_TOL)


@pytest.mark.parametrize("case", RAIL)
def test_rail_function(case):
    d, p = load(case, "rail", ["vout", "idd"])
    got = measure.rail(d["time"], d["vout"], d["idd"],
                       **floats(p, ["t0", "t1", "period", "vnom", "band_mv", "settle_mv"]))
    check(got, RAIL[case], RAIL_TOL)


def test_rail_window_is_whole_periods():
    # t1 = 3.02 us: the window ends at 3.0 us; the 10 mV dip after it is not seen
    assert measure.whole_window(1e-6, 3.02e-6, 50e-9) == pytest.approx((1e-6, 3e-6, 40))
    with pytest.raises(measure.MeasureError, match="no whole period"):
        measure.whole_window(1e-6, 1.04e-6, 50e-9)


# --- step ------------------------------------------------------------------------

STEP_TOL = dict(undershoot_mv=1e-3, overshoot_mv=1e-3, vdiff_peak_mv=1e-3)
STEP = {
    # damped rings of different peaks on the two edges; baseline 2.5 V, then 2.496 V
    "step_a": dict(undershoot_mv=30.0, overshoot_mv=18.0, vdiff_peak_mv=6.0),   # vdiff +4 / -6 mV
    "step_b": dict(undershoot_mv=18.0, overshoot_mv=30.0, vdiff_peak_mv=7.0),   # vdiff +7 / -5 mV
}
STEP_KEYS = ["t_up", "t_down", "t_end", "period", "t_base", "settle_mv"]


@pytest.mark.parametrize("case", STEP)
def test_step_cli(case):
    rc, figs, err = cli("step", CASES / case)
    assert rc == 0, err
    check(figs, STEP[case], STEP_TOL)


@pytest.mark.parametrize("case", STEP)
def test_step_function(case):
    d, p = load(case, "step", ["vout", "vdiff"])
    check(measure.step(d["time"], d["vout"], d["vdiff"], **floats(p, STEP_KEYS)), STEP[case], STEP_TOL)


def test_step_ring_peaks_are_known():
    # the synthetic ring's first peak: exp(-a t) sin(w t) is largest at t = atan(w/a)/w
    for a, w in (synth.UP_RING, synth.DOWN_RING):
        tp, g = synth.ring_peak(a, w)
        tt = np.linspace(0, 10 / a, 200001)
        assert synth.ring(tt, a, w).max() == pytest.approx(g, rel=1e-8)
        assert tt[synth.ring(tt, a, w).argmax()] == pytest.approx(tp, abs=1e-4 / a)


# --- startup ---------------------------------------------------------------------

STARTUP_TOL = dict(settle_us=1e-3, overshoot1_mv=1e-3, overshoot2_mv=1e-3, overshoot_mv=1e-3,
                   exit1_us=1e-4, exit2_us=1e-4, exit_us=1e-4, plates_off_v=1e-6, above_us=1e-4,
                   plates_off2_v=1e-6)
# run 1 ringing entry (synth.RING): over 2.55 V from 2 + 2 x 2.55/2.6 us to 4.5 us, under
# 2.45 V from 6 + 0.5 x 5/6 to 6.5 + 0.5 x 1/6 us
RING_EXIT = (4.5 - (2 + 2 * 2.55 / 2.6)) + ((6.5 + 0.5 / 6) - (6 + 0.5 * 5 / 6))
# run 2 "low": over 2.55 V from 3 x 2.55/2.58 us to 10 + 2 x 3/8 us
LOW_EXIT = (10 + 2 * 3 / 8) - 3 * 2.55 / 2.58
STARTUP = {
    # run 1 exponential, tau 2 us, band 2 %: last entry tau ln 50 after EN; never above 2.5 V,
    # its highest point is at the record's end, 2.5 exp(-(t_end - t_en)/tau) V below 2.5 V;
    # never leaves the band. Run 2 "high" + blip: 3.0 V peak, above 2.55 V over 2.55..11.8 us
    # and 0.5 us of the blip, all of it outside the band. Worse run: run 2 for both.
    "startup_a": dict(settle_us=2 * math.log(50),
                      overshoot1_mv=-2.5e3 * math.exp(-(30 - synth.T_EN / synth.US) / 2),
                      exit1_us=0.0, plates_off_v=0.12,
                      above_us=9.75, overshoot2_mv=500.0, exit2_us=9.75, plates_off2_v=0.09,
                      overshoot_mv=500.0, exit_us=9.75),
    # run 1 ringing: last entry 4.5833 us after EN, peak 2.6 V (100 mV), 0.705128 us outside;
    # run 2 "low": peak 80 mV, 7.784884 us outside. Worse: run 1's overshoot, run 2's exit.
    "startup_b": dict(settle_us=4.5 + 1 / 12, overshoot1_mv=100.0, exit1_us=RING_EXIT, plates_off_v=0.12,
                      above_us=LOW_EXIT, overshoot2_mv=80.0, exit2_us=LOW_EXIT, plates_off2_v=0.09,
                      overshoot_mv=100.0, exit_us=LOW_EXIT),
    # run 1 as startup_b, run 2 clean (peak exactly 2.5 V, never leaves): run 1 for both.
    "startup_c": dict(settle_us=4.5 + 1 / 12, overshoot1_mv=100.0, exit1_us=RING_EXIT, plates_off_v=0.12,
                      above_us=0.0, overshoot2_mv=0.0, exit2_us=0.0, plates_off2_v=0.09,
                      overshoot_mv=100.0, exit_us=RING_EXIT),
}
STARTUP_KEYS = ["t_en", "vnom", "band_pct", "band_mv", "hold", "period", "dis_t0", "dis_t1", "t_end"]
STARTUP2_KEYS = ["t_off", "vnom", "band_mv", "hold", "period", "hi_level", "dis_t0", "dis_t1"]


def test_startup_known_exits():
    # the hand-worked exits above, against their vertex times
    assert RING_EXIT == pytest.approx(0.538462 + 0.166667, abs=1e-6)
    assert LOW_EXIT == pytest.approx(10.75 - 2.965116, abs=1e-6)


@pytest.mark.parametrize("case", STARTUP)
def test_startup_cli(case):
    rc, figs, err = cli("startup", CASES / case)
    assert rc == 0, err
    check(figs, STARTUP[case], STARTUP_TOL)


@pytest.mark.parametrize("case", STARTUP)
def test_startup_function(case):
    d, p = load(case, "startup", ["vout", "en", "pa", "pb"])
    got = measure.startup(d["time"], d["vout"], d["pa"], d["pb"], **floats(p, STARTUP_KEYS))
    d2, p2 = load(case, "startup2", ["vout", "pa", "pb"])
    got.update(measure.startup2(d2["time"], d2["vout"], d2["pa"], d2["pb"], **floats(p2, STARTUP2_KEYS)))
    got.update(measure.startup_worst(got))
    check(got, STARTUP[case], STARTUP_TOL)


def test_startup_worst_needs_both_runs():
    with pytest.raises(measure.MeasureError, match="overshoot2_mv"):
        measure.startup_worst({"overshoot1_mv": 1.0, "exit1_us": 0.0, "exit2_us": 0.0})


def test_startup_fails_without_startup2(tmp_path):
    shutil.copy(CASES / "startup_a" / "startup.dat", tmp_path)
    shutil.copy(CASES / "startup_a" / "startup.par", tmp_path)
    rc, figs, err = cli("startup", tmp_path)
    assert rc != 0 and figs == {} and "startup2.dat" in err


def test_band_exit_counts_both_edges():
    # 2.4 -> 2.5 V over 0..1 (enters at 0.5), -> 2.6 V at 2 (over 2.55 V from 1.5), -> 2.3 V
    # at 3 (back under 2.55 V at 2 + 0.05/0.3, under 2.45 V from 2 + 0.15/0.3), -> 2.5 V at 4
    # (back inside at 3 + 0.15/0.2): 2/3 above and 1.25 below; a 1e-6 period mean delays
    # every edge by half a period and leaves these times as they are
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
    v = np.array([2.4, 2.5, 2.6, 2.3, 2.5, 2.5, 2.5])
    entry, out = measure.band_exit(t, v, t_from=0.0, t_stop=6.0, vnom=2.5, band_mv=50, hold=1.0,
                                   period=1e-6, what="t")
    assert entry == pytest.approx(0.5 + 0.5e-6, abs=1e-9)
    assert out == pytest.approx((2 + 0.05 / 0.3 - 1.5) + (3.75 - 2.5), abs=1e-6)
    # already inside at the window's start: entry one period after it, nothing outside
    entry, out = measure.band_exit(t, v, t_from=4.0, t_stop=6.0, vnom=2.5, band_mv=50, hold=1.0,
                                   period=1e-6, what="t")
    assert entry == pytest.approx(4.0 + 1e-6) and out == 0.0
    with pytest.raises(measure.NotSettled, match="too short"):
        measure.band_exit(t, v, t_from=0.0, t_stop=1.2, vnom=2.5, band_mv=50, hold=1.0, period=1e-6,
                          what="t")


def test_band_exit_leaves_out_the_ripple():
    # a level rising 2.40 -> 2.50 V over 0..10 us with a 4 mV p-p, 20 MHz triangle on it (two
    # ripple cycles in each 100 ns clock period): the raw record crosses 2.45 V many times
    # near 5 us, the period mean once, at 5 us + 50 ns; then a 1 us sag to 2.40 V (under
    # 2.45 V for 0.5 us of the mean) is counted in full
    P = 100e-9
    t = np.arange(0, 20e-6 + 1e-12, 2.5e-9)
    level = np.interp(t, [0, 10e-6, 14e-6, 14.5e-6, 15e-6, 20e-6], [2.40, 2.50, 2.50, 2.40, 2.50, 2.50])
    ripple = 2e-3 * (2 * np.abs(((t / (P / 2)) % 1.0) - 0.5) * 2 - 1)
    v = level + ripple
    raw = measure.time_outside(t, v, 2.45, 2.55, 5e-6 - 20e-9, 6e-6)
    assert raw > 1e-9                       # the raw record leaves the band after entering it
    entry, out = measure.band_exit(t, v, t_from=0.0, t_stop=20e-6, vnom=2.5, band_mv=50, hold=3e-6,
                                   period=P, what="t")
    assert entry == pytest.approx(5e-6 + P / 2, abs=3e-9)
    assert out == pytest.approx(0.5e-6, abs=5e-9)


def test_period_mean_is_exact():
    # mean over the period ending at x of a linear record: its value at x - P/2
    t = np.array([0.0, 1.0, 3.0])
    v = np.array([0.0, 2.0, 0.0])
    g, m = measure.period_mean(t, v, 0.0, 3.0, 0.5)
    assert g[0] == 0.5 and g[-1] == pytest.approx(3.0)
    # over [0.75, 1.25]: the triangle's top, (1.5 + 2 + 1.75) / 2 x 0.25 ... = 1.875
    k = np.argmin(np.abs(g - 1.25))
    assert m[k] == pytest.approx(0.5 * (1.5 + 2.0) * 0.25 / 0.5 + 0.5 * (2.0 + 1.75) * 0.25 / 0.5)
    with pytest.raises(measure.MeasureError, match="fewer than two periods"):
        measure.period_mean(t, v, 0.0, 0.8, 0.5)


def test_time_above():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 2.0, 0.0, 3.0, 3.0])
    # above 1: 0.5..1.5 (1.0) and 2+1/3..4 (5/3)
    assert measure.time_above(t, v, 1.0) == pytest.approx(1.0 + 5 / 3)
    assert measure.time_above(t, v, 5.0) == 0.0


# --- loop ------------------------------------------------------------------------

def true_loop():
    """Crossover and margins of the synthetic T(s) = wu/s / (1 + s/p2), exactly."""
    fc = synth.LOOP_FC
    assert abs(synth.loop_T(fc)) == pytest.approx(1.0, rel=1e-12)
    pm = 180 + math.degrees(np.angle(synth.loop_T(fc)))
    return fc, pm


LOOP_NAMES = ["pm_deg", "ugf_khz", "dc_sign", "gain_low_db", "p2_khz"]


def loop_part(figs):
    """The loop figures of the loop bench's output; the rest is the supply record's
    (psr_first beside every loop case: its names, tests/test_psr.py checks its values)."""
    rest = [k for k in figs if k not in LOOP_NAMES]
    assert rest[:2] == ["psr_db", "psr_worst_khz"] and figs["psr_db"] == pytest.approx(10.0, abs=1e-4)
    return {k: v for k, v in figs.items() if k in LOOP_NAMES}


def check_loop(figs):
    fc, pm = true_loop()
    assert pm == pytest.approx(55.0, abs=1e-9)
    assert figs["pm_deg"] == pytest.approx(pm, abs=1.0)
    assert figs["ugf_khz"] == pytest.approx(fc / 1e3, rel=0.03)
    assert figs["dc_sign"] == 1
    assert figs["gain_low_db"] == pytest.approx(20 * math.log10(abs(synth.loop_T(synth.F0))), abs=0.1)
    assert figs["p2_khz"] == pytest.approx(synth.LOOP_P2 / 1e3, rel=0.05)
    assert list(figs) == LOOP_NAMES


LOOP_KEYS = ["t0", "t1", "f0", "settle_mv"]


def test_loop_cli():
    rc, figs, err = cli("loop", CASES / "loop_pm55")
    assert rc == 0, err
    check_loop(loop_part(figs))


def test_loop_function():
    d, p = load("loop_pm55", "loop", ["vx", "vy"])
    got = measure.loop(d["time"], d["vx"], d["vy"], **floats(p, LOOP_KEYS), tones=p.ints("tones"))
    check_loop(got)


def test_loop_gain_per_tone():
    d, p = load("loop_pm55", "loop", ["vx", "vy"])
    f, T = measure.loop_gain(d["time"], d["vx"], d["vy"], **floats(p, LOOP_KEYS),
                             tones=p.ints("tones"))
    assert f == pytest.approx(synth.F0 * np.array(synth.TONES))
    assert T == pytest.approx(synth.loop_T(f), rel=3e-3)


def test_loop_sign_flip_fails_function():
    d, p = load("loop_flip", "loop", ["vx", "vy"])
    with pytest.raises(measure.MeasureError, match="wrong loop sign"):
        measure.loop(d["time"], d["vx"], d["vy"], **floats(p, LOOP_KEYS), tones=p.ints("tones"))


def test_loop_not_whole_periods(tmp_path):
    shutil.copy(CASES / "loop_pm55" / "loop.dat", tmp_path)
    shutil.copy(CASES / "loop_pm55" / "start.par", tmp_path)
    text = (CASES / "loop_pm55" / "loop.par").read_text().replace("t1 = 2.2e-05", "t1 = 2.1e-05")
    assert "t1 = 2.1e-05" in text
    (tmp_path / "loop.par").write_text(text)
    rc, figs, err = cli("loop", tmp_path)
    assert rc != 0 and figs == {} and "not a whole number" in err


def loop_grid_drift_mv(case):
    """Drift (mV) of vx and vy of a case over its loop window, on the measure's grid."""
    d, p = load(case, "loop", ["vx", "vy"])
    t0, t1, f0 = p.float("t0"), p.float("t1"), p.float("f0")
    tones = p.ints("tones")
    n = round((t1 - t0) * f0)
    b = t0 + n / f0
    npts = n * max(tones) * measure.LOOP_GRID
    g = t0 + np.arange(npts) * (b - t0) / npts
    return [measure.loop_drift(g, np.interp(g, d["time"], d[c]), t0, b, f0, tones) * 1e3
            for c in ("vx", "vy")]


@pytest.mark.parametrize("case,mv", [("loop_pm55", 0.0), ("loop_creep", 0.3), ("loop_drift", 5.0)])
def test_loop_drift_known(case, mv):
    # a straight line of `mv` over the window on both vx and vy; the tones are fitted out
    assert loop_grid_drift_mv(case) == pytest.approx([mv, mv], abs=0.01)


def test_loop_creep_measured():
    # drift 0.3 mV < settle_mv = 1 mV: measured, pm within 1 deg of 55 deg.
    # gain_low_db is not held to the pm55 answer: the drift's leak into the
    # lowest tone moves it by about 0.8 dB.
    rc, figs, err = cli("loop", CASES / "loop_creep")
    assert rc == 0, err
    figs = loop_part(figs)
    d, p = load("loop_creep", "loop", ["vx", "vy"])
    got = measure.loop(d["time"], d["vx"], d["vy"], **floats(p, LOOP_KEYS), tones=p.ints("tones"))
    for f in (figs, got):
        assert f["pm_deg"] == pytest.approx(55.0, abs=1.0)
        assert f["ugf_khz"] == pytest.approx(synth.LOOP_FC / 1e3, rel=0.03)
        assert f["dc_sign"] == 1


def test_loop_drift_refused_cli():
    rc, figs, err = cli("loop", CASES / "loop_drift")
    assert rc == 1 and figs == {}
    m = re.search(r"loop window not settled: drift (\S+) mV over the window > settle_mv = 1 mV", err)
    assert m, err
    assert float(m.group(1)) == pytest.approx(5.0, abs=0.01)


@pytest.mark.parametrize("column,mv", [("vx", 5.0), ("vy", 5.0), ("vx", -5.0), ("vy", -5.0), ("vx", 1.2)])
def test_loop_drift_refused_on_either_column(column, mv):
    # drift on one column only, either sign: refused, naming that column
    d, p = load("loop_pm55", "loop", ["vx", "vy"])
    kw = floats(p, LOOP_KEYS)
    cols = {"vx": d["vx"].copy(), "vy": d["vy"].copy()}
    cols[column] += mv * 1e-3 * (d["time"] - kw["t0"]) / (kw["t1"] - kw["t0"])
    with pytest.raises(measure.NotSettled, match=rf"mV \({column}\)$") as e:
        measure.loop(d["time"], cols["vx"], cols["vy"], **kw, tones=p.ints("tones"))
    drift = float(re.search(r"drift (\S+) mV", str(e.value)).group(1))
    assert drift == pytest.approx(abs(mv), abs=0.01)


def test_loop_without_settle_mv_fails(tmp_path):
    shutil.copy(CASES / "loop_pm55" / "loop.dat", tmp_path)
    shutil.copy(CASES / "loop_pm55" / "start.par", tmp_path)
    text = (CASES / "loop_pm55" / "loop.par").read_text().replace("settle_mv = 1\n", "")
    assert "settle_mv" not in text
    (tmp_path / "loop.par").write_text(text)
    rc, figs, err = cli("loop", tmp_path)
    assert rc == 1 and figs == {} and "no key 'settle_mv'" in err


def test_phase_margin_on_exact_tones():
    f = synth.F0 * np.array(synth.TONES, dtype=float)
    got = measure.phase_margin(f, synth.loop_T(f))
    assert got["pm_deg"] == pytest.approx(55.0, abs=0.2)
    assert got["ugf_khz"] == pytest.approx(synth.LOOP_FC / 1e3, rel=0.01)
    with pytest.raises(measure.MeasureError, match="wrong loop sign"):
        measure.phase_margin(f, -synth.loop_T(f))


def test_phase_margin_p2_omitted_at_90_deg():
    f = np.array([1e3, 1e4, 1e5, 1e6])
    got = measure.phase_margin(f, 1e5 / (1j * f))      # pure integrator: pm 90 deg
    assert got["pm_deg"] == pytest.approx(90.0)
    assert got["ugf_khz"] == pytest.approx(100.0)
    assert got["p2_khz"] is None


def test_phase_margin_two_down_crossings_fail():
    f = np.array([1e3, 2e3, 4e3, 8e3, 16e3])
    mag = np.array([3.0, 0.5, 2.0, 0.5, 0.2])
    with pytest.raises(measure.MeasureError, match="2 times"):
        measure.phase_margin(f, mag * np.exp(-1j * np.pi / 2))


# --- pump ------------------------------------------------------------------------

PUMP_TOL = dict(vout_min_v=1e-6, vres_mean_v=1e-6, rp_kohm=1e-4, qrev_pc=1e-4, irev_peak_ma=1e-6,
                vfwd_start_v=1e-6, vfwd_run_v=1e-6, ijfwd_start_ua=1e-3, ijfwd_run_ua=1e-3,
                vpwfwd_start_v=1e-6, ipwfwd_start_ua=1e-3)
PUMP = {
    # vres 2.9 V +-20 mV at 175 uA, 3.2 V at 25 uA; irev 80 uA lobes in A (0.4 pC a
    # period), 300 uA in B; a 5 mA start-up spike outside both; vfwd worst at start-up
    "pump_a": dict(vout_min_v=2.88, vres_mean_v=2.9, rp_kohm=2.0, qrev_pc=0.4, irev_peak_ma=0.3,
                   vfwd_start_v=0.40, vfwd_run_v=0.25, ijfwd_start_ua=250.0, ijfwd_run_ua=2.0,
                   vpwfwd_start_v=0.65, ipwfwd_start_ua=4000.0),
    # the same with the lobes swapped (300 uA in A: 300^2/320 uA x 6.25 ns) and vfwd
    # worst in operation
    "pump_b": dict(vout_min_v=2.88, vres_mean_v=2.9, rp_kohm=2.0, qrev_pc=1.7578125, irev_peak_ma=0.3,
                   vfwd_start_v=0.25, vfwd_run_v=0.40, ijfwd_start_ua=2.0, ijfwd_run_ua=250.0,
                   vpwfwd_start_v=0.65, ipwfwd_start_ua=4000.0),
}
PUMP_KEYS = ["t_a0", "t_a1", "i_a", "t_b0", "t_b1", "i_b", "period", "settle_mv"]


@pytest.mark.parametrize("case", PUMP)
def test_pump_cli(case):
    rc, figs, err = cli("pump", CASES / case)
    assert rc == 0, err
    check(figs, PUMP[case], PUMP_TOL)


@pytest.mark.parametrize("case", PUMP)
def test_pump_function(case):
    d, p = load(case, "pump", ["vres", "irev", "vfwd", "ijw", "vbs", "jn"])
    got = measure.pump(d["time"], d["vres"], d["irev"], d["vfwd"], d["ijw"], d["vbs"], d["jn"],
                       **floats(p, PUMP_KEYS))
    check(got, PUMP[case], PUMP_TOL)


def test_positive_integral():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    y = np.array([-1.0, 3.0, 3.0, -1.0])
    # 0.75..1: 9/8 ; 1..2: 3 ; 2..2.25... : 9/8
    assert measure.positive_integral(t, y, 0.0, 3.0) == pytest.approx(9 / 8 + 3 + 9 / 8)


# --- dropout ---------------------------------------------------------------------

DROP_TOL = {f"{k}{r}_{u}": tol for r in ("9", "30") for k, u, tol in
            (("recover", "us", 1e-4), ("overshoot", "mv", 1e-4), ("vout_min", "v", 1e-6),
             ("vres_ret", "v", 1e-6))}
DROP_TOL["recover_us"] = 1e-4
DIP = 8 * 1.45 / 1.5        # "dip": 1.0 V at t_ret, 2.5 V at +8 us: enters 2.45 V at +7.733 us
DROPOUT = {
    # the worse recovery is the 9 us run's, then the 30 us run's (both orders), then one run
    # that never leaves the band beside one that does; VOUT is 2.52 V before t_down, so a peak
    # read from before t_ret would be 20 mV
    "dropout_a": dict(recover9_us=DIP, overshoot9_mv=10.0, vout_min9_v=1.0, vres_ret9_v=2.0,
                      recover30_us=5.0, overshoot30_mv=100.0, vout_min30_v=1.5, vres_ret30_v=2.0,
                      recover_us=DIP),
    "dropout_b": dict(recover9_us=5.0, overshoot9_mv=100.0, vout_min9_v=1.5, vres_ret9_v=2.0,
                      recover30_us=10.0, overshoot30_mv=5.0, vout_min30_v=2.0, vres_ret30_v=2.0,
                      recover_us=10.0),
    "dropout_c": dict(recover9_us=0.0, overshoot9_mv=0.0, vout_min9_v=2.47, vres_ret9_v=2.0,
                      recover30_us=DIP, overshoot30_mv=10.0, vout_min30_v=1.0, vres_ret30_v=2.0,
                      recover_us=DIP),
}
DROP_KEYS = ["t_down", "t_off", "t_ret", "t_rise", "t_end", "vdd_on", "vnom", "band_pct", "hold"]


@pytest.mark.parametrize("case", DROPOUT)
def test_dropout_cli(case):
    rc, figs, err = cli("dropout", CASES / case)
    assert rc == 0, err
    check(figs, DROPOUT[case], DROP_TOL)


@pytest.mark.parametrize("case", DROPOUT)
def test_dropout_function(case):
    got = {}
    for run in ("9", "30"):
        d, p = load(case, f"dropout{run}", ["vout", "vdd", "vres"])
        got.update(measure.dropout(d["time"], d["vout"], d["vdd"], d["vres"], run=run,
                                   **floats(p, DROP_KEYS)))
    got.update(measure.dropout_worst(got))
    check(got, DROPOUT[case], DROP_TOL)


def test_dropout_reads_vres_at_the_return():
    # VRES is 3.0 V until t_down and 2.0 V at t_ret: read at the wrong edge it would be 3.0 V
    d, p = load("dropout_a", "dropout9", ["vout", "vdd", "vres"])
    assert np.interp(p.float("t_down"), d["time"], d["vres"]) == pytest.approx(3.0)


def test_dropout_worst_needs_both_runs():
    with pytest.raises(measure.MeasureError, match="recover30_us"):
        measure.dropout_worst({"recover9_us": 1.0})


# --- refusals: nothing printed, non-zero exit ------------------------------------

FAILS = [
    ("rail", "rail_ramp_in", "not settled"),
    ("step", "step_ramp", "not settled"),
    ("pump", "pump_unsettled", "not settled"),
    ("pump", "pump_garbled", "not a number"),
    ("pump", "pump_truncated", "truncated"),
    ("pump", "pump_noijw", "no column 'ijw'"),
    ("startup", "startup_never", "not settled"),
    ("startup", "startup_short", "too short"),
    ("startup", "startup2_never", "never enters"),
    ("startup", "startup2_short", "too short"),
    ("startup", "startup2_nokey", "no key 't_off'"),
    ("startup", "startup2_garbled", "not a number"),
    ("dropout", "dropout_never", "not settled"),
    ("dropout", "dropout_short", "too short"),
    ("dropout", "dropout_lateret", "VDD not back"),
    ("dropout", "dropout_nofile", "dropout30.dat"),
    ("dropout", "dropout_garbled", "not a number"),
    ("loop", "loop_flip", "wrong loop sign"),
    ("loop", "loop_low", "does not cross 1"),
    ("loop", "loop_drift", "loop window not settled"),
    ("rail", "bad_nofile", "no such file"),
    ("rail", "bad_column", "no column 'idd'"),
    ("rail", "bad_garbled", "not a number"),
    ("rail", "bad_short_row", "2 fields, header has 3"),
    ("rail", "bad_truncated", "truncated"),
    ("rail", "bad_decreasing", "time decreases"),
    ("rail", "bad_nan", "non-finite"),
    ("rail", "bad_parkey", "no key 'settle_mv'"),
    ("rail", "bad_parline", "not a 'key = value' line"),
    ("rail", "bad_start", "settled start not applied"),
    ("rail", "bad_nostart", "start.par: no such file"),
    ("rail", "bad_startline", "start.par"),
]


@pytest.mark.parametrize("bench,case,msg", FAILS, ids=[c for _, c, _ in FAILS])
def test_refused_cli(bench, case, msg):
    rc, figs, err = cli(bench, CASES / case)
    assert rc == 1
    assert figs == {}
    assert msg in err


@pytest.mark.parametrize("bench,case,msg", FAILS, ids=[c for _, c, _ in FAILS])
def test_refused_function(bench, case, msg):
    with pytest.raises((waves.WaveError, measure.MeasureError), match=re.escape(msg)):
        post.figures(bench, CASES / case)


def test_typed_read_errors():
    with pytest.raises(waves.MissingFileError):
        waves.read_wrdata(CASES / "bad_nofile" / "rail.dat", ["vout"])
    with pytest.raises(waves.MissingColumnError):
        waves.read_wrdata(CASES / "bad_column" / "rail.dat", ["vout", "idd"])
    with pytest.raises(waves.FormatError):
        waves.read_wrdata(CASES / "bad_decreasing" / "rail.dat", ["vout"])
    with pytest.raises(waves.MissingKeyError):
        waves.read_par(CASES / "bad_parkey" / "rail.par").float("settle_mv")


def test_repeated_time_point_kept(tmp_path):
    f = tmp_path / "x.dat"
    f.write_text("time v\n 0.0 1.0 \n 1.0 2.0 \n 1.0 2.0 \n 2.0 3.0 \n")
    d = waves.read_wrdata(f, ["v"])
    assert list(d["time"]) == [0.0, 1.0, 1.0, 2.0]
    assert measure.window_mean(d["time"], d["v"], 0.0, 2.0) == pytest.approx(2.0)


def test_settled_check_needs_two_periods():
    t = np.linspace(0, 1, 101)
    with pytest.raises(measure.MeasureError, match="need 2"):
        measure.check_settled(t, np.ones_like(t), 0.0, 0.5, 0.5, 1e-3, "w")


# --- CLI: run folder ---------------------------------------------------------------

def test_signoff_dir_wins_over_dir(tmp_path):
    rc, figs, err = cli("rail", tmp_path, env_dir=CASES / "rail_tri")
    assert rc == 0, err
    assert figs["ripple_mv"] == pytest.approx(6.0, abs=1e-3)


def test_cwd_when_no_dir(tmp_path):
    shutil.copytree(CASES / "rail_offset", tmp_path / "run")
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    env["PYTHONPATH"] = str(ROOT)
    r = subprocess.run([sys.executable, "-m", "arupump.post", "rail"], cwd=tmp_path / "run",
                       env=env, capture_output=True, text=True, timeout=60)
    assert r.returncode == 0, r.stderr
    assert "error_mv = 13.0" in r.stdout.splitlines()


def test_loop_cli_omits_p2_at_90_deg(tmp_path):
    # pure integrator T = wu/s (pm 90 deg): p2 is omitted with a note on stderr
    t = np.linspace(0, 24e-6, 4001)
    vx, vy = np.full_like(t, 1.2), np.full_like(t, 1.2)
    for n in synth.TONES:
        f = n * synth.F0
        T = 2 * math.pi * 300e3 / (2j * math.pi * f)
        inj = 10e-3 * np.exp(2j * math.pi * f * t)
        vx += np.imag(inj / (1 + T))
        vy += np.imag(-T * inj / (1 + T))
    (tmp_path / "loop.dat").write_text(synth.dat(["time", "vx", "vy"], t, vx, vy))
    (tmp_path / "loop.par").write_text(synth.par(**synth.LOOP_PAR))
    (tmp_path / "start.par").write_text(synth.start()["start.par"])
    for name in ("psr.dat", "psr.par"):
        shutil.copy(CASES / "psr_first" / name, tmp_path)
    rc, figs, err = cli("loop", tmp_path)
    assert rc == 0, err
    figs = {k: v for k, v in figs.items() if not k.startswith(("psr_", "vres_"))}
    assert list(figs) == ["pm_deg", "ugf_khz", "dc_sign", "gain_low_db"]
    assert figs["pm_deg"] == pytest.approx(90.0, abs=1.0)
    assert figs["ugf_khz"] == pytest.approx(300.0, rel=0.03)
    assert "# note: p2_khz omitted" in err
