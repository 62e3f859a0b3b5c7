"""Mismatch histogram of the output error: ``python -m arupump.mc DIR --samples N``.

DIR is the --out folder of ``signoff sim signoff/arupump.toml rail --samples N``
(``make mc``).  Mismatch sample K (K = 1..N, fixed seeds) ran in
DIR/spec/rail/POINT_sample_K/, where POINT names the corner and load; there
post.log holds what the rail bench's post script printed (error_mv, vout_v,
within, ...) and cells.spice the netlists that signoff simulated.

The signed output error of a sample is its mean VOUT over the bench's window
less the nominal 2.5 V (vout_v - 2.5 V, in mV).  Printed: its histogram in fixed
10 mV bins from -50 to +50 mV with an overflow bin on each side, N, the count
within +-50 mV, mean, sigma (sample standard deviation), and the worst (largest
|error|) with its sample.  Beside them: the bench's own peak error (error_mv,
ripple included) and its within flag, which the mismatch_yield row judges.

Writes DIR/mc.txt (the text printed) and DIR/mc_histogram.png.  Both are
generated; doc/mc_histogram.png is a copy of the PNG of a ``make mc N=40`` run
(``make mc-png``).  A missing sample folder, post.log or cells.spice, a post
script that failed, or a line that is not ``name = number`` fails the whole
set (exit 1) and writes nothing.

With ``--model FILE`` (model.json of the model bench at the same corner, make mc)
the error model's prediction stands beside the measured figures: its systematic
error and its sigma from the block mismatch set (arupump.model), printed and
drawn over the histogram as a normal curve; a missing or incomplete file, or one
of another corner, fails the same way.
"""

import json

import argparse
import datetime
import re
import sys
from pathlib import Path

import numpy as np

from .waves import MissingFileError, WaveError, read_figures

VNOM = 2.5          # V, the specification's VOUT
BAND_MV = 50        # mV, the specification's band: VOUT within 2.5 V +- 50 mV
BIN_MV = 10         # mV, fixed histogram bins from -BAND_MV to +BAND_MV
BENCH = "rail"
NEEDED = ("error_mv", "vout_v", "within")
# 7 significant digits of vout_v (post.py's format) leave 0.5 uV of rounding
ROUNDING_MV = 2e-3

SAMPLE = re.compile(r"^(.+)_sample_(\d+)$")
EXTRACTED = re.compile(r"^\* (\w+), extracted by (.+?)\s*$", re.M)


class McError(Exception):
    """The sample folders cannot make a histogram."""


class Sample:
    """One mismatch sample: its number, signed error (mV), peak error (mV) and within flag."""

    def __init__(self, k, error_mv, peak_mv, within):
        self.k, self.error_mv, self.peak_mv, self.within = k, error_mv, peak_mv, within


def read_post(path):
    """{name: value} of a post.log (waves.read_figures), with the figures the histogram needs."""
    try:
        values = read_figures(path)
    except MissingFileError:
        raise McError(f"{path}: no such file (the run or its post script did not finish)") from None
    except WaveError as e:
        raise McError(str(e)) from None
    missing = [name for name in NEEDED if name not in values]
    if missing:
        raise McError(f"{path}: no {', '.join(missing)} (the post script printed {len(values)} figures)")
    return values


def read_sample(folder, k):
    """Sample k from its run folder; its figures must agree with one another."""
    v = read_post(folder / "post.log")
    error_mv = (v["vout_v"] - VNOM) * 1e3
    if v["within"] not in (0, 1):
        raise McError(f"{folder}/post.log: within = {v['within']:g}, not 0 or 1")
    # the peak deviation over the window can't be smaller than the mean's
    if v["error_mv"] < abs(error_mv) - ROUNDING_MV:
        raise McError(f"{folder}/post.log: error_mv = {v['error_mv']:g} is below |vout_v - {VNOM} V| = "
                      f"{abs(error_mv):.4g} mV")
    return Sample(k, error_mv, v["error_mv"], int(v["within"]))


MODEL_NEEDED = ("systematic_mv", "sigma_vout_mv", "sigma_divider_mv", "sigma_offset_mv")


def read_model(path, point):
    """The model's prediction from the model bench's model.json: corner, load, figures and the
    size of its mismatch set. Its corner and load must be the histogram's point."""
    path = Path(path)
    try:
        rec = json.loads(path.read_text())
        figs = rec["figures"]
        out = {k: float(figs[k]) for k in MODEL_NEEDED}
        out["n"] = len(rec["mismatch_samples"])
        out["corner"], out["iload_a"] = rec["corner"], float(rec["iload_a"])
    except (OSError, ValueError, KeyError, TypeError) as e:
        raise McError(f"{path}: not a model record ({type(e).__name__}: {e})") from None
    if not all(np.isfinite(out[k]) for k in MODEL_NEEDED):
        raise McError(f"{path}: a figure is not finite")
    if not point.startswith(out["corner"] + "_") and point != out["corner"]:
        raise McError(f"{path}: model of {out['corner']}, histogram of {point}")
    return out


