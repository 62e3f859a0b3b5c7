"""The error model (arupump.model) and its bench's readers (arupump.modelbench) on known inputs.

Each term on a value with a known answer, tight enough to catch a factor of 2 or a sign; both
orders where two values are compared; every parameter missing in turn; garbled and missing
simulation outputs, which must fail.
"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT)]
from arupump import model, modelbench  # noqa: E402
from arupump.model import ModelError  # noqa: E402
from arupump.modelbench import BenchError  # noqa: E402
from arupump.waves import WaveError, read_wrdata  # noqa: E402

REL = 1e-9


# --- systematic terms ----------------------------------------------------------------------

def test_divider_exact_and_slipped():
    assert model.term_divider(1.2, 0.48) == pytest.approx(0.0, abs=1e-12)
    # one unit too many on top: 12/26 -> VOUT 2.600 V, +100 mV
    assert model.term_divider(1.2, 12 / 26) == pytest.approx(0.100, rel=REL)
    # one unit too many below: 13/26 -> 2.400 V, -100 mV (sign)
    assert model.term_divider(1.2, 0.5) == pytest.approx(-0.100, rel=REL)


@pytest.mark.parametrize("beta", [0.0, 1.0, -0.4, 1.3])
def test_divider_ratio_out_of_range(beta):
    with pytest.raises(ModelError):
        model.term_divider(1.2, beta)


def test_offset_and_gain_signs():
    # balance 1 mV above VREF at beta 0.5: +2 mV at VOUT; 1 mV below: -2 mV
    assert model.term_offset(1.201, 1.2, 0.5) == pytest.approx(2e-3, rel=1e-6)
    assert model.term_offset(1.199, 1.2, 0.5) == pytest.approx(-2e-3, rel=1e-6)
    # 2 V at VOUT needs FB 0.5 mV above balance at beta 0.5: +1 mV; the other way -1 mV
    assert model.term_gain(1.2015, 1.2010, 0.5) == pytest.approx(1e-3, rel=1e-6)
    assert model.term_gain(1.2010, 1.2015, 0.5) == pytest.approx(-1e-3, rel=1e-6)


def test_load_regulation_both_orders():
    # 2.503 V at 100 uA, 2.504 V at 0: Rout = 10 ohm; the same from the loads swapped
    assert model.output_resistance(2.503, 2.504, 100e-6, 0.0) == pytest.approx(10.0, rel=1e-6)
    assert model.output_resistance(2.504, 2.503, 0.0, 100e-6) == pytest.approx(10.0, rel=1e-6)
    assert model.term_load(10.0, 100e-6) == pytest.approx(-1e-3, rel=1e-9)
    with pytest.raises(ModelError):
        model.output_resistance(2.5, 2.5, 1e-4, 1e-4)


def test_ripple_mean_sign():
    assert model.term_ripple_mean(2.5031, 2.5030) == pytest.approx(1e-4, rel=1e-6)
    assert model.term_ripple_mean(2.5030, 2.5031) == pytest.approx(-1e-4, rel=1e-6)


PARAMS = {
    "vref_v": 1.2, "beta": 0.5, "fb_0_v": 1.2030, "fb_bal_v": 1.2010, "gain": 1e4, "gain1": 300.0,
    "iload_a": 100e-6, "vout_dc_v": 2.397, "iload2_a": 0.0, "vout_dc2_v": 2.398,
    "vout_rip_mean_v": 2.3975, "sigma_div_v": 3e-3, "sigma_off_v": 4e-3, "sigma_vout_v": 6e-3,
}
# divider -100 mV, offset +2 mV, gain +4 mV, load -1 mV (10 ohm at 100 uA), ripple +0.5 mV;
# sigmas 3, 4 and 6 mV: the parts' root sum of squares is 5 mV, their correlation
# (36 - 9 - 16)/(2*3*4) = 11/24, and the model's 3 sigma is 3*6 = 18 mV (not 3*5, 3*4 or 2*18)


def test_systematic_sum():
    terms, total, rout = model.systematic(PARAMS)
    assert terms["divider"] == pytest.approx(-0.100, rel=1e-9)
    assert terms["offset"] == pytest.approx(2e-3, rel=1e-6)
    assert terms["gain"] == pytest.approx(4e-3, rel=1e-6)
    assert terms["load"] == pytest.approx(-1e-3, rel=1e-6)
    assert terms["ripple_mean"] == pytest.approx(0.5e-3, rel=1e-6)
    assert total == pytest.approx(-0.0945, rel=1e-6)
    assert rout == pytest.approx(10.0, rel=1e-6)


def test_evaluate_worst_uses_magnitude():
    out = model.evaluate(PARAMS, 2e-3)
    # |-94.5| + 3*6 + 2/2 mV
    assert out["systematic_mv"] == pytest.approx(-94.5, rel=1e-6)
    assert out["sigma3_mv"] == pytest.approx(18.0, rel=1e-9)
    assert out["sigma_vout_mv"] == pytest.approx(6.0, rel=1e-9)
    assert out["sigma_rss_mv"] == pytest.approx(5.0, rel=1e-9)
    assert out["parts_correlation"] == pytest.approx(11 / 24, rel=1e-9)
    assert out["predicted_error_mv"] == pytest.approx(113.5, rel=1e-6)
    assert out["loop_gain_db"] == pytest.approx(20 * math.log10(5e3), rel=1e-9)
    assert out["term_divider_mv"] == pytest.approx(-100.0, rel=1e-9)


def test_wrong_loop_sign_fails():
    with pytest.raises(ModelError):
        model.evaluate(PARAMS | {"gain": -1e4}, 1e-3)


@pytest.mark.parametrize("name", sorted(PARAMS))
def test_missing_parameter_fails(name):
    params = {k: v for k, v in PARAMS.items() if k != name}
    with pytest.raises(ModelError, match=name):
        model.evaluate(params, 1e-3)


@pytest.mark.parametrize("bad", [None, float("nan"), float("inf"), "x"])
def test_unusable_parameter_fails(bad):
    with pytest.raises(ModelError):
        model.evaluate(PARAMS | {"beta": bad}, 1e-3)


# --- random part -------------------------------------------------------------------------------

def test_mismatch_split_exact():
    # samples with known ratio and input difference: vout = (vref + d)/beta, fb = vref + d
    betas = [0.48, 0.481, 0.479, 0.4805]
    ds = [0.0, 2e-3, -1e-3, 0.5e-3]
    samples = [((1.2 + d) / b, 1.2 + d, 1.2) for b, d in zip(betas, ds)]
    for (v, fb, vref), b, d in zip(samples, betas, ds):
        div, amp = model.split_sample(v, fb, vref)
        assert div == pytest.approx(1.2 / b - 2.5, abs=1e-12)
        assert amp == pytest.approx(d / b, abs=1e-12)
    s_div, s_off, s_vout = model.mismatch_sigmas(samples)
    assert s_div == pytest.approx(np.std([1.2 / b for b in betas], ddof=1), rel=1e-9)
    assert s_off == pytest.approx(np.std([d / b for b, d in zip(betas, ds)], ddof=1), rel=1e-9)
    assert s_vout == pytest.approx(np.std([s[0] for s in samples], ddof=1), rel=1e-9)


def test_mismatch_needs_samples_and_regulation():
    with pytest.raises(ModelError):
        model.mismatch_sigmas([(2.5, 1.2, 1.2)] * 2)
    with pytest.raises(ModelError):
        model.mismatch_sigmas([(2.5, 1.2, 1.2), (0.0, 0.0, 1.2), (2.5, 1.2, 1.2)])


def test_sigma3():
    assert model.sigma3(6e-3) == pytest.approx(18e-3, rel=1e-12)
    assert model.sigma_rss(3e-3, 4e-3) == pytest.approx(5e-3, rel=1e-12)
    assert model.sigma_rss(4e-3, 3e-3) == pytest.approx(5e-3, rel=1e-12)


def test_parts_correlation_known():
    assert model.parts_correlation(3e-3, 4e-3, 6e-3) == pytest.approx(11 / 24, rel=1e-12)
    assert model.parts_correlation(4e-3, 3e-3, 6e-3) == pytest.approx(11 / 24, rel=1e-12)
    assert model.parts_correlation(3e-3, 4e-3, 5e-3) == pytest.approx(0.0, abs=1e-12)
    # VOUT's sigma in a part's place: another answer, still a possible set
    assert model.parts_correlation(3e-3, 6e-3, 4e-3) == pytest.approx(-29 / 36, rel=1e-12)


@pytest.mark.parametrize("sigmas", [(3e-3, 4e-3, 8e-3), (3e-3, 4e-3, 0.5e-3), (0.0, 4e-3, 4e-3),
                                    (3e-3, -4e-3, 5e-3)])
def test_parts_correlation_impossible_fails(sigmas):
    # 8 mV is more than 3 + 4, 0.5 mV less than 4 - 3: no set gives these; a part must be > 0
    with pytest.raises(ModelError):
        model.parts_correlation(*sigmas)


def test_sigma_of_vout_on_a_correlated_set():
    # a set whose parts correlate: the model's sigma is VOUT's own over the set, the parts'
    # correlation is numpy's, and the root sum of squares of the parts is the smaller
    vref = 1.2
    div = np.array([0.0, 2e-3, -1e-3, 3e-3, -2e-3, 1e-3])
    off = np.array([1e-3, 6e-3, -2e-3, 5e-3, -4e-3, -3e-3])
    samples = []
    for d, o in zip(div, off):
        beta = vref / (2.5 + d)               # divider part d = VREF/beta - 2.5
        vout = 2.5 + d + o                    # amplifier part o = (FB - VREF)/beta
        samples.append((vout, beta * vout, vref))
    s_div, s_off, s_vout = model.mismatch_sigmas(samples)
    assert s_vout == pytest.approx(np.std(div + off, ddof=1), rel=1e-9)
    out = model.evaluate(PARAMS | {"sigma_div_v": s_div, "sigma_off_v": s_off, "sigma_vout_v": s_vout}, 2e-3)
    assert out["sigma3_mv"] == pytest.approx(3e3 * np.std(div + off, ddof=1), rel=1e-9)
    assert out["parts_correlation"] == pytest.approx(np.corrcoef(div, off)[0, 1], rel=1e-9)
    assert out["sigma_rss_mv"] < out["sigma_vout_mv"]


# --- ripple ---------------------------------------------------------------------------------------

F = 10e6
N = 200
PH = np.arange(N) / N


def test_ripple_through_one_harmonic():
    # 40 mV p-p at twice the clock through |H| = 0.05 at 20 MHz: 2 mV p-p; |H| at 10 MHz is unused
    wave = 3.0 + 0.02 * np.sin(2 * np.pi * 2 * PH)
    freqs = [10e6, 20e6, 30e6]
    h = [0.5, 0.05 * np.exp(1j * 0.7), 0.01]
    assert model.ripple_through(wave, F, freqs, h) == pytest.approx(2e-3, rel=1e-4)


def test_ripple_through_two_harmonics_phase():
    # 10 and 20 MHz with gains 0.1 and 0.05, phases aligned: p-p of the sum, found on a fine grid
    wave = 0.01 * np.cos(2 * np.pi * PH) + 0.02 * np.cos(2 * np.pi * 2 * PH)
    out = model.ripple_through(wave, F, [10e6, 20e6], [0.1, 0.05])
    ph = np.arange(8 * N) / (8 * N)
    y = 0.001 * np.cos(2 * np.pi * ph) + 0.001 * np.cos(2 * np.pi * 2 * ph)
    assert out == pytest.approx(y.max() - y.min(), rel=1e-6)


def test_ripple_through_refuses_bad_frequencies():
    wave = np.sin(2 * np.pi * 2 * PH)
    with pytest.raises(ModelError):
        model.ripple_through(wave, F, [15e6], [0.1])
    with pytest.raises(ModelError):
        model.ripple_through(wave, F, [20e6], [0.1])     # not from the first harmonic on
    # a square wave's harmonics above the listed ones hold more than 5 % of it
    with pytest.raises(ModelError):
        model.ripple_through(np.sign(np.sin(2 * np.pi * PH) + 1e-9), F, [10e6], [0.1])


def test_fold_period():
    t = np.linspace(0, 1e-6, 20001)
    y = 1.0 + 0.01 * np.sin(2 * np.pi * 10e6 * t)
    w = model.fold_period(t, y, 0.2e-6, 0.9e-6, 100e-9, points=100)
    assert model.peak_to_peak(w) == pytest.approx(0.02, rel=1e-3)
    assert w[25] == pytest.approx(1.01, rel=1e-6)      # quarter period after a whole number
    with pytest.raises(ModelError):
        model.fold_period(t, y, 0.95e-6, 1.2e-6, 100e-9)


# --- open-loop sweep ------------------------------------------------------------------------------

def sweep(fb0=1.2018, fbal=1.2001, a=1e4, a1=300.0):
    fb = np.linspace(1.2017, 1.2019, 201)
    vout = np.clip(2.5 - a * (fb - fb0), 0.0, 3.4)
    g = 2.6 + a1 * (fb - fb0)
    d1 = g - a1 * (fb - fbal)
    return fb, vout, 0.48 * vout, np.full_like(fb, 1.2), g, d1


def test_open_loop_known():
    fb, vout, fbd, vref, g, d1 = sweep()
    bfb = np.linspace(1.1998, 1.2004, 61)
    bal = (bfb, 2.6 + 300 * (bfb - 1.2018), 2.6 + 300 * (bfb - 1.2018) - 300 * (bfb - 1.2001))
    p = model.open_loop(fb, vout, fbd, vref, g, d1, bal=bal)
    assert p["fb_0_v"] == pytest.approx(1.2018, abs=1e-9)
    assert p["fb_bal_v"] == pytest.approx(1.2001, abs=1e-9)
    assert p["beta"] == pytest.approx(0.48, rel=1e-9)
    assert p["gain"] == pytest.approx(1e4, rel=1e-6)
    assert p["gain1"] == pytest.approx(300.0, rel=1e-6)


def test_open_loop_needs_one_crossing():
    fb, vout, fbd, vref, g, d1 = sweep()
    with pytest.raises(ModelError, match="VOUT"):
        model.open_loop(fb, vout + 2.0, fbd, vref, g, d1)
    bumpy = vout.copy()
    bumpy[150:160] = 3.0
    with pytest.raises(ModelError, match="crossings"):
        model.open_loop(fb, bumpy, fbd, vref, g, d1)


# --- the bench's readers ------------------------------------------------------------------------

NOISE_OK = """onoise_total = 8.0e-05
inoise_total = 1.0e-05
onoise_total_r.xreg.x10.x0.rbody = 3.0e-05
onoise_total_r.xreg.x10.x0.rhead = 4.0e-05
onoise_total.m.xreg.x1.msky130_fd_pr__pfet_g5v0d10v5 = 5.0e-05
"""


def noise_spectrum(total):
    f = np.logspace(1, 6, 101)
    s = np.full_like(f, total / math.sqrt(f[-1] - f[0]))
    return f, s


def test_noise_known(tmp_path):
    p = tmp_path / "noise2.txt"
    p.write_text(NOISE_OK)
    summary = modelbench.read_noise_summary(p)
    total, res, n = modelbench.noise_figures(*noise_spectrum(8.0e-5), summary)
    assert total == pytest.approx(8.0e-5, rel=1e-6)
    assert res == pytest.approx(5.0e-5, rel=1e-9)     # sqrt(3^2 + 4^2)
    assert n == 2


def test_noise_refusals(tmp_path):
    p = tmp_path / "noise2.txt"
    p.write_text(NOISE_OK)
    summary = modelbench.read_noise_summary(p)
    f, s = noise_spectrum(8.0e-5)
    with pytest.raises(BenchError, match="not positive"):
        modelbench.noise_figures(f, -s, summary)
    with pytest.raises(BenchError, match="onoise_total"):
        modelbench.noise_figures(*noise_spectrum(1.6e-4), summary)
    with pytest.raises(BenchError, match="band"):
        modelbench.noise_figures(f[20:], s[20:], summary)
    no_res = {k: v for k, v in summary.items() if "_r." not in k}
    with pytest.raises(BenchError, match="res_high_po"):
        modelbench.noise_figures(f, s, no_res)
    silent = summary | {"onoise_total_r.xreg.x10.x0.rbody": 0.0, "onoise_total_r.xreg.x10.x0.rhead": 0.0}
    with pytest.raises(BenchError, match="no noise"):
        modelbench.noise_figures(f, s, silent)
    with pytest.raises(BenchError, match="not finite"):
        modelbench.noise_figures(f, s, summary | {"onoise_total.m.xbias.xmc.m": float("nan")})


def test_noise_summary_garbled_or_missing(tmp_path):
    p = tmp_path / "noise2.txt"
    p.write_text(NOISE_OK + "onoise_total_r.xreg.x11.x0.rbody = 3.0e-05 V\n")
    with pytest.raises(BenchError, match="not a 'name = number'"):
        modelbench.read_noise_summary(p)
    p.write_text("inoise_total = 1e-5\n")
    with pytest.raises(BenchError, match="no onoise_total"):
        modelbench.read_noise_summary(p)
    with pytest.raises(BenchError, match="no such file"):
        modelbench.read_noise_summary(tmp_path / "absent.txt")


OL = " v-sweep fb vout fbd vref g d1\n" + "".join(
    f" {x:.8e} {x:.8e} {2.5 - 1e4 * (x - 1.2018):.8e} 1.2 1.2 2.6 2.0\n"
    for x in np.linspace(1.20175, 1.20185, 5))


def test_sweep_reader(tmp_path):
    p = tmp_path / "ol.dat"
    p.write_text(OL)
    d = read_wrdata(p, ["fb", "vout"], scale="v-sweep")
    assert d["vout"][2] == pytest.approx(2.5, abs=1e-9)
    p.write_text(OL.replace("1.2 1.2 2.6", "1.2 x 2.6", 1))
    with pytest.raises(WaveError, match="not a number"):
        read_wrdata(p, ["fb", "vout"], scale="v-sweep")
    p.write_text(OL)
    with pytest.raises(WaveError, match="header must start"):
        read_wrdata(p, ["fb"], scale="time")
    with pytest.raises(WaveError, match="no such file"):
        read_wrdata(tmp_path / "none.dat", ["fb"], scale="v-sweep")


def test_spice_number():
    assert modelbench.spice_number("100u") == pytest.approx(1e-4, rel=1e-12)
    assert modelbench.spice_number("1meg") == pytest.approx(1e6, rel=1e-12)
    assert modelbench.spice_number("0") == 0.0
    assert modelbench.spice_number("2.5e-5") == pytest.approx(2.5e-5, rel=1e-12)
    with pytest.raises(BenchError):
        modelbench.spice_number("100uA")


def test_mismatch_header():
    hdr = "* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 \n.temp 27\n"
    out = modelbench.mismatch_header(hdr, 7)
    assert ".param MC_MM_SWITCH=1\n" in out and ".option seed=7\n" in out
    assert ".param MC_PR_SWITCH=0" in out
    with pytest.raises(BenchError):
        modelbench.mismatch_header(hdr.replace(".option seed=1 \n", ""), 7)


def test_run_fails_on_missing_output(tmp_path):
    # a deck that runs but writes nothing: the runner must refuse it
    (tmp_path / "h.spice").write_text("* header\n")
    (tmp_path / "n.spice").write_text("* netlist\n")
    r = modelbench.Runner(tmp_path, tmp_path / "h.spice", tmp_path / "n.spice")
    deck = tmp_path / "x.sp"
    deck.write_text("test\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n")
    with pytest.raises(BenchError, match="wrote no"):
        r.run(deck, ["x.par"])
    deck.write_text("test\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nlet y = nosuchvector\n.endc\n.end\n")
    with pytest.raises(BenchError, match="ngspice failed"):
        r.run(deck, [])


# --- make budget's reader ---------------------------------------------------------------------

# parts 2 and 6 mV (root sum of squares 6.325 mV), VOUT's sigma 7 mV over 40 samples: the
# parts' correlation (49 - 4 - 36)/(2*2*6) = 0.375, the budget's 3 sigma 21 mV
BUDGET_RSS = math.hypot(2, 6)


def budget_record():
    from arupump import budget
    figs = {k: 1.0 for k in budget.NEEDED}
    figs |= {"term_divider_mv": 100.0, "term_gain_mv": 3.0, "term_offset_mv": -1.0, "systematic_mv": 102.0,
             "sigma_divider_mv": 2.0, "sigma_offset_mv": 6.0, "sigma_vout_mv": 7.0, "sigma3_mv": 21.0,
             "sigma_rss_mv": BUDGET_RSS, "parts_correlation": 0.375,
             "ripple_pred_mv": 2.0, "predicted_error_mv": 102.0 + 21.0 + 1.0}
    return {"corner": "ss_1v62_m40", "iload_a": 1e-4, "noise_band_hz": [10, 1e6], "figures": figs,
            "mismatch_samples": [[2.5, 1.2, 1.2]] * 40}


def write_record(tmp_path, rec):
    import json
    run = tmp_path / "runs" / "spec" / "model" / "ss_1v62_m40"
    run.mkdir(parents=True, exist_ok=True)
    (run / "model.json").write_text(json.dumps(rec))


def test_budget_known(tmp_path):
    import json
    from arupump import budget
    write_record(tmp_path, budget_record())
    assert budget.main([str(tmp_path), "--corner", "ss_1v62_m40", "--command", "signoff sim x"]) == 0
    b = json.loads((tmp_path / "budget.json").read_text())
    assert b["load"] == "100 uA" and b["limit_mv"] == 50
    terms = {t["name"]: t for t in b["terms"]}
    assert terms["divider ratio"]["systematic_mv"] == 100.0 and terms["divider ratio"]["sigma3_mv"] == 6.0
    assert terms["amplifier offset"]["sigma3_mv"] == 18.0
    # one sigma: the total is three times VOUT's, the parts' root sum of squares stands beside it
    assert b["total_3sigma_mv"] == pytest.approx(21.0, rel=1e-12)
    assert b["rss_3sigma_mv"] == pytest.approx(3 * BUDGET_RSS, rel=1e-12)
    assert b["parts_correlation"] == pytest.approx(0.375, rel=1e-12) and b["mismatch_n"] == 40
    assert b["worst_mv"] == pytest.approx(102 + 21 + 1, rel=1e-12)
    txt = (tmp_path / "budget.txt").read_text()
    assert "OUTSIDE" in txt
    assert "sum (3 sigma: of VOUT over the set)" in txt and "21.000" in txt
    assert "7.000 mV" in txt and f"{3 * BUDGET_RSS:.3f} mV" in txt and "r = +0.375" in txt


@pytest.mark.parametrize("damage", [
    # 3 sigma of the parts' root sum of squares in place of VOUT's (the two sigmas swapped)
    {"sigma3_mv": 3 * BUDGET_RSS, "predicted_error_mv": 102.0 + 3 * BUDGET_RSS + 1.0},
    # twice VOUT's sigma, or six times it
    {"sigma3_mv": 14.0, "predicted_error_mv": 102.0 + 14.0 + 1.0},
    {"sigma3_mv": 42.0, "predicted_error_mv": 102.0 + 42.0 + 1.0},
    # the worst with another 3 sigma than the budget's
    {"predicted_error_mv": 102.0 + 3 * BUDGET_RSS + 1.0},
    # the parts' sigmas swapped with VOUT's: a correlation the record does not give
    {"sigma_divider_mv": 7.0, "sigma_vout_mv": 2.0, "sigma3_mv": 6.0, "predicted_error_mv": 109.0},
    # a correlation that no set gives, and one that is not these sigmas'
    {"sigma_vout_mv": 9.0, "sigma3_mv": 27.0, "predicted_error_mv": 130.0},
    {"parts_correlation": 0.0},
    {"sigma_rss_mv": 2 * BUDGET_RSS},
])
def test_budget_refuses_sigmas_that_do_not_fit(tmp_path, damage):
    from arupump import budget
    rec = budget_record()
    rec["figures"] |= damage
    write_record(tmp_path, rec)
    assert budget.main([str(tmp_path), "--corner", "ss_1v62_m40", "--command", "x"]) == 1
    assert not (tmp_path / "budget.json").exists()


def test_budget_refuses_no_mismatch_set(tmp_path):
    from arupump import budget
    rec = budget_record()
    del rec["mismatch_samples"]
    write_record(tmp_path, rec)
    assert budget.main([str(tmp_path), "--corner", "ss_1v62_m40", "--command", "x"]) == 1
    assert not (tmp_path / "budget.json").exists()


@pytest.mark.parametrize("name", ["sigma3_mv", "sigma_vout_mv", "sigma_rss_mv", "parts_correlation"])
def test_budget_refuses_incomplete(tmp_path, name):
    from arupump import budget
    rec = budget_record()
    del rec["figures"][name]
    write_record(tmp_path, rec)
    assert budget.main([str(tmp_path), "--corner", "ss_1v62_m40", "--command", "x"]) == 1
    assert not (tmp_path / "budget.json").exists()
    assert budget.main([str(tmp_path), "--corner", "tt_1v80_27", "--command", "x"]) == 1


def test_inline_includes_and_substitutions(tmp_path, monkeypatch):
    monkeypatch.setattr(modelbench, "ROOT", tmp_path)
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "inner.spice").write_text("R1 a 0 1k\n")
    (tmp_path / "benches" / "deck.sp").write_text("title\n.param x=1\n.include benches/inner.spice\n"
                                                  ".include /abs/kept.spice\n.end\n")
    text = modelbench.inline(tmp_path / "benches" / "deck.sp", [(".param x=1\n", ".param x=2\n")])
    assert "R1 a 0 1k" in text and ".param x=2" in text and ".include /abs/kept.spice" in text
    with pytest.raises(BenchError, match="occurs 0 times"):
        modelbench.inline(tmp_path / "benches" / "deck.sp", [(".param y=1\n", "")])
    (tmp_path / "benches" / "inner.spice").unlink()
    with pytest.raises(BenchError, match="no such file"):
        modelbench.inline(tmp_path / "benches" / "deck.sp")


def test_whole_circuit_deck_takes_its_parameters():
    # the model bench replaces the rail bench's parameter line by its own (load, t_win = 15 us):
    # the line must be in benches/rail.sp once, and no other t_win may be left in the deck
    text = modelbench.inline(modelbench.ROOT / "benches" / "rail.sp", [(modelbench.RAIL_PARAMS, "")])
    assert ".param iload=" not in text and "t_win=" not in text.replace("{t_win}", "")


def test_no_load_prints_plain_zero():
    assert str(model.term_load(5.0, 0.0)) == "0.0"
