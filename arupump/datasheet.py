"""The datasheet: ``python -m arupump.datasheet [options] --out doc/datasheet.md``.

Reads what the sign-off and the make targets left, and writes one Markdown file:

- RUN/spec/values.csv, RUN/spec/table.md and RUN/report.json of the last
  ``signoff run signoff/arupump.toml`` (RUN = build/signoff/arupump) and the same of
  ``signoff run signoff/regulator.toml`` (the drawn core alone);
- the error budget of ``make budget`` (build/budget/CORNER/budget.json);
- the mismatch histogram of ``make mc`` (build/mc/mc.txt);
- the crossings table (the README's block between its crossings markers);
- doc/design_notes.md, doc/curves.json (the curves of ``make curves``), the pins of
  cells/arupump.spice, the corners and rows of the locked limits and signoff/pending.

Supply rejection: the supply_rejection row of each configuration that holds one (a project
row; signoff/arupump.toml must): the worst tone (psr_db, psr_worst_khz) at each corner and
load of the row and, per tone, the least VDD -> VOUT attenuation and the greatest VDD -> VRES
gain over them, read from the post.log of each run folder of the row's bench in the same run
(arupump.curves.supply_run: the tones of its psr.par); for the whole circuit also
doc/supply_rejection.png, whose entry in doc/curves.json must hold the sha256 of each of those
post.logs (the plot is of the same runs).  A run missing at a point of the row fails unless
signoff/pending lists the row; a missing figure or tone, or a garbled post.log, fails.

Electrical characteristics: for each row of the limits and each of its load points, the
minimum, typical (the tt corner) and maximum over the corners where the row is set, the
limit, signoff's status from table.md, the netlists simulated (read from the runs'
cells.spice) and the run (command, date, commit); beside them, the figures that the post
scripts printed in the same runs and no row judges (post.log of each run folder).  A row with no value at one of its
corners fails, unless signoff/pending lists it (NAME:spec:ROW): then it is printed as open
with the pending reason.  A missing input, an unparsed line of values.csv, a row that the
limits do not know, a budget key missing or not a number: exit 1, naming it, and nothing is
written.
"""

import argparse
import csv
import datetime
import fnmatch
import hashlib
import itertools
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from . import crossings, curves
from .waves import WaveError, read_figures

GENERATOR = "arupump/datasheet.py"
VALUES_HEAD = ["row", "where", "value", "unit", "netlist"]
TABLE_HEAD = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
NETLISTS = {"layout", "schematic", "configured"}   # configured: a command bench
SAMPLES = re.compile(r"^(.*?),\s*(mean|sigma|sigma/mean|3sigma) of (\d+) samples$")
EXTRACTED = re.compile(r"^\* (\w+), extracted by (.+?)\s*$", re.M)
CROSSINGS = ("<!-- crossings:begin -->", "<!-- crossings:end -->")
BUDGET_KEYS = {"corner": str, "load": str, "source": str, "run": str, "terms": list,
               "total_systematic_mv": float, "total_3sigma_mv": float, "worst_mv": float,
               "sigma_vout_mv": float, "rss_3sigma_mv": float, "parts_correlation": float,
               "mismatch_n": float, "limit_mv": float, "ripple_pred_mv": float, "noise_uvrms": float,
               "noise_band_hz": None}
MC_LINES = ("N", "within +-50 mV", "mean", "sigma", "worst")

# The pins of cells/arupump.spice, in its port order: (direction, what it is).  The
# generator fails if the subcircuit's ports differ, so that this list cannot go stale.
PINS = {
    "VDD": ("supply", "core supply, 1.62 to 1.98 V"),
    "VSS": ("supply", "ground"),
    "CLK": ("input", "10 MHz clock, 1.8 V CMOS"),
    "EN": ("input", "enable, active high, asynchronous, 1.8 V CMOS"),
    "IBIAS": ("input", "2 uA bias current in, into a diode-connected NMOS (0.72-0.93 V, op points)"),
    "VREF": ("input", "1.2 V reference (from a 10 kohm source in the benches)"),
    "VOUT": ("output", "regulated 2.5 V, 0 to 100 uA; 500 pF MIM decoupling on the rail"),
    "VRES": ("output", "doubler reservoir (about 2 VDD), brought out for test"),
    "FBD": ("output", "divider tap, 12/25 of VOUT; tie to FB"),
    "FB": ("input", "amplifier feedback input; tie to FBD"),
}

ABOUT = """\
arupump is a regulated 2.5 V charge-pump supply for the pixel reset and transfer-gate
drivers of a CMOS image sensor, in SKY130 (sky130A), delivered as analog IP. From the
1.62 to 1.98 V core supply a cross-coupled voltage doubler (two 40 pF flying capacitors, a
100 pF reservoir, clocked at 10 MHz) charges the reservoir VRES, and a two-stage
Miller-compensated post-regulator, whose second stage is the PMOS pass device, holds VOUT
at 2.5 V from 0 to 100 uA with 500 pF of MIM decoupling. A res_high_po nulling resistor in
series with the Miller capacitor is set to 1/gm of the pass device at the 52.5 uA minimum
load (a 50 uA sink and the divider): it cancels the right-half-plane zero there and moves
it into the left half-plane at heavier load. The enable logic is SystemVerilog mapped to
sky130_fd_sc_hd cells; the regulator core (amplifier, pass device, Rz, Cc and the divider)
is drawn and extracted."""

