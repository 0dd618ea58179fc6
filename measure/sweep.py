"""Common-mode sweeps of the buffer: input gm and UGF (cm), offset (cmrr), phase margin (pm).

Each reads a table written by the bench's `echo` lines, one row per sweep point, with a column
`ok` (1 = measured). A point that is absent (fewer rows than --expect), has ok != 1, holds a
non-finite value, or a non-positive gm or UGF, is missing: the script then prints its failing
figures and exits 1, so a point that can't be measured never drops out of a worst case.

cm   (vcm ok gm ugf):  gm_ratio = max(gm)/min(gm), ugf_min_mhz = min(ugf)/1e6,
     vcm_gm_peak, vcm_gm_min, vcm_ugf_min = vcm at max gm, min gm, min ugf.
     Missing: gm_ratio = 1e9, ugf_min_mhz = 0, points_missing = K.
cmrr (vcm ok vos):     cmrr_db = 20 log10((max vcm - min vcm) / (max vos - min vos)),
     cmrr_incr_min_db = min over neighbours in vcm of 20 log10|dvcm/dvos|, vos_pp_mv;
     a CMRR with no change of offset is capped at 200 dB. Missing: cmrr_db = 0.
pm   (vcm ok pm ugf):  pm_min_deg = min(pm), vcm_pm_min, loop_ugf_max_mhz = max(ugf)/1e6.
     Missing: pm_min_deg = -999.

    python3 measure/sweep.py cm|cmrr|pm FILE --expect N [--extra COL ...]
"""
import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from measure.tables import BadInput, column, fail, read, show  # noqa: E402

CAP_DB = 200.0
COLUMNS = {"cm": ("vcm", "gm", "ugf"), "cmrr": ("vcm", "vos"), "pm": ("vcm", "pm", "ugf")}
POSITIVE = {"gm", "ugf"}
FAILING = {"cm": {"gm_ratio": "1e9", "ugf_min_mhz": "0"}, "cmrr": {"cmrr_db": "0"},
           "pm": {"pm_min_deg": "-999"}}


class Missing(BadInput):
    """Sweep points that were not measured; k of the expected points."""

    def __init__(self, k, reason):
        super().__init__(reason)
        self.k = k


def points(table, names, expect, path="", positive=POSITIVE, within=None):
    """Columns {name: array} of a fully measured sweep of `expect` points, else Missing. A value
    of a column in `positive` must be above 0, and of a column in `within` ({name: bound}) no
    further than its bound from 0."""
    try:
        cols = {n: column(table, n, path) for n in ("ok",) + names}
    except BadInput as e:
        raise Missing(expect, str(e))
    rows = len(cols["ok"])
    if rows > expect:
        raise Missing(expect, f"{path}: {rows} rows for {expect} points: not this sweep")
    good = cols["ok"] == 1
    for n in names:
        good &= np.isfinite(cols[n])
        if n in positive:
            good &= cols[n] > 0
        if within and n in within:
            good &= np.abs(cols[n]) <= within[n]
    k = expect - np.count_nonzero(good)
    if k:
        bad = ", ".join(f"row {r + 1}" for r in np.flatnonzero(~good))
        raise Missing(k, f"{path}: {k} of {expect} points missing ({rows} rows; bad: {bad or '-'})")
    return {n: cols[n] for n in names}


def cm(p):
    gm, ugf, vcm = p["gm"], p["ugf"], p["vcm"]
    return {"gm_ratio": gm.max() / gm.min(), "ugf_min_mhz": ugf.min() / 1e6,
            "vcm_gm_peak": vcm[gm.argmax()], "vcm_ugf_min": vcm[ugf.argmin()],
            "vcm_gm_min": vcm[gm.argmin()]}


def cmrr(p):
    order = np.argsort(p["vcm"], kind="stable")
    vcm, vos = p["vcm"][order], p["vos"][order]
    if len(vcm) < 2 or np.any(np.diff(vcm) <= 0):
        raise BadInput("need two or more points at distinct vcm")
    return {"cmrr_db": _db(np.ptp(vcm), np.ptp(vos)),
            "cmrr_incr_min_db": min(_db(dc, dv) for dc, dv in zip(np.diff(vcm), np.diff(vos))),
            "vos_pp_mv": np.ptp(vos) * 1e3}


def pm(p):
    pm_, vcm, ugf = p["pm"], p["vcm"], p["ugf"]
    return {"pm_min_deg": pm_.min(), "vcm_pm_min": vcm[pm_.argmin()],
            "loop_ugf_max_mhz": ugf.max() / 1e6}


def _db(dvcm, dvos):
    """20 log10 |dvcm/dvos|, capped at CAP_DB (also where the offset does not change)."""
    return CAP_DB if dvos == 0 else min(20 * np.log10(abs(dvcm / dvos)), CAP_DB)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("kind", choices=COLUMNS)
    ap.add_argument("file")
    ap.add_argument("--expect", type=int, required=True)
    ap.add_argument("--extra", action="append", default=[], help="further columns, ignored")
    a = ap.parse_args(argv)
    failing = list(FAILING[a.kind].items())
    try:
        if a.expect < (2 if a.kind == "cmrr" else 1):
            raise BadInput(f"--expect {a.expect} is too few points for {a.kind}")
        try:
            table = read(a.file, lenient=True)
        except BadInput as e:
            raise Missing(a.expect, str(e))
        figures = {"cm": cm, "cmrr": cmrr, "pm": pm}[a.kind](
            points(table, COLUMNS[a.kind], a.expect, a.file))
        show(figures)
    except Missing as e:
        fail(e, failing + ([("points_missing", e.k)] if a.kind == "cm" else []))
    except BadInput as e:
        fail(e, failing)
    return 0


if __name__ == "__main__":
    sys.exit(main())
