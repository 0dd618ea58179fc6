"""Figures of the controller's flow run, from OpenSTA's reports and the detailed router's.

    setup_slack_ns   = min over corners of `worst slack max` (setup, recovery, max delay)
    hold_slack_ns    = min over corners of `worst slack min` (hold, removal)
    route_violations = entries in the router's DRC report, equal to its last
                       `Number of violations` in the route log

Each corner's report comes from flow/pr_tmctl/sta.tcl: sections opened by `== NAME` lines, the
time unit 1 ns, and `== end` as its last line, so a cut report is never read.

    python3 measure/flow_figures.py --sta slow=FILE --sta fast=FILE --route-log FILE --drc FILE
"""
import argparse
import math
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from measure.tables import BadInput, fail, show  # noqa: E402

SLACK = {"setup": re.compile(r"worst slack max (\S+)"), "hold": re.compile(r"worst slack min (\S+)")}
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
DRC_ENTRY = "violation type:"


def _text(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as e:
        raise BadInput(f"{path}: {e.strerror}")


def sections(text, path=""):
    """{name: [lines]} of a report made of `== NAME` sections that ends with `== end`."""
    found, name = {}, None
    lines = [ln.strip() for ln in text.splitlines()]
    while lines and not lines[-1]:
        lines.pop()
    if not lines or lines[-1] != "== end":
        raise BadInput(f"{path}: report does not end with '== end' (cut short?)")
    for line in lines[:-1]:
        if line.startswith("== "):
            name = line[3:]
            if name in found:
                raise BadInput(f"{path}: section {name!r} twice")
            found[name] = []
        elif name is not None and line:
            found[name].append(line)
    return found


def corner_slacks(text, path=""):
    """(setup, hold) worst slack in ns of one corner's report."""
    parts = sections(text, path)
    for name in ("units", "setup", "hold"):
        if name not in parts:
            raise BadInput(f"{path}: no '== {name}' section")
    if "time 1ns" not in parts["units"]:
        raise BadInput(f"{path}: time unit is not 1ns ({parts['units']})")
    slacks = []
    for name in ("setup", "hold"):
        lines = parts[name]
        match = SLACK[name].fullmatch(lines[0]) if len(lines) == 1 else None
        if not match:
            raise BadInput(f"{path}: section {name} is not one worst-slack line: {lines}")
        try:
            value = float(match.group(1))
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise BadInput(f"{path}: {name} slack {match.group(1)!r} is no finite number "
                           "(no constrained path?)")
        slacks.append(value)
    return tuple(slacks)


def worst_slacks(reports):
    """(setup, hold, details) over {corner: report text}: the least slack of each kind."""
    if not reports:
        raise BadInput("no corner report")
    per_corner = {corner: corner_slacks(text, corner) for corner, text in reports.items()}
    setup = min(s for s, _ in per_corner.values())
    hold = min(h for _, h in per_corner.values())
    return setup, hold, per_corner


def route_violations(log_text, drc_text):
    """Violations left by the detailed router: the DRC report's entries, checked against the
    last count in the route log, which must be followed by the router's completion."""
    counts = list(ROUTE_COUNT.finditer(log_text))
    if not counts:
        raise BadInput("route log has no 'Number of violations' line")
    last = counts[-1]
    if ROUTE_DONE not in log_text[last.end():]:
        raise BadInput("route log does not show the detailed router completing")
    logged = int(last.group(1))

    entries = 0
    for k, line in enumerate(drc_text.splitlines(), start=1):
        if not line.strip():
            continue
        if line.startswith(DRC_ENTRY):
            entries += 1
        elif not line[0].isspace() or entries == 0:
            raise BadInput(f"DRC report line {k} is no part of an entry: {line!r}")
    if entries != logged:
        raise BadInput(f"DRC report has {entries} entries, the route log counts {logged}")
    return entries


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--sta", action="append", required=True, metavar="CORNER=FILE",
                    help="one corner's report of flow/pr_tmctl/sta.tcl (repeat for each corner)")
    ap.add_argument("--route-log", required=True, help="the flow's detailed-route log")
    ap.add_argument("--drc", required=True, help="the detailed router's DRC report")
    args = ap.parse_args(argv)
    try:
        reports = {}
        for item in args.sta:
            corner, sep, path = item.partition("=")
            if not sep or not corner or not path:
                raise BadInput(f"--sta {item!r}: give CORNER=FILE")
            if corner in reports:
                raise BadInput(f"corner {corner} given twice")
            reports[corner] = _text(path)
        setup, hold, per_corner = worst_slacks(reports)
        violations = route_violations(_text(args.route_log), _text(args.drc))
        for corner, (s, h) in per_corner.items():
            print(f"{corner}: setup {s:.4f} ns, hold {h:.4f} ns", file=sys.stderr)
        show({"setup_slack_ns": setup, "hold_slack_ns": hold, "route_violations": violations})
    except BadInput as e:
        fail(e)


if __name__ == "__main__":
    main()
