"""Recovery of a bias node started from a forced level, one run per file.

Each file holds the node, its reference (the operating-point value, constant) and the level
it was forced to at the start. Per file, with band = rel * |reference|:

    recover = t_last - t0, t_last = when |node - reference| last falls to band;
              the run length (t_end - t0) if still outside at the end of the file

    FIGURE = max over files * 1e6 (us)

A file whose first sample is not within the band of its start level, whose start level lies
inside the band, or whose reference is not constant or not positive is not a run of this
kind and fails. Every failure prints FIGURE = 1e9.

    python3 measure/recover.py FILE [FILE ...] --node 'v(xdut.vcs)' --ref vref --start vstart
                               --figure vcs_settle_us [--rel 0.01]
"""
import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from measure.settle import last_exit  # noqa: E402
from measure.tables import BadInput, column, fail, read, show  # noqa: E402

FAILING = "1e9"
MIN_SAMPLES = 4


def recover(t, node, ref, start, rel=0.01):
    """Time in s from the first sample until node stays within rel * |ref| of ref."""
    if len(t) < MIN_SAMPLES:
        raise BadInput(f"too few samples ({len(t)})")
    if not all(np.all(np.isfinite(v)) for v in (t, node, ref, start)):
        raise BadInput("non-finite sample")
    if np.any(np.diff(t) <= 0):
        raise BadInput("time does not rise")
    if not rel > 0:
        raise BadInput("rel must be positive")
    level = ref[0]
    if not level > 0 or np.any(ref != level):
        raise BadInput(f"reference is not a constant positive level ({ref.min():g} to {ref.max():g} V)")
    band = rel * level
    if abs(start[0] - level) <= band:
        raise BadInput(f"start level {start[0]:g} V lies within the band of {level:g} V")
    if abs(node[0] - start[0]) > band:
        raise BadInput(f"first sample {node[0]:g} V is not at the start level {start[0]:g} V")
    t_exit, j = last_exit(t, node - level, band)
    if j is None:
        return 0.0
    if t_exit is None:
        return t[-1] - t[0]
    return t_exit - t[0]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("files", nargs="+")
    ap.add_argument("--node", required=True)
    ap.add_argument("--ref", required=True)
    ap.add_argument("--start", required=True)
    ap.add_argument("--figure", required=True)
    ap.add_argument("--rel", type=float, default=0.01)
    a = ap.parse_args(argv)
    try:
        worst = 0.0
        for path in a.files:
            table = read(path)
            cols = [column(table, n, path) for n in ("time", a.node, a.ref, a.start)]
            took = recover(*cols, rel=a.rel)
            print(f"{path}: from {cols[3][0]:.4g} V to {cols[2][0]:.4g} V in "
                  f"{took * 1e6:.4g} us", file=sys.stderr)
            worst = max(worst, took)
        show({a.figure: worst * 1e6})
    except BadInput as e:
        fail(e, [(a.figure, FAILING)])
    return 0


if __name__ == "__main__":
    sys.exit(main())
