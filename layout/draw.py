"""Drawing steps shared by the leaf scripts: kit PCell rows with dummies and ties, tracks, spines."""
import atexit
import math
import os
import re
import shutil
import sys
import tempfile

K = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout"
sys.path[:0] = [K + "/python", K + "/python/pycell4klayout-api/source/python"]
import klayout.db as db  # noqa: E402

# The kit's PCell library writes and deletes fixed file names in the temp folder at import, so
# builds that run side by side (signoff's faults) collide: each run gets a folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="pr_layout_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)
import sg13g2_pycell_lib  # noqa: E402,F401  (registers SG13_dev)

# rules and pitches in um; the wide-line spacings stand here once
M1_E = 0.22        # M1.e: Metal1 space where a line is wider than 0.3 um
M2_E = 0.24        # M2.e: Metal2 space where a line is wider than 0.39 um
M3_E = 0.24        # M3.e: Metal3 likewise
TRACK = 0.60       # Metal2 tracks and Metal3 spine lines: wide lines
SPACE = 1.60       # between tracks, well above M2.e and M3.e: the differential nets run side by side
PITCH2 = TRACK + max(M2_E, SPACE)
PITCH3 = TRACK + max(M3_E, SPACE)
VIA = 0.19         # Via1 / Via2 (V1.a, V2.a)
CNT, CNT_PITCH, CNT_ENC = 0.16, 0.34, 0.07   # Cnt.a, Cnt.a + Cnt.b, Cnt.d
HEAD_Y = 0.30      # poly contacts this far past the Activ edge (Cnt.e 0.14, past the PCell's end-cap)
STUB = VIA + 0.10  # Metal1 stub: via plus the 0.05 end-cap each side (V1.c1)
FINGER_MAX = 10.0  # model validity: W <= 10 um a finger
GRID = 0.005
WELL_ENC = 0.65    # NW.c1 / NW.e1 (0.62): NWell around P+ and n-tie Activ inside ThickGateOx, on a 5 nm grid margin
WELL_GAP = 2.5     # NW.b1 1.8, and the ntap's nBuLay: NBL.c 3.2 / NBL.d 2.2 less its inset
TIE_W = 1.0        # ntap1/ptap1 width (NBL.a: ntap1 1 um wide); their Metal1 (0.84 um) is wide
TIE_M1_IN = 0.08   # the tie PCell's Metal1 inset from its Activ
LOOP_X = 0.25      # dummy loop: its Metal1 runs this far outside the row's Activ
NBL_F = 0.74       # ntap's nBuLay (0.24 past its Activ) to unrelated P+ Activ, NBL.f 0.5
# tie Activ to the row's Activ: the tie's wide Metal1 stands M1_E off the dummy's loop, or NBL.f
TIE_GAP = round(max(LOOP_X + STUB + M1_E - TIE_M1_IN, NBL_F), 3)
SD_CLEAR = 0.45    # row Activ edge to the first source/drain track's edge
GATE_CLEAR = 0.90  # row Activ edge to the first gate track's edge (poly contact head below)
BAND_GAP = 2.5     # between bands' boxes (wells of different nets, NW.d1, NW.f1)
SPINE_GAP = 2.0    # spine to the bands
CHUNK_W = 30.0     # a row with well ties is cut into pieces this wide, each tied at both ends (LU.a 20 um)
FINGER_GAP = 0.38  # finger pitch of the hv PCells beyond L

L_ = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
      "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Metal3.label": (30, 25),
      "NWell": (31, 0), "ThickGateOx": (44, 0), "Metal5": (67, 0), "TopMetal1": (126, 0)}


def um(text):
    """'140u' or '1e-6' or '0.5u' in um."""
    m = re.fullmatch(r"([-+.\deE]+)([a-zA-Z]*)", text)
    scale = {"": 1e6, "u": 1, "n": 1e-3, "m": 1e3, "p": 1e-6}[m[2].lower()[:1]]
    return float(m[1]) * scale


def sizes(path):
    """The subcircuit's ports, and {name: dict(nets, model, w, l, ng, m, b)} of each X device in
    it (inline ';' comments cut): MOS devices, and the kit's two- and three-terminal passives."""
    found, ports = {}, []
    for line in path.read_text().splitlines():
        line = line.split(";")[0].split("$")[0].strip()
        if line.lower().startswith(".subckt"):
            ports = [n.upper() for n in line.split()[2:]]
        if not re.match(r"X", line, re.I):
            continue
        words = line.split()
        params = dict(w.lower().split("=") for w in words if "=" in w)
        plain = [w for w in words[1:] if "=" not in w]    # nets, then the model (or subcircuit)
        found[words[0].upper()] = dict(nets=[n.upper() for n in plain[:-1]], model=plain[-1].lower(),
                                       w=um(params["w"]), l=um(params["l"]), ng=int(params.get("ng", 1)),
                                       m=int(params.get("m", 1)), b=int(params.get("b", 0)))
    return ports, found


