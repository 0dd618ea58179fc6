#!/usr/bin/env python3
"""poise_rail layout: the five drawn leaves placed and joined on the upper metals, with the pins
on the boundary and the LEF abstract (make top)."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import draw  # noqa: E402
from draw import L_, TRACK, db  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build/gds/poise_rail.gds"
LEF = ROOT / "build/lef/poise_rail.lef"
LEAVES = ("pr_bias", "pr_steer", "pr_out", "pr_sum", "pr_input")
PINS = ("VDD", "VSS", "VDDD", "INP", "INN", "OUT", "IBIAS", "TM_NOFF", "TM_POFF", "PD")

L_.update({"Metal4.label": (50, 25), "Metal5.label": (67, 25), "TopMetal1.label": (126, 25),
           "Metal5.pin": (67, 2), "TopMetal1.pin": (126, 2), "prBoundary": (189, 4)})

GAP = 4.0          # leaf to leaf: NW.b1, and NBL.c between the ties' buried layers
GAP_SI = 6.0       # pr_sum to pr_input: room for the two Metal5 jogs of DP1 and DP2
EDGE = 3.0         # leaves to the boundary, crossed by the pins

# Supplies: the 1 mA output peak runs through the straps and pr_out's stacks at no more than a
# quarter of the kit's DC rating (tech LEF: TopMetal1 15 mA/um, Metal5 2 mA/um, 0.4 mA a Via3 or
# Via4 cut, 1.4 mA a TopVia1 cut). So the TopMetal1 straps are 3 um wide, OUT runs down on 2 um
# of Metal5, and pr_out's VDD, VSS and OUT land on 4 x 3 Via3/Via4 and 2 x 2 TopVia1 arrays.
STRAP_W = 3.0
WIDE = {"OUT": 2.0}
ARRAY = {("pr_out", n): (4, 3, 2, 2) for n in ("VDD", "VSS", "OUT")}

# Floorplan: each leaf's orientation and the height of its foot above pr_bias's (None: its top
# level with pr_bias's). Four columns from the left: pr_bias, turned so that its spines face the
# next column; pr_steer at the top of that column with pr_out under it, right-aligned and turned,
# its GP and GN spines meeting pr_sum's at one height; pr_sum, turned, its spines facing
# pr_input's; pr_input upside down, so that its DN pair meets pr_sum's at one height and its DP
# pair comes 3 um short of pr_sum's.
PLACE = {"pr_bias": ("MY", 0.0), "pr_steer": ("R0", None), "pr_out": ("MY", 99.5),
         "pr_sum": ("MY", 0.0), "pr_input": ("MX", 49.15)}
COLUMNS = ("pr_bias", "pr_steer", "pr_sum", "pr_input")
ORIENT = {"R0": db.DTrans(db.DTrans.R0), "MY": db.DTrans(db.DTrans.M90), "MX": db.DTrans(db.DTrans.M0)}

# Metal4 tracks (net, height, two ends); an end is a leaf, whose spine of the net it lands on, or
# a jog's name. A spine that does not reach a track's height is carried on in Metal5 above it.
TRACKS = [
    ("VAB_N", 66.0, "pr_bias", "pr_sum"),
    ("VCN", 80.5, "pr_bias", "pr_sum"),
    ("POFF", 86.83, "pr_steer", "pr_input"),
    ("VBN_T", 92.0, "pr_bias", "pr_input"),
    ("DP1", 94.4, "pr_sum", "jog_dp1"),
    ("DP2", 96.6, "pr_sum", "jog_dp2"),
    ("DP1", 97.6, "jog_dp1", "pr_input"),
    ("DP2", 99.8, "jog_dp2", "pr_input"),
    ("PD_H", 110.95, "pr_steer", "pr_out"),
    ("PD_L", 127.3, "pr_steer", "pr_out"),
    ("GP", 128.0, "pr_out", "pr_sum"),
    ("GN", 130.2, "pr_out", "pr_sum"),
    ("VAB_P", 172.75, "pr_bias", "pr_sum"),
    ("VBP_F", 176.0, "pr_bias", "pr_sum"),
    ("VBP_T", 180.4, "pr_bias", "pr_input"),
    ("VCS", 184.4, "pr_bias", "pr_input"),
    ("NOFF", 188.6, "pr_steer", "pr_input"),
    ("POFF_B", 192.8, "pr_steer", "pr_input"),
    ("PD_H", 200.0, "pr_bias", "pr_steer"),
    ("PD_L", 202.2, "pr_bias", "pr_steer"),
    ("DN2", 202.6, "pr_sum", "pr_input"),
    ("DN1", 204.8, "pr_sum", "pr_input"),
    ("VCP", 215.7, "pr_bias", "pr_sum"),
    ("NOFF_B", 221.15, "pr_steer", "pr_input"),
    ("IBIAS", 258.0, "pr_bias", "pr_steer"),
    ("NOFF_B", 279.0, "pr_steer", "pr_sum"),
    ("NOFF", 311.75, "pr_steer", "pr_sum"),
]
# the DP jogs stand in the gap after pr_sum (distance from its edge), DP2's first so that the
# two never cross
JOGS = {"jog_dp2": ("DP2", "pr_sum", 2.0), "jog_dp1": ("DP1", "pr_sum", 4.2)}

# pins: Metal5 from the leaf's spine to the top or bottom edge; the supplies are the ends of
# their TopMetal1 straps on both sides
EDGE_PINS = {"INP": ("pr_input", "bottom"), "INN": ("pr_input", "bottom"), "OUT": ("pr_out", "bottom"),
             "VDDD": ("pr_steer", "top"), "TM_NOFF": ("pr_steer", "top"), "TM_POFF": ("pr_steer", "top"),
             "PD": ("pr_steer", "top"), "IBIAS": ("pr_steer", "top")}
STRAPS = {"VSS": 106.3, "VDD": 121.65}     # at pr_out's supply stubs
PIN_SPINES = {(leaf, net) for net, (leaf, _) in EDGE_PINS.items()}

# where a carried-on spine is entered: pr_steer's lines pass under its capacitor straps
ANCHOR = {("pr_steer", "NOFF"): 267.34, ("pr_steer", "POFF"): 265.62, ("pr_steer", "POFF_B"): 270.5,
          ("pr_steer", "PD_L"): 271.0, ("pr_steer", "VDD"): 278.0, ("pr_steer", "VDDD"): 315.3,
          ("pr_steer", "PD"): 307.0}


def read_leaf(name):
    path = ROOT / f"build/gds/{name}.gds"
    if not path.exists():
        sys.exit(f"{path} missing: run make draw first")
    ly = db.Layout()
    ly.read(str(path))
    return ly, ly.top_cell()


def spines(ly, cell):
    """{net: DBox} of the Metal3 spine line under each label of the leaf."""
    m3 = db.Region(cell.begin_shapes_rec(ly.layer(*L_["Metal3"]))).merged()
    out = {}
    for text in cell.shapes(ly.layer(*L_["Metal3.label"])).each():
        p = text.text.trans.disp
        hit = [poly.bbox() for poly in m3.each() if poly.inside(p)]
        assert len(hit) == 1, (cell.name, text.text_string)
        out[text.text_string] = hit[0].to_dtype(ly.dbu)
    return out


def placement(leaves):
    """Each leaf's transformation: its orientation, its column's left edge (pr_out right-aligned
    with pr_steer) and its foot."""
    boxes = {n: leaves[n][1].dbbox().transformed(ORIENT[PLACE[n][0]]) for n in LEAVES}
    left, x = {}, EDGE
    for name in COLUMNS:
        left[name] = x
        x += boxes[name].width() + (GAP_SI if name == "pr_sum" else GAP)
    left["pr_out"] = left["pr_steer"] + boxes["pr_steer"].width() - boxes["pr_out"].width()
    foot = {n: PLACE[n][1] for n in LEAVES}
    foot["pr_steer"] = boxes["pr_bias"].height() - boxes["pr_steer"].height()
    return {n: db.DTrans(left[n] - boxes[n].left, EDGE + foot[n] - boxes[n].bottom) * ORIENT[PLACE[n][0]]
            for n in LEAVES}


class Top:
    def __init__(self):
        self.D = draw.begin("poise_rail")
        self.leaves = {n: read_leaf(n) for n in LEAVES}
        self.trans = placement(self.leaves)
        self.spine, self.boxes = {}, {}
        for name, (ly, cell) in self.leaves.items():
            self.boxes[name] = cell.dbbox().transformed(self.trans[name])
            copy = self.D.ly.create_cell(name)
            copy.copy_tree(cell)
            self.D.top.insert(db.DCellInstArray(copy.cell_index(), self.trans[name]))
            for net, box in spines(ly, cell).items():
                self.spine[name, net] = box.transformed(self.trans[name])
        self.extent = self.D.top.dbbox()

    def box(self, layer, x1, y1, x2, y2):
        self.D.box(layer, x1, y1, x2, y2)

    def stack(self, x, y, bottom, top, n=(1, 1, 1, 1)):
        self.D.pcell("via_stack", x, y, b_layer=bottom, t_layer=top, vn_columns=n[0], vn_rows=n[1],
                     vt1_columns=n[2], vt1_rows=n[3])
        if bottom == "Metal3" and top != "Metal4" and n[:2] == (1, 1):
            # M4.d: a lone via's Metal4 landing is under the minimum area
            self.box("Metal4", x - 0.25, y - 0.15, x + 0.25, y + 0.15)

    def label(self, layer, net, x, y):
        self.D.top.shapes(self.D.ly.layer(*L_[layer + ".label"])).insert(db.DText(net, db.DTrans(x, y)))

    def x_of(self, end, net):
        if end in JOGS:
            jnet, leaf, dx = JOGS[end]
            assert jnet == net, end
            return self.boxes[leaf].right + dx
        return self.spine_box(end, net).center().x

    def spine_box(self, leaf, net):
        key = (leaf, net)
        assert key in self.spine, f"{leaf} has no spine labelled {net}"
        return self.spine[key]


def landings(top):
    """{(leaf or jog, net): [heights]} that each spine or jog must reach."""
    want = {}
    for net, y, *ends in TRACKS:
        for end in ends:
            want.setdefault((end, net), []).append(EDGE + y)
    return want


def carry(top, leaf, net, ys, reach=(), width=TRACK, array=(1, 1, 1, 1), to="Metal4"):
    """Land on a leaf's spine at each height of ys, from the layer `to` (Metal4 tracks, or the
    TopMetal1 straps). Heights past the spine's ends, and those in reach (a pin's edge, no via),
    are met by a Metal5 line straight above the spine, entered once: at ANCHOR, or else where
    the spine comes nearest. Returns the line's x, or None where no line is needed."""
    s = top.spine_box(leaf, net)
    x = s.center().x
    margin = 0.15 + 0.205 * (array[1] - 1)      # half the Metal3 landing of the stack
    lo, hi = s.bottom + margin, s.top - margin
    inside = [y for y in ys if lo <= y <= hi]
    outside = [y for y in ys if not lo <= y <= hi]
    for y in inside:
        top.stack(x, y, "Metal3", to, array)
    if not outside and not reach:
        return None
    far = outside + list(reach)
    a = ANCHOR.get((leaf, net))
    a = min(max(sum(far) / len(far), lo), hi) if a is None else a + EDGE
    top.stack(x, a, "Metal3", "Metal5", array)
    for y in outside:
        top.stack(x, y, "Metal4", "Metal5") if to == "Metal4" else top.stack(x, y, "Metal5", to, array)
    y1, y2 = min(far + [a]), max(far + [a])
    top.box("Metal5", x - width / 2, y1 - (0 if y1 in reach else width / 2),
            x + width / 2, y2 + (0 if y2 in reach else width / 2))
    return x


