#!/usr/bin/env python3
"""The wiring capacitance of each net between the leaves, which no leaf's own extraction holds.

A net's capacitance in the top's flat extraction (every capacitor on it, coupling counted to the
net) less what each leaf's extraction holds on the ports that form it. --write replaces the
wire-load block of the top netlist with these values, lumped to VSS.

    python3 scripts/wire_caps.py build/extracted/poise_rail.spice --leaves build/extracted \\
        --lvs netlist/poise_rail_lvs.spice [--write netlist/poise_rail.spice]
"""
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from join_fingers import value  # noqa: E402

SUPPLIES = {"VDD", "VSS", "VDDD"}     # their capacitance loads only the benches' ideal sources
BLOCK = re.compile(r"\* wire[- ]load", re.I)
SLACK = 0.5e-15    # a net may come out this far below zero from the extractions' rounding


class Garbled(Exception):
    pass


def read(path):
    """(subcircuit name, ports, X lines as (name, nets, subcircuit), {net: capacitance}) of the
    first subcircuit in a netlist; names upper case."""
    name, ports, xs, caps = None, [], [], {}
    for n, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split("$")[0].split(";")[0].upper().split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".SUBCKT":
            if name:
                raise Garbled(f"{path}:{n}: a second subcircuit")
            name, ports = words[1], words[2:]
        elif words[0] == ".ENDS":
            break
        elif words[0].startswith("X") and name:
            xs.append((words[0], words[1:-1], words[-1]))
        elif words[0].startswith("C") and name:
            if len(words) < 4:
                raise Garbled(f"{path}:{n}: not a capacitor: {line.strip()}")
            try:
                c = value(words[3])
            except ValueError as e:
                raise Garbled(f"{path}:{n}: {e}")
            a, b = words[1:3]
            if a != b:
                caps[a] = caps.get(a, 0.0) + c
                caps[b] = caps.get(b, 0.0) + c
    if not name:
        raise Garbled(f"{path}: no subcircuit")
    return name, ports, xs, caps


def wiring(top, leaves, lvs):
    """{net: (top, leaves, wiring)} in farads for every net on a leaf's port but the supplies, in
    the order of the LVS netlist's instances."""
    _, _, xs, _ = read(lvs)
    _, _, _, top_caps = read(top)
    leaf_caps, result = {}, {}
    for inst, nets, cell in xs:
        if cell not in leaf_caps:
            path = Path(leaves) / f"{cell.lower()}.spice"
            if not path.exists():
                raise Garbled(f"{path}: no extraction of {cell}")
            _, ports, _, caps = read(path)
            leaf_caps[cell] = (ports, caps)
        ports, caps = leaf_caps[cell]
        if len(ports) != len(nets):
            raise Garbled(f"{inst}: {len(nets)} nets for the {len(ports)} ports of {cell}")
        for port, net in zip(ports, nets):
            if net in SUPPLIES:
                continue
            held = result.get(net, 0.0) + caps.get(port, 0.0)
            result[net] = held
    out = {}
    for net, held in result.items():
        total = top_caps.get(net, 0.0)
        if total - held < -SLACK:
            raise Garbled(f"{net}: {total * 1e15:.2f} fF in the top, {held * 1e15:.2f} fF in the leaves")
        out[net] = (total, held, max(total - held, 0.0))
    return out


def block(values, source):
    lines = ["* wire loads between the leaves and to the pins, which no leaf's extraction holds: each",
             "* net's capacitance in the top's flat extraction less the leaves' own on its ports, lumped",
             f"* to VSS; written by scripts/wire_caps.py from {source} (make wire-caps)"]
    for net, (_, _, c) in values.items():
        lines.append(f"CW{net.replace('_', '')} {net} VSS {c * 1e15:.1f}f")
    return lines


def rewrite(path, values, source):
    """The netlist with its wire-load block (the comment that starts it and the CW lines after)
    replaced."""
    lines = Path(path).read_text().splitlines()
    start = next((i for i, line in enumerate(lines) if BLOCK.match(line)), None)
    if start is None:
        raise Garbled(f"{path}: no wire-load block")
    end = start
    while end < len(lines) and lines[end].startswith("*"):
        end += 1
    while end < len(lines) and lines[end].upper().startswith("CW"):
        end += 1
    Path(path).write_text("\n".join(lines[:start] + block(values, source) + lines[end:]) + "\n")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("top", help="the top's flat extraction")
    ap.add_argument("--leaves", required=True, help="folder of the leaves' extractions, LEAF.spice")
    ap.add_argument("--lvs", required=True, help="the top's LVS netlist, which names each leaf's nets")
    ap.add_argument("--write", help="top netlist whose wire-load block is rewritten")
    a = ap.parse_args(argv)
    try:
        values = wiring(a.top, a.leaves, a.lvs)
        if a.write:
            rewrite(a.write, values, a.top)
    except (Garbled, OSError) as e:
        print(f"FAIL: {e}", file=sys.stderr)
        return 1
    print(f"{'net':8s} {'top fF':>8s} {'leaves fF':>9s} {'wiring fF':>9s}")
    for net, (total, held, c) in values.items():
        print(f"{net:8s} {total * 1e15:8.1f} {held * 1e15:9.1f} {c * 1e15:9.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