def fingers(dev):
    """Fingers and finger width: ng, or a multiple of it where a finger would pass 10 um."""
    nf = dev["ng"] * math.ceil(dev["w"] / dev["ng"] / FINGER_MAX - 1e-9)
    fw = round(dev["w"] / nf / GRID) * GRID
    if fw < 0.3:
        fw = round(fw / 0.01) * 0.01
    return nf, round(fw, 3)


class Drawing:
    def __init__(self, name):
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell(name)
        self.tracks = []   # (net, y, x_left, x_right, spine side 'L' or 'R')
        self.side = "L"
        self.ties = []     # (net, box) of Metal1 tie strips that reach the spine on Metal1
        self.lo, self.hi = {}, {}   # (net, side): lowest and highest y a spine line must reach

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.ly.layer(*L_[layer])).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def via(self, layer, x, y):
        self.box(layer, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)

    def pcell(self, name, x, y, **params):
        cell = self.ly.create_cell(name, "SG13_dev", params)
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
        return cell

    def boxes(self, cell, layer, x, y):
        it = cell.begin_shapes_rec(self.ly.layer(*L_[layer]))
        out = []
        while not it.at_end():
            b = it.shape().dbox.transformed(it.dtrans())
            out.append(db.DBox(b.left + x, b.bottom + y, b.right + x, b.top + y))
            it.next()
        return sorted(out, key=lambda b: (b.left, b.bottom))


D = None


def begin(name):
    """A new layout with one top cell; the steps below draw into it."""
    global D
    D = Drawing(name)
    return D


def segment(x, y, kind, L, fw, gates, stripes, dummies, gate_up, ties, tracks_g, tracks_sd, hv=True):
    """One PCell row at Activ origin (x, y): gates[i] = gate net of finger i, stripes[j] = net of
    stripe j (len(gates)+1). With dummies, a finger is added at each end whose gate and outer stripe
    take the end stripe's net. ties: net of the tie strips at both ends (ptap1 for nmos, ntap1 for
    pmos) or None. tracks_g/tracks_sd: {net: y} of the tracks on the gate / source-drain side.
    Returns (x_left, x_right) of the segment with its ties."""
    gates, stripes = list(gates), list(stripes)
    per = max(2, int(CHUNK_W / (L + FINGER_GAP)) - 2 * bool(dummies)) // 2 * 2
    if ties and len(gates) > per:
        n = math.ceil(len(gates) / math.ceil(len(gates) / per) / 2) * 2
        left, xx, i = None, x, 0
        while i < len(gates):
            j = min(i + n, len(gates))
            l_, r_ = segment(xx, y, kind, L, fw, gates[i:j], stripes[i:j + 1], dummies, gate_up, ties,
                             tracks_g, tracks_sd, hv)
            left = l_ if left is None else left
            xx, i = r_ + 2.2 + TIE_W + TIE_GAP, j
        return left, r_
    if dummies:
        gates = [stripes[0]] + gates + [stripes[-1]]
        stripes = [stripes[0]] + stripes + [stripes[-1]]
    nf = len(gates)
    cell = D.pcell(kind + ("HV" if hv else ""), x, y, w=fw * nf * 1e-6, l=L * 1e-6, ng=nf)
    polys, metal = D.boxes(cell, "GatPoly", x, y), D.boxes(cell, "Metal1", x, y)
    assert len(polys) == nf and len(metal) == nf + 1, (kind, L, fw, nf, len(polys), len(metal))
    x_l, x_r = x, metal[-1].right + 0.07
    sgn = 1 if gate_up else -1
    edge_g, edge_sd = (y + fw, y) if gate_up else (y, y + fw)
    # poly contact heads on the gate side, one Metal1 pad each
    pads = []
    h0, h1 = HEAD_Y, HEAD_Y + CNT       # the contacts' rows, from the Activ edge
    for p in polys:
        D.box("GatPoly", p.left, edge_g, p.right, edge_g + sgn * (h1 + CNT_ENC))
        n = max(1, int((p.width() - 2 * CNT_ENC - CNT) / CNT_PITCH + 1e-9) + 1)
        span = CNT + (n - 1) * CNT_PITCH
        c0 = p.center().x - span / 2
        for k in range(n):
            cx = c0 + k * CNT_PITCH
            D.box("Cont", cx, edge_g + sgn * h0, cx + CNT, edge_g + sgn * h1)
        pads.append((c0 - 0.05, c0 + span + 0.05))   # M1.c1 end-caps
        D.box("Metal1", pads[-1][0], edge_g + sgn * (h0 - 0.04), pads[-1][1], edge_g + sgn * (h1 + 0.04))
    # gate stubs to the gate tracks (left part of the gate when gates point up, right part when down)
    for i, (p, net) in enumerate(zip(polys, gates)):
        if dummies and i in (0, nf - 1):
            continue
        sx = p.left + STUB / 2 if gate_up else p.right - STUB / 2
        ty = tracks_g[net]
        D.box("Metal1", sx - STUB / 2, edge_g + sgn * (h0 - 0.04), sx + STUB / 2, ty + sgn * (VIA / 2 + 0.05))
        D.via("Via1", sx, ty)
    # source/drain stubs to their tracks
    for m, net in zip(metal, stripes):
        sx = m.center().x
        ty = tracks_sd[net]
        D.box("Metal1", sx - STUB / 2, edge_sd + sgn * 0.2, sx + STUB / 2, ty - sgn * (VIA / 2 + 0.05))
        D.via("Via1", sx, ty)
    # dummies: gate pad looped round the row's end to the outer stripe's stub
    if dummies:
        for pad, m, side in ((pads[0], metal[0], -1), (pads[-1], metal[-1], 1)):
            xo = (x_l - LOOP_X) if side < 0 else (x_r + LOOP_X)
            xi = xo + side * STUB
            a, b = sorted((xi, m.center().x))
            D.box("Metal1", min(a, pad[0]), edge_g + sgn * (h0 - 0.04), max(b, pad[1]), edge_g + sgn * (h1 + 0.04))
            D.box("Metal1", xo, edge_g + sgn * (h1 + 0.04), xi, edge_sd - sgn * (h1 + 0.04))
            D.box("Metal1", a, edge_sd - sgn * (h0 - 0.04), b, edge_sd - sgn * (h1 + 0.04))
    # ties at both ends, their Metal1 taken to the tie net's source/drain track
    left, right = x_l, x_r
    if ties:
        tl = round(max(fw, 1.0) / 0.01) * 0.01
        ty0 = y + round((fw - tl) / 2 / GRID) * GRID
        for tx in (x_l - TIE_GAP - TIE_W, x_r + TIE_GAP):
            tcell = D.pcell("ptap1" if kind == "nmos" else "ntap1", tx, ty0, w=TIE_W * 1e-6, l=tl * 1e-6)
            tm = D.boxes(tcell, "Metal1", tx, ty0)[0]
            ty = tracks_sd[ties]
            D.box("Metal1", tm.left, tm.center().y, tm.right, ty - sgn * (VIA / 2 + 0.05))
            D.via("Via1", tm.center().x, ty)
        left, right = x_l - TIE_GAP - TIE_W, x_r + TIE_GAP + TIE_W
    return left, right


