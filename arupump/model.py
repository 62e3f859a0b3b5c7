"""The error model of VOUT: systematic terms, ripple, random part and noise.

VOUT's signed error at a corner and load I, against the nominal 2.5 V:

    e = e_div + e_off + e_gain + e_load + e_rip

    e_div  = VREF/beta - 2.5 V           divider: its ratio beta = FBD/VOUT at VOUT = 2.5 V
    e_off  = (FB_bal - VREF)/beta         amplifier offset: the input at which the first
                                          stage is balanced (G = D1), referred to VOUT
    e_gain = (FB_0 - FB_bal)/beta         finite gain: the input that holds G away from
                                          balance, where the pass device gives 2.5 V at no
                                          load, referred to VOUT; = dG/(A1*beta), that is
                                          (A2*dG)/T0 with T0 = A*beta the loop gain: the
                                          output the loop holds off the amplifier's balance,
                                          over the loop gain (the V/(1+T0) of the textbook,
                                          whose amplifier is balanced at 0 V)
    e_load = -Rout*I                      load regulation, closed loop, pump's Rp included
    e_rip  = <VOUT>_ripple - VOUT_dc      the mean shift that the pump's ripple causes: VOUT's
                                          mean with the reservoir's ripple less VOUT without it
                                          (the regulator on the pump stand-in); its mechanism is
                                          not separated (rectification in the pass device's and
                                          the pair's curvature, less what the loop corrects, is
                                          the likely one); +0.11 to +0.22 mV at ff, tt and ss
                                          (model bench, extracted regulator, 2026-12-25)

VOUT's ripple, peak to peak: the reservoir's ripple over one clock period (pump block run,
scaled by the pump's load, as the charge it delivers each half period is that load's),
harmonic by harmonic through the regulator's rejection H(k*f_clk) = VOUT/VRES, the main one at
twice the clock.

Random part, from a block mismatch set (fixed seeds) of the closed loop, where FB = beta*VOUT
exactly and so each sample's error splits exactly into VREF/beta - 2.5 V (divider) and
(FB - VREF)/beta (amplifier). The model's one sigma is that of VOUT over the set (sample
standard deviation), the same estimate that make mc takes of the whole circuit's samples; its
3 sigma is the model_error row's term. The parts' sigmas say where it comes from; since each
sample's error is exactly their sum,

    sigma_vout^2 = sigma_div^2 + sigma_off^2 + 2*r*sigma_div*sigma_off

with r the parts' correlation over the set. The parts come from different devices (divider
units; pair and mirror), so r is expected to be 0 within the set's sampling error (about
1/sqrt(N), 0.16 at N = 40); the parts' root sum of squares, which leaves r out, is printed
beside the sigma of VOUT, with r, which is the whole of the difference.

Predicted worst error (the model_error row): |e| + 3 sigma_vout + half the predicted ripple.

Every parameter comes from a block simulation at the same corner (arupump/modelbench.py); a
missing one raises ModelError. Noise is an estimate from .noise on the regulator at its
operating point (ngspice has no periodic noise analysis).
"""

import math

import numpy as np

VNOM = 2.5            # V, the specification's VOUT
LIMIT_MV = 50.0       # mV, the specification's band: VOUT within 2.5 V +- 50 mV


class ModelError(Exception):
    """The model cannot be evaluated: a parameter is missing or not usable."""


# --- parameters --------------------------------------------------------------------------------

# name -> what it is and which block run gives it
PARAMETERS = {
    "vref_v": "VREF at the pair's gate (V); regulator, open loop",
    "beta": "divider ratio FBD/VOUT at VOUT = 2.5 V; extracted regulator, open loop",
    "fb_0_v": "FB that puts VOUT at 2.5 V at no load (V); extracted regulator, open loop",
    "fb_bal_v": "FB at which G = D1, the first stage balanced (V); extracted regulator, open loop",
    "gain": "open-loop gain -dVOUT/dFB at fb_0_v; extracted regulator, open loop",
    "gain1": "first stage's gain dG/dFB at fb_0_v; extracted regulator, open loop",
    "iload_a": "the load I (A)",
    "vout_dc_v": "VOUT at I, closed loop, operating point (V); extracted regulator",
    "iload2_a": "the second load of the load regulation (A)",
    "vout_dc2_v": "VOUT at the second load, closed loop (V); extracted regulator",
    "vout_rip_mean_v": "VOUT's mean with the pump's ripple, at I (V); extracted regulator, transient",
    "sigma_div_v": "sigma of VREF/beta over the mismatch set (V); extracted regulator",
    "sigma_off_v": "sigma of (FB - VREF)/beta over the mismatch set (V); extracted regulator",
    "sigma_vout_v": "sigma of VOUT over the mismatch set (V); extracted regulator",
}


