#!/usr/bin/env python3
"""pr_sum layout: the summing stage drawn with the kit's PCells in klayout.db (make layout)."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import draw  # noqa: E402
from draw import BAND_GAP, array, fingers, islands, single, sizes  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "netlist/pr_sum.spice"
OUT = ROOT / "build/gds/pr_sum.gds"
NEAR = ["DP2", "VAB_N", "DP1", "VAB_P", "DN2", "VCP", "DN1", "GP", "GN", "A", "B"]   # spine, nearest the bands last


def build(netlist=NETLIST, out=OUT):
    D = draw.begin("pr_sum")
    ports, dev = sizes(Path(netlist))

    def sz(name):
        return (*fingers(dev[name]), dev[name]["l"])

    def switch(name):
        nf, fw, L = sz(name)
        assert nf == 1, f"{name}: switches and clamps are drawn single-finger"
        return L, fw, *dev[name]["nets"]

    def common(a, b):
        """Two equal devices on one source, for draw.array: (size, [(drain, [gate])], source, bulk)."""
        assert sz(a) == sz(b), f"{a}, {b}: a matched pair holds equal devices"
        (da, ga, sa, ba), (db, gb, sb, bb) = dev[a]["nets"], dev[b]["nets"]
        assert (sa, ba) == (sb, bb) and da != db, f"{a}, {b}: one source and bulk, two drains"
        return sz(a), [(da, [ga]), (db, [gb])], sa, ba

    def apart(a, b, kind, dummies=True):
        """Two equal devices on sources of their own, for draw.islands (A = a, B = b)."""
        nf, fw, L = sz(a)
        assert sz(b) == (nf, fw, L) and nf % 2 == 0, f"{a}, {b}: equal devices, half the fingers in each row"
        (da, ga, sa, ba), (db, gb, sb, bb) = dev[a]["nets"], dev[b]["nets"]
        if kind == "pmos":
            assert (ba, bb) == (sa, sb), f"{a}, {b}: each well on its own source"
            bulk = None
        else:
            assert ba == bb, f"{a}, {b}: one substrate"
            bulk = ba
        pattern = "ABBA" if nf % 8 == 0 else "AB"   # row 0; row 1 swapped
        return (fw, L, pattern, nf // (2 * pattern.count("A")), {"A": ga, "B": gb}, {"A": sa, "B": sb},
                {"A": da, "B": db}, kind, bulk, dummies)

    # every net on the spine, the inner ones labelled too (benches probe them). The signal nets
    # take the lines next to the bands, so their tracks cross few other lines, and a bias line
    # stands between the two nets of each differential pair, so the pair does not couple.
    used = {n for d in dev.values() for n in d["nets"]}
    near = [n for n in NEAR if n in used]
    nets = [n for n in ports if n not in near] + sorted(used - set(ports) - set(near)) + near
    spine_x, x0 = draw.spine_of(nets)
    y = 0.0

    # share switch and drain clamps (at the edge)
    L7, w7, d7, g7, s7, b7 = switch("XMSW7")
    L1, w1, d1, g1, s1, b1 = switch("XMCL1")
    L2, w2, d2, g2, s2, b2 = switch("XMCL2")
    assert s1 == s2 and (L1, w1) == (L2, w2) and b1 == b2 == b7
    y = single(x0, y, "nmos", [(L7, w7, [g7], [d7, s7], False), (L1, w1, [g1, g2], [d1, s1, d2], False)],
               True, b7, False)[3] + BAND_GAP

    # bottom mirror
    (nf, fw, L), devs, source, bulk = common("XMB1", "XMB2")
    assert nf % 4 == 0, "bottom mirror: 2-finger units, half in each row"
    y = array(x0, y, "nmos", L, fw, devs, nf // 2, source, bulk, None)[3] + BAND_GAP

    # nmos cascodes, then the floating source's nmos beside the class-AB control nmos. The latter
    # get no dummies: theirs would hang on A, B, GP and GN and cost 1.3 degrees of phase margin,
    # and both devices see the same island edges. The pmos dummies below sit wholly on their own
    # well's net and load nothing.
    y = islands(x0, y, *apart("XMC5", "XMC6", "nmos"))[3] + BAND_GAP
    y = islands(x0, y, *apart("XMFN", "XMABN", "nmos", dummies=False))[3] + BAND_GAP

    # the floating source's pmos beside the class-AB control pmos, then the pmos cascodes
    y = islands(x0, y, *apart("XMFP", "XMABP", "pmos"))[3] + BAND_GAP
    y = islands(x0, y, *apart("XMC3", "XMC4", "pmos"))[3] + BAND_GAP

    # fold sources: the n side's share, then the branch sources
    for a, b in (("XMF3", "XMF4"), ("XMF1", "XMF2")):
        (nf, fw, L), devs, source, bulk = common(a, b)
        assert nf % 4 == 0, f"{a}, {b}: 2-finger units, half in each row"
        y = array(x0, y, "pmos", L, fw, devs, nf // 2, source, bulk, "one")[3] + BAND_GAP

    # share switch, pmos side (at the edge)
    L8, w8, d8, g8, s8, b8 = switch("XMSW8")
    L9, w9, d9, g9, s9, b9 = switch("XMSW9")
    assert s8 == d9 and (L8, w8) == (L9, w9) and b8 == b9
    single(x0, y, "pmos", [(L8, w8, [g8, g9], [d8, s8, s9], False)], False, b9, True)

    draw.trim_tracks("L")
    draw.to_spine(spine_x, "L")
    draw.spine_lines({"L": spine_x})
    return draw.finish(Path(out))


if __name__ == "__main__":
    draw.main(build, NETLIST, OUT, __doc__)
