"""Generator of synthetic mismatch sets for tests/test_mc.py.

A set is what ``signoff sim signoff/arupump.toml rail --samples N --out DIR``
leaves for arupump.mc: DIR/spec/rail/POINT_sample_K/ with the rail bench's
post.log (its post script's lines, as arupump.post prints them) and
cells.spice (the netlists' headers, as signoff writes them).  The tests write
each set into a temporary folder; nothing here is committed output.

Each sample is given by its signed output error e (mV): the post script would
print vout_v = 2.5 V + e and, for a ripple of r mV peak to peak centred on the
mean, error_mv = |e| + r/2 and within = 1 when that is at most 50 mV.
"""

from pathlib import Path

import numpy as np

POINT = "ss_1v62_m40_iload_100u"
RIPPLE_MV = 2.0

CELLS_EXTRACTED = """* The cells of bench rail
.include "/project/build/rtl/ctrl.spice"
* regulator, extracted by Magic
.subckt regulator VRES VOUT VREF NBIAS EN VDD VSS FBD FB
.ends regulator

* nolclk
.subckt nolclk VDD VSS CLKG ENS PA PB
.ends nolclk
"""

CELLS_SCHEMATIC = """* The cells of bench rail
* regulator
.subckt regulator VRES VOUT VREF NBIAS EN VDD VSS FBD FB
.ends regulator
"""


def fmt(value):
    """arupump.post's number format: 7 significant digits, positional."""
    return np.format_float_positional(float(value), precision=7, unique=False, fractional=False, trim="0")


def post_log(e_mv, ripple_mv=RIPPLE_MV, note=False):
    """The post.log of a sample whose mean VOUT is 2.5 V + e_mv."""
    peak = abs(e_mv) + ripple_mv / 2
    lines = ["# note: a stderr line of the post script"] if note else []
    lines += [f"error_mv = {fmt(peak)}", f"ripple_mv = {fmt(ripple_mv)}", "idd_ma = 0.4123",
              f"within = {1 if peak <= 50 else 0}", f"vout_v = {fmt(2.5 + e_mv / 1e3)}"]
    return "\n".join(lines) + "\n"


def write_set(root, errors_mv, point=POINT, cells=CELLS_EXTRACTED, nominal_mv=None):
    """Write samples 1..N (errors_mv in order) and, if given, the point's run without mismatch."""
    bench = Path(root) / "spec" / "rail"
    folders = []
    runs = [(f"{point}_sample_{k}", e) for k, e in enumerate(errors_mv, 1)]
    if nominal_mv is not None:
        runs.append((point, nominal_mv))
    for name, e in runs:
        folder = bench / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "post.log").write_text(post_log(e))
        (folder / "cells.spice").write_text(cells)
        folders.append(folder)
    return folders[:len(errors_mv)]
