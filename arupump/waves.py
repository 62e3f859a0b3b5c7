"""Readers for the files the benches write into their run folder.

BENCH.dat is ngspice ``wrdata`` output with ``wr_singlescale`` and
``wr_vecnames``: one header line of names (``time`` first), then rows of
floats.  BENCH.par holds ``key = value`` lines written by ngspice ``echo``.

Every problem raises a WaveError subclass with the file and line in its
message; nothing is guessed or defaulted.
"""

import math
import re
from pathlib import Path

import numpy as np


class WaveError(Exception):
    """A bench output file cannot be used."""


class MissingFileError(WaveError):
    """The file does not exist."""


class FormatError(WaveError):
    """A line does not parse, a value is not finite, or time runs backwards."""


class MissingColumnError(WaveError):
    """A vector the measure needs is not in the header."""


class MissingKeyError(WaveError):
    """A key the measure needs is not in the par file."""


MIN_ROWS = 3


def _read_lines(path):
    path = Path(path)
    if not path.is_file():
        raise MissingFileError(f"{path}: no such file")
    return path, path.read_text().splitlines()


def read_wrdata(path, columns, scale="time"):
    """Read a wrdata file; return {name: float array} for the scale and `columns`.

    The header must start with the scale's name (``time`` for a transient,
    ``v-sweep`` for a DC sweep); every row must hold one float per header
    name.  Non-finite values, a decreasing scale and fewer than MIN_ROWS rows
    fail.  Repeated time points (ngspice breakpoints) are kept.
    """
    path, lines = _read_lines(path)
    body = [(n, s.split()) for n, s in enumerate(lines, 1) if s.strip()]
    if not body:
        raise FormatError(f"{path}: empty file")
    _, names = body[0]
    if names[0] != scale:
        raise FormatError(f"{path}:1: header must start with {scale!r}, got {names[0]!r}")
    if len(set(names)) != len(names):
        raise FormatError(f"{path}:1: repeated name in header {names}")
    for name in columns:
        if name not in names:
            raise MissingColumnError(f"{path}: no column {name!r} (header: {' '.join(names)})")
    rows, line_no = [], []
    for n, fields in body[1:]:
        if len(fields) != len(names):
            raise FormatError(f"{path}:{n}: {len(fields)} fields, header has {len(names)}")
        try:
            row = [float(f) for f in fields]
        except ValueError:
            raise FormatError(f"{path}:{n}: not a number in {' '.join(fields)!r}") from None
        if not all(math.isfinite(x) for x in row):
            raise FormatError(f"{path}:{n}: non-finite value in {' '.join(fields)!r}")
        rows.append(row)
        line_no.append(n)
    if len(rows) < MIN_ROWS:
        raise FormatError(f"{path}: {len(rows)} data rows, need at least {MIN_ROWS}")
    data = np.array(rows)
    t = data[:, 0]
    back = np.flatnonzero(np.diff(t) < 0)
    if back.size:
        k = back[0] + 1
        raise FormatError(f"{path}:{line_no[k]}: {scale} decreases: {t[k - 1]:.9g} -> {t[k]:.9g}")
    return {name: data[:, names.index(name)] for name in [scale, *columns]}


class Par(dict):
    """Raw ``key = value`` strings of a par file, with typed accessors."""

    def __init__(self, path, items):
        super().__init__(items)
        self.path = path

    def float(self, key):
        """The value of `key` as a finite float."""
        if key not in self:
            raise MissingKeyError(f"{self.path}: no key {key!r}")
        try:
            value = float(self[key])
        except ValueError:
            raise FormatError(f"{self.path}: {key} = {self[key]!r} is not a number") from None
        if not math.isfinite(value):
            raise FormatError(f"{self.path}: {key} = {self[key]!r} is not finite")
        return value

    def ints(self, key):
        """The value of `key` as a comma-separated list of integers."""
        if key not in self:
            raise MissingKeyError(f"{self.path}: no key {key!r}")
        try:
            return [int(s) for s in self[key].split(",")]
        except ValueError:
            raise FormatError(f"{self.path}: {key} = {self[key]!r} is not a list of integers") from None


def read_par(path):
    """Read a par file: ``key = value`` lines, ``#`` comments, blank lines.

    Any other line, an empty key or value, or a repeated key fails.
    """
    path, lines = _read_lines(path)
    items = {}
    for n, line in enumerate(lines, 1):
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        key, eq, value = (p.strip() for p in s.partition("="))
        if not eq or not key or not value or len(key.split()) != 1:
            raise FormatError(f"{path}:{n}: not a 'key = value' line: {s!r}")
        if key in items:
            raise FormatError(f"{path}:{n}: key {key!r} repeated")
        items[key] = value
    return Par(path, items)


FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")


def read_figures(path):
    """Read what a post script printed (post.log): ``name = number`` lines,
    ``#`` comments and blank lines.

    Any other line (a FAIL message, a unit after the number), a repeated name
    or a number that is not finite fails, with the file and line.
    """
    path = Path(path)
    if not path.is_file():
        raise MissingFileError(f"{path}: no such file")
    out = {}
    for n, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        m = FIGURE.match(s)
        if not m:
            raise FormatError(f"{path}:{n}: not a 'name = number' line: {s!r}")
        name, value = m.group(1), float(m.group(2))
        if name in out:
            raise FormatError(f"{path}:{n}: {name} printed twice")
        if not math.isfinite(value):
            raise FormatError(f"{path}:{n}: {name} is not finite")
        out[name] = value
    return out