CONDITIONS = [
    ("VDD", "1.62", "1.80", "1.98", "V", "core supply"),
    ("Temperature", "-40", "27", "85", "C", "junction"),
    ("Load on VOUT", "0", "-", "100", "uA", "beside the internal 50 uA minimum-load sink"),
    ("Decoupling on VOUT", "-", "500", "-", "pF", "cap_mim_m3_1, as in the benches"),
    ("CLK frequency", "-", "10", "-", "MHz", "bench clock through 100 ohm, 1 ns edges"),
    ("IBIAS", "-", "2", "-", "uA", "into the bias diode"),
    ("VREF", "-", "1.2", "-", "V", "through 10 kohm in the benches"),
]

# bench -> what it simulates (the netlists of each run are read from its cells.spice)
BENCHES = {
    "rail": "whole circuit, VOUT over whole clock periods",
    "step": "whole circuit, 10 -> 100 -> 10 uA load steps",
    "startup": "whole circuit from rest, EN rising",
    "dropout": "whole circuit, VDD removed for 9 and 30 us and restored with EN tied to VDD",
    "loop": "whole circuit, tones injected at FB (transient), loop gain by DFT; supply tones on VDD",
    "pump": "ctrl, nolclk and pump, open loop (no regulator)",
    "reg": "drawn regulator alone, bias from its schematic, pump stand-in",
    "psr": "drawn regulator alone, supply tones on VDD and twice them on a pump stand-in",
    "model": "error model against the whole circuit",
    "ctrl_bench": "ctrl's self-checking bench, RTL in Icarus",
    "ctrl_reset": "ctrl's reset test, RTL in Icarus",
    "ctrl_flow": "ctrl through the stock OpenROAD flow (sky130hd), timed at its slow and fast corners",
}


# benches whose post script prints figures into each run's post.log (the others print theirs
# in run.log, and only their rows' figures are shown); the supply benches' per-tone figures
# (psr_<f>_db, vres_<f>_db) and psr_worst_khz are shown in the supply rejection section instead
POST_BENCHES = ("rail", "step", "startup", "dropout", "loop", "pump", "reg", "psr")
# configuration -> the bench of its supply_rejection row (the section reads its runs)
SUPPLY_BENCHES = {"arupump": "loop", "regulator": "psr"}
UNITS = {"mv": "mV", "v": "V", "ma": "mA", "us": "us", "pc": "pC", "kohm": "kohm", "deg": "deg",
         "khz": "kHz", "db": "dB"}


class DatasheetError(Exception):
    """An input is missing or cannot be read."""


# ---- small readers ------------------------------------------------------------------------

def need(path, what):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file ({what})")
    return path


def finite(text, where):
    try:
        v = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(v):
        raise DatasheetError(f"{where}: {text!r} is not finite")
    return v


def read_limits(path):
    """(corners [dict], typical corner name, rows [dict]) of a limits file."""
    path = need(path, "the locked limits")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as e:
        raise DatasheetError(f"{path}: {e}") from None
    corners = data.get("corner") or []
    rows = data.get("spec") or []
    if not corners or not rows:
        raise DatasheetError(f"{path}: no [[corner]] or no [[spec]]")
    typical = [c["name"] for c in corners if c.get("process") == "tt"]
    if len(typical) != 1:
        raise DatasheetError(f"{path}: {len(typical)} corners of process tt, need one")
    return corners, typical[0], rows


def points(row, corner_names):
    """[(corner, at)] where a row is set: its corners (or all) times every `at` combination.
    `at` is a tuple of (key, value) pairs, sorted by key."""
    corners = row.get("corners") or corner_names
    at = row.get("at") or {}
    keys = sorted(at)
    lists = [at[k] if isinstance(at[k], list) else [at[k]] for k in keys]
    combos = [tuple(zip(keys, (str(v) for v in vals))) for vals in itertools.product(*lists)]
    return [(c, a) for c in corners for a in combos]


def parse_where(text, where):
    """(corner, at, statistic) from values.csv's 'where': 'CORNER k=v ...[, mean of N samples]'."""
    stat = None
    m = SAMPLES.match(text)
    if m:
        text, stat = m.group(1), f"{m.group(2)} of {m.group(3)} samples"
    parts = text.split()
    if not parts:
        raise DatasheetError(f"{where}: empty 'where'")
    at = []
    for p in parts[1:]:
        k, eq, v = p.partition("=")
        if not eq or not k or not v:
            raise DatasheetError(f"{where}: {p!r} in 'where' is not key=value")
        at.append((k, v))
    return parts[0], tuple(sorted(at)), stat


def read_values(path, known_rows):
    """{(row, corner, at): (value, unit, netlist, statistic)} of a values.csv."""
    path = need(path, "signoff's values of the last run")
    out = {}
    with path.open(newline="") as f:
        lines = list(csv.reader(f))
    if not lines or lines[0] != VALUES_HEAD:
        raise DatasheetError(f"{path}:1: header must be {','.join(VALUES_HEAD)}")
    for n, fields in enumerate(lines[1:], 2):
        where = f"{path}:{n}"
        if len(fields) != len(VALUES_HEAD):
            raise DatasheetError(f"{where}: {len(fields)} fields, need {len(VALUES_HEAD)}")
        row, place, value, unit, netlist = fields
        if row not in known_rows:
            raise DatasheetError(f"{where}: row {row!r} is not in the limits")
        if netlist not in NETLISTS:
            raise DatasheetError(f"{where}: netlist {netlist!r} is not one of {sorted(NETLISTS)}")
        corner, at, stat = parse_where(place, where)
        key = (row, corner, at)
        if key in out:
            raise DatasheetError(f"{where}: a second value for {row} at {place}")
        out[key] = (finite(value, where), unit, netlist, stat)
    return out


