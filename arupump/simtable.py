"""The figures of one `make sim` corner as one table: ``python -m arupump.simtable DIR``.

DIR is build/sim/CORNER: DIR/sim.log is what `signoff sim` printed, and
DIR/OUT/spec/BENCH/POINT/ holds each run (OUT is one signoff sim call's --out,
one for each configuration; POINT is the corner and its load, as signoff names
the folder).  A bench with a post script gives the figures
that the script printed (post.log); a deck alone gives the ``name = number``
lines of its ngspice log (run.log).  The unit is read from the name's suffix
(error_mv: mV).  Writes DIR/figures.txt and prints it.  A run that printed no
figure is a row ``FAILED``; a DIR without runs fails (exit 1).
"""

import argparse
import re
import sys
from pathlib import Path

# name suffix -> unit; the longest suffix that matches wins
UNITS = {"mv": "mV", "v": "V", "ma": "mA", "ua": "uA", "us": "us", "ns": "ns", "ps": "ps",
         "pc": "pC", "kohm": "kohm", "ohm": "ohm", "deg": "deg", "khz": "kHz", "mhz": "MHz",
         "db": "dB", "pf": "pF", "ms": "mS", "pct": "%"}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(rf"^([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s|,|$)")
LOAD = re.compile(r"_iload_([^_]+)")
ERROR = re.compile(r"^\s*Error\b|\bError:")   # an ngspice error voids a deck's run


class TableError(Exception):
    """The run folders cannot make a table."""


def split_unit(name):
    """('error', 'mV') from 'error_mv'; (name, '') when no suffix is a unit."""
    stem, _, suffix = name.rpartition("_")
    if stem and suffix.lower() in UNITS:
        return stem, UNITS[suffix.lower()]
    return name, ""


def figures(text):
    """[(name, value)] of the lines 'name = number' in a log, in order."""
    out = []
    for line in text.splitlines():
        m = LINE.match(line.strip())
        if m:
            out.append((m.group(1), float(m.group(2))))
    return out


def deck_load(root, bench):
    """The deck's own default load (.param iload=...), or '-'."""
    deck = root / "benches" / f"{bench}.sp"
    if deck.is_file():
        m = re.search(r"(?im)^\.param\s.*\biload\s*=\s*(\S+)", deck.read_text())
        if m:
            return f"{m.group(1)} (deck)"
    return "-"


def rows(folder, root):
    """[(figure, value, unit, bench, load)] of every run under folder/*/spec."""
    runs = sorted(p for p in folder.glob("*/spec/*/*") if p.is_dir())
    if not runs:
        raise TableError(f"{folder}: no run folders under */spec/")
    out = []
    for run in runs:
        bench = run.parent.name
        m = LOAD.search(run.name)
        load = m.group(1) if m else deck_load(root, bench)
        post = run / "post.log"
        log = post if post.is_file() else run / "run.log"
        text = log.read_text(errors="replace") if log.is_file() else ""
        error = next((ln.strip() for ln in text.splitlines() if ERROR.search(ln)), None)
        if log.name == "run.log" and error:
            out.append((f"FAILED: {error[:60]}, see {run}", "", "", bench, load))
            continue
        found = figures(text)
        if not found:
            out.append(("FAILED: no figure, see " + str(run), "", "", bench, load))
        for name, value in found:
            stem, unit = split_unit(name)
            out.append((stem, f"{value:.6g}", unit, bench, load))
    return out


def text(folder, root):
    """The table as text, headed by what signoff said of the netlists."""
    corner = folder.name
    said = ""
    log = folder / "sim.log"
    if log.is_file():
        said = next((ln.strip() for ln in log.read_text(errors="replace").splitlines()
                     if ln.startswith("Not a sign-off.")), "")
    body = rows(folder, root)
    head = ("figure", "value", "unit", "bench", "load")
    widths = [max(len(r[i]) for r in [head, *body]) for i in range(5)]
    lines = [f"make sim at {corner}: every bench once, from signoff sim (not a sign-off).",
             said or "signoff printed no line on the netlists simulated (see sim.log)", ""]
    for r in [head, tuple("-" * w for w in widths), *body]:
        lines.append("  ".join(c.ljust(w) for c, w in zip(r, widths)).rstrip())
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m arupump.simtable", description=__doc__.split("\n")[0])
    ap.add_argument("folder", help="build/sim/CORNER")
    ap.add_argument("--root", default=".", help="the project's root (for the decks' default loads)")
    args = ap.parse_args(argv)
    folder = Path(args.folder)
    try:
        table = text(folder, Path(args.root))
    except (TableError, OSError) as e:
        print(f"arupump.simtable: FAIL: {e}", file=sys.stderr)
        return 1
    (folder / "figures.txt").write_text(table)
    sys.stdout.write(table)
    return 0


if __name__ == "__main__":
    sys.exit(main())
