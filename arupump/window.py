"""The rail bench's window start: ``python -m arupump.window DIR --samples N``.

DIR is the --out folder of ``signoff sim signoff/arupump.toml rail --samples N --at
t_win=15u`` (``make window``): the nominal run in DIR/spec/rail/POINT/ and mismatch sample K
(K = 1..N, fixed seeds) in DIR/spec/rail/POINT_sample_K/, each with the bench's record
(rail.dat: time, vout, idd from t = 0) and its window (rail.par: t0, t1, period).

A sample's offset from the nominal run, d(t) = VOUT_K(t) - VOUT_nom(t), settles at the
sample's own offset: from near 0 where a run starts from the nominal circuit's settled state,
from near the offset where the rail deck's dc pass shifts that state by the sample's own
(benches/rail.sp). The reference is the mean of d over the runs' own window
(t_win = 15 us: settled). For a window [t0, t0 + T] of whole clock periods the share of the
offset it holds is

    share_K(t0) = (mean of d over [t0, t0 + T]) / (mean of d over the reference window)

printed for every start on a grid of `--step` (whole clock periods) up to the reference
window, T = `--length` (the rail bench's window length, 2 us). Printed beside it: the
shortest start, a whole number of clock periods, from which every sample holds at least
`--share` (0.95) at that start and at every later start of the grid; and each sample's
settling, R(t) = 1 - d(t)/offset on the clock periods' means, fitted as A*exp(-t/tau) where
0.02 < R < 0.5 (the tail after the first excursion). The reference must be settled: the
fit's rest in the reference window, A*tau/T_ref*(exp(-a/tau) - exp(-b/tau)), must be under
0.01 of the offset. A sample started at its own level (the rail deck's per-sample start)
has no tail to fit: every clock period's R must then be within 0.5, and those of the 5 us
before the reference within 0.01; a sample that neither fits nor holds that fails.

A sample whose reference offset is under `--min-offset` (0.1 mV) holds too little to read a
share from; it is printed and left out, and fewer than two samples left fails. A missing or
garbled record, runs with different windows or periods, a record that does not reach the
reference window, or no start that holds the share, fails (exit 1).
"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from . import measure
from .waves import WaveError, read_par, read_wrdata

BENCH = "rail"
REF_REST = 0.01     # the most of a sample's distance to its level that the reference may keep
NO_TAIL = 0.5       # with no tail to fit: the most |R| of any clock period's mean
NEAR_REF = 5e-6     # s: with no tail to fit, the span before the reference judged by REF_REST
SAMPLE = re.compile(r"^(.+)_sample_(\d+)$")


class WindowError(Exception):
    """The runs cannot give the window's share."""


class Run:
    """One run's record (time, vout) and window (t0, t1, period)."""

    def __init__(self, folder):
        self.folder = folder
        try:
            d = read_wrdata(folder / f"{BENCH}.dat", ["vout"])
            p = read_par(folder / f"{BENCH}.par")
            self.t0, self.t1, self.period = p.float("t0"), p.float("t1"), p.float("period")
        except (WaveError, OSError) as e:
            raise WindowError(f"{folder}: {e}") from None
        self.t, self.v = d["time"], d["vout"]
        a, b, _ = self.window()
        measure.check_cover(self.t, 0.0, b, measure.SLACK * self.period, f"{folder.name} record")

    def window(self):
        return measure.whole_window(self.t0, self.t1, self.period)

    def mean(self, a, b):
        return measure.window_mean(self.t, self.v, a, b, f"{self.folder.name} [{a:g}, {b:g}]")


