"""The crossings table: ``python -m arupump.crossings DIR --expect BENCH:LOADS ...``.

DIR is build/crossings: DIR/BENCH/ is the --out folder of one ``signoff sim``
call, which ran BENCH at the crossings (corners named X1, X2, ... in
crossings/*.toml), and DIR/BENCH/spec/BENCH/POINT/ holds each run (POINT is
the crossing and its load, as signoff names the folder: X1_iload_100u).
DIR/BENCH.log is what that call printed.  The figures of a run are the
``name = number`` lines of its post.log (what the bench's post script
printed); the unit is read from the name's suffix (error_mv: mV).

Each figure is compared with the rows of the limits files that it feeds
(a row's figure is BENCH.NAME) at the run's load:
- a row with no ``corners`` applies at every crossing;
- a row set at some corners applies at a crossing that has the process,
  supply and temperature of one of them (a crossing that differs from it in
  its passives alone, as X1 from ss_1v62_m40); elsewhere it is shown for
  reference and judges nothing;
- a stretch row is shown and judges nothing;
- a row with ``samples`` (a mismatch statistic) is left out: a crossing runs
  no samples.
The row's limit is in the unit the bench prints.

Every expected run (each crossing of --crossings at each load of --expect)
is a line of the table; one that is missing, or whose post.log holds no
figure, is a line "FAILED" with the reason found in its logs.  Writes
DIR/table.md (with --notes, a hand-written file below the table, named as
such), replaces the block between the README's markers
``<!-- crossings:begin -->`` and ``<!-- crossings:end -->`` with it (with
--readme), and exits 1 if any run FAILED or any applicable row was missed,
2 if the inputs cannot make a table (no limits, a README without markers).
"""

import argparse
import datetime
import re
import sys
import tomllib
from pathlib import Path

BEGIN = "<!-- crossings:begin -->"
END = "<!-- crossings:end -->"

# name suffix -> unit; the longest suffix that matches wins
UNITS = {"mv": "mV", "v": "V", "ma": "mA", "ua": "uA", "us": "us", "ns": "ns", "pc": "pC",
         "kohm": "kohm", "ohm": "ohm", "deg": "deg", "khz": "kHz", "pct": "%"}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(rf"^([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")
# the rail's runs carry their window start too (--at t_win=35u): X1_iload_100u_t_win_35u
POINT = re.compile(r"^(?P<corner>.+?)_iload_(?P<load>[^_]+)(?:_t_win_[^_]+)?$")
SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class TableError(Exception):
    """The inputs cannot make a table."""


def si(text):
    """A SPICE number with an optional scale suffix: '100u' -> 1e-4, '0.0' -> 0."""
    m = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?\s*", str(text),
                     re.IGNORECASE)
    if not m:
        raise ValueError(f"not a number: {text!r}")
    return float(m.group(1)) * (SI[m.group(2).lower()] if m.group(2) else 1.0)


def unit_of(name):
    """'mV' from 'error_mv'; '' when the name has no unit suffix."""
    stem, _, suffix = name.rpartition("_")
    return UNITS.get(suffix.lower(), "") if stem else ""


def figures(text):
    """[(name, value)] of the lines 'name = number' in a post log, in order.

    Lines that are not of that form (notes, messages) are skipped; a line that
    starts like a figure ('name =') but holds no plain number is garbled and
    raises TableError.
    """
    out = []
    for n, line in enumerate(text.splitlines(), 1):
        s = line.strip()
        if re.match(r"^[A-Za-z_]\w*\s*=", s):
            m = LINE.match(s)
            if not m:
                raise TableError(f"line {n}: garbled figure {s!r}")
            out.append((m.group(1), float(m.group(2))))
    return out


def failure_reason(run, simlog=None):
    """What the run's logs say went wrong: the post script's FAIL line, an ngspice
    error, or what is missing (with the last line signoff sim printed, simlog)."""
    if not run.is_dir():
        last = ""
        if simlog is not None and simlog.is_file():
            last = next((ln.strip() for ln in reversed(simlog.read_text(errors="replace").splitlines())
                         if ln.strip()), "")
        return "no run folder" + (f"; signoff sim ended: {last[:160]}" if last else "")
    for log in ("post.log", "run.log"):
        path = run / log
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                if "FAIL" in line or re.search(r"\berror\b", line, re.IGNORECASE):
                    return f"{log}: {line.strip()[:160]}"
    if not (run / "run.log").is_file():
        return "no run.log (ngspice did not run)"
    if not (run / "post.log").is_file():
        return "no post.log (the post script did not run)"
    return "post.log holds no figure"


# --- limits ---------------------------------------------------------------------------