def read_table(path):
    """{row label: status} of signoff's table.md."""
    path = need(path, "signoff's table of the last run")
    lines = [ln for ln in path.read_text().splitlines() if ln.strip()]
    if len(lines) < 2:
        raise DatasheetError(f"{path}: no table")
    # a cell may hold an escaped pipe (\|), as signoff writes a row's about text
    cells = lambda ln: [c.strip().replace("\\|", "|")  # noqa: E731
                        for c in re.split(r"(?<!\\)\|", ln.strip().strip("|"))]
    if cells(lines[0]) != TABLE_HEAD:
        raise DatasheetError(f"{path}:1: header must be {' | '.join(TABLE_HEAD)}")
    out = {}
    for n, ln in enumerate(lines[2:], 3):
        c = cells(ln)
        if len(c) != len(TABLE_HEAD):
            raise DatasheetError(f"{path}:{n}: {len(c)} cells, need {len(TABLE_HEAD)}")
        out[c[0]] = c[-1]
    return out


def read_pending(path):
    """[(key, reason)] of signoff/pending."""
    path = need(path, "the list of open items")
    out = []
    for n, ln in enumerate(path.read_text().splitlines(), 1):
        s = ln.strip()
        if not s or s.startswith("#"):
            continue
        key, _, reason = s.partition(" ")
        if not reason.strip():
            raise DatasheetError(f"{path}:{n}: {key!r} has no reason")
        out.append((key, reason.strip()))
    return out


def pending_reason(pending, name, row):
    for key, reason in pending:
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatch(name, parts[0]) \
                and fnmatch.fnmatch(row, parts[2]):
            return reason
    return None


def git(root, *args):
    r = subprocess.run(["git", "-C", str(root), *args], capture_output=True)
    if r.returncode:
        raise DatasheetError(f"git {' '.join(args)}: {r.stderr.decode(errors='replace').strip()}")
    return r.stdout


def run_identity(folder, name, root):
    """(command, date, commit, verdict, report) of a signoff run folder.

    The commit is HEAD, after every input of the run that git tracks (report.json's
    'inputs', by sha256) is found equal to HEAD's copy; one that differs fails."""
    report_path = need(Path(folder) / "report.json", f"signoff's report of {name}")
    try:
        report = json.loads(report_path.read_text())
    except json.JSONDecodeError as e:
        raise DatasheetError(f"{report_path}: {e}") from None
    for key in ("verdict", "inputs"):
        if key not in report:
            raise DatasheetError(f"{report_path}: no {key!r}")
    head = git(root, "rev-parse", "--short=12", "HEAD").decode().strip()
    tracked = set(git(root, "ls-files", "-z").decode().split("\0"))
    compared = 0
    for rel, digest in sorted(report["inputs"].items()):
        if rel not in tracked:
            continue
        blob = git(root, "show", f"HEAD:{rel}")
        if hashlib.sha256(blob).hexdigest() != digest:
            raise DatasheetError(f"{report_path}: the run's {rel} differs from commit {head}'s; "
                                 f"rerun signoff run signoff/{name}.toml (or make datasheet after "
                                 f"rm -rf {folder})")
        compared += 1
    if not compared:
        raise DatasheetError(f"{report_path}: no input of the run is tracked by git; can't name its commit")
    when = datetime.datetime.fromtimestamp(report_path.stat().st_mtime, datetime.timezone.utc)
    command = f"signoff run signoff/{name}.toml" + (" --release" if report.get("release") else "")
    commit = f"{head} ({compared} tracked inputs equal to that commit's)"
    return command, when.strftime("%Y-%m-%d %H:%M UTC"), commit, report["verdict"], report


def bench_netlists(spec_folder, bench):
    """Which cells the runs of a bench took extracted, from their cells.spice."""
    folder = Path(spec_folder) / bench
    runs = sorted(p for p in folder.iterdir() if p.is_dir()) if folder.is_dir() else []
    if not runs:
        raise DatasheetError(f"{folder}: no run folder of bench {bench}")
    found = set()
    for run in runs:
        path = need(run / "cells.spice", f"the netlists of a {bench} run")
        found.add(tuple(sorted(f"{n} ({tool})" for n, tool in EXTRACTED.findall(path.read_text(errors="replace")))))
    if len(found) != 1:
        raise DatasheetError(f"{folder}: its runs took different netlists: {sorted(found)}")
    ex = found.pop()
    return ("extracted: " + ", ".join(ex) + "; the rest schematic") if ex else "schematic"


# ---- the characteristics -----------------------------------------------------------------

def fmt(v):
    if v is None:
        return "-"
    if v == 0:
        return "0"
    return f"{v:.4g}" if 1e-3 <= abs(v) < 1e5 else f"{v:.3e}"


def hz(f):
    for scale, unit in ((1e9, "GHz"), (1e6, "MHz"), (1e3, "kHz")):
        if abs(f) >= scale:
            return f"{f / scale:g} {unit}"
    return f"{f:g} Hz"


def fmt_at(at):
    if not at:
        return "-"
    out = []
    for k, v in at:
        if k == "iload":
            m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]?)", v)
            if m and m.group(2) in ("", "u"):
                num = float(m.group(1)) * (1 if m.group(2) == "u" else 1e6)
                out.append(f"{num:g} uA")
                continue
        out.append(f"{k}={v}")
    return ", ".join(out)


