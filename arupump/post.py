"""Post-processing of a whole-circuit bench: ``python -m arupump.post BENCH [--dir DIR]``.

Reads each record of the bench, STEM.dat and STEM.par (BENCHES below; the
loop bench writes two, loop and psr), from the run folder ($SIGNOFF_DIR if
set, else --dir, else the current directory) and prints one ``name = value``
line per figure on stdout.  Any failure prints no figure for the bench, a
message on stderr, and exits 1.
"""

import argparse
import functools
import os
import sys
from pathlib import Path

import numpy as np

from . import measure
from .waves import WaveError, read_par, read_wrdata

# bench -> files it reads: (stem, columns required, columns passed to the
# measure, float par keys, integer-list par keys, measure); an integer-list key
# ending in '?' may be absent (the measure's default, none, then)
PSR = ("psr", ["vdd", "vout", "vres"], ["vdd", "vout", "vres"], ["t0", "t1", "f0", "settle_mv"],
       ["tones", "others?"], measure.psr)
BENCHES = {
    "rail": [("rail", ["vout", "idd"], ["vout", "idd"],
              ["t0", "t1", "period", "vnom", "band_mv", "settle_mv"], [], measure.rail)],
    # the regulator alone (signoff/regulator.toml): the same window measure as the rail
    "reg": [("reg", ["vout", "idd"], ["vout", "idd"],
             ["t0", "t1", "period", "vnom", "band_mv", "settle_mv"], [], measure.rail)],
    "step": [("step", ["vout", "vdiff"], ["vout", "vdiff"],
              ["t_up", "t_down", "t_end", "period", "t_base", "settle_mv"], [], measure.step)],
    "startup": [("startup", ["vout", "en", "pa", "pb"], ["vout", "pa", "pb"],
                 ["t_en", "vnom", "band_pct", "band_mv", "hold", "period", "dis_t0", "dis_t1", "t_end"], [],
                 measure.startup),
                ("startup2", ["vout", "pa", "pb"], ["vout", "pa", "pb"],
                 ["t_off", "vnom", "band_mv", "hold", "period", "hi_level", "dis_t0", "dis_t1"], [],
                 measure.startup2)],
    # the whole circuit's loop (tones at FB) and its supply rejection (tones on VDD), one run
    "loop": [("loop", ["vx", "vy"], ["vx", "vy"], ["t0", "t1", "f0", "settle_mv"], ["tones", "others?"],
              measure.loop), PSR],
    # the regulator alone (signoff/regulator.toml): supply rejection on a stand-in for the pump
    "psr": [PSR],
    "pump": [("pump", ["vres", "irev", "vfwd", "ijw", "vbs", "jn"], ["vres", "irev", "vfwd", "ijw", "vbs", "jn"],
              ["t_a0", "t_a1", "i_a", "t_b0", "t_b1", "i_b", "period", "settle_mv"], [], measure.pump)],
    # VDD removed for 9 us and for 30 us and restored, EN tied to VDD: two runs
    "dropout": [(f"dropout{run}", ["vout", "vdd", "vres"], ["vout", "vdd", "vres"],
                 ["t_down", "t_off", "t_ret", "t_rise", "t_end", "vdd_on", "vnom", "band_pct", "hold"], [],
                 functools.partial(measure.dropout, run=run)) for run in ("9", "30")],
    "settle": [("settle", list(measure.SETTLE_NODES), list(measure.SETTLE_NODES),
                ["t_end", "span", "period", "settle_mv", "agree_mv"], [], measure.settle)],
}


# benches that start from benches/start.spice and write start.par (their start check)
STARTS = ("rail", "step", "loop", "dropout")

# figures made from those of several runs of one bench, after all of them
COMBINED = {"startup": measure.startup_worst, "dropout": measure.dropout_worst}


def run_dir(arg):
    """$SIGNOFF_DIR if set, else --dir, else the current directory."""
    return Path(os.environ.get("SIGNOFF_DIR") or arg or ".")


def fmt(value):
    """Plain float format, 7 significant digits; integers (flags) as integers."""
    if isinstance(value, int):
        return str(value)
    return np.format_float_positional(float(value), precision=7, unique=False,
                                      fractional=False, trim="0")


def figures(bench, folder):
    """All figures of `bench` from the files in `folder`, with notes for stderr."""
    out, notes = {}, []
    if bench in STARTS:
        measure.check_start(read_par(folder / "start.par").float("start_dev_mv"))
    for stem, columns, passed, keys, int_keys, fn in BENCHES[bench]:
        data = read_wrdata(folder / f"{stem}.dat", columns)
        par = read_par(folder / f"{stem}.par")
        kwargs = {k: par.float(k) for k in keys}
        for k in int_keys:
            if k.endswith("?"):
                if k[:-1] in par:
                    kwargs[k[:-1]] = par.ints(k[:-1])
            else:
                kwargs[k] = par.ints(k)
        result = fn(data["time"], *(data[c] for c in passed), **kwargs)
        for name, value in result.items():
            if name in out:
                raise measure.MeasureError(f"{name} printed by two records of {bench}")
            if value is None:
                notes.append(f"# note: {name} omitted: pm outside (0, 89) deg, "
                             "the one-pole-plus-p2 estimate does not apply")
                continue
            if not np.isfinite(value):
                raise measure.MeasureError(f"{name} is not finite")
            out[name] = value
    if bench in COMBINED:
        out.update(COMBINED[bench](out))
    return out, notes


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m arupump.post", description=__doc__.split("\n")[0])
    ap.add_argument("bench", choices=sorted(BENCHES))
    ap.add_argument("--dir", help="run folder (ignored when $SIGNOFF_DIR is set)")
    args = ap.parse_args(argv)
    folder = run_dir(args.dir)
    try:
        out, notes = figures(args.bench, folder)
    except (WaveError, measure.MeasureError) as e:
        print(f"arupump.post {args.bench}: FAIL: {e}", file=sys.stderr)
        return 1
    for note in notes:
        print(note, file=sys.stderr)
    for name, value in out.items():
        print(f"{name} = {fmt(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