def build(out=OUT, lef=LEF):
    top = Top()
    D = top.D
    ext = top.extent
    x0, y0, x1, y1 = ext.left - EDGE, ext.bottom - EDGE, ext.right + EDGE, ext.top + EDGE

    # signal tracks
    for net, y, a, b in TRACKS:
        xa, xb = sorted((top.x_of(a, net), top.x_of(b, net)))
        top.box("Metal4", xa - TRACK / 2, EDGE + y - TRACK / 2, xb + TRACK / 2, EDGE + y + TRACK / 2)
    want = landings(top)
    for (end, net), ys in want.items():
        if end in JOGS:
            x = top.x_of(end, net)
            for y in ys:
                top.stack(x, y, "Metal4", "Metal5")
            top.box("Metal5", x - TRACK / 2, min(ys) - TRACK / 2, x + TRACK / 2, max(ys) + TRACK / 2)
        elif (end, net) not in PIN_SPINES:
            carry(top, end, net, ys)

    # pins on the top and bottom edges; a pin's leaf may also have tracks on that spine
    pins = {}
    for net, (leaf, side) in EDGE_PINS.items():
        w = WIDE.get(net, TRACK)
        ys = want.get((leaf, net), [])
        edge = y1 if side == "top" else y0
        x = carry(top, leaf, net, ys, [edge], w, ARRAY.get((leaf, net), (1, 1, 1, 1)))
        y_in = edge - 2 * EDGE / 3 if side == "top" else edge + 2 * EDGE / 3
        pins[net] = ("Metal5", [db.DBox(x - w / 2, min(edge, y_in), x + w / 2, max(edge, y_in))])

    # supply straps, each leaf's supply spine landed on them or carried to them in Metal5
    for net, y in STRAPS.items():
        y += EDGE
        top.box("TopMetal1", x0, y - STRAP_W / 2, x1, y + STRAP_W / 2)
        for leaf in LEAVES:
            carry(top, leaf, net, [y], array=ARRAY.get((leaf, net), (1, 1, 1, 1)), to="TopMetal1")
        for side in (x0, x1 - STRAP_W):
            pins.setdefault(net, ("TopMetal1", []))[1].append(db.DBox(side, y - STRAP_W / 2, side + STRAP_W, y + STRAP_W / 2))

    for net, (layer, boxes) in pins.items():
        for b in boxes:
            top.box(layer + ".pin", b.left, b.bottom, b.right, b.top)
            top.label(layer, net, b.center().x, b.center().y)
    top.box("prBoundary", x0, y0, x1, y1)

    out.parent.mkdir(parents=True, exist_ok=True)
    D.ly.write(str(out))
    print(f"wrote {out}: {x1 - x0:.1f} x {y1 - y0:.1f} um")
    write_lef(top, pins, db.DBox(x0, y0, x1, y1), lef)
    return top


