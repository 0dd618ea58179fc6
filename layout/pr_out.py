#!/usr/bin/env python3
"""pr_out layout: the class-AB output stage and its compensation drawn in klayout.db (make layout)."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import draw  # noqa: E402
from draw import BAND_GAP, PITCH2, TRACK, VIA, fingers, single, sizes, stripes_of  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "netlist/pr_out.spice"
OUT = ROOT / "build/gds/pr_out.gds"

# OUT and the supplies carry the output's 1 mA peak: their Metal2 tracks and Metal3 lines are
# widened to 1.6 um, which still leaves 0.6 um to a widened neighbour at the 2.2 um pitch, and
# land on via arrays instead of single vias
WIDE = ("OUT", "VDD", "VSS")
WIDE_W = 1.6
VIA_PITCH = 0.41          # Via1/Via2 0.19 at 0.22 space
MIM_GAP = 3.0             # cap to cap: the two plates' Metal5 (0.6 um past the MIM) well apart
RES_GAP = 3.0             # resistor to its cap's Metal5
TM1 = 1.64                # TopMetal1 width of the plate's lead (TM1.a)


def via_array(layer, x, y, w, h):
    nx, ny = max(1, int((w - 0.1) / VIA_PITCH)), max(1, int((h - 0.1) / VIA_PITCH))
    for i in range(nx):
        for j in range(ny):
            draw.D.via(layer, x + (i - (nx - 1) / 2) * VIA_PITCH, y + (j - (ny - 1) / 2) * VIA_PITCH)


def build(netlist=NETLIST, out=OUT):
    D = draw.begin("pr_out")
    ports, dev = sizes(Path(netlist))

    def row(names):
        """One row's segments from the netlist: each device with its fingers, its gate, and its
        source and drain alternating; the output devices get dummies."""
        segs = []
        for name in names:
            d = dev[name]
            nf, fw = fingers(d)
            drain, gate, source, _ = d["nets"]
            stripes = stripes_of(source, [drain] * (nf // 2)) if nf % 2 == 0 else \
                stripes_of(source, [drain] * (nf // 2)) + [drain]
            segs.append((d["l"], fw, [gate] * nf, stripes, nf > 1))
        return segs

    spine, x0 = draw.spine_of(ports)

    # output devices, MNO under MPO, each beside its power-down clamp
    nrow = single(x0, 0.0, "nmos", row(["XMNO", "XMPCN"]), True, dev["XMNO"]["nets"][3], False)
    prow = single(x0, nrow[3] + BAND_GAP, "pmos", row(["XMPO", "XMPCP"]), True, dev["XMPO"]["nets"][3], True)
    right = max(nrow[2], prow[2])
    thick = (x0 - 0.5, -0.5, right + 0.5, prow[3] + 0.5)

    # compensation: GP's cap and resistor on the left, GN's the mirror image on the right, and
    # a channel under them with the resistors' OUT ends and the two top-plate leads
    cap_p, cap_n = dev["XCMP"], dev["XCMN"]
    res_p, res_n = dev["XRZP"], dev["XRZN"]
    gp, cmpx = cap_p["nets"]
    gn, cmnx = cap_n["nets"]
    assert (cap_p["w"], cap_p["l"]) == (cap_n["w"], cap_n["l"]) and res_p["l"] == res_n["l"], \
        "compensation paths: mirror images of equal parts"
    assert set(res_p["nets"][:2]) == {cmpx, "OUT"} and set(res_n["nets"][:2]) == {cmnx, "OUT"}
    ch = [("OUT", "OUT"), (gp, "P"), (gn, "N")]
    y_ch = prow[3] + BAND_GAP
    track_y = {key: y_ch + TRACK / 2 + k * PITCH2 for k, (_, key) in enumerate(ch)}
    y_c = track_y["N"] + 3.0                     # cap's Metal5 0.6 um below the MIM, via stacks clear of it
    side = cap_p["w"]
    res_w = res_p["w"]
    x_rp = x0 + 1.0
    x_cp = x_rp + res_w + RES_GAP + 0.6
    x_cn = x_cp + side + MIM_GAP + 1.2
    x_rn = x_cn + side + 0.6 + RES_GAP
    for (x_cap, cap), (x_res, res, inner, key) in (((x_cp, cap_p), (x_rp, res_p, cmpx, "P")),
                                                    ((x_cn, cap_n), (x_rn, res_n, cmnx, "N"))):
        D.pcell("cmim", x_cap, y_c, w=cap["w"] * 1e-6, l=cap["l"] * 1e-6)
        rc = D.pcell("rppd", x_res, y_c, w=res["w"] * 1e-6, l=res["l"] * 1e-6, b=res["b"])
        low, high = D.boxes(rc, "Metal1", x_res, y_c)
        # resistor top to the bottom plate (Metal5) through a stack beside the cap
        y_top = high.top + 1.0
        xs = high.center().x
        D.box("Metal1", high.left, high.bottom, high.right, y_top + 0.3)
        D.pcell("via_stack", xs, y_top, b_layer="Metal1", t_layer="Metal5", vn_columns=2, vn_rows=2)
        a, b = sorted((xs, x_cap + side / 2))
        D.box("Metal5", a - 0.35, y_top - 0.31, b, y_top + 0.31)
        # resistor foot down to the OUT track
        D.box("Metal1", low.center().x - 0.2, low.top, low.center().x + 0.2, track_y["OUT"] - VIA / 2 - 0.05)
        D.via("Via1", low.center().x, track_y["OUT"])
        # top plate: a TopMetal1 lead down to a stack on its track
        xl = x_cap + side / 2
        D.box("TopMetal1", xl - TM1 / 2, track_y[key], xl + TM1 / 2, y_c + 1.0)
        D.pcell("via_stack", xl, track_y[key], b_layer="Metal2", t_layer="TopMetal1", vn_columns=2, vn_rows=2)
        right = max(right, x_rn + res_w + 0.2, x_cn + side + 0.6)
    for net, key in ch:
        D.tracks.append((net, track_y[key], x0, right, "L"))

    # spines; the wide nets widened over their thin lines, with via arrays where they land
    draw.to_spine(spine, "L")
    for net in ports:
        if (net, "L") not in D.lo:                # a port no device uses still gets its label
            draw.reach((net, "L"), 0.0)
    draw.spine_lines({"L": spine})
    for net, ty, xl, xr, _ in D.tracks:
        if net in WIDE:
            D.box("Metal2", spine[net] - WIDE_W / 2, ty - WIDE_W / 2, xr, ty + WIDE_W / 2)
            via_array("Via2", spine[net], ty, WIDE_W, WIDE_W)
    for (net, _), lo in D.lo.items():
        if net in WIDE:
            x = spine[net]
            D.box("Metal3", x - WIDE_W / 2, lo - TRACK, x + WIDE_W / 2, D.hi[net, "L"] + TRACK)
    D.box("ThickGateOx", *thick)
    return draw.finish(Path(out), thick=False)


if __name__ == "__main__":
    draw.main(build, NETLIST, OUT, __doc__)
