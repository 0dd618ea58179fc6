"""Reading of the benches' data files, shared by the measurement scripts.

Both kinds are whitespace-separated text with a header line of names:
  waveforms from ngspice `wrdata` (set wr_singlescale, wr_vecnames): `time v(out) v(in)` rows;
  tables from ngspice `echo` lines: `vcm ok gm ugf` rows, one per sweep point.
A file that can't be read raises BadInput; the scripts then fail (exit 1), never pass.
"""
import math
import sys

import numpy as np


class BadInput(Exception):
    """The input can't be measured: the check fails."""


def read(path, lenient=False):
    """Columns of a data file as {name: array}.

    Strict (waveforms): any row that is short, long or unparsable raises BadInput.
    Lenient (sweep tables): such a row becomes a row of NaN, i.e. a missing point, so that
    one point the simulator could not print (ngspice echoes a failed meas as nothing) is
    counted as missing instead of shifting the columns.
    """
    try:
        with open(path) as f:
            lines = [ln.split() for ln in f]
    except OSError as e:
        raise BadInput(f"{path}: {e.strerror}")
    lines = [ln for ln in lines if ln]
    if not lines:
        raise BadInput(f"{path}: empty file")
    names = [n.lower() for n in lines[0]]
    if any(_number(n) for n in names) or len(set(names)) != len(names):
        raise BadInput(f"{path}: first line is not a header of distinct names: {lines[0]}")
    rows = []
    for k, fields in enumerate(lines[1:], start=2):
        values = [_number(v) for v in fields]
        if len(values) != len(names) or None in values:
            if not lenient:
                raise BadInput(f"{path}: line {k} has no {len(names)} numbers: {fields}")
            values = [math.nan] * len(names)
        rows.append(values)
    data = np.array(rows, dtype=float).reshape(len(rows), len(names))
    return {n: data[:, i] for i, n in enumerate(names)}


def column(table, name, path=""):
    """One column by name (ngspice writes vector names in lower case)."""
    try:
        return table[name.lower()]
    except KeyError:
        raise BadInput(f"{path}: no column {name!r} (has {', '.join(table)})")


def uniform_step(t, rel=1e-3):
    """Time step of a uniform grid; BadInput if any step differs by more than rel."""
    dt = np.diff(t)
    if len(dt) < 1 or not np.all(np.isfinite(t)):
        raise BadInput("too few or non-finite time points")
    step = (t[-1] - t[0]) / len(dt)
    if not step > 0 or np.max(np.abs(dt - step)) > rel * step:
        raise BadInput(f"time step not uniform within {rel:g} (spread {np.ptp(dt):.3g} s "
                       f"on {step:.3g} s)")
    return step


def show(figures, fmt="{:.6g}"):
    """Print figures {name: value}; BadInput (and nothing printed) if any is not finite."""
    bad = [n for n, v in figures.items() if not math.isfinite(v)]
    if bad:
        raise BadInput(f"not finite: {', '.join(bad)}")
    for name, value in figures.items():
        print(f"{name} = {fmt.format(value)}")


def fail(reason, figures=()):
    """Print the failing figures (if the script has any), the reason to stderr, exit 1."""
    for name, value in figures:
        print(f"{name} = {value}")
    print(f"FAIL: {reason}", file=sys.stderr)
    sys.exit(1)


def _number(text):
    try:
        return float(text)
    except ValueError:
        return None