def channel(edge, sgn, clear, nets):
    """{net: y} of tracks stacked away from an Activ edge (sgn +1 up, -1 down)."""
    return {net: edge + sgn * (clear + TRACK / 2 + k * PITCH2) for k, net in enumerate(nets)}


def extent(edge, sgn, clear, nets):
    return edge + sgn * (clear + len(nets) * PITCH2)


def pair_row(devs, nper):
    """Finger gates and stripe nets of one row of an array. devs: [(gate, drain group)] where each
    drain group is the list of (gate net) sharing that drain; two drain groups, interleaved in
    2-finger units ABBA, and within a group finger by finger ABBA."""
    groups = []
    for drain, members in devs:
        seq = []
        for k in range(nper * len(members)):
            seq.append(members[[0, 1, 1, 0][k % 4] % len(members)])
        groups.append([drain, seq])
    units = sum(len(g[1]) for g in groups) // 2
    gates, drains = [], []
    for k in range(units):
        g = groups[[0, 1, 1, 0][k % 4] % len(groups)]
        if not g[1]:
            g = next(h for h in groups if h[1])
        gates += g[1][:2]
        g[1] = g[1][2:]
        drains.append(g[0])
    return gates, drains


def stripes_of(source, drains):
    s = [source]
    for d in drains:
        s += [d, source]
    return s


def array(x, y, kind, L, fw, devs, nper, source, tie, well, hv=True):
    """Two mirrored rows: row 0 gates up, row 1 (the first reversed) gates down above it.
    devs: [(drain, [gate of each device on that drain])]. Returns the band's box (x1, y1, x2, y2)."""
    gate_nets = list(dict.fromkeys(g for _, gs in devs for g in gs))
    sd_nets = list(dict.fromkeys([d for d, _ in devs] + [source] + [tie] * bool(tie)))
    gates, drains = pair_row(devs, nper)
    st = stripes_of(source, drains)
    y = y + SD_CLEAR + len(sd_nets) * PITCH2           # y: the band's foot; now row 0's Activ
    x = x + (TIE_W + TIE_GAP if tie else 0) + (WELL_ENC if well else 0)
    sd0 = channel(y, -1, SD_CLEAR, sd_nets)
    y0_bot = extent(y, -1, SD_CLEAR, sd_nets)
    g0 = channel(y + fw, 1, GATE_CLEAR, gate_nets)
    top0 = extent(y + fw, 1, GATE_CLEAR, gate_nets)
    gap = top0 - (y + fw) + GATE_CLEAR + len(gate_nets) * PITCH2
    if well == "islands":
        gap = max(gap, 2 * WELL_ENC + WELL_GAP)
    y1 = y + fw + gap
    g1 = channel(y1, -1, GATE_CLEAR, gate_nets)
    sd1 = channel(y1 + fw, 1, SD_CLEAR, sd_nets)
    y1_top = extent(y1 + fw, 1, SD_CLEAR, sd_nets)
    left, right = segment(x, y, kind, L, fw, gates, st, True, True, tie, g0, sd0, hv)
    segment(x, y1, kind, L, fw, gates[::-1], st[::-1], True, False, tie, g1, sd1, hv)
    for net, ty in list(sd0.items()) + list(g0.items()) + list(g1.items()) + list(sd1.items()):
        D.tracks.append((net, ty, left, right, D.side))
    if well:
        D.box("NWell", left - WELL_ENC, y - WELL_ENC, right + WELL_ENC, y1 + fw + WELL_ENC)
    return left, y0_bot, right, y1_top


