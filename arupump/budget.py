"""The error budget at one corner: ``python -m arupump.budget DIR --corner NAME --command CMD``.

DIR is the folder of ``make budget`` (build/budget/CORNER); the model bench ran under
DIR/runs (``signoff sim signoff/arupump.toml model --corner NAME --out DIR/runs``) and left
model.json in its run folder. This prints the budget term by term (systematic and 3 sigma),
their sum against the specification's +-50 mV, the noise estimate and the model's agreement
with the whole circuit, and writes DIR/budget.json (for the datasheet) and DIR/budget.txt.

One sigma: the total 3 sigma is three times the sigma of VOUT over the model's mismatch set
(sigma_vout_mv, the figure that the model bench and make mc print, and the one in
predicted_error_mv). The two terms' 3 sigma (divider, amplifier) split it; their root sum of
squares is printed beside it with the parts' correlation over the set, which is the whole of
the difference (arupump.model).

A missing or incomplete model.json, or one whose sigmas do not fit together (3 sigma not three
times the sigma of VOUT, the worst not the sum of its parts, a correlation that the sigmas do
not give), fails (exit 1) and writes nothing.
"""

import argparse
import datetime
import json
import math
import sys
from pathlib import Path

from .model import LIMIT_MV, ModelError, parts_correlation, sigma3, sigma_rss

SOURCE = "model, parameters from block simulations on the extracted regulator"
NOISE_LABEL = "estimate from .noise (ngspice has no periodic noise analysis)"
# (name, systematic figure, 3-sigma figure or None)
TERMS = [
    ("divider ratio", "term_divider_mv", "sigma_divider_mv"),
    ("amplifier offset", "term_offset_mv", "sigma_offset_mv"),
    ("finite loop gain", "term_gain_mv", None),
    ("load regulation", "term_load_mv", None),
    ("ripple's mean shift", "term_ripple_mean_mv", None),
]
NEEDED = [t[1] for t in TERMS] + ["sigma_divider_mv", "sigma_offset_mv", "systematic_mv", "sigma3_mv",
                                  "sigma_vout_mv", "sigma_rss_mv", "parts_correlation", "ripple_pred_mv", "predicted_error_mv", "noise_uvrms", "noise_res_uvrms",
                                  "agreement_mv", "measured_mv", "ripple_meas_mv", "loop_gain_db",
                                  "rout_ohm"]


class BudgetError(Exception):
    """The model bench's record cannot make a budget."""


def find_record(folder, corner):
    """The one model.json under folder/runs/spec/model/ for this corner."""
    hits = sorted((Path(folder) / "runs" / "spec" / "model").glob(f"{corner}*/model.json"))
    if len(hits) != 1:
        raise BudgetError(f"{folder}/runs/spec/model/{corner}*/model.json: {len(hits)} found, need one "
                          "(did the model bench run and succeed?)")
    return hits[0]


def read_record(path):
    try:
        rec = json.loads(Path(path).read_text())
    except (OSError, ValueError) as e:
        raise BudgetError(f"{path}: {e}") from None
    figs = rec.get("figures", {})
    missing = [k for k in NEEDED if not isinstance(figs.get(k), (int, float)) or not math.isfinite(figs[k])]
    if missing or "corner" not in rec or "iload_a" not in rec or "noise_band_hz" not in rec:
        raise BudgetError(f"{path}: missing {', '.join(missing) or 'corner, iload_a or noise_band_hz'}")
    if not isinstance(rec.get("mismatch_samples"), list) or len(rec["mismatch_samples"]) < 3:
        raise BudgetError(f"{path}: no mismatch_samples list of 3 or more")
    check_sigmas(path, figs)
    return rec


def close(a, b, tol=1e-6):
    """a and b agree to tol relative (the record keeps full floats), or within 1e-9 absolute."""
    return abs(a - b) <= tol * max(abs(a), abs(b)) + 1e-9


def check_sigmas(path, f):
    """The record's sigmas and worst fit together: one sigma of VOUT in 3 sigma and in the worst,
    the parts' root sum of squares and correlation as those sigmas give them."""
    s_div, s_off, s_vout = f["sigma_divider_mv"], f["sigma_offset_mv"], f["sigma_vout_mv"]
    try:
        r = parts_correlation(s_div, s_off, s_vout)
    except ModelError as e:
        raise BudgetError(f"{path}: {e}") from None
    worst = abs(f["systematic_mv"]) + f["sigma3_mv"] + f["ripple_pred_mv"] / 2
    for what, got, want in (("sigma3_mv", f["sigma3_mv"], sigma3(s_vout)),
                            ("sigma_rss_mv", f["sigma_rss_mv"], sigma_rss(s_div, s_off)),
                            ("parts_correlation", f["parts_correlation"], r),
                            ("predicted_error_mv", f["predicted_error_mv"], worst)):
        if not close(got, want):
            raise BudgetError(f"{path}: {what} = {got:g}, but the record's sigmas and terms give {want:g}")