def load_limits(paths):
    """(corners {name: dict}, rows [dict]) of the limits files."""
    corners, rows = {}, []
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise TableError(f"{path}: no such limits file")
        try:
            data = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as e:
            raise TableError(f"{path}: {e}") from None
        for c in data.get("corner", []):
            corners[c["name"]] = c
        for r in data.get("spec", []):
            rows.append(dict(r, source=path.stem.split(".")[0]))
    if not rows:
        raise TableError("no [[spec]] row in the limits files")
    return corners, rows


def load_crossings(paths):
    """{name: corner dict} of the crossings' configurations' own [[corner]] entries."""
    out = {}
    for path in paths:
        data = tomllib.loads(Path(path).read_text())
        for c in data.get("corner", []):
            out[c["name"]] = c
    return out


def row_loads(row):
    """The loads a row is set at (floats), or None for every load."""
    at = row.get("at", {})
    if "iload" not in at:
        return None
    v = at["iload"]
    return [si(x) for x in (v if isinstance(v, list) else [v])]


def same_point(a, b):
    """The same process, supply and temperature (passives aside)."""
    return (a.get("process") == b.get("process") and a.get("temp") == b.get("temp")
            and abs(float(a.get("vdd", 0)) - float(b.get("vdd", 0))) < 1e-9)


def judge(row, value):
    """True when value meets the row."""
    ok = True
    if "max" in row:
        ok = ok and value <= row["max"]
    if "min" in row:
        ok = ok and value >= row["min"]
    return ok


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts)


def rows_for(rows, limit_corners, bench, name, load, crossing):
    """(binding, reference, stretch) rows that BENCH.NAME feeds at this load and crossing."""
    binding, reference, stretch = [], [], []
    for row in rows:
        if row["figure"] != f"{bench}.{name}" or "samples" in row:
            continue
        loads = row_loads(row)
        if loads is not None and (load is None or not any(abs(x - load) <= 1e-12 for x in loads)):
            continue
        if row.get("stretch"):
            stretch.append(row)
        elif "corners" in row and not (crossing and any(
                same_point(crossing, limit_corners.get(c, {})) for c in row["corners"])):
            reference.append(row)
        else:
            binding.append(row)
    return binding, reference, stretch


# --- the table --------------------------------------------------------------------------

def parse_expect(items):
    """[(bench, [load strings])] from 'rail:100u' and 'reg:0,100u'."""
    out = []
    for item in items:
        bench, sep, loads = item.partition(":")
        if not sep or not bench or not loads:
            raise TableError(f"--expect {item!r}: write BENCH:LOAD[,LOAD]")
        for x in loads.split(","):
            si(x)
        out.append((bench, loads.split(",")))
    return out


def find_run(folder, bench, crossing, load):
    """The run folder of BENCH at crossing and load (signoff writes 0 as '0' or '0.0')."""
    spec = folder / bench / "spec" / bench
    if spec.is_dir():
        for run in sorted(p for p in spec.iterdir() if p.is_dir()):
            m = POINT.match(run.name)
            if m and m.group("corner") == crossing:
                try:
                    if abs(si(m.group("load")) - si(load)) <= 1e-12:
                        return run
                except ValueError:
                    continue
    return spec / f"{crossing}_iload_{load}"


def lines(folder, crossings, expect, limits, crossing_corners, root):
    """[(crossing, bench, load, figure, value, unit, limit, verdict, other, run)], failed, missed."""
    limit_corners, rows = limits
    out, failed, missed = [], 0, 0
    for crossing in crossings:
        for bench, loads in expect:
            for load in loads:
                run = find_run(folder, bench, crossing, load)
                shown = str(run.relative_to(root)) if run.is_relative_to(root) else str(run)
                found, reason = [], None
                post = run / "post.log"
                if post.is_file():
                    try:
                        found = figures(post.read_text(errors="replace"))
                    except TableError as e:
                        reason = f"post.log {e}"
                if not found:
                    failed += 1
                    out.append((crossing, bench, load, "FAILED", "", "", "", "FAILED",
                                reason or failure_reason(run, folder / f"{bench}.log"), shown))
                    continue
                for name, value in found:
                    binding, reference, stretch = rows_for(
                        rows, limit_corners, bench, name, si(load), crossing_corners.get(crossing))
                    limit = "; ".join(f"{limit_text(r)} ({r['name']})" for r in binding) or "-"
                    bad = [r["name"] for r in binding if not judge(r, value)]
                    verdict = ("MISSED " + ", ".join(bad)) if bad else ("met" if binding else "-")
                    missed += bool(bad)
                    other = []
                    for r in stretch:
                        other.append(f"stretch {r['name']} {limit_text(r)}: "
                                     f"{'met' if judge(r, value) else 'missed'}")
                    for r in reference:
                        other.append(f"{r['name']} {limit_text(r)}, set at {', '.join(r['corners'])} "
                                     f"only: {'met' if judge(r, value) else 'missed'} (reference)")
                    out.append((crossing, bench, load, name, f"{value:.6g}", unit_of(name), limit,
                                verdict, "; ".join(other) or "-", shown))
    return out, failed, missed