def model_line(m):
    return (f"model              systematic {m['systematic_mv']:+.2f} mV, sigma {m['sigma_vout_mv']:.2f} mV "
            f"(divider {m['sigma_divider_mv']:.2f}, amplifier {m['sigma_offset_mv']:.2f}; predicted: "
            f"{m['n']}-sample block mismatch set of the extracted regulator, {m['corner']}, "
            f"{m['iload_a'] * 1e6:g} uA)")


def extracted_cells(folder):
    """The cells that signoff gave this run as extractions ('* NAME, extracted by TOOL' in cells.spice)."""
    path = folder / "cells.spice"
    if not path.is_file():
        raise McError(f"{path}: no such file (can't tell which netlists ran)")
    return tuple(sorted(f"{name} ({tool})" for name, tool in EXTRACTED.findall(path.read_text(errors="replace"))))


def collect(root, samples):
    """(point, samples, netlists, date) of the N sample folders under root/spec/rail/.

    Every folder K = 1..samples must be there, all of one point, and no other
    sample folder; a folder of the point without mismatch (signoff's run of the
    bench's plain rows) is left out.
    """
    if samples < 2:
        raise McError(f"--samples {samples}: need 2 or more")
    bench = Path(root) / "spec" / BENCH
    if not bench.is_dir():
        raise McError(f"{bench}: no such folder (did signoff sim {BENCH} --samples run?)")
    found = {}
    for folder in sorted(p for p in bench.iterdir() if p.is_dir()):
        m = SAMPLE.match(folder.name)
        if m:
            found.setdefault(m.group(1), {})[int(m.group(2))] = folder
    if len(found) != 1:
        raise McError(f"{bench}: sample folders of {len(found)} points ({', '.join(sorted(found)) or 'none'}), need one")
    (point, folders), = found.items()
    want = set(range(1, samples + 1))
    if set(folders) != want:
        missing, extra = sorted(want - set(folders)), sorted(set(folders) - want)
        raise McError(f"{bench}: samples missing {missing or 'none'}, beyond N = {samples}: {extra or 'none'}")
    out, netlists, newest = [], set(), 0.0
    for k in sorted(folders):
        out.append(read_sample(folders[k], k))
        netlists.add(extracted_cells(folders[k]))
        newest = max(newest, (folders[k] / "post.log").stat().st_mtime)
    if len(netlists) != 1:
        raise McError(f"{bench}: the samples ran on different netlists: {sorted(netlists)}")
    date = datetime.datetime.fromtimestamp(newest, datetime.timezone.utc).date().isoformat()
    return point, out, netlists.pop(), date


def signed(mv):
    """A bin edge with its sign: -50, 0, +50."""
    return f"{mv:+d}" if mv else "0"


def histogram(errors_mv):
    """[(label, count)]: below -BAND_MV, bins of BIN_MV from -BAND_MV to +BAND_MV
    (each [lo, hi), the last [lo, +BAND_MV] closed), above +BAND_MV."""
    e = np.asarray(errors_mv, dtype=float)
    rows = [(f"< {-BAND_MV:+d}", int(np.sum(e < -BAND_MV)))]
    for lo in range(-BAND_MV, BAND_MV, BIN_MV):
        hi = lo + BIN_MV
        top = e <= hi if hi == BAND_MV else e < hi
        rows.append((f"{signed(lo)} .. {signed(hi)}", int(np.sum((e >= lo) & top))))
    rows.append((f"> {BAND_MV:+d}", int(np.sum(e > BAND_MV))))
    return rows


def summary(samples):
    """The figures of the set: N, within, mean, sigma, worst and its sample, and the bench's peak figures."""
    e = np.array([s.error_mv for s in samples])
    worst = max(samples, key=lambda s: (abs(s.error_mv), -s.k))
    peak = max(samples, key=lambda s: (s.peak_mv, -s.k))
    return {
        "n": len(samples),
        "within": int(np.sum(np.abs(e) <= BAND_MV)),
        "mean_mv": float(e.mean()),
        "sigma_mv": float(e.std(ddof=1)),
        "worst_mv": worst.error_mv,
        "worst_sample": worst.k,
        "peak_within": sum(s.within for s in samples),
        "peak_worst_mv": peak.peak_mv,
        "peak_worst_sample": peak.k,
    }


def netlist_words(netlists):
    if not netlists:
        return "every cell from its schematic"
    return f"extracted: {', '.join(netlists)}; the other cells from their schematics"