def single(x, y, kind, segs, gate_up, tie, well, hv=True):
    """One row of segments (each: L, fw, gates, stripes, dummies), a track for each net that it
    uses (taken from the segments, so that the netlist's wiring is drawn). Returns the band's box."""
    gate_nets = list(dict.fromkeys(n for seg in segs for n in seg[2]))
    sd_nets = list(dict.fromkeys([tie] * bool(tie) + [n for seg in segs for n in seg[3]]))
    sgn = 1 if gate_up else -1
    fw = max(s[1] for s in segs)
    # put the row so that its lower edge (channel included) sits at y
    below = SD_CLEAR + len(sd_nets) * PITCH2 if gate_up else GATE_CLEAR + len(gate_nets) * PITCH2
    ya = y + below
    edge_g, edge_sd = (ya + fw, ya) if gate_up else (ya, ya + fw)
    gt = channel(edge_g, sgn, GATE_CLEAR, gate_nets)
    st = channel(edge_sd, -sgn, SD_CLEAR, sd_nets)
    top = ya + fw + (GATE_CLEAR + len(gate_nets) * PITCH2 if gate_up else SD_CLEAR + len(sd_nets) * PITCH2)
    xx = x + (TIE_W + TIE_GAP if tie else 0) + (WELL_ENC if well else 0)
    right = xx
    for L, w, gates, stripes, dummies in segs:
        l_, r_ = segment(xx, ya, kind, L, w, gates, stripes, dummies, gate_up, tie, gt, st, hv)
        right = r_
        xx = r_ + TIE_W + 2.0 + (TIE_GAP if tie else 0)
    for net, ty in list(gt.items()) + list(st.items()):
        D.tracks.append((net, ty, x, right, D.side))
    if well:
        # the well encloses the ties too, which stand 1 um tall beside a narrower device
        lo = min([ya] + [ya + (w - max(w, TIE_W)) / 2 for _, w, *_ in segs] if tie else [ya])
        hi = max([ya + fw] + [ya + (w + max(w, TIE_W)) / 2 for _, w, *_ in segs] if tie else [ya + fw])
        D.box("NWell", x, lo - WELL_ENC, right + WELL_ENC, hi + WELL_ENC)
    return x, y, right + (WELL_ENC if well else 0), top


def tie_strip(x, y, width, net):
    """A horizontal substrate-tie strip (ptap1) whose Metal1 runs left to the spine."""
    c = D.pcell("ptap1", x, y, w=width * 1e-6, l=TIE_W * 1e-6)
    D.ties.append((net, D.boxes(c, "Metal1", x, y)[0]))




def main(build, netlist, out, doc):
    """The command line of every leaf script: the schematic to read and the GDS to write."""
    import argparse
    ap = argparse.ArgumentParser(description=doc.split("\n")[0])
    ap.add_argument("--netlist", default=netlist, help="schematic to read the sizes from")
    ap.add_argument("--out", default=out, help="GDS to write")
    a = ap.parse_args()
    build(a.netlist, a.out)


def spine_of(nets, x=0.0, pitch=PITCH3):
    """x of each net's Metal3 spine line, side by side from x, and the x where the bands begin."""
    return {n: x + i * pitch + TRACK / 2 for i, n in enumerate(nets)}, x + len(nets) * pitch + SPINE_GAP


def reach(key, y):
    D.lo[key], D.hi[key] = min(D.lo.get(key, y), y), max(D.hi.get(key, y), y)


def to_spine(spine, side="L"):
    """Each track of one side runs on Metal2 to its net's Metal3 spine line and lands on a Via2;
    the left side also takes the Metal1 tie strips (a via stack up to Metal3)."""
    for net, ty, xl, xr, s in D.tracks:
        if s != side:
            continue
        if side == "L":
            D.box("Metal2", spine[net] - TRACK / 2, ty - TRACK / 2, xr, ty + TRACK / 2)
        else:
            D.box("Metal2", xl, ty - TRACK / 2, spine[net] + TRACK / 2, ty + TRACK / 2)
        D.via("Via2", spine[net], ty)
        reach((net, side), ty)
    if side == "L":
        for net, m in D.ties:
            D.box("Metal1", spine[net] - TRACK / 2, m.bottom, m.left + 0.1, m.top)
            D.pcell("via_stack", spine[net], m.center().y, b_layer="Metal1", t_layer="Metal3",
                    vn_columns=1, vn_rows=3)
            reach((net, "L"), m.center().y)


