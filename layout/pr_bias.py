#!/usr/bin/env python3
"""pr_bias layout: the bias block drawn with the kit's PCells in klayout.db (make layout)."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import draw  # noqa: E402
from draw import BAND_GAP, array, fingers, single, sizes  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "netlist/pr_bias.spice"
OUT = ROOT / "build/gds/pr_bias.gds"
PASSIVE_GAP = 4.0   # bands to the resistor, resistor to the capacitor


def build(netlist=NETLIST, out=OUT):
    D = draw.begin("pr_bias")
    ports, found = sizes(Path(netlist))
    dev = {n: d for n, d in found.items() if d["model"].startswith("sg13_hv")}
    passive = {n: (d["model"], d["nets"], d["w"], d["l"]) for n, d in found.items() if d["model"] in ("rppd", "cap_cmim")}

    def terminals(name):
        drain, gate, source, bulk = dev[name]["nets"]
        return drain, gate, source, bulk

    def seg(name, dummies=True, part=None):
        """One device as a row segment: its gate on every finger, source and drain alternating
        from the source. part = (k, n): the k-th of n pieces of its fingers."""
        nf, fw = fingers(dev[name])
        if part:
            k, n = part
            nf = nf // n + (k < nf % n)
        drain, gate, source, _ = terminals(name)
        stripes = [source if i % 2 == 0 else drain for i in range(nf + 1)]
        return dev[name]["l"], fw, [gate] * nf, stripes, dummies

    def halves(name):
        """A device split in two pieces, placed either side of a group's centre."""
        nf, _ = fingers(dev[name])
        return (seg(name, part=(0, 2)), seg(name, part=(1, 2))) if nf > 1 else (seg(name), None)

    def well(*names):
        """The one well (or substrate) net of a row: every device's bulk."""
        (bulk,), = {(terminals(n)[3],) for n in names}
        return bulk

    def same_length(*names):
        assert len({dev[n]["l"] for n in names}) == 1, f"{names}: a mirror's units share one length"

    inner = {n for d in dev.values() for n in d["nets"]} | {n for p in passive.values() for n in p[1]}
    nets = ports + sorted(inner - set(ports))
    spine, x0 = draw.spine_of(nets)
    boxes = []

    def add(box):
        boxes.append(box)
        return box[3] + BAND_GAP

    # power-down NOR gates, clamps and the VBN_T switch (nMOS), at the bottom edge
    pd_n = ["XNS3", "XNS4", "XNC3", "XNC4", "XMPC1", "XMPC2", "XMPC3", "XMPS0"]
    y = add(single(x0, 0.0, "nmos", [seg(n, False) for n in pd_n], True, well(*pd_n), False))

    # nMOS mirror tree: the reference diode in the middle of its sinks, the VCS sink split
    # either side so that its centre sits on the diode's
    sinks = ["XMB1", "XMB3", "XMB0", "XMB5", "XMB11"]
    same_length("XMR4", *sinks)
    r4a, r4b = halves("XMR4")
    segs = [r4a] + [seg(n) for n in sinks] + [r4b] * bool(r4b)
    y = add(single(x0, y, "nmos", segs, True, well("XMR4", *sinks), False))

    # class-AB nMOS stack (MB14 one finger of MNO, with its neighbours as dummies) and the VCN diode
    stack_n = ["XMB13", "XMB14", "XMB8"]
    y = add(single(x0, y, "nmos", [seg(n) for n in stack_n], True, well(*stack_n), False))

    # pMOS mirror tree: diodes and sources on the VBP_T diode; MR6 drawn as the p tail is
    units = ["XMB4", "XMB7", "XMB2", "XMR6", "XMB12", "XMB6"]
    same_length(*units)
    y = add(single(x0, y, "pmos", [seg(n) for n in units], True, well(*units), True))

    # class-AB pMOS stack: MB9 one finger of MPO (well VDD), MB10 in a well on its source
    y = add(single(x0, y, "pmos", [seg("XMB9")], True, well("XMB9"), True))
    y = add(single(x0, y, "pmos", [seg("XMB10")], True, well("XMB10"), True))

    # VCS replica stack: MR5 as the p-pair is drawn (two mirrored rows, well on its source),
    # MR7 as the followers (well on its source)
    for name in ("XMR5", "XMR7"):
        nf, fw = fingers(dev[name])
        drain, gate, source, bulk = terminals(name)
        assert nf % 2 == 0, f"{name}: half the fingers in each row"
        assert bulk == source, f"{name}: its well on its source"
        y = add(array(x0, y, "pmos", dev[name]["l"], fw, [(drain, [gate])], nf // 2, source, bulk, "one"))

    # power-down NOR gates and clamps (pMOS), at the top edge
    pd_p = ["XNS1", "XNS2", "XNC1", "XNC2", "XMPC4", "XMPC5", "XMPC6", "XMPC7"]
    top = single(x0, y, "pmos", [seg(n, False) for n in pd_p], False, well(*pd_p), True)
    draw.well_over_ties(top)
    y = add(top) + PASSIVE_GAP

    # reference filter and the VCS capacitor above the bands
    y += draw.HEAD_OUT + 1.0
    (_, (a, b, _), w, l), = [p for p in passive.values() if p[0] == "rppd"]
    r = draw.resistor(x0, y, w, l, a, b)
    (_, (plus, minus), w, l), = [p for p in passive.values() if p[0] == "cap_cmim"]
    draw.mim(r[2] + PASSIVE_GAP + draw.MIM_LEFT, y, w, l, plus, minus)

    draw.to_spine(spine, "L")
    draw.straps_to_spine(spine)
    draw.spine_lines({"L": spine})
    return draw.finish(Path(out))


if __name__ == "__main__":
    draw.main(build, NETLIST, OUT, __doc__)