def need(params, name):
    """Parameter `name` as a finite float; ModelError if it is missing or not finite."""
    if name not in params or params[name] is None:
        raise ModelError(f"parameter {name} is missing ({PARAMETERS.get(name, 'no such parameter')})")
    try:
        value = float(params[name])
    except (TypeError, ValueError):
        raise ModelError(f"parameter {name} = {params[name]!r} is not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"parameter {name} = {value!r} is not finite")
    return value


# --- systematic terms (volts) ------------------------------------------------------------------

def term_divider(vref, beta):
    """Divider: VREF/beta - 2.5 V."""
    if not 0 < beta < 1:
        raise ModelError(f"divider ratio {beta!r} is not in (0, 1)")
    return vref / beta - VNOM


def term_offset(fb_bal, vref, beta):
    """Amplifier offset at balance, referred to VOUT: (FB_bal - VREF)/beta."""
    return (fb_bal - vref) / beta


def term_gain(fb_0, fb_bal, beta):
    """Finite gain: the input that holds G off balance, referred to VOUT: (FB_0 - FB_bal)/beta."""
    return (fb_0 - fb_bal) / beta


def output_resistance(vout_1, vout_2, i_1, i_2):
    """Closed-loop Rout = -dVOUT/dI from two loads (ohm)."""
    if i_1 == i_2:
        raise ModelError("load regulation needs two different loads")
    return -(vout_1 - vout_2) / (i_1 - i_2)


def term_load(rout, iload):
    """Load regulation: -Rout*I (0, not -0, at no load)."""
    return -rout * iload + 0.0


def term_ripple_mean(vout_rip_mean, vout_dc):
    """Mean shift that the pump's ripple causes: <VOUT> with ripple less VOUT at DC."""
    return vout_rip_mean - vout_dc


def loop_gain(gain, beta):
    """DC loop gain T0 = A*beta."""
    return gain * beta


def systematic(params):
    """Each systematic term (V) and their sum, from the block runs' parameters."""
    vref, beta = need(params, "vref_v"), need(params, "beta")
    fb_0, fb_bal = need(params, "fb_0_v"), need(params, "fb_bal_v")
    i1, i2 = need(params, "iload_a"), need(params, "iload2_a")
    v1, v2 = need(params, "vout_dc_v"), need(params, "vout_dc2_v")
    rout = output_resistance(v1, v2, i1, i2)
    terms = {
        "divider": term_divider(vref, beta),
        "offset": term_offset(fb_bal, vref, beta),
        "gain": term_gain(fb_0, fb_bal, beta),
        "load": term_load(rout, i1),
        "ripple_mean": term_ripple_mean(need(params, "vout_rip_mean_v"), v1),
    }
    return terms, sum(terms.values()), rout


# --- random part --------------------------------------------------------------------------------

def split_sample(vout, fb, vref):
    """One closed-loop mismatch sample's error split: (divider part, amplifier part) in volts.
    In closed loop FB = beta*VOUT, so beta = FB/VOUT and VOUT - 2.5 = (VREF/beta - 2.5) + (FB - VREF)/beta."""
    if not (vout > 0 and 0 < fb < vout):
        raise ModelError(f"sample with VOUT = {vout!r} V and FB = {fb!r} V is not regulating")
    beta = fb / vout
    return vref / beta - VNOM, (fb - vref) / beta


def mismatch_sigmas(samples):
    """sigma (V) of the divider part, of the amplifier part and of VOUT over samples of
    (vout, fb, vref); sample standard deviation, at least 3 samples."""
    if len(samples) < 3:
        raise ModelError(f"mismatch set of {len(samples)} samples: need at least 3")
    parts = np.array([split_sample(*s) for s in samples])
    vouts = np.array([s[0] for s in samples])
    return parts[:, 0].std(ddof=1), parts[:, 1].std(ddof=1), vouts.std(ddof=1)


def sigma_rss(sigma_div, sigma_off):
    """Root sum of squares of the two parts' sigmas: VOUT's sigma if they were uncorrelated."""
    return math.hypot(sigma_div, sigma_off)


def parts_correlation(sigma_div, sigma_off, sigma_vout):
    """The parts' correlation r over the set, from sigma_vout^2 = sigma_div^2 + sigma_off^2 +
    2 r sigma_div sigma_off (exact, as each sample's error is the parts' sum). Three sigmas
    that no set can give (|r| > 1: swapped or garbled figures) raise ModelError."""
    if not (sigma_div > 0 and sigma_off > 0 and sigma_vout >= 0):
        raise ModelError(f"sigmas {sigma_div!r}, {sigma_off!r}, {sigma_vout!r}: need two positive parts")
    r = (sigma_vout ** 2 - sigma_div ** 2 - sigma_off ** 2) / (2 * sigma_div * sigma_off)
    if abs(r) > 1 + 1e-9:
        raise ModelError(f"sigma of VOUT {sigma_vout:g} is not possible from parts of sigma {sigma_div:g} "
                         f"and {sigma_off:g} (correlation {r:.3g}): not one mismatch set")
    return r


def sigma3(sigma_vout):
    """The model's 3 sigma at VOUT: three times the sigma of VOUT over the mismatch set."""
    return 3 * sigma_vout


# --- ripple ---------------------------------------------------------------------------------------

def fold_period(t, y, a, b, period, points=200):
    """Mean waveform of y over one period from the whole periods of [a, b], on `points` uniform
    samples (y linear between its samples)."""
    n = math.floor((b - a) / period + 1e-6)
    if n < 1:
        raise ModelError(f"window [{a:g}, {b:g}] holds no whole period of {period:g} s")
    if t[0] > a or t[-1] < a + n * period - 1e-6 * period:
        raise ModelError(f"record [{t[0]:g}, {t[-1]:g}] s does not cover [{a:g}, {a + n * period:g}] s")
    phase = np.arange(points) / points * period
    grid = a + (np.arange(n)[:, None] * period + phase[None, :])
    return np.interp(grid, t, y).mean(axis=0)


def ripple_through(wave, f_clk, freqs, h, upsample=8):
    """Peak to peak at VOUT of the periodic reservoir waveform `wave` (one clock period, uniform
    samples) passed through the rejection h (complex VOUT/VRES) at harmonics freqs of f_clk;
    the result is resynthesised on `upsample` times the samples. The harmonics above the listed
    ones, taken through the largest gain of the upper half of the list, must be within 5 % of it."""
    wave = np.asarray(wave, float)
    n = len(wave)
    spec = np.fft.rfft(wave - wave.mean())
    m = upsample * n
    out = np.zeros(m // 2 + 1, complex)
    ks = []
    for f, hk in zip(freqs, h):
        k = round(f / f_clk)
        if abs(k * f_clk - f) > 1e-6 * f_clk or k < 1:
            raise ModelError(f"rejection at {f:g} Hz is not a harmonic of {f_clk:g} Hz")
        if k >= len(spec):
            raise ModelError(f"harmonic {k} beyond the waveform's {n} samples")
        out[k] = spec[k] * hk
        ks.append(k)
    if sorted(ks) != list(range(1, len(ks) + 1)):
        raise ModelError(f"rejection not at the first {len(ks)} harmonics of {f_clk:g} Hz")
    y = np.fft.irfft(out, n=m) * (m / n)
    pp = y.max() - y.min()
    kmax = len(ks)
    gain_hi = max(abs(hk) for hk in list(h)[kmax // 2:])
    left = 2 * np.abs(spec[kmax + 1:]).sum() / n * gain_hi
    if left > 0.05 * pp:
        raise ModelError(f"harmonics above {kmax} may add {left * 1e3:.3g} mV to {pp * 1e3:.3g} mV "
                         "of ripple: list more")
    return pp


def peak_to_peak(y):
    y = np.asarray(y, float)
    return float(y.max() - y.min())


# --- open-loop sweep ------------------------------------------------------------------------------

def crossing(x, y, level, what):
    """The one x at which y crosses `level` (linear between samples); ModelError unless exactly one."""
    d = np.asarray(y, float) - level
    idx = np.flatnonzero(np.sign(d[:-1]) * np.sign(d[1:]) < 0)
    exact = np.flatnonzero(d == 0)
    if idx.size + exact.size != 1:
        raise ModelError(f"{what}: {idx.size + exact.size} crossings of {level:g} in the sweep, need one")
    if exact.size:
        return float(x[exact[0]]), int(exact[0])
    i = idx[0]
    return float(x[i] + (x[i + 1] - x[i]) * d[i] / (d[i] - d[i + 1])), int(i)


def open_loop(fb, vout, fbd, vref, g, d1, bal=None, vnom=VNOM):
    """Amplifier and divider parameters from the open-loop sweep of FB.

    fb_0_v: FB where VOUT = vnom; beta: FBD/VOUT there; fb_bal_v: FB where G = D1 (from the
    sweep bal = (fb, g, d1) if given, else from this one); gain: -dVOUT/dFB and gain1: dG/dFB,
    each the slope of the sweep interval that holds fb_0_v.
    """
    fb, vout, fbd, g, d1 = (np.asarray(a, float) for a in (fb, vout, fbd, g, d1))
    fb_0, i = crossing(fb, vout, vnom, "VOUT = 2.5 V")
    j = min(i, len(fb) - 2)
    w = (fb_0 - fb[j]) / (fb[j + 1] - fb[j])
    at = lambda y: y[j] + w * (y[j + 1] - y[j])
    bfb, bg, bd1 = (fb, g, d1) if bal is None else (np.asarray(a, float) for a in bal)
    fb_bal, _ = crossing(bfb, bg - bd1, 0.0, "G = D1")
    dfb = fb[j + 1] - fb[j]
    return {
        "fb_0_v": fb_0,
        "beta": at(fbd) / vnom,
        "vref_v": at(np.asarray(vref, float)),
        "fb_bal_v": fb_bal,
        "gain": -(vout[j + 1] - vout[j]) / dfb,
        "gain1": (g[j + 1] - g[j]) / dfb,
        "g_0_v": at(g),
        "d1_0_v": at(d1),
    }


# --- the whole model ------------------------------------------------------------------------------

def evaluate(params, ripple_pred):
    """All the model's figures in mV (and T0, Rout) from the parameters and the predicted ripple (V)."""
    terms, e_sys, rout = systematic(params)
    s_div, s_off = need(params, "sigma_div_v"), need(params, "sigma_off_v")
    s_vout = need(params, "sigma_vout_v")
    r = parts_correlation(s_div, s_off, s_vout)
    s3 = sigma3(s_vout)
    t0 = loop_gain(need(params, "gain"), need(params, "beta"))
    a1 = need(params, "gain1")
    out = {f"term_{k}_mv": v * 1e3 for k, v in terms.items()}
    out.update({
        "systematic_mv": e_sys * 1e3,
        "sigma_divider_mv": s_div * 1e3,
        "sigma_offset_mv": s_off * 1e3,
        "sigma_vout_mv": s_vout * 1e3,
        "sigma3_mv": s3 * 1e3,
        "sigma_rss_mv": sigma_rss(s_div, s_off) * 1e3,
        "parts_correlation": r,
        "ripple_pred_mv": ripple_pred * 1e3,
        "predicted_error_mv": (abs(e_sys) + s3 + ripple_pred / 2) * 1e3,
        "loop_gain_db": 20 * math.log10(t0) if t0 > 0 else float("nan"),
        "rout_ohm": rout,
        "first_stage_gain": a1,
    })
    if not t0 > 0:
        raise ModelError(f"loop gain T0 = {t0:g} is not positive (wrong loop sign?)")
    return out
