#!/usr/bin/env python3
"""pr_steer layout: the pin decode in thin oxide on VDDD, the shifters and gates in thick oxide (make layout)."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import draw  # noqa: E402
from draw import (BAND_GAP, LOGIC_PITCH, SPINE_GAP, TRACK, chain_row, diffusion, inner, mim, sizes,  # noqa: E402
                  resistor_on_tracks, tie_strip, units)

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "netlist/pr_steer.spice"
OUT = ROOT / "build/gds/pr_steer.gds"

# rows from the bottom, each (gates up, groups of devices left to right); the groups of a row
# share its channels, and a group's fingers share diffusion where their nets allow
THIN = (True, [["XNBN", "XPBN", "XPDBN", "XPDIN", "XSNBN1", "XSNBN2", "XSNBN3", "XSNN",
                "XSPBN1", "XSPBN2", "XSPBN3", "XSPN"],
               ["XNBP", "XPBP", "XPDBP", "XPDIP", "XSNBP1", "XSNBP2", "XSNBP3", "XSNP",
                "XSPBP1", "XSPBP2", "XSPBP3", "XSPP"]])
THICK = (True, [["XMPD6", "XMN3N", "XIXNN", "XMN3P", "XIXPN", "XIPDN", "XMN1N", "XMN1P", "XONN", "XOPN",
                 "XGNN1", "XGNN2", "XGPN2", "XGPN1", "XOPDN"],
                ["XMPD3", "XMPD4", "XIPDP", "XOPDP", "XMP1N", "XMP2N", "XMP1P", "XMP2P", "XONP", "XGNP1",
                 "XGNP2", "XGPP2", "XGPP1", "XOPP", "XIXNP", "XIXPP"]])
# the 10 um pull-downs: two pairs of rows between substrate-tie strips
LONG = [
    (True, [["XMPD5", "XPDN8", "XPDN7", "XPDN6", "XPDD2", "XPDD1"]]),
    (False, [["XPDN5", "XPDN4", "XPDN3", "XPDN2", "XPDN1"]]),
    (True, [["XPDP1", "XPDP2", "XPDP3", "XPDP4", "XPDP5"]]),
    (False, [["XPDP6", "XPDP7", "XPDP8", "XMPD2", "XMPD1"]]),
]
RES_GAP = 3.0   # between the decode rows, the resistors and the capacitors


def build(netlist=NETLIST, out=OUT):
    D = draw.begin("pr_steer")
    ports, dev = sizes(Path(netlist))
    mos = sorted(n for n, d in dev.items() if d["model"].startswith("sg13_"))
    rows = [THIN, THICK] + LONG
    assert sorted(n for _, groups in rows for names in groups for n in names) == mos, "every MOS in one row"

    def group(names):
        models = {dev[n]["model"] for n in names}
        bulks = {dev[n]["nets"][3] for n in names}
        assert len(models) == 1 and len(bulks) == 1, f"{names}: one model and one bulk a group"
        model = models.pop()
        return dict(kind=model[-4:], hv="_hv_" in model, bulk=bulks.pop(),
                    chains=diffusion([u for n in names for u in units(dev[n])]))

    thin, thick, long_ = ([(up, [group(g) for g in groups]) for up, groups in rs] for rs in ([THIN], [THICK], LONG))
    assert all(g["hv"] == (rs is not thin) for rs in (thin, thick, long_) for _, gs in rs for g in gs), "oxides"
    resistors = sorted(n for n, d in dev.items() if d["model"] == "rhigh")
    caps = sorted(n for n, d in dev.items() if d["model"] == "cap_cmim")
    keep = set(ports) | {net for n in resistors + caps for net in dev[n]["nets"]}
    local = inner([c for _, gs in thin + thick + long_ for g in gs for c in g["chains"]], keep)

    # spine lines: ports first, then every inner net with a track (labelled too)
    nets = ports + sorted({net for d in dev.values() for net in d["nets"]} - set(ports) - local)
    spine, x0 = draw.spine_of(nets, pitch=LOGIC_PITCH)

    def place(y, row, tie=True):
        up, gs = row
        return chain_row(x0, y, [(g["kind"], g["chains"], g["bulk"] if tie else None) for g in gs], up,
                         local, gs[0]["hv"])

    def track(net, box):
        return next(t[1] for t in D.tracks if t[0] == net and box[1] <= t[1] <= box[3])

    # thin-oxide decode: nMOS with substrate ties, pMOS in their own n-well on VDDD
    boxes = [place(0.0, thin[0])]
    thin_box = boxes[0]

    # pin pull-downs beside the decode, each from its pin's gate track to the VSS track
    x, res_top = thin_box[2] + RES_GAP, 0.0
    for name in resistors:
        pin, low, bn = dev[name]["nets"]
        p = dev[name]
        ends = [(low, track(low, boxes[0])), (pin, track(pin, boxes[0]))]
        rb = resistor_on_tracks(x + 0.8, thin_box[1] + 1.0, dev[name]["model"], p["w"], p["l"], p["b"], ends)
        x, res_top = rb[2] + RES_GAP, max(res_top, rb[3])

    # thick-oxide shifters and gates: nMOS, then pMOS in the VDD n-well
    hv_bottom = max(thin_box[3], res_top) + BAND_GAP
    boxes.append(place(hv_bottom, thick[0]))
    y = boxes[-1][3]

    # MIM capacitors over the spine beside the gates: their straps stay short and land where the
    # spine lines already run (a bottom plate reaches 0.6 um past its MIM)
    cx = x0 - SPINE_GAP - 1.6 - max(dev[n]["w"] for n in caps)
    cy = hv_bottom + 4.0
    for name in caps:
        plus, minus = dev[name]["nets"]
        p = dev[name]
        cy = mim(cx, cy, p["w"], p["l"], plus, minus)[3] + RES_GAP

    # long pull-downs: substrate-tie strips below, between and above the row pairs
    y += BAND_GAP
    width = 0.0
    strips = [y]
    y += draw.TIE_W + BAND_GAP
    for k, r in enumerate(long_):
        boxes.append(place(y, r, tie=False))
        width = max(width, boxes[-1][2] - x0)
        y = boxes[-1][3] + LOGIC_PITCH - TRACK
        if k % 2:
            y += BAND_GAP
            strips.append(y)
            y += draw.TIE_W + BAND_GAP
    for ys in strips:
        tie_strip(x0, ys, width, long_[0][1][0]["bulk"])
    y_top = y - BAND_GAP

    # ThickGateOx over the thick-oxide part only
    right = max(b[2] for b in boxes)
    D.box("ThickGateOx", x0 - 1.0, hv_bottom - 0.5, right + 1.0, y_top + 0.5)

    draw.straps_to_spine(spine)
    draw.to_spine(spine, "L")
    draw.spine_lines({"L": spine})
    return draw.finish(Path(out), thick=False)


if __name__ == "__main__":
    draw.main(build, NETLIST, OUT, __doc__)
