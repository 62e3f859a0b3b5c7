"""The command of the bench ``model``: block runs -> error model -> whole circuit.

``python -m arupump.modelbench`` (signoff runs it from the project's root, once per corner, with
SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_CORNER set; SIGNOFF_ILOAD sets the load,
100 uA if unset). Every deck it writes into SIGNOFF_DIR includes SIGNOFF_HEADER (the corner's
models) and SIGNOFF_NETLIST (the cells signoff simulates: the regulator extracted, its divider
included) and runs in ngspice, one thread:

1. pump (benches/model_pump.sp): ctrl, nolclk and pump at the pump's load, then at half of it:
   VRES's mean, Rp and VRES's ripple over one clock period.
2. open loop (benches/model_ol.sp): FB swept; the divider's ratio, the amplifier's balance and
   the input that gives 2.5 V, its gains.
3. closed loop (benches/model_cl.sp): VOUT at the load and at a second load (Rout), the
   rejection VOUT/VRES at the clock's harmonics, and .noise.
4. ripple (benches/model_rip.sp): the closed loop with the pump's ripple, for its mean shift.
5. mismatch (benches/model_mm.sp): MM_SAMPLES closed-loop operating points, fixed seeds 1..N.
6. the whole circuit (benches/rail.sp as it is, from its settled start, window 15-17 us): the
   signed mean of VOUT - 2.5 V over whole clock periods (arupump.post's rail measure) and its
   ripple.

It prints ``name = number`` lines: agreement_mv = |predicted systematic - measured signed mean|,
each term, ripple predicted and measured, the sigmas of the mismatch set (of VOUT, the model's
one sigma, whose 3 sigma is sigma3_mv; of the divider and amplifier parts, their root sum of
squares sigma_rss_mv and their correlation over the set), predicted_error_mv (|systematic| +
3 sigma + half the predicted ripple), the noise estimate; and writes model.json (every figure
and parameter) in SIGNOFF_DIR for make budget. Any failed simulation, missing file or unparsed
line exits 1.
"""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure, model, post
from .waves import WaveError, read_par, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_ILOAD = 100e-6      # A: the model_agreement row has no `at`; the bench's default load
# The whole circuit's window starts at 15 us (the rail bench's window is 2 us long: 15-17 us).
# The rail bench's start is the nominal circuit's settled state; a circuit that settles
# elsewhere (the divider slip: 100 mV away) approaches its own level with the loop's time
# constant, 1/(2 pi f_u) = 2-3.3 us at the corners (f_u 48-84 kHz, run C1), so a window at 3 us
# still missed some 20 % of the distance (model bench runs of 2026-12-25), and the rail bench's
# own 7.5-9.5 us window up to 5 % of it (benches/rail.sp). At 15-17 us a mismatch sample at ss
# keeps under 0.1 % of it (run MB3); the model's agreement is judged in tenths of a millivolt.
T_WIN_WHOLE = "15u"
# The rail bench's parameter line, which the model bench replaces by its own parameters
RAIL_PARAMS = ".param iload=100u t_win=1u\n"
MM_SAMPLES = 40             # block mismatch set, seeds 1..MM_SAMPLES (make mc's N)
F_CLK = 10e6                # Hz: the benches' clock (benches/fixture.spice, model_pump.sp)
NOISE_BAND = (10.0, 1e6)    # Hz: band of the noise estimate (model_cl.sp's .noise)
PUMP_EXTRA = 55e-6          # A: pump load beyond the external load (50 uA sink, 2.5 uA divider,
                            # ~2.5 uA amplifier): the pump block's first load is I + this
SPICE_NUM = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt]?)$", re.I)
SCALE = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
         "meg": 1e6, "g": 1e9, "t": 1e12}


class BenchError(Exception):
    """A block or whole-circuit run failed, or its output cannot be read."""


def spice_number(text):
    """A SPICE number with an optional scale suffix ('100u', '1e-4', '0')."""
    m = SPICE_NUM.match(text.strip())
    if not m:
        raise BenchError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * SCALE[m.group(2).lower()]