LEF_LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
DIRECTION = {"VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND"), "VDDD": ("INOUT", "POWER"),
             "INP": ("INPUT", "ANALOG"), "INN": ("INPUT", "ANALOG"), "OUT": ("OUTPUT", "ANALOG"),
             "IBIAS": ("INPUT", "ANALOG"), "TM_NOFF": ("INPUT", "SIGNAL"), "TM_POFF": ("INPUT", "SIGNAL"),
             "PD": ("INPUT", "SIGNAL")}


def write_lef(top, pins, outline, path):
    """MACRO with its size, each pin's shapes and an OBS of all other metal: the leaves' boxes on
    Metal1 to Metal3, which only the leaves and the landings on their spines use, and the drawn
    shapes less the pins on the layers above."""
    ly, cell = top.D.ly, top.D.top
    dx, dy = -outline.left, -outline.bottom

    def rect(b):
        return f"RECT {b.left + dx:.3f} {b.bottom + dy:.3f} {b.right + dx:.3f} {b.top + dy:.3f} ;"

    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             "MACRO poise_rail", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;",
             f"  SIZE {outline.width():.3f} BY {outline.height():.3f} ;"]
    pin_region = {layer: db.Region() for layer in LEF_LAYERS}
    for net in PINS:
        layer, boxes = pins[net]
        direction, use = DIRECTION[net]
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT",
                  f"      LAYER {layer} ;"]
        for b in boxes:
            lines.append("        " + rect(b))
            pin_region[layer].insert(b.to_itype(ly.dbu))
        lines += ["    END", f"  END {net}"]
    lines.append("  OBS")
    leaves = db.Region()
    for b in top.boxes.values():
        leaves.insert(b.to_itype(ly.dbu))
    for layer in LEF_LAYERS:
        region = db.Region(cell.begin_shapes_rec(ly.layer(*L_[layer]))).merged()
        if layer in ("Metal1", "Metal2", "Metal3"):
            assert (region - leaves).is_empty(), f"{layer} outside the leaves"
            region = leaves
        region -= pin_region[layer]
        if region.is_empty():
            continue
        lines.append(f"    LAYER {layer} ;")
        for trap in region.decompose_trapezoids_to_region().each():
            lines.append("      " + rect(trap.bbox().to_dtype(ly.dbu)))
    lines += ["  END", "END poise_rail", "", "END LIBRARY", ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    print(f"wrote {path}")


if __name__ == "__main__":
    import argparse
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--out", type=Path, default=OUT, help="GDS to write")
    ap.add_argument("--lef", type=Path, default=LEF, help="LEF abstract to write")
    a = ap.parse_args()
    build(a.out, a.lef)
