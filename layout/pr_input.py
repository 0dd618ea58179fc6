#!/usr/bin/env python3
"""pr_input layout: the input core drawn with the kit's PCells in klayout.db (make layout)."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import draw  # noqa: E402
from draw import (BAND_GAP, PITCH2, SPINE_GAP, TIE_W, TRACK, WELL_GAP, array, fingers, islands,  # noqa: E402
                  single, sizes, stripes_of, tie_strip)

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "netlist/pr_input.spice"
OUT = ROOT / "build/gds/pr_input.gds"


def build(netlist=NETLIST, out=OUT):
    D = draw.begin("pr_input")
    ports, dev = sizes(Path(netlist))

    def sz(name):
        return (*fingers(dev[name]), dev[name]["l"])

    def switch(name):
        nf, fw, L = sz(name)
        assert nf == 1, f"{name}: switches are drawn single-finger"
        drain, gate, source = dev[name]["nets"][:3]
        return L, fw, gate, drain, source

    def group(*names):
        """A matched group's wiring from the netlist: [(drain, [gates])], common source, bulk."""
        size = sz(names[0])
        assert all(sz(n) == size for n in names), f"{names}: a matched group holds equal devices"
        by_drain = {}
        for n in names:
            by_drain.setdefault(dev[n]["nets"][0], []).append(dev[n]["nets"][1])
        (source, bulk), = {tuple(dev[n]["nets"][2:4]) for n in names}
        return size, list(by_drain.items()), source, bulk

    def tail(name):
        nf, fw, L = sz(name)
        drain, gate, source, bulk = dev[name]["nets"]
        return [(L, fw, [gate] * nf, stripes_of(source, [drain] * (nf // 2)), True)], bulk

    # every net, in the spine's order: ports first, then the inner nets (labelled too: benches probe them)
    nets = ports + sorted({n for d in dev.values() for n in d["nets"]} - set(ports))
    spine_x, x0 = draw.spine_of(nets)
    boxes = []

    def add(box):
        boxes.append(box)
        return box[3] + BAND_GAP

    # n switches (at the edge): SW1 and SW3 share TGN; SW4 beside. To the left spine.
    L1, w1, g1, d1, s1 = switch("XMSW1")
    L3, w3, g3, d3, s3 = switch("XMSW3")
    L4, w4, g4, d4, s4 = switch("XMSW4")
    assert s1 == d3 and (L1, w1) == (L3, w3)
    nsw = single(x0, 0.0, "nmos", [(L1, w1, [g1, g3], [d1, s1, s3], False), (L4, w4, [g4], [d4, s4], False)],
                 True, "VSS", False)
    boxes.append(nsw)
    # n tail beside them, under the n group; to the right spine
    segs, bulk = tail("XMTN")
    D.side = "R"
    y = add(single(nsw[2] + WELL_GAP, 0.0, "nmos", segs, True, bulk, False))
    D.side = "L"
    y = max(y, nsw[3] + BAND_GAP)
    y_strip1, y = y, y + TIE_W + BAND_GAP
    # n-pair and n current switch: one matched group of four on TN (MN1 and MCS2 drain into DN2)
    (nf, fw, L), devs, source, bulk = group("XMN1", "XMN2", "XMCS2", "XMCS1")
    assert nf % 2 == 0 and len(devs) == 2, "n group: two drains, even fingers a device (half in each row)"
    quad = array(x0, y, "nmos", L, fw, devs, nf // 2, source, None, None)
    y = add(quad)
    tie_strip(quad[0], y_strip1, quad[2] - quad[0], bulk)
    tie_strip(quad[0], y, quad[2] - quad[0], bulk)
    y += TIE_W + BAND_GAP
    # Above: two columns. Left (to the left spine): p tail, p-pair, p switches. Right (to a spine
    # of its own on the right, joined to the left one by Metal2 bridges over the top): the fixed
    # sources and the followers.
    y_up = y
    # p tail, well on VDD
    segs, bulk = tail("XMTP")
    y = add(single(x0, y, "pmos", segs, True, bulk, True))
    # p-pair, well on TP (MP1: gate GPP, drain DP2)
    (nf, fw, L), devs, source, bulk = group("XMP1", "XMP2")
    assert nf % 4 == 0 and len(devs) == 2, "p-pair: 2-finger units, half in each row"
    y = add(array(x0, y, "pmos", L, fw, devs, nf // 2, source, bulk, "one"))
    # p switches (at the edge), well on VDD: SW2 alone; SW5 and SW6 share TGP
    L2, w2, g2, d2, s2 = switch("XMSW2")
    L5, w5, g5, d5, s5 = switch("XMSW5")
    L6, w6, g6, d6, s6 = switch("XMSW6")
    assert s5 == d6 and (L5, w5) == (L6, w6)
    y_left = add(single(x0, y, "pmos", [(L2, w2, [g2], [d2, s2], False), (L5, w5, [g5, g6], [d5, s5, s6], False)],
                        False, dev["XMSW6"]["nets"][3], True))
    x1 = max(b[2] for b in boxes[-3:]) + WELL_GAP
    D.side, y = "R", y_up
    # fixed sources MS3 (drain GPP) and MS4 (GPN), well on VDD
    (nf, fw, L), devs, source, bulk = group("XMS3", "XMS4")
    assert nf % 4 == 0 and len(devs) == 2, "sources: 2-finger units, half in each row"
    y = add(array(x1, y, "pmos", L, fw, devs, nf // 2, source, bulk, "one"))
    # followers: well islands ABBA over BAAB, each well on its own source
    nf, fw, L = sz("XMS1")
    assert sz("XMS2") == (nf, fw, L) and nf % 4 == 0, "followers: 2 or 4 islands a device, even fingers each"
    (d1, g1, s1, b1), (d2, g2, s2, b2) = dev["XMS1"]["nets"], dev["XMS2"]["nets"]
    assert d1 == d2 and (s1, s2) == (b1, b2), "followers: common drain, each well on its own source"
    pattern = "ABBA" if nf % 8 == 0 else "AB"   # row 0; row 1 swapped: BAAB or BA
    y = add(islands(x1, y, fw, L, pattern, nf // (2 * pattern.count("A")), {"A": g1, "B": g2}, {"A": s1, "B": s2}, d1))
    y_top = max(y, y_left)

    # spines: each track runs to its net's Metal3 line and lands there on a Via2
    right_nets = [n for n in nets if any(t[0] == n and t[4] == "R" for t in D.tracks)]
    x2 = max(t[3] for t in D.tracks if t[4] == "R") + SPINE_GAP
    spine_r, _ = draw.spine_of(right_nets, x2)
    draw.to_spine(spine_x, "L")
    draw.to_spine(spine_r, "R")
    # bridges join each right spine line to its left one: under the bottom for nets that the
    # right side uses only there (the n tail's), else over the top
    below = [n for n in right_nets if max(t[1] for t in D.tracks if t[0] == n and t[4] == "R") < y_up]
    above = [n for n in right_nets if n not in below]
    for net in right_nets:
        k = (below if net in below else above).index(net)
        yb = y_top + TRACK / 2 + k * PITCH2 if net in above else -BAND_GAP - TRACK / 2 - k * PITCH2
        D.box("Metal2", spine_x[net] - TRACK / 2, yb - TRACK / 2, spine_r[net] + TRACK / 2, yb + TRACK / 2)
        for x in (spine_x[net], spine_r[net]):
            D.via("Via2", x, yb)
        draw.reach((net, "L"), yb)
        draw.reach((net, "R"), yb)
    draw.spine_lines({"L": spine_x, "R": spine_r})
    return draw.finish(Path(out))


if __name__ == "__main__":
    draw.main(build, NETLIST, OUT, __doc__)