def inline(path, subs=(), seen=()):
    """Text of a project deck with its relative .include lines replaced by the files' text
    (recursively); absolute includes are kept. Each (old, new) of subs must occur once in the
    file's own text and is replaced before its includes are read."""
    path = Path(path)
    if path in seen:
        raise BenchError(f"{path}: included in itself")
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    text = path.read_text()
    for old, new in subs:
        if text.count(old) != 1:
            raise BenchError(f"{path}: '{old.strip()}' occurs {text.count(old)} times, expected once")
        text = text.replace(old, new)
    out = []
    for line in text.splitlines():
        m = re.match(r"^\.include\s+(\S+)\s*$", line, re.I)
        if m and not m.group(1).strip('"').startswith("/"):
            out.append(f"* ---- {m.group(1)} (inlined) ----")
            out.append(inline(ROOT / m.group(1).strip('"'), (), seen + (path,)))
            out.append(f"* ---- end of {m.group(1)} ----")
        else:
            out.append(line)
    return "\n".join(out)


def mismatch_header(text, seed):
    """The corner's header with the kit's mismatch on and ngspice's seed set to `seed`."""
    text, n1 = re.subn(r"^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", text, flags=re.M)
    text, n2 = re.subn(r"^\.option seed=\d+\s*$", f".option seed={seed}", text, flags=re.M)
    if n1 != 1 or n2 != 1:
        raise BenchError("header: expected one '.param MC_MM_SWITCH=0' and one '.option seed=N' line")
    return text


class Runner:
    """Writes decks into the run folder and runs ngspice on them."""

    def __init__(self, folder, header, netlist):
        self.folder, self.header, self.netlist = (Path(p).resolve() for p in (folder, header, netlist))
        for p in (self.header, self.netlist):
            if not p.is_file():
                raise BenchError(f"{p}: no such file")

    def deck(self, name, template, params, body_subs=(), header=None):
        """Write NAME.sp: the template's title, the header, the netlist, the parameters and the
        template's body (includes inlined; each (old, new) of body_subs must occur)."""
        title, _, body = inline(ROOT / template, body_subs).partition("\n")
        hdr = f".include {self.header}" if header is None else header
        lines = [title, hdr, f".include {self.netlist}"]
        lines += [f".param {k}={v}" if isinstance(v, str) else f".param {k}={float(v):.12g}"
                  for k, v in params.items()]
        path = self.folder / f"{name}.sp"
        path.write_text("\n".join(lines) + "\n" + body + "\n")
        return path

    def run(self, deck, outputs):
        """ngspice -b on the deck in the run folder; fails on a non-zero exit, an error line in its
        log, or a missing output file."""
        log = deck.with_suffix(".log")
        for out in outputs:
            (self.folder / out).unlink(missing_ok=True)
        with open(log, "w") as f:
            rc = subprocess.run(["ngspice", "-b", str(deck)], cwd=self.folder, stdout=f,
                                stderr=subprocess.STDOUT).returncode
        text = log.read_text(errors="replace")
        bad = [l for l in text.splitlines()
               if re.match(r"^\s*(error|fatal)", l, re.I) or "simulation(s) aborted" in l.lower()
               or "doAnalyses: " in l or "measure fails" in l.lower()]
        if rc != 0 or bad:
            raise BenchError(f"{deck.name}: ngspice failed (exit {rc}): {bad[:3]} (see {log})")
        for out in outputs:
            if not (self.folder / out).is_file():
                raise BenchError(f"{deck.name}: wrote no {out} (see {log})")
        return text


# --- each block run ---------------------------------------------------------------------------