def limit_text(row):
    """The row's bounds as text (crossings.limit_text); a row with neither min nor max fails."""
    text = crossings.limit_text(row)
    if not text:
        raise DatasheetError(f"row {row['name']}: no min or max in the limits")
    return text


def project_rows(config):
    """The [[spec]] rows that a configuration adds to its locked limits (the project's own rows),
    each marked project = True."""
    path = need(config, "the sign-off configuration")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as e:
        raise DatasheetError(f"{path}: {e}") from None
    return [dict(r, project=True) for r in data.get("spec") or []]


def characteristics(name, limits, values_path, table_path, pending, root, config=None):
    """The lines of one configuration's table, and the run that made it: the locked rows, then
    the configuration's own (project) rows."""
    corners, typical, rows = read_limits(limits)
    if config is not None:
        rows = rows + project_rows(config)
    corner_names = [c["name"] for c in corners]
    known = {r["name"]: r for r in rows}
    values = read_values(values_path, known)
    status = read_table(table_path)
    folder = Path(values_path).parent.parent
    command, date, commit, verdict, report = run_identity(folder, name, root)
    lines = []
    sources = {}
    for row in rows:
        rname = row["name"]
        bench = row["figure"].split(".")[0]
        label = row.get("about", rname)
        unit = row.get("unit", "")
        reason = pending_reason(pending, name, rname)
        by_at = {}
        for corner, at in points(row, corner_names):
            by_at.setdefault(at, []).append(corner)
        for at, cs in by_at.items():
            got = {c: values.get((rname, c, at)) for c in cs}
            missing = [c for c, v in got.items() if v is None]
            if missing:
                if reason is None:
                    raise DatasheetError(f"{values_path}: row {rname} has no value at "
                                         f"{', '.join(missing)} {fmt_at(at)} and is not on signoff/pending")
                lines.append([rname + (" (stretch)" if row.get("stretch") else ""), label, fmt_at(at),
                              "-", "-", "-", unit, limit_text(row), f"open: {reason}", "-"])
                continue
            vals = [v[0] for v in got.values()]
            units = {v[1] for v in got.values()}
            if units != {unit}:
                raise DatasheetError(f"{values_path}: row {rname}: unit {sorted(units)} against the limits' {unit!r}")
            if label not in status:
                raise DatasheetError(f"{table_path}: no line for row {rname} ({label!r})")
            stat = {v[3] for v in got.values()} - {None}
            if bench not in BENCHES:
                raise DatasheetError(f"row {rname}: bench {bench!r} is not described in {GENERATOR}")
            kinds = {v[2] for v in got.values()}
            if bench not in sources:
                sources[bench] = (f"{BENCHES[bench]} (a command bench)" if kinds == {"configured"}
                                  else bench_netlists(folder / "spec", bench))
            typ = got[typical][0] if typical in got else None
            cond = fmt_at(at) + (f"; {', '.join(sorted(stat))}" if stat else "")
            st = status[label] + (f" (signoff/pending: {reason})" if reason else "")
            lines.append([rname + (" (stretch)" if row.get("stretch") else "")
                          + (" (project row)" if row.get("project") else ""), label, cond,
                          fmt(min(vals)), fmt(typ), fmt(max(vals)), unit, limit_text(row), st,
                          f"{bench}: {sources[bench]}"])
    others = other_figures(folder / "spec", corner_names, typical, {r["figure"] for r in rows})
    run = {"command": command, "date": date, "commit": commit, "verdict": verdict,
           "corners": corner_names, "typical": typical, "report": report, "others": others,
           "folder": folder, "status": status, "rows": known, "sources": sources}
    return lines, run


def read_post(path):
    """{name: value} of a post.log, read as every other reader of the project reads it
    (waves.read_figures: 'name = number' lines and '#' notes, nothing else)."""
    path = need(path, "a run's figures (its post script did not finish)")
    try:
        return read_figures(path)
    except WaveError as e:
        raise DatasheetError(str(e)) from None


def other_figures(spec_folder, corner_names, typical, row_figures):
    """Lines (bench, figure, load, min, typ, max, unit) of the figures that the post scripts
    printed beside the rows' own, over the corners of each bench's runs; mismatch samples
    are left to the mismatch row."""
    found = {}
    for bench in POST_BENCHES:
        folder = Path(spec_folder) / bench
        if not folder.is_dir():
            continue
        for run in sorted(p for p in folder.iterdir() if p.is_dir()):
            if re.search(r"_sample_\d+$", run.name):
                continue
            corner = next((c for c in corner_names if run.name == c or run.name.startswith(c + "_")), None)
            if corner is None:
                raise DatasheetError(f"{run}: the folder names no corner of the limits")
            m = re.search(r"_iload_([^_]+)$", run.name)
            load = m.group(1) if m else ""
            if load and re.fullmatch(r"0(\.0*)?", load):
                load = "0"
            for name, value in read_post(run / "post.log").items():
                if f"{bench}.{name}" in row_figures or (bench in SUPPLY_BENCHES.values() and (
                        curves.TONE_FIGURE.match(name) or name == "psr_worst_khz")):
                    continue        # a row's, or in the supply rejection section
                found.setdefault((bench, name, load), {})[corner] = value
    lines = []
    def order(item):
        (bench, name, load), _ = item
        m = re.fullmatch(r"([0-9.]+)(u?)", load)
        return bench, name, (float(m.group(1)) * (1 if m.group(2) else 1e6)) if m else -1.0, load

    for (bench, name, load), by_corner in sorted(found.items(), key=order):
        stem, _, suffix = name.rpartition("_")
        unit = UNITS.get(suffix.lower(), "") if stem else ""
        vals = list(by_corner.values())
        where = fmt_at((("iload", load),)) if load else "-"
        lines.append([bench, name, where, fmt(min(vals)), fmt(by_corner.get(typical)), fmt(max(vals)), unit,
                      ", ".join(c for c in corner_names if c in by_corner)])
    return lines