def spine_lines(spines, label="L"):
    """The Metal3 spine lines, each from its lowest to its highest landing; the ports are
    labelled on one side's lines. spines: {side: {net: x}}."""
    for (net, side) in D.lo:
        x = spines[side][net]
        D.box("Metal3", x - TRACK / 2, D.lo[net, side] - TRACK, x + TRACK / 2, D.hi[net, side] + TRACK)
        if side == label:
            D.top.shapes(D.ly.layer(*L_["Metal3.label"])).insert(
                db.DText(net, db.DTrans(x, (D.lo[net, side] + D.hi[net, side]) / 2)))


def finish(out, thick=True):
    """ThickGateOx over the whole cell (every device hv) and the GDS written."""
    b = D.top.dbbox()
    if thick:
        D.box("ThickGateOx", b.left - 0.5, b.bottom - 0.5, b.right + 0.5, b.top + 0.5)
    out.parent.mkdir(parents=True, exist_ok=True)
    D.ly.write(str(out))
    b = D.top.dbbox()
    print(f"wrote {out}: {b.width():.1f} x {b.height():.1f} um")
    return D


# passives: their terminals reach the spine on Metal4, which no row uses
L_.update({"Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
           "TopMetal1": (126, 0)})
M4_STRAP = TRACK   # Metal4 strap width; straps of different nets stand at least a pitch apart
HEAD_OUT = 1.0     # a resistor head's Metal1 runs this far out to its via stack


def strap(net, x, y):
    """A Metal4 strap at height y from the net's spine line to x, where a via stack lands."""
    D.straps = getattr(D, "straps", []) + [(net, x, y)]


def straps_to_spine(spine):
    """The Metal4 straps drawn, each from a Via3 on its net's left spine line."""
    for net, x, y in getattr(D, "straps", []):
        a, b = sorted((spine[net], x))
        D.box("Metal4", a - M4_STRAP / 2, y - M4_STRAP / 2, b + M4_STRAP / 2, y + M4_STRAP / 2)
        D.via("Via3", spine[net], y)
        reach((net, "L"), y)


def resistor(x, y, w, l, bottom, top):
    """A straight rppd along y, its body from (x, y); each head's Metal1 runs out to a via stack
    up to Metal4 and a strap to the spine. Returns its box."""
    cell = D.pcell("rppd", x, y, w=w * 1e-6, l=l * 1e-6, b=0)
    heads = sorted(D.boxes(cell, "Metal1", x, y), key=lambda b: b.bottom)
    for head, net, sgn in ((heads[0], bottom, -1), (heads[-1], top, 1)):
        edge = head.bottom if sgn < 0 else head.top
        yv = edge + sgn * HEAD_OUT
        D.box("Metal1", head.left, head.center().y, head.right, yv + sgn * 0.15)
        D.pcell("via_stack", head.center().x, yv, b_layer="Metal1", t_layer="Metal4", vn_columns=1, vn_rows=1)
        for layer in ("Metal2", "Metal3"):   # M2.d, M3.d: the stack's own pieces are under the minimum area
            D.box(layer, head.center().x - TRACK / 2, yv - TRACK / 2, head.center().x + TRACK / 2, yv + TRACK / 2)
        strap(net, head.center().x, yv)
    b = cell.dbbox()
    return x + b.left, y + b.bottom - HEAD_OUT - 0.3, x + b.right, y + b.top + HEAD_OUT + 0.3


MIM_TAB = 2.0      # tabs that take the plates out to the left; TopMetal1 at least TM1.a wide
MIM_GAP = 1.0      # top plate's Metal5 landing to the bottom plate (M5.e 0.24, M5.f 0.6)
MIM_LEFT = 2 * 0.82 + MIM_GAP + 0.6   # the top plate's landing and the bottom plate, left of the MIM


def mim(x, y, w, l, plus, minus):
    """A cmim with its MIM from (x, y). The bottom plate (Metal5, minus) has a tab to the left
    with a via stack down to Metal4; the top plate (TopMetal1, plus) runs left past the bottom
    plate to a Metal5 landing of its own and a via stack down to Metal4. Both strap to the
    spine. Returns the box of the whole."""
    cell = D.pcell("cmim", x, y, w=w * 1e-6, l=l * 1e-6)
    plate = D.boxes(cell, "Metal5", x, y)[0]
    top = D.boxes(cell, "TopMetal1", x, y)[0]
    # bottom plate
    yb = plate.bottom + 1.0 + MIM_TAB / 2
    xb = plate.left - MIM_TAB / 2
    D.box("Metal5", xb - MIM_TAB / 2, yb - MIM_TAB / 2, plate.left + 0.1, yb + MIM_TAB / 2)
    D.pcell("via_stack", xb, yb, b_layer="Metal4", t_layer="Metal5", vn_columns=2, vn_rows=2)
    strap(minus, xb, yb)
    # top plate
    yt = plate.top - 1.0 - MIM_TAB / 2
    xt = plate.left - MIM_GAP - 0.82
    D.box("TopMetal1", xt - 0.82, yt - MIM_TAB / 2, top.left + 1.0, yt + MIM_TAB / 2)
    D.pcell("via_stack", xt, yt, b_layer="Metal4", t_layer="TopMetal1", vn_columns=1, vn_rows=1)
    strap(plus, xt, yt)
    return xt - 0.82, plate.bottom, plate.right, plate.top