def run_pump(r, iload):
    """Pump block: VRES mean at two loads, Rp, the open-circuit level V0 and one period of ripple."""
    ia = iload + PUMP_EXTRA
    r.run(r.deck("pump", "benches/model_pump.sp", {"ia": ia, "ib": ia / 2}), ["pump.dat", "pump.par"])
    d = read_wrdata(r.folder / "pump.dat", ["vres"])
    p = read_par(r.folder / "pump.par")
    t, v = d["time"], d["vres"]
    period = p.float("period")
    a0, a1, _ = measure.whole_window(p.float("t_a0"), p.float("t_a1"), period)
    b0, b1, _ = measure.whole_window(p.float("t_b0"), p.float("t_b1"), period)
    measure.settled_window(t, v, a0, a1, period, 1e-3, "pump window A")
    measure.settled_window(t, v, b0, b1, period, 1e-3, "pump window B")
    vres_a, vres_b = measure.window_mean(t, v, a0, a1), measure.window_mean(t, v, b0, b1)
    i_a, i_b = p.float("i_a"), p.float("i_b")
    if not i_a > i_b > 0:
        raise BenchError(f"pump: loads {i_a:g} and {i_b:g} A are not two positive, falling loads")
    rp = (vres_b - vres_a) / (i_a - i_b)
    if not rp > 0:
        raise BenchError(f"pump: Rp = {rp:g} ohm is not positive")
    wave = model.fold_period(t, v, a0, a1, period)
    return {"vres_a_v": vres_a, "vres_b_v": vres_b, "i_a_a": i_a, "i_b_a": i_b, "rp_ohm": rp,
            "v0_v": vres_a + rp * i_a, "ripple_a_v": model.peak_to_peak(wave), "wave": wave}


def reg_params(pump, iload):
    return {"v0": pump["v0_v"], "rp": pump["rp_ohm"], "asq": 0.0, "iload": iload}


def run_open_loop(r, pump):
    """Open loop at no external load: divider ratio, balance, the input for 2.5 V, gains."""
    r.run(r.deck("ol", "benches/model_ol.sp", reg_params(pump, 0.0)), ["ol.dat", "bal.dat"])
    cols = ["fb", "vout", "fbd", "vref", "g", "d1"]
    d = read_wrdata(r.folder / "ol.dat", cols, scale="v-sweep")
    b = read_wrdata(r.folder / "bal.dat", ["fb", "g", "d1"], scale="v-sweep")
    return model.open_loop(*(d[c] for c in cols), bal=(b["fb"], b["g"], b["d1"]))


def run_closed_loop(r, pump, iload):
    """Closed loop: VOUT at I and at a second load, rejection at the harmonics, noise."""
    iload2 = 0.0 if iload > 0 else 10e-6
    params = reg_params(pump, iload) | {"iload2": iload2}
    r.run(r.deck("cl", "benches/model_cl.sp", params), ["cl.par", "ac.dat", "noise.dat", "noise2.txt"])
    p = read_par(r.folder / "cl.par")
    mv = lambda key, ref: ref + p.float(key) / 1e3
    ac = read_wrdata(r.folder / "ac.dat", ["hm", "hp"], scale="frequency")
    freqs, h = ac["frequency"], ac["hm"] * np.exp(1j * ac["hp"])
    nd = read_wrdata(r.folder / "noise.dat", ["onoise_spectrum"], scale="frequency")
    return {
        "vout_dc_v": mv("vout_mv", 2.5), "fb_v": mv("fb_mv", 1.2), "vres_v": p.float("vres_v"),
        "ipump_a": p.float("ipump_a"), "iload2_a": iload2, "vout_dc2_v": mv("vout2_mv", 2.5),
        "freqs": freqs, "h": h, "noise_f": nd["frequency"], "noise_s": nd["onoise_spectrum"],
        "noise2": read_noise_summary(r.folder / "noise2.txt"),
    }


def run_ripple(r, pump, cl, iload):
    """The closed loop with the pump's ripple at the regulator's pump load: VOUT's mean shift."""
    scale = cl["ipump_a"] / pump["i_a_a"]
    vpp = pump["ripple_a_v"] * scale
    # square wave of +-asq at 20 MHz through Rp into 100 pF: VRES's ripple p-p = asq*25 ns/(Rp*C)
    asq = vpp * pump["rp_ohm"] * 100e-12 / 25e-9
    params = reg_params(pump, iload) | {"asq": asq, "vres_ic": cl["vres_v"]}
    r.run(r.deck("rip", "benches/model_rip.sp", params), ["rip.dat", "rip.par"])
    d = read_wrdata(r.folder / "rip.dat", ["vout", "vres"])
    p = read_par(r.folder / "rip.par")
    a, b, _ = measure.whole_window(p.float("t0"), p.float("t1"), p.float("period"))
    measure.settled_window(d["time"], d["vout"], a, b, p.float("period"), 0.5e-3, "ripple run")
    return {"vout_rip_mean_v": measure.window_mean(d["time"], d["vout"], a, b),
            "vres_rip_pp_v": measure.window_max(d["time"], d["vres"], a, b)
            - measure.window_min(d["time"], d["vres"], a, b)}