# ---- supply rejection --------------------------------------------------------------------

def supply(name, run, pending, values_path):
    """The supply_rejection row of a configuration and its runs: None where the configuration
    holds no such row, else {row, bench, runs [(corner, at, SupplyRun or None)], reason}.  A
    point without its run folder fails unless signoff/pending lists the row."""
    row = run["rows"].get(curves.SUPPLY_ROW)
    if row is None:
        return None
    bench = SUPPLY_BENCHES.get(name)
    if bench is None or row["figure"] != f"{bench}.psr_db":
        raise DatasheetError(f"row {row['name']} of {name}: figure {row['figure']!r}, the section reads "
                             f"{bench}.psr_db ({GENERATOR})")
    reason = pending_reason(pending, name, row["name"])
    base = Path(run["folder"]) / "spec" / bench
    out = []
    for corner, at in points(row, run["corners"]):
        load = dict(at).get("iload")
        if load is None:
            raise DatasheetError(f"row {row['name']} of {name}: no iload in its 'at'")
        try:
            folder = curves.point_folder(base, corner, load)
            if folder is None and reason is None:
                raise DatasheetError(f"{base}: no run folder of {corner} at {fmt_at(at)} for row "
                                     f"{row['name']}, which signoff/pending does not list; rerun "
                                     f"`signoff run signoff/{name}.toml`")
            out.append((corner, at, None if folder is None else curves.supply_run(folder, corner, load)))
        except curves.CurveError as e:
            raise DatasheetError(str(e)) from None
    got = [r for _, _, r in out if r is not None]
    for r in got[1:]:
        if r.freq_khz.tolist() != got[0].freq_khz.tolist():
            raise DatasheetError(f"{r.folder}: tones {r.freq_khz.tolist()} kHz differ from "
                                 f"{got[0].folder}'s {got[0].freq_khz.tolist()} kHz")
    return {"row": row, "bench": bench, "runs": out, "reason": reason}


def supply_tables(s):
    """The worst tone per corner and load, and per tone the least attenuation and the greatest
    VRES gain over the runs, with where."""
    worst = []
    for corner, at, r in s["runs"]:
        if r is None:
            worst.append([corner, fmt_at(at), "-", "-", f"open: {s['reason']}"])
        else:
            worst.append([corner, fmt_at(at), fmt(r.worst_db), fmt(r.worst_khz), r.folder.name])
    got = [(corner, at, r) for corner, at, r in s["runs"] if r is not None]
    tones = []
    for i, f in enumerate(got[0][2].freq_khz if got else []):
        c_a, at_a, r_a = min(got, key=lambda x: x[2].att_db[i])
        c_v, at_v, r_v = max(got, key=lambda x: x[2].vres_db[i])
        tones.append([f"{f:g}", fmt(r_a.att_db[i]), f"{c_a}, {fmt_at(at_a)}",
                      fmt(r_v.vres_db[i]), f"{c_v}, {fmt_at(at_v)}"])
    return worst, tones


def supply_curve(curves_list, s, path):
    """The entry of doc/supply_rejection.png, which must be the plot of the runs in `s`."""
    entries = [c for c in curves_list if Path(c["png"]).name == curves.SUPPLY_PNG]
    if len(entries) != 1:
        raise DatasheetError(f"{path}: {len(entries)} entries for {curves.SUPPLY_PNG}, need one; run make curves")
    digests = entries[0].get("post_logs")
    if not isinstance(digests, dict):
        raise DatasheetError(f"{path}: {curves.SUPPLY_PNG} has no post_logs; run make curves")
    for _, _, r in s["runs"]:
        if r is not None and digests.get(r.folder.name) != r.digest:
            raise DatasheetError(f"{path}: {curves.SUPPLY_PNG} was not plotted from {r.folder}/post.log "
                                 "(its sha256 differs or is absent); run make curves after the sign-off")
    return entries[0]


# ---- other inputs ------------------------------------------------------------------------

def read_pins(path):
    path = need(path, "the top level's netlist")
    m = re.search(r"(?im)^\.subckt\s+arupump\s+(.*)$", path.read_text())
    if not m:
        raise DatasheetError(f"{path}: no .subckt arupump line")
    ports = m.group(1).split()
    if ports != list(PINS):
        raise DatasheetError(f"{path}: ports {' '.join(ports)} differ from the datasheet's pin list "
                             f"{' '.join(PINS)} ({GENERATOR})")
    return ports