def collect(root, samples):
    """(point, nominal Run, {K: Run}) of the runs under root/spec/rail/."""
    bench = Path(root) / "spec" / BENCH
    if not bench.is_dir():
        raise WindowError(f"{bench}: no such folder (did signoff sim {BENCH} --samples run?)")
    nominal, found = {}, {}
    for folder in sorted(p for p in bench.iterdir() if p.is_dir()):
        m = SAMPLE.match(folder.name)
        if m:
            found.setdefault(m.group(1), {})[int(m.group(2))] = folder
        else:
            nominal[folder.name] = folder
    if len(found) != 1:
        raise WindowError(f"{bench}: sample folders of {len(found)} points, need one")
    (point, folders), = found.items()
    if point not in nominal:
        raise WindowError(f"{bench}: no nominal run {point}/ beside its samples")
    want = set(range(1, samples + 1))
    if set(folders) != want:
        raise WindowError(f"{bench}: samples {sorted(folders)}, need 1..{samples}")
    nom = Run(nominal[point])
    runs = {k: Run(folders[k]) for k in sorted(folders)}
    for k, r in runs.items():
        if (r.t0, r.t1, r.period) != (nom.t0, nom.t1, nom.period):
            raise WindowError(f"sample {k}: window {r.t0:g}-{r.t1:g} s, period {r.period:g} s, "
                              f"against the nominal run's {nom.t0:g}-{nom.t1:g} s, {nom.period:g} s")
    return point, nom, runs


def offset(run, nom, a, b):
    """Mean of the sample's VOUT less the nominal's over [a, b] (V)."""
    return run.mean(a, b) - nom.mean(a, b)


def settling_fit(run, nom, ref, lo=0.02, hi=0.5):
    """(tau, A) of R(t) = 1 - d(t)/ref ~ A*exp(-t/tau) over the clock periods' means where
    lo < R < hi; (nan, nan) with fewer than 5 such periods."""
    p = nom.period
    a, _, _ = nom.window()
    n = int(math.floor(a / p + measure.SLACK))
    starts = p * np.arange(n)
    r = np.array([1 - offset(run, nom, s, s + p) / ref for s in starts])
    sel = (r > lo) & (r < hi)
    if sel.sum() < 5:
        return float("nan"), float("nan")
    k, c = np.polyfit(starts[sel], np.log(r[sel]), 1)
    return (-1 / k if k < 0 else float("nan")), math.exp(c)


def near_rest(run, nom, ref, a_ref):
    """For a sample with no tail to fit: the largest |R| of the clock periods' means over
    the NEAR_REF before a_ref, or None where some period before that has |R| over NO_TAIL."""
    p = nom.period
    n = int(math.floor(a_ref / p + measure.SLACK))
    starts = p * np.arange(n)
    r = np.abs(np.array([1 - offset(run, nom, s, s + p) / ref for s in starts]))
    if r.max() > NO_TAIL:
        return None
    return float(r[starts >= a_ref - NEAR_REF - measure.SLACK * p].max())


def shares(root, samples, length, step, share, min_offset):
    """Everything the report prints: the grid of starts, each usable sample's shares, the
    shortest start, the samples left out and each sample's fit."""
    point, nom, runs = collect(root, samples)
    a_ref, b_ref, _ = nom.window()
    p = nom.period
    n_len = int(math.floor(length / p + measure.SLACK))
    n_step = int(round(step / p))
    if n_len < 2 or n_step < 1 or abs(n_step * p - step) > 1e-6 * p:
        raise WindowError(f"length {length:g} s and step {step:g} s must be whole clock periods "
                          f"({p:g} s), the length two or more")
    T = n_len * p
    last = int(math.floor((a_ref - T) / p + measure.SLACK))
    if last < 0:
        raise WindowError(f"the reference window starts at {a_ref:g} s, before a window of {T:g} s ends")
    starts = p * np.arange(0, last + 1)
    used, left, table, fits = [], [], {}, {}
    for k, r in runs.items():
        ref = offset(r, nom, a_ref, b_ref)
        if abs(ref) < min_offset:
            left.append((k, ref))
            continue
        used.append(k)
        table[k] = np.array([offset(r, nom, s, s + T) / ref for s in starts])
        tau, amp = settling_fit(r, nom, ref)
        if math.isfinite(tau):
            # what the fit leaves in the reference window: the reference must be settled
            rest = amp * tau / (b_ref - a_ref) * (math.exp(-a_ref / tau) - math.exp(-b_ref / tau))
        else:
            # no tail to fit (a per-sample start puts the sample near its level from t = 0):
            # the clock periods' means of R over the NEAR_REF before the reference must then
            # each be within REF_REST of its level, and every earlier one within NO_TAIL
            rest = near_rest(r, nom, ref, a_ref)
            if rest is None:
                raise WindowError(f"sample {k}: its settling could not be fitted (fewer than 5 "
                                  "clock periods with 0.02 < R < 0.5, or R not falling) and R is "
                                  f"not within {NO_TAIL:g} of its level from the first period on")
        if rest > REF_REST:
            raise WindowError(f"sample {k}: the reference window {a_ref:g}-{b_ref:g} s still holds "
                              f"{rest:.3g} of its offset's distance (tau {tau:.3g} s, A {amp:.3g}; "
                              f"limit {REF_REST:g}): run it with a later t_win")
        fits[k] = (ref, tau, amp, rest)
    if len(used) < 2:
        raise WindowError(f"{len(used)} sample(s) with an offset of {min_offset * 1e3:g} mV or more "
                          f"(left out: {left}), need 2")
    low = np.min([table[k] for k in used], axis=0)
    ok = low >= share
    # the shortest start from which every later start of the grid holds the share too
    good = np.flatnonzero(np.logical_and.accumulate(ok[::-1])[::-1])
    if good.size == 0:
        raise WindowError(f"no start before {a_ref:g} s holds {share:g} of every sample's offset")
    return {"point": point, "period": p, "length": T, "ref": (a_ref, b_ref), "starts": starts,
            "step_n": n_step, "table": table, "used": used, "left": left, "fits": fits,
            "shortest": float(starts[good[0]]), "share": share}