def well_over_ties(box):
    """One NWell over the ntap1 ties in a band's box, for rows narrower than the tie (NW.e1):
    a rectangle, so that it merges with the row's well without a notch (NW.b)."""
    x1, y1, x2, y2 = box
    ties = [inst.dbbox() for inst in D.top.each_inst() if inst.cell.name.startswith("ntap1")]
    ties = [b for b in ties if x1 <= b.left and b.right <= x2 and y1 <= b.bottom and b.top <= y2]
    D.box("NWell", min(b.left for b in ties) - WELL_ENC, min(b.bottom for b in ties) - WELL_ENC,
          max(b.right for b in ties) + WELL_ENC, max(b.top for b in ties) + WELL_ENC)


# thin-oxide rows, series stacks, resistors and MIM capacitors

LOGIC_PITCH = TRACK + 0.60   # tracks and spine lines of logic nets: no differential pair runs among them
ROW_GAP = 1.0                # Activ to Activ between the PCells of one row
L_.update({"Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0)})


def units(dev):
    """One (L, fw, drain, gate, source) for each finger of each m copy of a MOS from sizes()."""
    d, g, s, _ = dev["nets"]
    nf, fw = fingers(dev)
    return [(dev["l"], fw, d, g, s)] * (nf * dev["m"])


def diffusion(fingers_in_order):
    """Consecutive fingers of one size share a stripe wherever the nets allow: [(L, fw, gates,
    stripes)], one a PCell. A chain's first finger takes the way round that lets more follow."""
    f, chains, k = fingers_in_order, [], 0
    while k < len(f):
        L, fw, d, g, s = f[k]
        best = None
        for a, b in ((d, s), (s, d)):
            c, j = (L, fw, [g], [a, b]), k + 1
            while j < len(f) and f[j][:2] == (L, fw) and c[3][-1] in (f[j][2], f[j][4]):
                c[2].append(f[j][3])
                c[3].append(f[j][4] if c[3][-1] == f[j][2] else f[j][2])
                j += 1
            if best is None or j > best[1]:
                best = (c, j)
        chains.append(best[0])
        k = best[1]
    return chains


def inner(chains, keep=()):
    """Nets that only join two fingers inside one chain (series nodes): they stay on the
    diffusion and get no track. keep: nets that leave the rows (ports, passives)."""
    count = {}
    for c in chains:
        for n in c[3]:
            count[n] = count.get(n, 0) + 1
        for g in c[2]:
            count[g] = count.get(g, 0) + 2
    ends = {n for c in chains for n in (c[3][0], c[3][-1])}
    return {n for n, k in count.items() if k == 1 and n not in ends and n not in keep}


def _unique(bxs):
    """Boxes of one x-range joined (the thin-oxide PCells draw some layers twice)."""
    out = {}
    for b in bxs:
        key = (round(b.left, 3), round(b.right, 3))
        out[key] = out[key] + b if key in out else b
    return [out[k] for k in sorted(out)]


def chain_row(x, y, groups, gate_up, local=(), hv=True, pitch=LOGIC_PITCH):
    """One row of diffusion chains (L, fw, gates, stripes), a PCell each, with its lower edge
    (tracks included) at y. groups: [(kind, chains, tie net or None)], side by side WELL_GAP
    apart, on one gate channel and one source/drain channel, a track a net. Stripes on local
    nets stay on the diffusion. Short gates get heads wide enough for their contact (thin oxide).
    A group with a tie net has ties (ptap1 for nmos, ntap1 for pmos) at both ends and between
    chains, never more than CHUNK_W of Activ apart (LU.a, LU.b); pmos groups get an n-well.
    Each track ends just past its last via. Returns the row's box."""
    chains_all = [c for _, chains, _ in groups for c in chains]
    gate_nets = list(dict.fromkeys(g for c in chains_all for g in c[2]))
    sd_nets = list(dict.fromkeys([t for _, _, t in groups if t] +
                                 [n for c in chains_all for n in c[3] if n not in local]))
    fw = max(c[1] for c in chains_all)
    sgn = 1 if gate_up else -1
    below, above = (sd_nets, gate_nets) if gate_up else (gate_nets, sd_nets)
    clear_b, clear_a = (SD_CLEAR, GATE_CLEAR) if gate_up else (GATE_CLEAR, SD_CLEAR)
    ya = y + clear_b + TRACK + (len(below) - 1) * pitch
    ty_b = {n: ya - clear_b - TRACK / 2 - k * pitch for k, n in enumerate(below)}
    ty_a = {n: ya + fw + clear_a + TRACK / 2 + k * pitch for k, n in enumerate(above)}
    top = ya + fw + clear_a + TRACK + (len(above) - 1) * pitch
    tracks_g, tracks_sd = (ty_a, ty_b) if gate_up else (ty_b, ty_a)
    h0, h1 = HEAD_Y, HEAD_Y + CNT
    tl = round(max(fw, TIE_W) / 0.01) * 0.01
    ty0 = ya + round((fw - tl) / 2 / GRID) * GRID
    reach_x = {}

    def land(net, vx, ty):
        D.via("Via1", vx, ty)
        reach_x[net, ty] = max(reach_x.get((net, ty), vx), vx)

    xx = x
    for g, (kind, chains, tie) in enumerate(groups):
        active = []
        if g:
            xx += WELL_GAP + 2 * WELL_ENC

        def tie_at(tx):
            tcell = D.pcell("ptap1" if kind == "nmos" else "ntap1", tx, ty0, w=TIE_W * 1e-6, l=tl * 1e-6)
            tm = D.boxes(tcell, "Metal1", tx, ty0)[0]
            ty = tracks_sd[tie]
            D.box("Metal1", tm.left, tm.center().y, tm.right, ty - sgn * (VIA / 2 + 0.05))
            land(tie, tm.center().x, ty)
            active.append(db.DBox(tx, ty0, tx + TIE_W, ty0 + tl))

        if tie:
            tie_at(xx)
            xx += TIE_W + TIE_GAP
        since = xx
        for i, (L, cw, gates, stripes) in enumerate(chains):
            nf = len(gates)
            cell = D.ly.create_cell(kind + ("HV" if hv else ""), "SG13_dev",
                                    dict(w=cw * nf * 1e-6, l=L * 1e-6, ng=nf))
            width = cell.dbbox_per_layer(D.ly.layer(*L_["Activ"])).width()
            if i:
                if tie and xx + ROW_GAP + width - since > CHUNK_W:
                    tie_at(xx + TIE_GAP)
                    xx += 2 * TIE_GAP + TIE_W
                    since = xx
                else:
                    xx += ROW_GAP
            assert not tie or width <= CHUNK_W, f"{kind} chain of {nf}: longer than CHUNK_W between its ties"
            D.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(xx, ya)))
            polys, metal = _unique(D.boxes(cell, "GatPoly", xx, ya)), _unique(D.boxes(cell, "Metal1", xx, ya))
            assert len(polys) == nf and len(metal) == nf + 1, (kind, L, cw, nf, len(polys), len(metal))
            edge_g, edge_sd = (ya + cw, ya) if gate_up else (ya, ya + cw)
            for p, net in zip(polys, gates):
                cx = p.center().x
                D.box("GatPoly", p.left, edge_g, p.right, edge_g + sgn * (h1 + CNT_ENC))
                head = CNT + 2 * CNT_ENC
                if p.width() < head:
                    # Cnt.d: the head widens only past Gat.d from the Activ
                    D.box("GatPoly", cx - head / 2, edge_g + sgn * (h0 - CNT_ENC),
                          cx + head / 2, edge_g + sgn * (h1 + CNT_ENC))
                n = max(1, int((p.width() - 2 * CNT_ENC - CNT) / CNT_PITCH + 1e-9) + 1)
                span = CNT + (n - 1) * CNT_PITCH
                c0 = cx - span / 2
                for k in range(n):
                    D.box("Cont", c0 + k * CNT_PITCH, edge_g + sgn * h0, c0 + k * CNT_PITCH + CNT, edge_g + sgn * h1)
                D.box("Metal1", c0 - 0.05, edge_g + sgn * (h0 - 0.04), c0 + span + 0.05, edge_g + sgn * (h1 + 0.04))
                ty = tracks_g[net]
                D.box("Metal1", cx - STUB / 2, edge_g + sgn * (h0 - 0.04), cx + STUB / 2, ty + sgn * (VIA / 2 + 0.05))
                land(net, cx, ty)
            for m, net in zip(metal, stripes):
                sx = m.center().x
                if net in local:
                    # M1.d: a series node's stripe alone is below the minimum area
                    D.box("Metal1", sx - STUB / 2, edge_g, sx + STUB / 2, edge_sd - sgn * 0.1)
                    continue
                ty = tracks_sd[net]
                D.box("Metal1", sx - STUB / 2, edge_sd + sgn * 0.2, sx + STUB / 2, ty - sgn * (VIA / 2 + 0.05))
                land(net, sx, ty)
            active.append(db.DBox(xx, ya, xx + width, ya + cw))
            xx += width
        if tie:
            tie_at(xx + TIE_GAP)
            xx += TIE_GAP + TIE_W
        if kind == "pmos":
            a = active[0]
            for b in active[1:]:
                a = a + b
            D.box("NWell", a.left - WELL_ENC, a.bottom - WELL_ENC, a.right + WELL_ENC, a.top + WELL_ENC)
    right = xx + (WELL_ENC if groups[-1][0] == "pmos" else 0)
    for (net, ty), vx in reach_x.items():
        D.tracks.append((net, ty, x, vx + TRACK / 2, D.side))
    return x, y, right, top


