"""Group parsing and the mm_ok switch of scripts/step_groups.py."""
import pytest

from scripts.step_groups import (Failure, SIGMA_LINE, instances, interval, parse_group,
                                 resolve, switch_off)

KIT = {"sg13_hv_nmos", "sg13_hv_pmos", "rppd", "cap_cmim"}

NETLIST = """* cell under test
.subckt amp A B VSS
XM1 A B S VSS sg13_hv_nmos w=10u l=1u ng=2   ; pair device
XM2 B A S VSS sg13_hv_nmos w=10u
+ l=1u mm_ok=1
XR1 S VSS VSS rppd w=1e-6 l=20e-6
XC1 A VSS cap_cmim w=10e-6 l=10e-6
XSUB A B other_cell
C1 A VSS 10f
.ends amp
""".splitlines()


def test_parse_group_cells_and_whole_cells():
    assert parse_group("n-pair: pr_input XMN1 xmn2") == ("n-pair", {"pr_input": {"XMN1", "XMN2"}})
    assert parse_group("bias: pr_bias") == ("bias", {"pr_bias": set()})
    assert parse_group("mixed: pr_input XMS3, pr_bias XMR4") == (
        "mixed", {"pr_input": {"XMS3"}, "pr_bias": {"XMR4"}})


@pytest.mark.parametrize("text", ["no colon here", ": pr_input XMN1", "empty: pr_input XMN1,",
                                  "twice: pr_bias, pr_bias XMB0"])
def test_parse_group_rejects(text):
    with pytest.raises(Failure):
        parse_group(text)


def test_instances_read_continuations_and_models():
    found = [(cell, name, model) for cell, name, model, _, _ in instances(NETLIST)]
    assert found == [("amp", "XM1", "sg13_hv_nmos"), ("amp", "XM2", "sg13_hv_nmos"),
                     ("amp", "XR1", "rppd"), ("amp", "XC1", "cap_cmim"),
                     ("amp", "XSUB", "other_cell")]


def test_switch_off_keeps_the_group_and_comments():
    lines, switched = switch_off(NETLIST, {("amp", "XM1")}, KIT)
    assert switched == {("amp", "XM2"), ("amp", "XR1"), ("amp", "XC1")}
    assert lines[2] == NETLIST[2]
    assert lines[4] == "+ l=1u mm_ok=0"
    assert lines[5].endswith("l=20e-6 mm_ok=0")
    assert "mm_ok" not in lines[7] and lines[8] == NETLIST[8]


def test_switch_off_keeps_a_comment_after_the_switch():
    lines, _ = switch_off(NETLIST, set(), KIT)
    code, comment = lines[2].split(";")
    assert code.rstrip().endswith("ng=2 mm_ok=0") and comment == " pair device"


def test_resolve_adds_rest_and_catches_errors():
    devices = {("amp", "XM1"): "sg13_hv_nmos", ("amp", "XM2"): "sg13_hv_nmos",
               ("bias", "XB1"): "sg13_hv_pmos"}
    resolved = resolve([parse_group("pair: amp XM1 XM2")], devices)
    assert resolved == [("pair", {("amp", "XM1"), ("amp", "XM2")}), ("rest", {("bias", "XB1")})]
    with pytest.raises(Failure):
        resolve([parse_group("pair: amp XM1 XM9")], devices)
    with pytest.raises(Failure):
        resolve([parse_group("pair: nowhere XM1")], devices)
    with pytest.raises(Failure):
        resolve([parse_group("a: amp XM1"), parse_group("b: amp")], devices)


def test_sigma_line_with_and_without_spread():
    line = SIGMA_LINE.match("offstep tt mismatch: dvos_mv=-2.8973..2.0786(sigma 1.28)")
    assert line.group(1) == "tt" and float(line.group(3)) == 1.28
    line = SIGMA_LINE.match("offstep tt mismatch: dvos_mv=0.024815")
    assert line.group(2) == "0.024815" and line.group(3) is None


def test_interval_of_twenty_samples():
    low, high = interval(20)
    assert low == pytest.approx(0.794, abs=2e-3) and high == pytest.approx(1.371, abs=2e-3)


def test_spaced_parameters_do_not_hide_the_model():
    lines = ["XM1 A B S VSS sg13_hv_pmos w = 4u l= 1u"]
    assert [model for _, _, model, _, _ in instances(lines)] == ["sg13_hv_pmos"]
    assert switch_off(lines, set(), KIT)[0] == ["XM1 A B S VSS sg13_hv_pmos w = 4u l= 1u mm_ok=0"]