def budget(rec, command, date):
    """The budget.json dictionary from a model record."""
    f = rec["figures"]
    terms = [{"name": name, "systematic_mv": f[sys_key],
              "sigma3_mv": 3 * f[sig_key] if sig_key else 0.0} for name, sys_key, sig_key in TERMS]
    terms.append({"name": "half the ripple (peak to peak / 2)", "systematic_mv": 0.0,
                  "sigma3_mv": 0.0, "ripple_half_mv": f["ripple_pred_mv"] / 2})
    return {
        "corner": rec["corner"],
        "load": f"{rec['iload_a'] * 1e6:g} uA",
        "source": SOURCE,
        "run": {"command": command, "date": date},
        "terms": terms,
        "total_systematic_mv": f["systematic_mv"],
        "total_3sigma_mv": f["sigma3_mv"],
        "sigma_vout_mv": f["sigma_vout_mv"],
        "rss_3sigma_mv": 3 * f["sigma_rss_mv"],
        "parts_correlation": f["parts_correlation"],
        "mismatch_n": len(rec["mismatch_samples"]),
        "worst_mv": f["predicted_error_mv"],
        "limit_mv": LIMIT_MV,
        "ripple_pred_mv": f["ripple_pred_mv"],
        "ripple_meas_mv": f["ripple_meas_mv"],
        "noise_uvrms": f["noise_uvrms"],
        "noise_res_uvrms": f["noise_res_uvrms"],
        "noise_band_hz": rec["noise_band_hz"],
        "noise_label": NOISE_LABEL,
        "agreement_mv": f["agreement_mv"],
        "measured_mv": f["measured_mv"],
        "loop_gain_db": f["loop_gain_db"],
        "rout_ohm": f["rout_ohm"],
    }


def hz(f):
    """10 -> '10 Hz', 1e6 -> '1 MHz'."""
    for scale, unit in ((1e9, "GHz"), (1e6, "MHz"), (1e3, "kHz")):
        if f >= scale:
            return f"{f / scale:g} {unit}"
    return f"{f:g} Hz"


def text(b):
    lines = [f"Error budget of VOUT at {b['corner']}, {b['load']} ({b['source']})",
             f"run: {b['run']['command']} ({b['run']['date']})", "",
             f"{'term':<38}{'systematic (mV)':>16}{'3 sigma (mV)':>14}"]
    for t in b["terms"]:
        if "ripple_half_mv" in t:
            lines.append(f"{t['name']:<38}{'+-' + format(t['ripple_half_mv'], '.3f'):>16}{'-':>14}")
        else:
            s3 = f"{t['sigma3_mv']:.3f}" if t["sigma3_mv"] else "-"
            lines.append(f"{t['name']:<38}{t['systematic_mv']:>+16.3f}{s3:>14}")
    lines.append(f"{'sum (3 sigma: of VOUT over the set)':<38}{b['total_systematic_mv']:>+16.3f}"
                 f"{b['total_3sigma_mv']:>14.3f}")
    verdict = "within" if b["worst_mv"] <= b["limit_mv"] else "OUTSIDE"
    n = b["mismatch_n"]
    lines += ["",
              f"3 sigma: three times VOUT's sigma over the {n}-sample block mismatch set, "
              f"{b['sigma_vout_mv']:.3f} mV (the model bench's sigma_vout_mv);",
              f"  the two terms' root sum of squares, {b['rss_3sigma_mv']:.3f} mV, leaves out their "
              f"correlation over the set, r = {b['parts_correlation']:+.3f}",
              f"  (for parts from independent devices r is 0 within the set's sampling error, about "
              f"1/sqrt({n}) = {1 / math.sqrt(n):.2f})",
              f"worst: |systematic| + 3 sigma + half the ripple = {b['worst_mv']:.3f} mV against "
              f"+-{b['limit_mv']:g} mV: {verdict}",
              f"loop gain T0 {b['loop_gain_db']:.1f} dB, closed-loop Rout {b['rout_ohm']:.3g} ohm",
              f"ripple at VOUT: predicted {b['ripple_pred_mv']:.3f} mV p-p, whole circuit "
              f"{b['ripple_meas_mv']:.3f} mV p-p",
              f"whole circuit (extracted regulator): signed mean error {b['measured_mv']:+.3f} mV; "
              f"model agreement {b['agreement_mv']:.3f} mV",
              f"noise: {b['noise_uvrms']:.1f} uV rms over {hz(b['noise_band_hz'][0])} to "
              f"{hz(b['noise_band_hz'][1])}, {b['noise_label']}; the res_high_po units' part "
              f"{b['noise_res_uvrms']:.1f} uV rms"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m arupump.budget", description=__doc__.split("\n")[0])
    ap.add_argument("folder")
    ap.add_argument("--corner", required=True)
    ap.add_argument("--command", required=True, help="the command that ran the bench, for the record")
    args = ap.parse_args(argv)
    try:
        rec = read_record(find_record(args.folder, args.corner))
    except BudgetError as e:
        print(f"arupump.budget: FAIL: {e}", file=sys.stderr)
        return 1
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    b = budget(rec, args.command, date)
    out = text(b)
    folder = Path(args.folder)
    (folder / "budget.json").write_text(json.dumps(b, indent=1) + "\n")
    (folder / "budget.txt").write_text(out)
    sys.stdout.write(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