def report(point, samples, netlists, date, model=None):
    """The text of mc.txt; with the model's prediction (read_model) beside the measured figures."""
    f = summary(samples)
    n = f["n"]
    lines = [f"make mc: rail bench, {point.replace('_iload_', ', iload=')}, {n} mismatch samples "
             f"(signoff's fixed seeds 1-{n}), run of {date}",
             f"netlists: {netlist_words(netlists)}",
             f"signed output error = mean VOUT over the bench's window - {VNOM} V",
             "",
             "  error (mV)   count"]
    hist = histogram([s.error_mv for s in samples])
    for label, count in hist:
        lines.append(f"  {label:>10}   {count:5d}  {'#' * count}".rstrip())
    lines += ["",
              f"N                  {n}",
              f"within +-{BAND_MV} mV     {f['within']} of {n} ({f['within'] / n:.3f})",
              f"mean               {f['mean_mv']:+.2f} mV",
              f"sigma              {f['sigma_mv']:.2f} mV (sample standard deviation)",
              f"worst              {f['worst_mv']:+.2f} mV (sample {f['worst_sample']})",
              f"bench's error_mv   worst {f['peak_worst_mv']:.2f} mV (sample {f['peak_worst_sample']}); "
              f"within flag {f['peak_within']} of {n} (peak deviation, ripple included: the mismatch_yield row's figure)"]
    if model is not None:
        lines.append(model_line(model))
    return "\n".join(lines) + "\n"


def plot(path, point, samples, netlists, date, model=None):
    """The histogram as a small PNG (matplotlib, no display)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import matplotlib.ticker

    hist = histogram([s.error_mv for s in samples])
    f = summary(samples)
    # the overflow bins stand apart, one bin beyond the band's edges
    out = BAND_MV + 1.5 * BIN_MV
    centres = [-out] + [lo + BIN_MV / 2 for lo in range(-BAND_MV, BAND_MV, BIN_MV)] + [out]
    counts = [c for _, c in hist]
    colours = ["#b03030"] + ["#3060a0"] * (len(hist) - 2) + ["#b03030"]
    fig, ax = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    ax.bar(centres, counts, width=BIN_MV * 0.9, color=colours)
    for x in (-BAND_MV, BAND_MV):
        ax.axvline(x, color="#b03030", lw=1, ls="--")
    if model is not None:
        # the model's normal curve, as expected counts per bin of the N samples
        x = np.linspace(-BAND_MV, BAND_MV, 401)
        mu, sd = model["systematic_mv"], model["sigma_vout_mv"]
        y = f["n"] * BIN_MV / (sd * np.sqrt(2 * np.pi)) * np.exp(-0.5 * ((x - mu) / sd) ** 2)
        ax.plot(x, y, color="#d08020", lw=1.2,
                label=f"model: {mu:+.1f} mV, sigma {sd:.1f} mV ({model['n']} block samples)")
        ax.legend(fontsize=6, loc="upper right")
    inner = list(range(-BAND_MV + BIN_MV, BAND_MV, 2 * BIN_MV))
    ax.set_xticks([-out, *inner, out])
    ax.set_xticklabels([f"<{-BAND_MV}", *map(str, inner), f">{BAND_MV}"])
    ax.yaxis.set_major_locator(matplotlib.ticker.MaxNLocator(integer=True))
    ax.set_xlabel(f"VOUT - {VNOM} V (mV), mean over the window")
    ax.set_ylabel("samples")
    ax.set_title(f"{point.replace('_iload_', ', iload=')}: {f['n']} mismatch samples\n"
                 f"mean {f['mean_mv']:+.1f} mV, sigma {f['sigma_mv']:.1f} mV, "
                 f"{f['within']} of {f['n']} within +-{BAND_MV} mV", fontsize=8)
    src = "regulator extracted, rest schematic" if any(c.startswith("regulator ") for c in netlists) \
        else netlist_words(netlists)
    fig.text(0.01, 0.01, f"make mc, run of {date}; {src}; rail bench", fontsize=6, color="#555555")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(path)
    plt.close(fig)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m arupump.mc", description=__doc__.split("\n")[0])
    ap.add_argument("folder", help="the --out folder of signoff sim (build/mc)")
    ap.add_argument("--samples", type=int, required=True, help="N, the number of mismatch samples run")
    ap.add_argument("--model", help="model.json of the model bench at the same corner and load")
    args = ap.parse_args(argv)
    folder = Path(args.folder)
    for stale in ("mc.txt", "mc_histogram.png"):
        (folder / stale).unlink(missing_ok=True)
    try:
        point, samples, netlists, date = collect(folder, args.samples)
        model = read_model(args.model, point) if args.model else None
    except (McError, OSError) as e:
        print(f"arupump.mc: FAIL: {e}", file=sys.stderr)
        return 1
    text = report(point, samples, netlists, date, model)
    (folder / "mc.txt").write_text(text)
    plot(folder / "mc_histogram.png", point, samples, netlists, date, model)
    sys.stdout.write(text)
    print(f"wrote {folder / 'mc.txt'} and {folder / 'mc_histogram.png'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