def read_budget(path):
    path = need(path, "the error budget of make budget")
    try:
        b = json.loads(path.read_text())
    except json.JSONDecodeError as e:
        raise DatasheetError(f"{path}: {e}") from None
    if not isinstance(b, dict):
        raise DatasheetError(f"{path}: not a JSON object")
    for key, kind in BUDGET_KEYS.items():
        if key not in b:
            raise DatasheetError(f"{path}: no key {key!r}")
        v = b[key]
        if kind is float:
            if isinstance(v, bool) or not isinstance(v, (int, float)):
                raise DatasheetError(f"{path}: {key} = {v!r} is not a number")
            b[key] = finite(v, f"{path}: {key}")
        elif key == "noise_band_hz":
            # [low, high] in Hz, or the upper edge alone
            band = v if isinstance(v, list) else [v]
            if len(band) not in (1, 2) or any(isinstance(x, bool) or not isinstance(x, (int, float))
                                              for x in band):
                raise DatasheetError(f"{path}: noise_band_hz = {v!r} is not [low, high] or high, in Hz")
            b[key] = [finite(x, f"{path}: noise_band_hz") for x in band]
        elif key in ("source", "run") and isinstance(v, dict):
            b[key] = "; ".join(f"{k}: {x}" for k, x in v.items())
        elif not isinstance(v, kind) or (kind is str and not v.strip()):
            raise DatasheetError(f"{path}: {key} = {v!r} is not a {kind.__name__}")
    if not b["terms"]:
        raise DatasheetError(f"{path}: no terms")
    for i, t in enumerate(b["terms"]):
        if not isinstance(t, dict) or not isinstance(t.get("name"), str):
            raise DatasheetError(f"{path}: term {i} has no name")
        for key in ("systematic_mv", "sigma3_mv"):
            if key not in t:
                raise DatasheetError(f"{path}: term {t['name']!r} has no {key}")
            if isinstance(t[key], bool) or not isinstance(t[key], (int, float)):
                raise DatasheetError(f"{path}: term {t['name']!r}: {key} = {t[key]!r} is not a number")
            t[key] = finite(t[key], f"{path}: term {t['name']} {key}")
    return b


def read_mc(path, doc_png):
    """make mc's text; its plot beside it must be the one in doc/ (make mc-png copies it)."""
    path = need(path, "the mismatch histogram of make mc")
    text = path.read_text()
    for label in MC_LINES:
        if not re.search(rf"(?m)^{re.escape(label)}\s+\S", text):
            raise DatasheetError(f"{path}: no line {label!r}")
    png = need(path.parent / "mc_histogram.png", "the plot of the same make mc run")
    if png.read_bytes() != need(doc_png, "the histogram in the docs").read_bytes():
        raise DatasheetError(f"{doc_png} is not the plot of {path}'s run ({png}); run make mc-png")
    return text.rstrip("\n")


def read_crossings(path):
    path = need(path, "the README with the crossings table")
    text = path.read_text()
    a, b = CROSSINGS
    if text.count(a) != 1 or text.count(b) != 1 or text.index(a) > text.index(b):
        raise DatasheetError(f"{path}: need one {a} ... {b} block")
    block = text[text.index(a) + len(a):text.index(b)].strip()
    if "| crossing |" not in block:
        raise DatasheetError(f"{path}: the crossings block holds no table")
    return block


def read_notes(path):
    path = need(path, "the design notes")
    text = path.read_text().strip()
    lines = text.splitlines()
    if not lines or not lines[0].startswith("# "):
        raise DatasheetError(f"{path}:1: must open with a '# ' title")
    # one level down, under the datasheet's own section
    return "\n".join(("#" + ln) if ln.startswith("#") else ln for ln in lines[1:]).strip()


def read_curves(path, root):
    path = need(path, "the curves' list of make curves")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as e:
        raise DatasheetError(f"{path}: {e}") from None
    listed = data.get("curves") if isinstance(data, dict) else None
    if not listed:
        raise DatasheetError(f"{path}: no 'curves'")
    for c in listed:
        for key in ("png", "caption"):
            if not isinstance(c.get(key), str):
                raise DatasheetError(f"{path}: a curve has no {key!r}")
        need(Path(root) / c["png"], f"a curve listed in {path}")
    return listed


# ---- the document ------------------------------------------------------------------------

def table(head, rows):
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    out += ["| " + " | ".join(str(c).replace("|", "/") for c in r) + " |" for r in rows]
    return "\n".join(out)


