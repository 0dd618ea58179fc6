#!/usr/bin/env python3
"""Join the parallel fingers of each MOS device in a Magic extraction into one instance.

Magic lists every gate finger as its own instance, and the PSP evaluations of those instances set
the run time of every bench. Fingers with the same model, length, finger width, gate and bulk,
whose source and drain are the same two nets in either order, become one instance with ng, the
summed w and the summed junction areas and perimeters (each finger's source and drain taken in
the joined instance's order). Every other line (capacitors, resistors, MIMs) is kept as it is.
The kit draws one mismatch sample an instance, so a joined device loses the averaging over its
fingers: join only blocks whose matching enters no mismatch row. With --separate every finger
stays an instance of its own.

Either way a dummy whose four terminals are one net is left out: it carries no current and no
charge, and LVS drops it too.

    python3 scripts/join_fingers.py build/extracted/pr_bias.spice build/joined/pr_bias.spice
    python3 scripts/join_fingers.py --separate build/extracted/pr_sum.spice build/joined/pr_sum.spice
"""
import argparse
import re
import sys
from pathlib import Path

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
MOS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")


def value(text):
    """'0.285p', '1.88u', '0.12174m', '0' -> float; anything else raises ValueError."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumk]?)", text.lower())
    if not m:
        raise ValueError(f"not a number: {text!r}")
    return float(m[1]) * SCALE[m[2]]


def parse_mos(line):
    """(name, d, g, s, b, model, {param: float}) of a MOS instance line, or None for other lines."""
    words = line.split()
    if len(words) < 6 or not words[0][0] in "Xx" or words[5].lower() not in MOS:
        return None
    params = {}
    for word in words[6:]:
        key, sep, text = word.partition("=")
        if not sep:
            raise ValueError(f"garbled parameter {word!r} in: {line}")
        params[key.lower()] = value(text)
    for key in ("w", "l"):
        if key not in params:
            raise ValueError(f"no {key} in: {line}")
    return (words[0], *words[1:5], words[5].lower(), params)


def join(lines, separate=False):
    """The joined netlist's lines from the extraction's."""
    out, groups, order = [], {}, []
    for line in lines:
        mos = parse_mos(line) if line.strip() else None
        if mos is None:
            out.append(line)
            if line.lower().startswith(".ends"):
                out.pop()
                out.extend(emit(groups, order))
                out.append(line)
                groups, order = {}, []
            continue
        name, d, g, s, b, model, p = mos
        if d == g == s == b:
            continue
        if separate:
            out.append(line)
            continue
        first, second = sorted((d, s))
        fw = p["w"] / p.get("ng", 1)
        key = (model, g, b, first, second, round(p["l"] * 1e12), round(fw * 1e12))
        if key not in groups:
            groups[key] = dict(name=name, d=first, s=second, w=0.0, ng=0, ad=0.0, as_=0.0, pd=0.0, ps=0.0,
                               extra={k: v for k, v in p.items() if k not in ("w", "l", "ng", "ad", "as", "pd", "ps")})
            order.append(key)
        grp = groups[key]
        same = d == first
        grp["w"] += p["w"]
        grp["ng"] += int(p.get("ng", 1))
        grp["ad"] += p.get("ad", 0.0) if same else p.get("as", 0.0)
        grp["as_"] += p.get("as", 0.0) if same else p.get("ad", 0.0)
        grp["pd"] += p.get("pd", 0.0) if same else p.get("ps", 0.0)
        grp["ps"] += p.get("ps", 0.0) if same else p.get("pd", 0.0)
    if order:
        raise ValueError("MOS instances outside a .subckt ... .ends block")
    return out


def emit(groups, order):
    lines = []
    for key in order:
        model, g, b, _, _, l_pm, _ = key
        grp = groups[key]
        extra = " ".join(f"{k}={v:g}" for k, v in grp["extra"].items())
        lines.append(f"{grp['name']} {grp['d']} {g} {grp['s']} {b} {model} w={grp['w']:.6g} l={l_pm * 1e-12:.6g} "
                     f"ng={grp['ng']} ad={grp['ad']:.6g} as={grp['as_']:.6g} pd={grp['pd']:.6g} ps={grp['ps']:.6g}"
                     + (f" {extra}" if extra else ""))
    return lines


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("extracted", type=Path)
    ap.add_argument("out", type=Path)
    ap.add_argument("--separate", action="store_true", help="keep every finger an instance of its own")
    a = ap.parse_args(argv)
    text = a.extracted.read_text().splitlines()
    if not any(line.lower().startswith(".subckt") for line in text):
        raise SystemExit(f"{a.extracted}: no .subckt")
    joined = join(text, a.separate)
    a.out.parent.mkdir(parents=True, exist_ok=True)
    a.out.write_text("\n".join(joined) + "\n")
    before = sum(parse_mos(x) is not None for x in text)
    after = sum(parse_mos(x) is not None for x in joined)
    print(f"wrote {a.out}: {before} MOS instances, {after} after {'dropping shorted dummies' if a.separate else 'joining'}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as e:
        sys.exit(f"join_fingers: {e}")