def report(f):
    us = 1e6
    a_ref, b_ref = f["ref"]
    lines = [f"rail bench window start: {f['point'].replace('_iload_', ', iload=').replace('_t_win_', ', t_win=')}, samples "
             f"{', '.join(map(str, f['used']))} against the nominal run; window length "
             f"{f['length'] * us:g} us; reference: each run's window {a_ref * us:g}-{b_ref * us:g} us",
             "share of each sample's offset that a window [t0, t0 + length] holds:", ""]
    lines.append("  t0 (us)" + "".join(f"{'sample ' + str(k):>11}" for k in f["used"]))
    for i in range(0, len(f["starts"]), f["step_n"]):
        lines.append(f"  {f['starts'][i] * us:7.2f}" + "".join(f"{f['table'][k][i]:>11.3f}" for k in f["used"]))
    lines.append("")
    for k in f["used"]:
        ref, tau, amp, rest = f["fits"][k]
        if math.isfinite(tau):
            lines.append(f"sample {k}: offset {ref * 1e3:+.3f} mV; settling tau {tau * us:.2f} us, "
                         f"A {amp:.2f}; left in the reference window by the fit {rest:.1e}")
        else:
            lines.append(f"sample {k}: offset {ref * 1e3:+.3f} mV; no settling tail to fit (within "
                         f"{NO_TAIL:g} of its level from the first clock period); largest |R| over "
                         f"the {NEAR_REF * us:g} us before the reference {rest:.1e}")
    for k, ref in f["left"]:
        lines.append(f"sample {k}: offset {ref * 1e3:+.3f} mV, too small to read a share from: left out")
    i = int(round(f["shortest"] / f["period"]))
    at = ", ".join(f"{f['table'][k][i]:.3f}" for k in f["used"])
    lines += ["", f"shortest start holding {f['share']:g} of every offset (and at every later start): "
              f"{f['shortest'] * us:.2f} us (shares {at})"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m arupump.window", description=__doc__.split("\n")[0])
    ap.add_argument("folder", help="the --out folder of signoff sim rail --samples N --at t_win=15u")
    ap.add_argument("--samples", type=int, required=True)
    ap.add_argument("--length", type=float, default=2e-6, help="window length (s), the rail bench's")
    ap.add_argument("--step", type=float, default=0.5e-6, help="grid of the printed starts (s)")
    ap.add_argument("--share", type=float, default=0.95)
    ap.add_argument("--min-offset", type=float, default=0.1e-3, help="smallest offset read (V)")
    args = ap.parse_args(argv)
    try:
        f = shares(args.folder, args.samples, args.length, args.step, args.share, args.min_offset)
    except (WindowError, WaveError, measure.MeasureError, OSError) as e:
        print(f"arupump.window: FAIL: {e}", file=sys.stderr)
        return 1
    text = report(f)
    (Path(args.folder) / "window.txt").write_text(text)
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