def run_mismatch(r, pump, iload, n=MM_SAMPLES):
    """Closed-loop operating points with mismatch, seeds 1..n: [(vout, fb, vref)]."""
    base = r.header.read_text()
    samples = []
    for seed in range(1, n + 1):
        hdr = r.folder / f"header_mm{seed}.spice"
        hdr.write_text(mismatch_header(base, seed))
        deck = r.deck(f"mm{seed}", "benches/model_mm.sp", reg_params(pump, iload),
                      header=f".include {hdr}")
        r.run(deck, ["mm.par"])
        p = read_par(r.folder / "mm.par")
        samples.append(tuple(ref + p.float(k) / 1e3 for k, ref in
                             (("vout_mv", 2.5), ("fb_mv", 1.2), ("vref_mv", 1.2))))
    return samples


def read_noise_summary(path):
    """{vector: value} of ngspice's ``print all`` in the noise2 plot: ``name = value`` lines."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    out = {}
    for n, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        s = line.strip()
        if not s:
            continue
        name, eq, value = (x.strip() for x in s.partition("="))
        try:
            out[name] = float(value)
        except ValueError:
            raise BenchError(f"{path}:{n}: not a 'name = number' line: {s!r}") from None
        if not eq or not name:
            raise BenchError(f"{path}:{n}: not a 'name = number' line: {s!r}")
    if "onoise_total" not in out:
        raise BenchError(f"{path}: no onoise_total")
    return out


def noise_figures(f, s, summary, band=NOISE_BAND):
    """Output noise (V rms) over the band, integrated from the density s (V/sqrt(Hz)) at f, and
    the part of the regulator's res_high_po units (divider and Rz) from ngspice's summary:
    the root of the sum of their squares. Fails on a density or part that is not positive and
    finite (the kit gives a fully-on g5v0d10v5 switch negative noise), on a spectrum that misses
    the band, on a total that disagrees with ngspice's, and on resistors that make no noise."""
    f, s = np.asarray(f, float), np.asarray(s, float)
    if np.any(~np.isfinite(s)) or np.any(s <= 0):
        raise BenchError("noise: a density that is not positive and finite (a fully-on switch?)")
    if f[0] > band[0] * 1.001 or f[-1] < band[1] * 0.999:
        raise BenchError(f"noise: spectrum spans {f[0]:g}-{f[-1]:g} Hz, band is {band[0]:g}-{band[1]:g} Hz")
    total = math.sqrt(np.trapezoid(s ** 2, f))
    bad = [k for k, v in summary.items() if k.startswith("onoise_total") and not (math.isfinite(v) and v >= 0)]
    if bad:
        raise BenchError(f"noise: parts that are not finite and >= 0: {bad[:3]}")
    if abs(total - summary["onoise_total"]) > 0.05 * summary["onoise_total"]:
        raise BenchError(f"noise: integral {total:g} V against ngspice's onoise_total {summary['onoise_total']:g} V")
    res = [v for k, v in summary.items() if re.match(r"^onoise_total_r\.xreg\..*\.(rbody|rhead)$", k)]
    if not res:
        raise BenchError("noise: no res_high_po unit of the regulator in ngspice's summary")
    res_rms = math.sqrt(sum(v * v for v in res))
    if not res_rms > 0:
        raise BenchError(f"noise: the regulator's {len(res)} res_high_po parts make no noise")
    return total, res_rms, len(res)


# --- the whole circuit ------------------------------------------------------------------------

