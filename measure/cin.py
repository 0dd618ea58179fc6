"""Input capacitance of the buffer against the input level (cin bench, outside CI).

Reads the table bench/cin.sp writes, one row per input level (V):

    vin ok vos vcs c10k c100k c1m g10k g100k g1m

ok = 1 when the point's ac ran, vos = V(OUT) - V(source) at its operating point, vcs = the
hand-over level VCS there, cF = Im(Y)/(2 pi f) in F and gF = Re(Y) in S of the input admittance
Y = I(Rinp)/V(inp) at 10 kHz, 100 kHz and 1 MHz. A point is missing if its row is absent, short
or garbled, ok != 1, a value is not finite, a capacitance is not positive, vcs is not positive,
or abs(vos) > --vos-max (not the unity-gain operating point). Any missing point, or more rows
than --expect, fails: the failing figures below are printed and the script exits 1.

Figures, from the 100 kHz column unless named otherwise (capacitance in fF, levels in V):
  cin_min_ff, vin_cin_min_v, cin_max_ff, vin_cin_max_v   smallest and largest C and their levels
  vcs_v                      the hand-over level VCS, as the bench read it
  handover_bump_ff, handover_bump_pct, vin_handover_peak_v
                             the hand-over window, levels within VCS +- --window: its largest C
                             minus the C at its lower edge (the p-pair's own range), in fF and
                             in % of that edge value, and the level of that largest C
  handover_step_ff           C at the window's upper edge minus C at its lower edge
  top_rise_ff, top_rise_pct, vin_top_floor_v
                             the top of the range: C at the highest level minus the smallest C
                             above the hand-over window (the floor), in fF and in % of the floor,
                             and the floor's level
  vin_top_half_v             the lowest level above the floor where C has made half the top rise
  dev_10k_pct, dev_1m_pct    largest abs(C(f) - C(100 kHz)) / C(100 kHz) over the levels, in %
  gin_min_ns, gin_max_ns     smallest and largest conductance Re(Y) at 100 kHz, in nS
  points                     the number of levels measured
Missing: cin_min_ff = 0, cin_max_ff = 1e9, points_missing = K.

    python3 measure/cin.py FILE --expect N [--window 0.3] [--vos-max 0.02]
"""
import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from measure.sweep import Missing, points as sweep_points  # noqa: E402
from measure.tables import BadInput, fail, read, show  # noqa: E402

# the table's columns besides ok, which measure/sweep.py's point check reads itself
COLUMNS = ("vin", "vos", "vcs", "c10k", "c100k", "c1m", "g10k", "g100k", "g1m")
POSITIVE = ("vcs", "c10k", "c100k", "c1m")
FAILING = [("cin_min_ff", "0"), ("cin_max_ff", "1e9")]


def points(table, expect, vos_max=0.02, path=""):
    """Columns {name: array}, sorted by vin, of a fully measured sweep of `expect` levels."""
    cols = sweep_points(table, COLUMNS, expect, path, positive=POSITIVE,
                        within={"vos": vos_max})
    order = np.argsort(cols["vin"], kind="stable")
    p = {n: cols[n][order] for n in COLUMNS}
    if np.any(np.diff(p["vin"]) <= 0):
        raise Missing(expect, f"{path}: input levels repeat: not one sweep")
    return p


def figures(p, window=0.3):
    """The figures of a measured sweep (see the module's docstring)."""
    vin, c = p["vin"], p["c100k"]
    if len(vin) < 3:
        raise BadInput("need three or more levels")
    vcs = float(np.median(p["vcs"]))
    lo_edge = vin[vin <= vcs - window + 1e-9]
    hi_edge = vin[vin >= vcs + window - 1e-9]
    if not len(lo_edge) or len(hi_edge) < 2:
        raise BadInput(f"the sweep {vin[0]:g} to {vin[-1]:g} V does not hold the hand-over "
                       f"window {vcs:.3f} +- {window:g} V and a top range above it")
    i_lo = int(np.flatnonzero(vin == lo_edge[-1])[0])
    i_hi = int(np.flatnonzero(vin == hi_edge[0])[0])
    win = slice(i_lo, i_hi + 1)
    i_peak = i_lo + int(np.argmax(c[win]))
    above = slice(i_hi, len(vin))
    i_floor = i_hi + int(np.argmin(c[above]))
    rise = c[-1] - c[i_floor]
    half = np.flatnonzero(c[i_floor:] >= c[i_floor] + 0.5 * rise)
    i_half = i_floor + int(half[0]) if rise > 0 else len(vin) - 1
    f = {
        "cin_min_ff": c.min() * 1e15, "vin_cin_min_v": vin[c.argmin()],
        "cin_max_ff": c.max() * 1e15, "vin_cin_max_v": vin[c.argmax()],
        "vcs_v": vcs,
        "handover_bump_ff": (c[i_peak] - c[i_lo]) * 1e15,
        "handover_bump_pct": 100 * (c[i_peak] - c[i_lo]) / c[i_lo],
        "vin_handover_peak_v": vin[i_peak],
        "handover_step_ff": (c[i_hi] - c[i_lo]) * 1e15,
        "top_rise_ff": rise * 1e15,
        "top_rise_pct": 100 * rise / c[i_floor],
        "vin_top_floor_v": vin[i_floor],
        "vin_top_half_v": vin[i_half],
        "dev_10k_pct": 100 * np.max(np.abs(p["c10k"] - c) / c),
        "dev_1m_pct": 100 * np.max(np.abs(p["c1m"] - c) / c),
        "gin_min_ns": p["g100k"].min() * 1e9,
        "gin_max_ns": p["g100k"].max() * 1e9,
        "points": float(len(vin)),
    }
    return f


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("file")
    ap.add_argument("--expect", type=int, required=True)
    ap.add_argument("--window", type=float, default=0.3,
                    help="half-width of the hand-over window about VCS (V)")
    ap.add_argument("--vos-max", type=float, default=0.02,
                    help="largest abs(OUT - source) of a unity-gain operating point (V)")
    a = ap.parse_args(argv)
    try:
        if a.expect < 3:
            raise BadInput(f"--expect {a.expect} is too few points")
        try:
            table = read(a.file, lenient=True)
        except BadInput as e:
            raise Missing(a.expect, str(e))
        show(figures(points(table, a.expect, a.vos_max, a.file), a.window))
    except Missing as e:
        fail(e, FAILING + [("points_missing", e.k)])
    except BadInput as e:
        fail(e, FAILING)
    return 0


if __name__ == "__main__":
    sys.exit(main())