def resistor_on_tracks(x, y, model, w, l, b, ends):
    """A poly resistor PCell (rhigh, rppd) at (x, y), legs upright, l a leg as in the netlist.
    ends: the nets and track heights of its lower and upper terminal, each taken sideways on
    Metal1 and then to its Metal2 track, which is added to the spine's tracks. Returns the box."""
    cell = D.pcell(model, x, y, w=w * 1e-6, l=l * 1e-6, b=int(b))
    box = cell.dbbox().moved(db.DVector(x, y))
    terms = sorted(D.boxes(cell, "Metal1", x, y), key=lambda t: t.center().y)
    assert len(terms) == 2, (model, len(terms))
    xs = [box.left - 0.6 - STUB / 2, box.right + 0.6 + STUB / 2]
    for (net, ty), t, sx in zip(ends, terms, xs):
        D.box("Metal1", min(t.left, sx - STUB / 2), t.bottom, max(t.right, sx + STUB / 2), t.top)
        a, c = sorted((t.center().y, ty))
        D.box("Metal1", sx - STUB / 2, a - VIA / 2 - 0.05, sx + STUB / 2, c + VIA / 2 + 0.05)
        D.via("Via1", sx, ty)
        D.tracks.append((net, ty, x, sx + STUB / 2, D.side))
    return xs[0] - STUB / 2, box.bottom, xs[1] + STUB / 2, box.top


