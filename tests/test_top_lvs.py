"""The top's LVS netlist wires the five leaves as netlist/poise_rail.spice does, with the nets that
a 0 V probe splits there taken as one, and holds neither probes nor wire loads."""
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def subckt(path):
    """(ports, {instance: (nets, cell)}, [(plus, minus)] of 0 V sources, other element lines)."""
    ports, xs, probes, other = None, {}, [], []
    for line in (ROOT / path).read_text().splitlines():
        words = line.split(";")[0].upper().split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".SUBCKT":
            ports = words[2:]
        elif words[0].startswith("X"):
            xs[words[0]] = (words[1:-1], words[-1])
        elif words[0].startswith("V") and len(words) == 4 and float(words[3]) == 0:
            probes.append((words[1], words[2]))
        elif not words[0].startswith("."):
            other.append(words[0])
    return ports, xs, probes, other


def merged(probes):
    """{net: the name of its group}, each group of nets joined by probes."""
    group = {}

    def find(n):
        while group.get(n, n) != n:
            n = group[n]
        return n

    for a, b in probes:
        group[find(a)] = find(b)
    return find


def test_lvs_netlist_wires_the_leaves_as_the_top_does():
    ports, xs, probes, _ = subckt("netlist/poise_rail.spice")
    lvs_ports, lvs_xs, lvs_probes, lvs_other = subckt("netlist/poise_rail_lvs.spice")
    assert lvs_ports == ports
    assert not lvs_probes and not lvs_other, "probes or wire loads in the LVS netlist"
    assert set(lvs_xs) == set(xs)
    find = merged(probes)
    name_of = {}
    for inst, (nets, cell) in xs.items():
        lvs_nets, lvs_cell = lvs_xs[inst]
        assert lvs_cell == cell and len(lvs_nets) == len(nets), inst
        for net, lvs_net in zip(nets, lvs_nets):
            assert name_of.setdefault(find(net), lvs_net) == lvs_net, f"{inst}: {net} is {lvs_net} here"
    assert len(set(name_of.values())) == len(name_of), "two nets of the top share one name"
    for port in ports:
        assert name_of.get(find(port), port) == port