HEAD = ("crossing", "bench", "load", "figure", "value", "unit", "limit (row)", "verdict",
        "other rows", "run")


def markdown(body, stamp, crossing_corners, crossings, notes, after=None):
    """The table as markdown, headed by its stamp and the crossings' definitions; after is
    (path, text) of a hand-written notes file, shown below the table and named as such."""
    md = [f"Generated by `make crossings` (arupump/crossings.py) on {stamp}; do not edit by hand.", ""]
    for name in crossings:
        c = crossing_corners.get(name)
        if c:
            pas = f", res {c['res']}, cap {c['cap']}" if "res" in c else ""
            md.append(f"- {name}: {c['process']}, {c['vdd']:.2f} V, {c['temp']} C{pas}")
        else:
            md.append(f"- {name}: not defined in the crossings' configurations")
    md += [f"- {n}" for n in notes]
    md += ["", "| " + " | ".join(HEAD) + " |", "|" + "---|" * len(HEAD)]
    for r in body:
        md.append("| " + " | ".join(c.replace("|", "/") for c in r) + " |")
    if after is not None:
        path, text = after
        md += ["", f"Notes on these results ({path}, hand-written, not generated):", "", text.strip()]
    return "\n".join(md) + "\n"


def sim_notes(folder, expect):
    """What each signoff sim call said of the netlists it simulated ('Not a sign-off. ...')."""
    out = []
    for bench, _ in expect:
        log = folder / f"{bench}.log"
        said = ""
        if log.is_file():
            said = next((ln.strip() for ln in log.read_text(errors="replace").splitlines()
                         if ln.startswith("Not a sign-off.")), "")
        out.append(f"{bench}: {said or 'signoff sim printed no line on its netlists (see ' + str(log) + ')'}")
    return out


def replace_block(readme, block):
    """README text with the block between the markers replaced."""
    text = readme.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise TableError(f"{readme}: needs one '{BEGIN}' line before one '{END}' line")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    return head + BEGIN + "\n" + block + END + tail


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m arupump.crossings", description=__doc__.split("\n")[0])
    ap.add_argument("folder", help="build/crossings")
    ap.add_argument("--crossings", required=True, help="corner names, with commas: X1,X2,X3,X4")
    ap.add_argument("--expect", action="append", required=True, help="BENCH:LOAD[,LOAD], once a bench")
    ap.add_argument("--limits", action="append", required=True, help="a locked limits file")
    ap.add_argument("--config", action="append", default=[], help="a crossings configuration (its corners)")
    ap.add_argument("--readme", help="README.md whose crossings block is replaced")
    ap.add_argument("--root", default=".", help="the project's root; run folders are shown relative to it")
    ap.add_argument("--stamp", help="the date line (default: now, UTC)")
    ap.add_argument("--notes", help="a hand-written markdown file shown below the table")
    args = ap.parse_args(argv)
    folder, root = Path(args.folder), Path(args.root).resolve()
    try:
        expect = parse_expect(args.expect)
        limits = load_limits(args.limits)
        crossing_corners = load_crossings(args.config)
        crossings = [c for c in args.crossings.split(",") if c]
        if not crossings:
            raise TableError("no crossing named")
        body, failed, missed = lines(folder.resolve(), crossings, expect, limits, crossing_corners, root)
        stamp = args.stamp or datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        notes = sim_notes(folder, expect)
        notes.append(f"{failed} run(s) FAILED, {missed} figure(s) missed an applicable row")
        after = None
        if args.notes:
            path = Path(args.notes)
            if not path.is_file():
                raise TableError(f"{path}: no such notes file")
            after = (args.notes, path.read_text())
        md = markdown(body, stamp, crossing_corners, crossings, notes, after)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "table.md").write_text(md)
        if args.readme:
            readme = Path(args.readme)
            readme.write_text(replace_block(readme, md))
    except (TableError, OSError, ValueError, tomllib.TOMLDecodeError) as e:
        print(f"arupump.crossings: FAIL: {e}", file=sys.stderr)
        return 2
    sys.stdout.write(md)
    if failed or missed:
        print(f"arupump.crossings: {failed} run(s) FAILED, {missed} figure(s) missed a row",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