def islands(x, y, fw, L, isl, nper, gate_of, source_of, drain, kind="pmos", bulk=None, dummies=True):
    """Two devices A and B, each with its own source, in two rows of islands; isl = pattern of
    row 0 (e.g. 'ABBA'), row 1 its swap. Adjacent islands of one device merge. Each island has
    dummies (unless dummies is False) and, as pmos, a well of its own with ntaps on its source; as
    nmos, ptaps on bulk.
    drain: the common drain, or {device: drain}. An island of odd fingers ends on its drain."""
    drain_of = drain if isinstance(drain, dict) else {"A": drain, "B": drain}
    gate_nets = list(dict.fromkeys([gate_of["A"], gate_of["B"]]))
    sd_nets = list(dict.fromkeys([source_of["A"], source_of["B"], drain_of["A"], drain_of["B"]]
                                 + [bulk] * bool(bulk)))
    y = y + SD_CLEAR + len(sd_nets) * PITCH2
    sd0 = channel(y, -1, SD_CLEAR, sd_nets)
    y0_bot = extent(y, -1, SD_CLEAR, sd_nets)
    g0 = channel(y + fw, 1, GATE_CLEAR, gate_nets)
    gap = max(extent(y + fw, 1, GATE_CLEAR, gate_nets) - (y + fw) + GATE_CLEAR + len(gate_nets) * PITCH2,
              2 * WELL_ENC + WELL_GAP)
    y1 = y + fw + gap
    g1 = channel(y1, -1, GATE_CLEAR, gate_nets)
    sd1 = channel(y1 + fw, 1, SD_CLEAR, sd_nets)
    y1_top = extent(y1 + fw, 1, SD_CLEAR, sd_nets)
    swap = {"A": "B", "B": "A"}
    right = x
    for row, (yy, up, gt, st_) in enumerate(((y, True, g0, sd0), (y1, False, g1, sd1))):
        pat = isl if row == 0 else "".join(swap[c] for c in isl)
        runs = re.findall(r"A+|B+", pat)
        xx = x
        for run in runs:
            d = run[0]
            n = nper * len(run)
            src = source_of[d]
            # left tie sits TIE_GAP + TIE_W left of the Activ
            ax = xx + TIE_W + TIE_GAP + WELL_ENC
            stripes = stripes_of(src, [drain_of[d]] * (n // 2)) + [drain_of[d]] * (n % 2)
            l_, r_ = segment(ax, yy, kind, L, fw, [gate_of[d]] * n, stripes, dummies, up, bulk or src, gt, st_)
            if kind == "pmos":
                D.box("NWell", l_ - WELL_ENC, yy - WELL_ENC, r_ + WELL_ENC, yy + fw + WELL_ENC)
            xx = r_ + WELL_ENC + WELL_GAP
        right = max(right, xx - WELL_GAP)
    for net, ty in list(sd0.items()) + list(g0.items()) + list(g1.items()) + list(sd1.items()):
        D.tracks.append((net, ty, x, right, D.side))
    return x, y0_bot, right, y1_top


def trim_tracks(side="L"):
    """Each track of one side cut back to its last Via1 away from the spine, so it runs no
    further than its stubs; to_spine then draws the shorter track."""
    layer = D.ly.layer(*L_["Via1"])
    for i, (net, ty, xl, xr, s) in enumerate(D.tracks):
        if s != side:
            continue
        probe = db.DBox(xl, ty - VIA / 4, xr, ty + VIA / 4)
        xs = [sh.dbox.center().x for sh in D.top.shapes(layer).each_overlapping(probe)]
        if xs:
            D.tracks[i] = (net, ty, max(xl, min(xs) - TRACK / 2), min(xr, max(xs) + TRACK / 2), s)