def run_whole(r, iload):
    """benches/rail.sp at this corner and load, from its own settled start (benches/start.spice,
    the nominal circuit's state, independent of the model), its window at T_WIN_WHOLE: its
    figures from arupump.post's rail measure."""
    deck = r.deck("rail", "benches/rail.sp", {"iload": iload, "t_win": T_WIN_WHOLE},
                  body_subs=[(RAIL_PARAMS, "")])
    r.run(deck, ["rail.dat", "rail.par", "start.par"])
    figs, _ = post.figures("rail", r.folder)
    return figs


def fmt(v):
    return post.fmt(v)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as e:
        print(f"arupump.modelbench: FAIL: {e.args[0]} is not set", file=sys.stderr)
        return 1
    try:
        iload = spice_number(os.environ["SIGNOFF_ILOAD"]) if os.environ.get("SIGNOFF_ILOAD") else DEFAULT_ILOAD
        r = Runner(folder, header, netlist)
        pump = run_pump(r, iload)
        ol = run_open_loop(r, pump)
        cl = run_closed_loop(r, pump, iload)
        rip = run_ripple(r, pump, cl, iload)
        samples = run_mismatch(r, pump, iload)
        s_div, s_off, s_vout = model.mismatch_sigmas(samples)
        params = dict(ol) | {"iload_a": iload, "vout_dc_v": cl["vout_dc_v"], "iload2_a": cl["iload2_a"],
                             "vout_dc2_v": cl["vout_dc2_v"], "vout_rip_mean_v": rip["vout_rip_mean_v"],
                             "sigma_div_v": s_div, "sigma_off_v": s_off, "sigma_vout_v": s_vout}
        wave = pump["wave"] * cl["ipump_a"] / pump["i_a_a"]
        ripple_pred = model.ripple_through(wave, F_CLK, cl["freqs"], cl["h"])
        figs = model.evaluate(params, ripple_pred)
        noise, noise_res, n_res = noise_figures(cl["noise_f"], cl["noise_s"], cl["noise2"])
        whole = run_whole(r, iload)
    except (BenchError, model.ModelError, WaveError, measure.MeasureError, OSError) as e:
        print(f"arupump.modelbench: FAIL: {e}", file=sys.stderr)
        return 1
    measured_mv = (whole["vout_v"] - model.VNOM) * 1e3
    out = {
        "agreement_mv": abs(figs["systematic_mv"] - measured_mv),
        "measured_mv": measured_mv,
        **{k: figs[k] for k in figs if k.startswith("term_")},
        "systematic_mv": figs["systematic_mv"],
        "sigma_divider_mv": figs["sigma_divider_mv"],
        "sigma_offset_mv": figs["sigma_offset_mv"],
        "sigma_vout_mv": figs["sigma_vout_mv"],
        "sigma3_mv": figs["sigma3_mv"],
        "sigma_rss_mv": figs["sigma_rss_mv"],
        "parts_correlation": figs["parts_correlation"],
        "ripple_pred_mv": figs["ripple_pred_mv"],
        "ripple_meas_mv": whole["ripple_mv"],
        "predicted_error_mv": figs["predicted_error_mv"],
        "noise_uvrms": noise * 1e6,
        "noise_res_uvrms": noise_res * 1e6,
        "loop_gain_db": figs["loop_gain_db"],
        "rout_ohm": figs["rout_ohm"],
        "rp_ohm": pump["rp_ohm"],
        "vres_ripple_mv": pump["ripple_a_v"] * cl["ipump_a"] / pump["i_a_a"] * 1e3,
        "rejection_db": 20 * math.log10(abs(cl["h"][1])),     # VOUT/VRES at 20 MHz
    }
    record = {
        "corner": corner, "iload_a": iload, "figures": out,
        "parameters": {k: float(v) for k, v in params.items()},
        "pump": {k: float(v) for k, v in pump.items() if k != "wave"},
        "noise_band_hz": list(NOISE_BAND), "noise_res_parts": n_res,
        "mismatch_samples": [list(map(float, s)) for s in samples],
        "whole_circuit": {k: float(v) for k, v in whole.items()},
    }
    (folder / "model.json").write_text(json.dumps(record, indent=1) + "\n")
    for k, v in out.items():
        print(f"{k} = {fmt(v)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
