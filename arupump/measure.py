"""Measures of the whole-circuit benches, as pure functions on numpy arrays.

Waveforms are ngspice samples (t non-decreasing, not uniform); between
samples a waveform is taken as linear, so every window mean, integral, time
above a level and band entry is exact for the piecewise-linear record.

Every window is a whole number of periods, must be covered by the record,
and is checked for settling before use (R9).  A measure that cannot be made
raises MeasureError; it never returns a default.
"""

import math

import numpy as np

SLACK = 1e-6          # relative slack on window ends and period counts (float rounding)
MIN_POINTS = 3        # raw samples a window must hold
LOOP_GRID = 64        # resampling points per period of the highest loop tone
LOOP_MIN_RAW = 8      # raw samples per period of the highest tone, on average
TONE_MIN_PTS = 8      # tone fit: the longest step in the window is at most 1/8 period of the highest tone
TONE_MIN_VDD = 1e-5   # V: a VDD tone smaller than this is absent (no supply rejection to measure)
DRIFT_ROOM = 0.01     # tone fit: least share of the ramp's half-window weight left by the tones
SERIES_THETA = 0.5    # Fourier weights: power series below this phase step (rad), closed form above


class MeasureError(Exception):
    """A figure cannot be measured from the record."""


class NotSettled(MeasureError):
    """A window or baseline is still moving."""


START_MV = 1.0        # largest summed deviation of the .ic nodes from their values at t = 0


# --- windows -----------------------------------------------------------------

def whole_window(t0, t1, period):
    """Window of whole periods starting at t0 and ending at or before t1: (a, b, n)."""
    if not period > 0:
        raise MeasureError(f"period {period!r} is not positive")
    n = math.floor((t1 - t0) / period + SLACK)
    if n < 1:
        raise MeasureError(f"window [{t0:g}, {t1:g}] holds no whole period of {period:g} s")
    return t0, t0 + n * period, n


def whole_window_before(t_end, span, period):
    """Window of whole periods ending at t_end and starting at or after t_end - span."""
    _, b, n = whole_window(0.0, span, period)
    return t_end - b, t_end, n


def check_cover(t, a, b, tol, what):
    """Fail unless the record covers [a, b] (within tol): a truncated file fails."""
    if t[0] > a + tol or t[-1] < b - tol:
        raise MeasureError(
            f"{what}: record spans [{t[0]:g}, {t[-1]:g}] s, window needs [{a:g}, {b:g}] s (truncated?)")


def clip(t, y, a, b, what="window"):
    """Samples of y in [a, b], with the end values interpolated at a and b."""
    i = np.searchsorted(t, a, "right")
    j = np.searchsorted(t, b, "left")
    if j - i + 2 < MIN_POINTS:
        raise MeasureError(f"{what}: too few points in [{a:g}, {b:g}] s ({max(j - i, 0)} inside)")
    ts = np.concatenate(([a], t[i:j], [b]))
    ys = np.concatenate(([np.interp(a, t, y)], y[i:j], [np.interp(b, t, y)]))
    return ts, ys


def window_mean(t, y, a, b, what="window"):
    """Time average of y over [a, b] (trapezoid on the linear record)."""
    ts, ys = clip(t, y, a, b, what)
    return np.trapezoid(ys, ts) / (b - a)


def window_min(t, y, a, b, what="window"):
    return clip(t, y, a, b, what)[1].min()


def window_max(t, y, a, b, what="window"):
    return clip(t, y, a, b, what)[1].max()