def document(a):
    root = Path(a.root)
    pending = read_pending(a.pending)
    pins = read_pins(a.top)
    corners, typical, _ = read_limits(a.limits)
    main_lines, main_run = characteristics("arupump", a.limits, a.values, a.table, pending, root,
                                           a.config)
    core_lines, core_run = characteristics("regulator", a.core_limits, a.core_values, a.core_table,
                                           pending, root, a.core_config)
    budget = read_budget(a.budget)
    mc = read_mc(a.mc, root / "doc" / "mc_histogram.png")
    need(root / "doc" / "regulator_layout.png", "the layout picture of make layout-png")
    crossings = read_crossings(a.readme)
    notes = read_notes(a.notes)
    curves_list = read_curves(a.curves, root)
    supplies = {"A": supply("arupump", main_run, pending, a.values),
                "B": supply("regulator", core_run, pending, a.core_values)}
    if supplies["A"] is None:
        raise DatasheetError(f"{a.config}: no [[spec]] row {curves.SUPPLY_ROW}; the datasheet's supply "
                             "rejection section reads its runs")
    supply_png = supply_curve(curves_list, supplies["A"], a.curves)
    figs = core_run["report"].get("figures", {})
    for key in ("regulator.area_um2", "regulator.wiring_fF"):
        if key not in figs:
            raise DatasheetError(f"{Path(a.core_values).parent.parent}/report.json: no figure {key}")
    today = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")

    o = []
    o.append(f"Generated by `make datasheet` ({GENERATOR}) on {today}; do not edit by hand.")
    o.append("Its figures are those of the runs named in each section; rerun `make datasheet` after them.")
    o.append("")
    o.append("# arupump: regulated 2.5 V charge-pump supply, SKY130")
    o.append("")
    o.append(ABOUT)
    o.append("")
    o.append("![regulator layout](regulator_layout.png)")
    o.append("")
    o.append("The drawn regulator core (layout/regulator.tcl), as `make layout-png` draws it "
             "(tools/layout_png.py on the GDS of `make layout`).")
    o.append("")
    o.append(f"Drawn regulator core: {figs['regulator.area_um2']:.0f} um^2, "
             f"{figs['regulator.wiring_fF']:.0f} fF of extracted wiring "
             f"(run B below, `{core_run['command']}`, {core_run['date']}).")
    o.append("")
    o.append("## Pins")
    o.append("")
    o.append("In the port order of cells/arupump.spice (`.subckt arupump`).")
    o.append("")
    o.append(table(["pin", "direction", "function"], [[p, *PINS[p]] for p in pins]))
    o.append("")
    o.append("## Operating conditions")
    o.append("")
    o.append(table(["parameter", "min", "typ", "max", "unit", "note"], CONDITIONS))
    o.append("")
    o.append("Corners of the sign-off (signoff/arupump.limits.toml, the specification's, locked); "
             "every row holds at each corner where it is set:")
    o.append("")
    o.append(table(["corner", "process", "VDD (V)", "temperature (C)", "resistors", "capacitors"],
                   [[c["name"], c["process"], f"{c['vdd']:g}", f"{c['temp']:g}", c.get("res", "typical"),
                     c.get("cap", "typical")] for c in corners]))
    o.append("")
    o.append("## Electrical characteristics")
    o.append("")
    o.append("Minimum, typical and maximum over the corners where each row is set; typical is the "
             f"value at {typical} ('-' where the row is not set there). Status is signoff's, from the "
             "run's table. The source names the bench and the netlists it simulated, read from the "
             "run's cells.spice: the regulator core extracted from its layout (Magic), the other "
             "blocks from their schematics. signoff's status reads 'met on the schematic' wherever "
             "any block of a bench is a schematic, the extracted regulator's benches too: the "
             "source column is the one that says which netlists ran.")
    o.append("")
    for tag, run, lines in (("A", main_run, main_lines), ("B", core_run, core_lines)):
        what = "the whole circuit" if tag == "A" else "the drawn regulator core alone"
        o.append(f"**Run {tag}** ({what}): `{run['command']}`, {run['date']}, commit {run['commit']}; "
                 f"verdict {run['verdict']}; corners {', '.join(run['corners'])}.")
        o.append("")
        o.append(table(["row", "parameter", "conditions", "min", "typ", "max", "unit", "limit",
                        "status", "source (run " + tag + ")"], lines))
        o.append("")
    o.append("Figures judged by no row, as the benches' post scripts printed them in the same runs "
             f"({', '.join(POST_BENCHES)}; mismatch samples left out), minimum, typical and maximum "
             "over the corners where the bench ran:")
    o.append("")
    for tag, run in (("A", main_run), ("B", core_run)):
        if run["others"]:
            o.append(table(["bench", "figure", "load", "min", "typ", "max", "unit", f"corners (run {tag})"],
                           run["others"]))
            o.append("")
    o.append("## Supply rejection")
    o.append("")
    sa = supplies["A"]
    row = sa["row"]
    label = row.get("about", row["name"])
    tones = next((r.freq_khz for _, _, r in sa["runs"] if r is not None), None)
    span = (f"{len(tones)} tones from {tones[0]:g} to {tones[-1]:g} kHz" if tones is not None
            else "its tones")
    limit = f"{limit_text(row)} {row.get('unit', '')}".strip()
    status = main_run["status"].get(label, "-") + (f" (signoff/pending: {sa['reason']})" if sa["reason"] else "")
    o.append(f"The loop bench (run A, whole circuit) puts {span} on the IP's VDD pin, beside its own "
             "tones at FB, and gives at each tone the attenuation from VDD to VOUT, 20 log10(|VDD tone| / "
             "|VOUT tone|), positive where VOUT's tone is the smaller, and the gain from VDD to VRES "
             "(arupump.measure.psr: Fourier integral of the record over whole periods of the lowest tone). "
             f"Limit: {row['name']} (project row of signoff/arupump.toml, not locked), {label}: {limit} at "
             f"every corner and load; signoff's status in run A: {status}.")
    o.append("")
    for tag, sup, run in (("A", sa, main_run), ("B", supplies["B"], core_run)):
        if sup is None:
            continue
        worst, per_tone = supply_tables(sup)
        bench = sup["bench"]
        src = run["sources"].get(bench) or bench_netlists(Path(run["folder"]) / "spec", bench)
        if tag == "B":
            o.append(f"The drawn regulator alone (run B, bench {bench}: {BENCHES[bench]}; {src}), row "
                     f"{sup['row']['name']} of signoff/regulator.toml ({limit_text(sup['row'])} "
                     f"{sup['row'].get('unit', '')}, project row), signoff's status: "
                     f"{run['status'].get(sup['row'].get('about', sup['row']['name']), '-')}.")
            o.append("")
        o.append(f"Worst tone at each corner and load (run {tag}, bench {bench}: psr_db and psr_worst_khz "
                 "of each run's post.log):")
        o.append("")
        o.append(table(["corner", "load", "least attenuation VDD -> VOUT (dB)", "at tone (kHz)",
                        f"run folder (run {tag}, spec/{bench}/)"], worst))
        o.append("")
        if per_tone:
            o.append(f"Per tone, over the {sum(r is not None for *_, r in sup['runs'])} runs above "
                     f"(run {tag}, psr_<f>_db and vres_<f>_db of each post.log):")
            o.append("")
            o.append(table(["tone (kHz)", "least attenuation VDD -> VOUT (dB)", "where",
                            "greatest gain VDD -> VRES (dB)", "where"], per_tone))
            o.append("")
        if tag == "A":
            o.append(f"![supply rejection]({curves.SUPPLY_PNG})")
            o.append("")
            o.append(supply_png["caption"])
            o.append("")
    o.append("## Error budget (model)")
    o.append("")
    o.append(f"From `make budget CORNER={budget['corner']}` (the Python error model, arupump/model.py, "
             f"fitted at {budget['corner']}, load {budget['load']}): {budget['source']}; run {budget['run']}.")
    o.append("")
    # a term of either sign (half the ripple peak to peak) carries its size as ripple_half_mv
    trows = [[t["name"], (f"+-{float(t['ripple_half_mv']):.3f}" if "ripple_half_mv" in t
                          else f"{t['systematic_mv']:+.3f}"), f"{t['sigma3_mv']:.3f}"]
             for t in budget["terms"]]
    trows.append(["total", f"{budget['total_systematic_mv']:+.3f}", f"{budget['total_3sigma_mv']:.3f}"])
    o.append(table(["term", "systematic (mV)", "3 sigma (mV)"], trows))
    o.append("")
    o.append(f"The total 3 sigma is three times VOUT's sigma over the model's {budget['mismatch_n']:g}-sample "
             f"block mismatch set ({budget['sigma_vout_mv']:.3f} mV); the two terms' root sum of squares, "
             f"{budget['rss_3sigma_mv']:.3f} mV, leaves out their correlation over the set "
             f"(r = {budget['parts_correlation']:+.3f}; for parts from independent devices r is 0 "
             f"within the set's sampling error, about 1/sqrt(N)).")
    o.append("")
    o.append(f"Worst case by the budget: {budget['worst_mv']:.3f} mV against the "
             f"specification's +-{budget['limit_mv']:g} mV. Predicted pump ripple at VOUT: "
             f"{budget['ripple_pred_mv']:.3f} mV (model).")
    o.append("")
    o.append("## Output noise (estimate)")
    o.append("")
    band = budget["noise_band_hz"]
    band = f"from {hz(band[0])} to {hz(band[1])}" if len(band) == 2 else f"up to {hz(band[0])}"
    o.append(f"{budget['noise_uvrms']:.3g} uV rms at VOUT, integrated {band}: an "
             "estimate from .noise on the regulator at its operating point (ngspice has no periodic "
             "noise analysis, and its devices are silent in transient), from the same "
             f"`make budget CORNER={budget['corner']}` run.")
    o.append("")
    o.append("## Mismatch")
    o.append("")
    o.append("`make mc` (build/mc/mc.txt), as printed; the histogram below is the same run's plot "
             "(doc/mc_histogram.png, copied by `make mc-png`).")
    o.append("")
    o.append("```")
    o.append(mc)
    o.append("```")
    o.append("")
    o.append("![mismatch histogram](mc_histogram.png)")
    o.append("")
    o.append("## Curves")
    o.append("")
    for c in curves_list:
        if Path(c["png"]).name == curves.SUPPLY_PNG:
            continue        # in the supply rejection section
        rel = Path(c["png"]).name
        o.append(f"![{Path(rel).stem}]({rel})")
        o.append("")
        o.append(c["caption"])
        o.append("")
    o.append("## Corners at the crossings")
    o.append("")
    o.append("Copied from the README's crossings block (generated by `make crossings`, outside CI):")
    o.append("")
    o.append(crossings)
    o.append("")
    o.append("## Open items")
    o.append("")
    o.append("signoff/pending, as committed: every row, cell and fault of the specification not met "
             "or not built yet.")
    o.append("")
    o.append(table(["key", "reason"], pending))
    o.append("")
    o.append("## Design notes")
    o.append("")
    o.append("From doc/design_notes.md (hand-written).")
    o.append("")
    o.append(notes)
    o.append("")
    return "\n".join(o)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m arupump.datasheet", description=__doc__.split("\n")[0])
    ap.add_argument("--root", default=".")
    ap.add_argument("--values", default="build/signoff/arupump/spec/values.csv")
    ap.add_argument("--table", default="build/signoff/arupump/spec/table.md")
    ap.add_argument("--limits", default="signoff/arupump.limits.toml")
    ap.add_argument("--config", default="signoff/arupump.toml")
    ap.add_argument("--core-config", default="signoff/regulator.toml")
    ap.add_argument("--core-values", default="build/signoff/regulator/spec/values.csv")
    ap.add_argument("--core-table", default="build/signoff/regulator/spec/table.md")
    ap.add_argument("--core-limits", default="signoff/regulator.limits.toml")
    ap.add_argument("--budget", default="build/budget/ss_1v62_m40/budget.json")
    ap.add_argument("--mc", default="build/mc/mc.txt")
    ap.add_argument("--readme", default="README.md")
    ap.add_argument("--notes", default="doc/design_notes.md")
    ap.add_argument("--curves", default="doc/curves.json")
    ap.add_argument("--top", default="cells/arupump.spice")
    ap.add_argument("--pending", default="signoff/pending")
    ap.add_argument("--out", required=True)
    a = ap.parse_args(argv)
    try:
        text = document(a)
    except DatasheetError as e:
        print(f"arupump.datasheet: FAIL: {e}", file=sys.stderr)
        return 1
    out = Path(a.out)
    tmp = out.with_suffix(out.suffix + ".tmp")
    tmp.write_text(text)
    tmp.replace(out)
    print(f"arupump.datasheet: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
