"""Bias lines of the drawn bias block against their schematic values (bench bias).

The bench writes one row of line voltages in V under a header of line names; the reference
holds the same lines at each corner with pr_bias as schematic (bench/bias_ref.toml, written by
scripts/bias_ref.py). line_dev_mv is the worst absolute difference over the lines, in mV. A
missing line or corner, or a value that is not a finite number, fails (exit 1, failing figure).

    python3 measure/bias_lines.py LINES.txt --ref bench/bias_ref.toml --corner tt
"""
import argparse
import math
import pathlib
import sys
import tomllib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from measure.tables import BadInput, column, fail, read, show  # noqa: E402

LINES = ("vbn_t", "vbp_t", "vbp_f", "vcp", "vcn", "vab_p", "vab_n", "vcs")
FAILING = "1e9"


def run_values(path):
    """{line: V} of one bench run: a header and exactly one row holding every line."""
    table = read(path)
    values = {}
    for name in LINES:
        col = column(table, name, path)
        if len(col) != 1:
            raise BadInput(f"{path}: {len(col)} rows, one operating point expected")
        if not math.isfinite(col[0]):
            raise BadInput(f"{path}: {name} is {col[0]}")
        values[name] = float(col[0])
    return values


def reference(path, corner):
    """{line: V} of one corner of the reference file."""
    try:
        with open(path, "rb") as f:
            data = tomllib.load(f)
    except OSError as e:
        raise BadInput(f"{path}: {e.strerror}")
    except tomllib.TOMLDecodeError as e:
        raise BadInput(f"{path}: {e}")
    if not isinstance(data.get(corner), dict):
        raise BadInput(f"{path}: no corner {corner!r} (has {', '.join(data) or 'none'})")
    values = {}
    for name in LINES:
        v = data[corner].get(name)
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise BadInput(f"{path}: [{corner}] {name} is {v!r}, not a number")
        values[name] = float(v)
    return values


def worst(values, ref):
    """(largest |value - ref| in mV, its line)."""
    return max((abs(values[n] - ref[n]) * 1e3, n) for n in LINES)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("lines", help="the bench's line voltages")
    ap.add_argument("--ref", required=True, help="reference values with pr_bias as schematic")
    ap.add_argument("--corner", required=True)
    a = ap.parse_args()
    try:
        dev, line = worst(run_values(a.lines), reference(a.ref, a.corner))
        show({"line_dev_mv": dev})
    except BadInput as e:
        fail(str(e), [("line_dev_mv", FAILING)])
    print(f"worst line: {line}", file=sys.stderr)


if __name__ == "__main__":
    main()