def check_settled(t, y, a, b, period, settle, what):
    """Fail (NotSettled) unless the means of the two whole-period halves of
    [a, b] agree within `settle` (same unit as y)."""
    n = round((b - a) / period)
    if n < 2:
        raise MeasureError(f"{what}: {n} period(s), need 2 to check settling")
    mid = a + (n // 2) * period
    m1 = window_mean(t, y, a, mid, what)
    m2 = window_mean(t, y, mid, b, what)
    if abs(m1 - m2) > settle:
        raise NotSettled(
            f"{what}: not settled: half-window means {m1:.6g} and {m2:.6g} differ by "
            f"{abs(m1 - m2):.4g} > {settle:.4g}")


def settled_window(t, y, a, b, period, settle, what):
    """Check that [a, b] is covered and settled; return it."""
    check_cover(t, a, b, SLACK * period, what)
    check_settled(t, y, a, b, period, settle, what)
    return a, b


# --- integrals over a piecewise-linear record --------------------------------

def positive_integral(t, y, a, b, what="window"):
    """Integral of max(y, 0) over [a, b], exact for the linear record."""
    ts, ys = clip(t, y, a, b, what)
    dt = np.diff(ts)
    y0, y1 = ys[:-1], ys[1:]
    hi, lo = np.maximum(y0, y1), np.minimum(y0, y1)
    both = lo >= 0
    cross = (hi > 0) & (lo < 0)
    area = np.where(both, 0.5 * (y0 + y1) * dt, 0.0)
    area[cross] = 0.5 * hi[cross] ** 2 / (hi[cross] - lo[cross]) * dt[cross]
    return area.sum()


def time_above(t, v, level):
    """Total time the linear record of v spends above `level`."""
    d = v - level
    d0, d1, dt = d[:-1], d[1:], np.diff(t)
    frac = np.where((d0 > 0) & (d1 > 0), 1.0, 0.0)
    down = (d0 > 0) & (d1 <= 0)
    up = (d0 <= 0) & (d1 > 0)
    frac[down] = d0[down] / (d0[down] - d1[down])
    frac[up] = d1[up] / (d1[up] - d0[up])
    return float((frac * dt).sum())


def last_band_entry(t, v, lo, hi, t_from):
    """Time of the last entry of v into [lo, hi] at or after t_from.

    The record must leave the band at some sample at or after t_from and be
    inside it at its last sample; the entry is interpolated on the crossed edge.
    """
    k0 = np.searchsorted(t, t_from, "left")
    out = np.flatnonzero((v[k0:] < lo) | (v[k0:] > hi)) + k0
    if out.size == 0:
        raise MeasureError(f"vout inside [{lo:.6g}, {hi:.6g}] V from {t_from:g} s on: no entry to time")
    k = out[-1]
    if k == len(t) - 1:
        raise NotSettled(f"not settled: vout = {v[k]:.6g} V, outside [{lo:.6g}, {hi:.6g}] V at the end of the record")
    edge = lo if v[k] < lo else hi
    return t[k] + (edge - v[k]) / (v[k + 1] - v[k]) * (t[k + 1] - t[k])


# --- benches -------------------------------------------------------------------

def check_start(start_dev_mv):
    """Refuse a run whose .ic nodes did not start at their values (benches/start.spice):
    start_dev_mv is the sum over those nodes of |v(t = 0) - value| in mV."""
    if not 0 <= start_dev_mv <= START_MV:
        raise MeasureError(f"settled start not applied: the .ic nodes deviate by {start_dev_mv:.4g} mV "
                           f"in all at t = 0 (at most {START_MV:g} mV; a node missing or misnamed?)")


def rail(t, vout, idd, *, t0, t1, period, vnom, band_mv, settle_mv):
    """Regulated rail over the whole periods from t0 to at most t1.

    A window wholly inside vnom +- band, which could pass, must have settled (R9: a
    figure read on a ramp is no figure). A window in which VOUT is outside the band
    anywhere fails its band whatever VOUT does later (a rail latched, still far off,
    or hunting through the band under a loop turned positive), so its worst
    deviation is printed, not refused: refusing it would guard no pass, and would
    hide a planted slip whose rail swings through the band.
    """
    a, b, _ = whole_window(t0, t1, period)
    check_cover(t, a, b, SLACK * period, "rail window")
    v = clip(t, vout, a, b, "rail window")[1]
    dev = np.abs(v - vnom)
    if dev.max() * 1e3 <= band_mv:
        check_settled(t, vout, a, b, period, settle_mv / 1e3, "rail window")
    error_mv = dev.max() * 1e3
    return {
        "error_mv": error_mv,
        "ripple_mv": (v.max() - v.min()) * 1e3,
        "idd_ma": window_mean(t, idd, a, b, "rail window") * 1e3,
        "within": 1 if error_mv <= band_mv else 0,
        "vout_v": window_mean(t, vout, a, b, "rail window"),
    }


def step(t, vout, vdiff, *, t_up, t_down, t_end, period, t_base, settle_mv):
    """Load step 10 -> 100 uA at t_up and back at t_down.

    undershoot = baseline before t_up - min(vout over [t_up, t_down]);
    overshoot = max(vout over [t_down, t_end]) - baseline before t_down;
    each baseline is the mean over the whole periods of t_base ending at the edge.
    """
    if not t_up < t_down < t_end:
        raise MeasureError(f"step: need t_up < t_down < t_end, got {t_up:g}, {t_down:g}, {t_end:g}")
    check_cover(t, t_up, t_end, SLACK * period, "step record")
    a1, b1 = settled_window(t, vout, *whole_window_before(t_up, t_base, period)[:2],
                            period, settle_mv / 1e3, "baseline before t_up")
    a2, b2 = settled_window(t, vout, *whole_window_before(t_down, t_base, period)[:2],
                            period, settle_mv / 1e3, "baseline before t_down")
    base1 = window_mean(t, vout, a1, b1)
    base2 = window_mean(t, vout, a2, b2)
    return {
        "undershoot_mv": (base1 - window_min(t, vout, t_up, t_down, "step up")) * 1e3,
        "overshoot_mv": (window_max(t, vout, t_down, t_end, "step down") - base2) * 1e3,
        "vdiff_peak_mv": np.abs(clip(t, vdiff, t_up, t_end, "step vdiff")[1]).max() * 1e3,
    }


def first_band_entry(t, v, lo, hi, t_from, t_stop):
    """Time of the first entry of v into [lo, hi] in [t_from, t_stop] (t_from itself
    when v is already inside there), interpolated on the crossed edge."""
    k0 = np.searchsorted(t, t_from, "left")
    k1 = np.searchsorted(t, t_stop, "right")
    v0 = np.interp(t_from, t, v)
    if lo <= v0 <= hi:
        return t_from
    inside = np.flatnonzero((v[k0:k1] >= lo) & (v[k0:k1] <= hi)) + k0
    if inside.size == 0:
        raise NotSettled(f"not settled: vout never enters [{lo:.6g}, {hi:.6g}] V "
                         f"between {t_from:g} and {t_stop:g} s")
    k = inside[0]
    tp, vp = (t_from, v0) if k == k0 else (t[k - 1], v[k - 1])
    edge = lo if vp < lo else hi
    return tp + (edge - vp) / (v[k] - vp) * (t[k] - tp)


def time_outside(t, v, lo, hi, a, b, what="window"):
    """Time the linear record of v spends outside [lo, hi] within [a, b]."""
    ts, vs = clip(t, v, a, b, what)
    return time_above(ts, vs, hi) + time_above(ts, -vs, -lo)


def period_mean(t, v, a, b, period, what="window"):
    """Mean of the linear record of v over the clock period ending at each point of a
    grid of period/20 steps on [a + period, b] (the pump's ripple repeats each clock
    period, so this mean follows VOUT's level without it). Exact for the linear record
    at the grid points. Returns (grid, means)."""
    if not period > 0:
        raise MeasureError(f"{what}: period {period!r} is not positive")
    if b - a < 2 * period:
        raise MeasureError(f"{what}: [{a:g}, {b:g}] s holds fewer than two periods of {period:g} s")
    check_cover(t, a, b, SLACK * period, what)
    n = int(math.floor((b - a - period) / (period / 20) + SLACK))
    grid = a + period + (period / 20) * np.arange(n + 1)
    area = np.concatenate(([0.0], np.cumsum(0.5 * (v[1:] + v[:-1]) * np.diff(t))))

    def integral(x):
        k = np.clip(np.searchsorted(t, x, "right") - 1, 0, len(t) - 2)
        vx = np.interp(x, t, v)
        return area[k] + 0.5 * (v[k] + vx) * (x - t[k])

    return grid, (integral(grid) - integral(grid - period)) / period


def band_exit(t, vout, *, t_from, t_stop, vnom, band_mv, hold, period, what):
    """First entry of vout's clock-period mean into vnom +- band_mv after t_from, and
    the time that mean then spends outside the band up to t_stop (0 for a start that
    enters once and stays). The ripple is left out (it crosses an edge many times
    while the level approaches it); a sag or an overshoot of more than a period is
    counted in full. The peaks, ripple included, are the overshoot figures.

    The window must run at least `hold` past the first entry, or a later exit could
    fall outside it. Returns (t_entry, exit_s)."""
    lo, hi = vnom - band_mv / 1e3, vnom + band_mv / 1e3
    tg, mg = period_mean(t, vout, t_from, t_stop, period, what)
    entry = first_band_entry(tg, mg, lo, hi, tg[0], tg[-1])
    if tg[-1] - entry < hold:
        raise NotSettled(f"{what}: too short: {tg[-1] - entry:.4g} s from the first band entry to the "
                         f"end of the window, hold is {hold:g} s")
    if entry >= tg[-2]:
        return entry, 0.0
    return entry, time_outside(tg, mg, lo, hi, entry, tg[-1], what)


def startup(t, vout, pa, pb, *, t_en, vnom, band_pct, band_mv, hold, period, dis_t0, dis_t1, t_end):
    """Start-up from EN rise (run 1: EN low after VDD is up, then high), and the plates
    while EN is low.

    settle_us: t_en to the last entry of vout into vnom*(1 +- band_pct/100);
    the record must stay in band for at least `hold` after it.
    overshoot1_mv: highest vout over [t_en, t_end] less vnom (negative when
    vout never passes vnom).
    exit1_us: time vout's clock-period mean spends outside vnom +- band_mv after
    its first entry into that band, up to t_end (0 for a clean start; band_exit).
    plates_off_v: worst of pa and pb over [dis_t0, dis_t1].
    """
    check_cover(t, min(t_en, dis_t0), max(t_end, dis_t1), SLACK * (t_end - t_en), "startup record")
    lo, hi = vnom * (1 - band_pct / 100), vnom * (1 + band_pct / 100)
    entry = last_band_entry(t, vout, lo, hi, t_en)
    if t[-1] - entry < hold:
        raise NotSettled(f"too short: record ends {t[-1] - entry:.4g} s after the last band entry, hold is {hold:g} s")
    _, exit_s = band_exit(t, vout, t_from=t_en, t_stop=t_end, vnom=vnom, band_mv=band_mv, hold=hold,
                          period=period, what="startup band")
    return {
        "settle_us": (entry - t_en) * 1e6,
        "overshoot1_mv": (window_max(t, vout, t_en, t_end, "startup overshoot") - vnom) * 1e3,
        "exit1_us": exit_s * 1e6,
        "plates_off_v": plates_max(t, pa, pb, dis_t0, dis_t1),
    }


def startup2(t, vout, pa, pb, *, t_off, vnom, band_mv, hold, period, hi_level, dis_t0, dis_t1):
    """Power-up with EN tied high (run 2), up to t_off where EN falls; then the
    plates while EN is low.

    above_us: time vout spends above hi_level over [0, t_off].
    overshoot2_mv: highest vout over [0, t_off] less vnom.
    exit2_us: as exit1_us of startup, from power-up to t_off.
    plates_off2_v: worst of pa and pb over [dis_t0, dis_t1].
    """
    if not t_off <= dis_t0 < dis_t1:
        raise MeasureError(f"startup2: need t_off <= dis_t0 < dis_t1, got {t_off:g}, {dis_t0:g}, {dis_t1:g}")
    check_cover(t, 0.0, dis_t1, SLACK * dis_t1, "startup2 record")
    ts, vs = clip(t, vout, 0.0, t_off, "startup2 power-up")
    _, exit_s = band_exit(t, vout, t_from=0.0, t_stop=t_off, vnom=vnom, band_mv=band_mv, hold=hold,
                          period=period, what="startup2 band")
    return {
        "above_us": time_above(ts, vs, hi_level) * 1e6,
        "overshoot2_mv": (vs.max() - vnom) * 1e3,
        "exit2_us": exit_s * 1e6,
        "plates_off2_v": plates_max(t, pa, pb, dis_t0, dis_t1),
    }


def startup_worst(figs):
    """The worse of the two runs: overshoot_mv (the higher peak) and exit_us (the
    longer time outside the band after the first entry)."""
    for key in ("overshoot1_mv", "overshoot2_mv", "exit1_us", "exit2_us"):
        if key not in figs:
            raise MeasureError(f"startup: figure {key} missing, the worst of the two runs needs it")
    return {
        "overshoot_mv": max(figs["overshoot1_mv"], figs["overshoot2_mv"]),
        "exit_us": max(figs["exit1_us"], figs["exit2_us"]),
    }


def dropout(t, vout, vdd, vres, *, run, t_down, t_off, t_ret, t_rise, t_end, vdd_on, vnom, band_pct, hold):
    """VDD removed and restored with EN tied to VDD (benches/dropout.sp), one run.

    The supply record must be what the run names: at vdd_on from 0 to t_down, under
    5 % of it for the t_off before t_ret, and back at vdd_on from t_ret + t_rise to t_end.
    recover<run>_us: t_ret to VOUT's last entry into vnom*(1 +- band_pct/100), held for
    `hold` after it; 0 when VOUT does not leave that band from t_ret on.
    overshoot<run>_mv: VOUT's highest point over [t_ret, t_end] less vnom (signed).
    vout_min<run>_v: VOUT's lowest point over [t_down, t_end].
    vres_ret<run>_v: VRES at t_ret, the state the supply's absence left.
    """
    if not (0 < t_down and t_down + t_off <= t_ret and t_ret + t_rise < t_end):
        raise MeasureError(f"dropout{run}: need 0 < t_down, t_down + t_off <= t_ret, t_ret + t_rise < t_end, "
                           f"got {t_down:g}, {t_off:g}, {t_ret:g}, {t_rise:g}, {t_end:g}")
    if not (t_off > 0 and vdd_on > 0):
        raise MeasureError(f"dropout{run}: t_off {t_off:g} and vdd_on {vdd_on:g} must be positive")
    what = f"dropout{run}"
    check_cover(t, 0.0, t_end, SLACK * t_end, f"{what} record")
    if window_min(t, vdd, 0.0, t_down, f"{what} supply on") < 0.99 * vdd_on:
        raise MeasureError(f"{what}: VDD under 0.99 x {vdd_on:g} V before t_down = {t_down:g} s")
    if window_max(t, vdd, t_ret - t_off, t_ret, f"{what} supply off") > 0.05 * vdd_on:
        raise MeasureError(f"{what}: VDD not off (under 5 % of {vdd_on:g} V) over the {t_off:g} s "
                           f"before t_ret = {t_ret:g} s")
    if window_min(t, vdd, t_ret + t_rise, t_end, f"{what} supply back") < 0.99 * vdd_on:
        raise MeasureError(f"{what}: VDD not back at 0.99 x {vdd_on:g} V from t_ret + t_rise = "
                           f"{t_ret + t_rise:g} s to t_end")
    lo, hi = vnom * (1 - band_pct / 100), vnom * (1 + band_pct / 100)
    ts, vs = clip(t, vout, t_ret, t_end, f"{what} recovery")
    if vs.min() >= lo and vs.max() <= hi:
        recover = 0.0
    else:
        entry = last_band_entry(ts, vs, lo, hi, t_ret)
        if t_end - entry < hold:
            raise NotSettled(f"{what}: too short: record ends {t_end - entry:.4g} s after the last band "
                             f"entry, hold is {hold:g} s")
        recover = entry - t_ret
    return {
        f"recover{run}_us": recover * 1e6,
        f"overshoot{run}_mv": (vs.max() - vnom) * 1e3,
        f"vout_min{run}_v": window_min(t, vout, t_down, t_end, f"{what} vout"),
        f"vres_ret{run}_v": float(np.interp(t_ret, t, vres)),
    }


def dropout_worst(figs):
    """recover_us: the slower recovery of the two runs (9 and 30 us without VDD)."""
    for key in ("recover9_us", "recover30_us"):
        if key not in figs:
            raise MeasureError(f"dropout: figure {key} missing, the worse of the two runs needs it")
    return {"recover_us": max(figs["recover9_us"], figs["recover30_us"])}


def plates_max(t, pa, pb, a, b):
    """Worst (highest) of the two pump plates over [a, b]."""
    if not a < b:
        raise MeasureError(f"plate window [{a:g}, {b:g}] is empty")
    check_cover(t, a, b, SLACK * (b - a), "plate window")
    return max(window_max(t, pa, a, b, "plate pa"), window_max(t, pb, a, b, "plate pb"))


def loop_drift(grid, y, t0, b, f0, tones):
    """Drift of y over [t0, b] in volts: |slope| * (b - t0), the slope from a
    least-squares fit of y on the uniform grid with the columns 1, (t - t_mid)
    and cos, sin of every tone h*f0 (the tones are fitted, not taken as drift)."""
    x = grid - 0.5 * (t0 + b)
    w = 2 * math.pi * f0 * (grid - t0)
    cols = [np.ones_like(grid), x]
    for h in tones:
        cols += [np.cos(h * w), np.sin(h * w)]
    coef = np.linalg.lstsq(np.column_stack(cols), y, rcond=None)[0]
    return abs(coef[1]) * (b - t0)


def check_tones(tones, others):
    """Sorted tones and others; both distinct positive harmonics, no harmonic in both."""
    tones, others = sorted(tones), sorted(others)
    every = tones + others
    if not tones or len(set(every)) != len(every) or every and min(every) < 1:
        raise MeasureError(f"tones {tones} and others {others} must be distinct positive harmonics")
    return tones, others


def loop_gain(t, vx, vy, *, t0, t1, f0, tones, settle_mv, others=()):
    """Loop gain T = -Vy/Vx at each tone h*f0, from one DFT over the whole
    base periods in [t0, t1].

    Both waveforms are interpolated linearly onto the same uniform grid of
    LOOP_GRID points per period of the highest tone.  Each must not drift by
    more than settle_mv over the window (loop_drift; R9): a drift leaks into
    the lowest tones.  `others` are harmonics of f0 that the bench puts on
    the record besides the loop's tones (the supply tones): fitted in the
    drift check with the tones, not measured.  The ratio is taken bin by
    bin.  Returns (frequencies in Hz, complex T).
    """
    tones, others = check_tones(tones, others)
    if others and others[-1] >= LOOP_GRID * tones[-1] // 2:
        raise MeasureError(f"other tone {others[-1]} is above the loop grid's Nyquist limit "
                           f"({LOOP_GRID * tones[-1] // 2})")
    cycles = (t1 - t0) * f0
    n = round(cycles)
    if n < 1 or abs(cycles - n) > 1e-3:
        raise MeasureError(f"loop window holds {cycles:.6g} base periods: not a whole number")
    b = t0 + n / f0
    check_cover(t, t0, b, SLACK / f0, "loop window")
    npts = n * tones[-1] * LOOP_GRID
    raw = np.count_nonzero((t >= t0) & (t <= b))
    if raw < LOOP_MIN_RAW * n * tones[-1]:
        raise MeasureError(f"loop window: too few points ({raw}) for tone {tones[-1]}*f0")
    grid = t0 + np.arange(npts) * (b - t0) / npts
    gx = np.interp(grid, t, vx)
    gy = np.interp(grid, t, vy)
    for name, g in (("vy", gy), ("vx", gx)):
        drift = loop_drift(grid, g, t0, b, f0, tones + others)
        if drift > settle_mv / 1e3:
            raise NotSettled(f"loop window not settled: drift {drift * 1e3:.4g} mV over the window "
                             f"> settle_mv = {settle_mv:g} mV ({name})")
    X = np.fft.rfft(gx)
    Y = np.fft.rfft(gy)
    bins = n * np.array(tones)
    if np.any(X[bins] == 0):
        raise MeasureError("loop: a tone is absent from vx")
    return f0 * np.array(tones, dtype=float), -Y[bins] / X[bins]


def phase_margin(f, T):
    """Crossover and phase margin of T at tones f (ascending).

    R1: the phase at the lowest tone must lie in (-170, +10) deg, else the
    loop has the wrong sign.  |T| must cross 1 going down exactly once; at
    the crossing log|T| and the phase (unwrapped from the lowest tone) are
    interpolated linearly in log f.  p2 = ugf / tan(90 deg - pm) from a
    one-pole-plus-p2 view, given only for 0 < pm < 89 deg (else None).
    """
    mag = np.abs(T)
    ph = np.degrees(np.unwrap(np.angle(T)))
    if not -170 < ph[0] < 10:
        raise MeasureError(f"wrong loop sign (R1): phase of T at {f[0]:g} Hz is {ph[0]:.1f} deg, "
                           "outside (-170, +10)")
    down = np.flatnonzero((mag[:-1] >= 1) & (mag[1:] < 1))
    if down.size == 0:
        raise MeasureError(f"|T| does not cross 1 going down between {f[0]:g} and {f[-1]:g} Hz "
                           f"(|T| from {mag[0]:.4g} to {mag[-1]:.4g})")
    if down.size > 1:
        raise MeasureError(f"|T| crosses 1 going down {down.size} times, near "
                           + ", ".join(f"{f[i]:g}" for i in down) + " Hz")
    i = down[0]
    lf, lm = np.log(f), np.log(mag)
    x = -lm[i] / (lm[i + 1] - lm[i])
    fc = math.exp(lf[i] + x * (lf[i + 1] - lf[i]))
    pm = 180 + ph[i] + x * (ph[i + 1] - ph[i])
    p2 = fc / math.tan(math.radians(90 - pm)) if 0 < pm < 89 else None
    return {
        "pm_deg": pm,
        "ugf_khz": fc / 1e3,
        "dc_sign": 1,
        "gain_low_db": 20 * math.log10(mag[0]),
        "p2_khz": None if p2 is None else p2 / 1e3,
    }


def loop(t, vx, vy, *, t0, t1, f0, tones, settle_mv, others=()):
    """Loop figures from the injected-tone record."""
    return phase_margin(*loop_gain(t, vx, vy, t0=t0, t1=t1, f0=f0, tones=tones, settle_mv=settle_mv,
                                   others=others))


# --- tones by Fourier integral on the linear record ----------------------------------

def _weights(theta):
    """phi0 = int_0^1 exp(-j theta u) du and phi1 = int_0^1 u exp(-j theta u) du for
    each phase step theta >= 0: a power series for small theta (no cancellation),
    the closed form above SERIES_THETA."""
    theta = np.asarray(theta, dtype=float)
    phi0 = np.empty(theta.shape, complex)
    phi1 = np.empty(theta.shape, complex)
    lo = theta < SERIES_THETA
    x = -1j * theta[lo]
    term = np.ones_like(x)              # x^n / n!
    s0 = np.zeros_like(x)
    s1 = np.zeros_like(x)
    for n in range(18):                 # 0.5^18 / 18! ~ 6e-22
        s0 += term / (n + 1)
        s1 += term / (n + 2)
        term = term * x / (n + 1)
    phi0[lo], phi1[lo] = s0, s1
    th = theta[~lo]
    e = np.exp(-1j * th)
    phi0[~lo] = (1 - e) / (1j * th)
    phi1[~lo] = 1j * e / th + (e - 1) / th ** 2
    return phi0, phi1


def fourier(t, y, a, b, freqs, what="window"):
    """c(f) = 2/(b - a) * integral over [a, b] of y(t) exp(-j 2 pi f (t - a)) dt at
    each frequency, exact for the record taken as linear between its samples (no
    resampling: a component far above the tones, such as the pump's ripple, adds
    only its own true share).  A tone A cos(2 pi f (t - a) + p) that is whole
    periods in [a, b] gives A exp(j p)."""
    ts, ys = clip(t, y, a, b, what)
    h = np.diff(ts)
    keep = h > 0                        # repeated time points (breakpoints) hold no area
    u, h = ts[:-1][keep] - a, h[keep]
    y0, y1 = ys[:-1][keep], ys[1:][keep]
    out = []
    for f in np.atleast_1d(freqs):
        w = 2 * math.pi * f
        phi0, phi1 = _weights(w * h)
        seg = h * np.exp(-1j * w * u) * (y0 * (phi0 - phi1) + y1 * phi1)
        out.append(seg.sum() * 2 / (b - a))
    return np.array(out)


def tone_fit(t, y, a, b, f0, harmonics, what="window"):
    """Tones at the harmonics h*f0 and a straight-line drift, fitted jointly over
    [a, b], which holds whole periods of f0.

    Model: y = mean + s*(t - t_mid) + sum of the tones + anything periodic in
    each half-window (the clock's harmonics, multiples of 500 f0, when each half
    holds whole clock periods).  Equations: the Fourier integral of y at each
    harmonic (fourier) and the difference of the two half-window means (as
    check_settled).  A ramp leaks into the sine part of every tone, and tones
    of an odd number of cycles in the window move the half means: both are
    solved for exactly.  Returns (phasors relative to t = 0, so that
    A cos(2 pi f t + p) gives A exp(j p); drift s*(b - a) in the unit of y).
    """
    W = b - a
    m = np.array([round(h * (b - a) * f0) for h in harmonics])
    w = 2 * math.pi * f0 * np.array(harmonics, dtype=float)
    c = fourier(t, y, a, b, w / (2 * math.pi), what)
    mid = a + W / 2
    hdiff = W / 2 * (window_mean(t, y, mid, b, what) - window_mean(t, y, a, mid, what))
    odd = m % 2 == 1
    fs = -W / 2 * c.imag                # integral of y sin(w (t - a))
    room = W ** 2 / 4 - np.sum(8 / w[odd] ** 2)
    if room < DRIFT_ROOM * W ** 2 / 4:
        raise MeasureError(f"{what}: the tones leave no room to tell a drift from them "
                           f"({room / (W ** 2 / 4):.3g} of the half-window weight)")
    slope = (hdiff + np.sum(8 * fs[odd] / (W * w[odd]))) / room
    p = c.real - 1j * (-c.imag + 2 * slope / w)
    return p * np.exp(-1j * w * a), slope * W


def tone_window(t, *, t0, t1, f0, harmonics, what):
    """The whole periods of f0 in [t0, t1] (a non-whole window fails), covered by
    the record, with every step at most 1/TONE_MIN_PTS period of the highest
    harmonic.  Returns (t0, b)."""
    cycles = (t1 - t0) * f0
    n = round(cycles)
    if n < 1 or abs(cycles - n) > 1e-3:
        raise MeasureError(f"{what} holds {cycles:.6g} base periods: not a whole number")
    b = t0 + n / f0
    check_cover(t, t0, b, SLACK / f0, what)
    ts = clip(t, t, t0, b, what)[0]
    step = np.diff(ts).max()
    need = 1 / (TONE_MIN_PTS * max(harmonics) * f0)
    if step > need * (1 + SLACK):
        raise MeasureError(f"{what}: too few points for tone {max(harmonics)}*f0: a step of {step:.4g} s, "
                           f"at most {need:.4g} s ({TONE_MIN_PTS} a period)")
    return t0, b


def tone_name(f):
    """'20k' for 20 kHz, '12p5k' for 12.5 kHz."""
    k = f / 1e3
    if abs(k - round(k)) < 1e-6:
        return f"{round(k)}k"
    return np.format_float_positional(k, precision=6, trim="-").replace(".", "p") + "k"


def psr_tones(t, vdd, vout, vres, *, t0, t1, f0, tones, settle_mv, others=()):
    """Phasors of the supply tones h*f0 on vdd, vout and vres over the whole
    periods of f0 in [t0, t1] (tone_fit on the simulator's own points).  Every
    column must not drift by more than settle_mv over the window (the tones and
    `others`, harmonics that the bench puts on the record besides the supply
    tones, fitted).  Returns (frequencies in Hz, {column: complex phasors})."""
    tones, others = check_tones(tones, others)
    every = tones + others
    a, b = tone_window(t, t0=t0, t1=t1, f0=f0, harmonics=every, what="psr window")
    out = {}
    for name, y in (("vdd", vdd), ("vout", vout), ("vres", vres)):
        p, drift = tone_fit(t, y, a, b, f0, every, f"psr window ({name})")
        if abs(drift) > settle_mv / 1e3:
            raise NotSettled(f"psr window not settled: drift {abs(drift) * 1e3:.4g} mV over the window "
                             f"> settle_mv = {settle_mv:g} mV ({name})")
        out[name] = p[:len(tones)]
    small = np.flatnonzero(np.abs(out["vdd"]) < TONE_MIN_VDD)
    if small.size:
        raise MeasureError("psr: tone " + ", ".join(f"{tones[i]}*f0" for i in small)
                           + f" absent from vdd (below {TONE_MIN_VDD * 1e6:g} uV)")
    if np.any(out["vout"] == 0) or np.any(out["vres"] == 0):
        raise MeasureError("psr: a tone is exactly zero on vout or vres")
    return f0 * np.array(tones, dtype=float), out


def psr(t, vdd, vout, vres, *, t0, t1, f0, tones, settle_mv, others=()):
    """Supply rejection from VDD to VOUT at each supply tone, in dB, positive
    where VOUT's tone is the smaller: 20 log10(|VDD tone| / |VOUT tone|); psr_db
    is the worst (least) of them and psr_worst_khz its frequency.  vres_<f>_db:
    20 log10(|VRES tone| / |VDD tone|), the gain from VDD to the reservoir."""
    f, p = psr_tones(t, vdd, vout, vres, t0=t0, t1=t1, f0=f0, tones=tones, settle_mv=settle_mv,
                     others=others)
    rej = 20 * np.log10(np.abs(p["vdd"]) / np.abs(p["vout"]))
    gain = 20 * np.log10(np.abs(p["vres"]) / np.abs(p["vdd"]))
    worst = int(np.argmin(rej))
    out = {"psr_db": float(rej[worst]), "psr_worst_khz": float(f[worst] / 1e3)}
    out |= {f"psr_{tone_name(x)}_db": float(r) for x, r in zip(f, rej)}
    out |= {f"vres_{tone_name(x)}_db": float(g) for x, g in zip(f, gain)}
    return out


def pump(t, vres, irev, vfwd, ijw, vbs, jn, *, t_a0, t_a1, i_a, t_b0, t_b1, i_b, period, settle_mv):
    """Open-loop pump from rest: load i_a in window A, i_b in window B.

    vout_min_v and vres_mean_v: VRES minimum and mean over window A;
    rp_kohm = (mean_B - mean_A) / (i_a - i_b);
    qrev_pc: charge of the positive part of irev (PMOS reverse current) over
    window A per period; irev_peak_ma: its peak in operation, from the start
    of window A to the end of window B;
    vfwd_start_v: highest forward voltage of vfwd (p+ to n-well) from the
    record's start (rest, then start-up) to the start of window A;
    vfwd_run_v: the same in operation, from the start of A to the end of B.
    ijfwd_start_ua, ijfwd_run_ua: peak of ijw (the n-wells' junction current, the sum
    of every p+ to n-well and n-well to substrate junction) over the same two spans.
    vpwfwd_start_v, ipwfwd_start_ua: the isolated p-well's n+ junctions (the NMOS
    sources on the top plates, body on VDD) at start-up: the highest forward voltage
    vbs and the peak of their current jn.
    """
    if i_a == i_b:
        raise MeasureError("pump: i_a equals i_b, no output resistance to measure")
    a0, a1, na = whole_window(t_a0, t_a1, period)
    b0, b1, _ = whole_window(t_b0, t_b1, period)
    if not a1 <= b0:
        raise MeasureError(f"pump: window A [{a0:g}, {a1:g}] s does not end before window B starts at {b0:g} s")
    check_cover(t, 0.0, a0, SLACK * period, "pump start-up")
    settled_window(t, vres, a0, a1, period, settle_mv / 1e3, "pump window A")
    settled_window(t, vres, b0, b1, period, settle_mv / 1e3, "pump window B")
    mean_a = window_mean(t, vres, a0, a1)
    mean_b = window_mean(t, vres, b0, b1)
    return {
        "vout_min_v": window_min(t, vres, a0, a1),
        "vres_mean_v": mean_a,
        "rp_kohm": (mean_b - mean_a) / (i_a - i_b) / 1e3,
        "qrev_pc": positive_integral(t, irev, a0, a1) / na * 1e12,
        "irev_peak_ma": window_max(t, irev, a0, b1, "pump operation") * 1e3,
        "vfwd_start_v": window_max(t, vfwd, 0.0, a0, "pump start-up"),
        "vfwd_run_v": window_max(t, vfwd, a0, b1, "pump operation"),
        "ijfwd_start_ua": window_max(t, ijw, 0.0, a0, "pump start-up") * 1e6,
        "ijfwd_run_ua": window_max(t, ijw, a0, b1, "pump operation") * 1e6,
        "vpwfwd_start_v": window_max(t, vbs, 0.0, a0, "pump start-up"),
        "ipwfwd_start_ua": window_max(t, jn, 0.0, a0, "pump start-up") * 1e6,
    }


# the settle bench's nodes, in its record's order: the rail, the reservoir, the Miller node G and
# the Rz-Cc node NZ, the flying capacitors' top plates, the pass gate G2 and the level shift's
# filtered bias VB (the hold timer T is not among them: it ramps on towards VRES for up to ~70 us,
# and the settled start sets it at VRES, its end)
SETTLE_NODES = ("vout", "vres", "g", "nz", "t1", "t2", "g2", "vb")


def settle(t, *nodes, t_end, span, period, settle_mv, agree_mv):
    """State of a long, settled run at the clock edge t_end (the seed of the
    other decks' .ic): each node's value at t_end, as <node>_ic_v.

    Refused unless the record reaches t_end, vout has settled over the whole
    periods of [t_end - span, t_end] (halves within settle_mv), and each
    node's value at t_end agrees within agree_mv with its value a whole
    number of periods earlier, at t_end - span (the same clock phase).
    """
    if len(nodes) != len(SETTLE_NODES):
        raise MeasureError(f"settle: {len(nodes)} records, expected {len(SETTLE_NODES)} "
                           f"({', '.join(SETTLE_NODES)})")
    vout = nodes[0]
    _, b, n = whole_window(0.0, span, period)
    a = t_end - b
    check_cover(t, a, t_end, SLACK * period, "settle record")
    if t[-1] > t_end + SLACK * period:
        raise MeasureError(f"settle record runs past t_end = {t_end:g} s to {t[-1]:g} s")
    check_settled(t, vout, a, t_end, period, settle_mv / 1e3, "settle window")
    out = {}
    for name, y in zip(SETTLE_NODES, nodes):
        now, before = np.interp(t_end, t, y), np.interp(a, t, y)
        if abs(now - before) > agree_mv / 1e3:
            raise NotSettled(f"{name}: not settled: {before:.6g} V at {a:g} s and {now:.6g} V at "
                             f"{t_end:g} s differ by more than {agree_mv:g} mV")
        out[f"{name}_ic_v"] = float(now)
    return out
