"""Joining extracted fingers: a known three-finger device, devices kept apart, shorted dummies
dropped, garbled input."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import join_fingers  # noqa: E402

CASES = ROOT / "tests/cases"


def joined(name, tmp_path):
    out = tmp_path / "out.spice"
    join_fingers.main([str(CASES / name), str(out)])
    return out.read_text().splitlines()


def mos(lines):
    return {p[0]: p for p in map(join_fingers.parse_mos, lines) if p}


def test_three_fingers_become_one_with_summed_width_and_junctions(tmp_path):
    devices = mos(joined("join_three_fingers.spice", tmp_path))
    name, d, g, s, b, model, p = devices["X0"]
    assert (d, g, s, b, model) == ("OUT", "G", "VDD", "VDD", "sg13_hv_pmos")
    assert p["ng"] == 3 and p["w"] == pytest.approx(4.5e-6) and p["l"] == pytest.approx(0.5e-6)
    # OUT is the joined drain: X0 and X2 have OUT as source (as=0.1p each), X1 as drain (ad=0.2p)
    assert p["ad"] == pytest.approx(0.4e-12)
    assert p["as"] == pytest.approx(0.8e-12)
    assert p["pd"] == pytest.approx(3.5e-6)
    assert p["ps"] == pytest.approx(7e-6)
    assert p["pre_layout"] == 0


def test_other_gate_stays_apart_and_passives_are_kept(tmp_path):
    lines = joined("join_three_fingers.spice", tmp_path)
    devices = mos(lines)
    assert sorted(devices) == ["X0", "X3"]
    assert devices["X3"][2] == "H" and devices["X3"][6]["ng"] == 1
    assert "X5 G OUT cap_cmim l=5u w=5u" in lines and "C0 OUT VDD 1.5f" in lines
    assert lines.index(".ends blk") == len(lines) - 1


def test_orientation_of_the_first_finger_does_not_change_the_sums(tmp_path):
    text = (CASES / "join_three_fingers.spice").read_text().splitlines()
    swapped = [text[0], text[1], text[3], text[2]] + text[4:]
    src = tmp_path / "swapped.spice"
    src.write_text("\n".join(swapped) + "\n")
    out = tmp_path / "out.spice"
    join_fingers.main([str(src), str(out)])
    p = mos(out.read_text().splitlines())["X1"][6]
    assert (p["ad"], p["as"]) == pytest.approx((0.4e-12, 0.8e-12))


@pytest.mark.parametrize("case", ["join_garbled.spice", "join_no_width.spice"])
def test_garbled_lines_fail(case, tmp_path):
    with pytest.raises(ValueError):
        join_fingers.main([str(CASES / case), str(tmp_path / "out.spice")])


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        join_fingers.main([str(CASES / "no_such_extraction.spice"), str(tmp_path / "out.spice")])


def test_dummy_on_one_net_is_dropped_and_separate_keeps_fingers(tmp_path):
    lines = joined("join_three_fingers.spice", tmp_path)
    assert "X4" not in mos(lines)
    out = tmp_path / "sep.spice"
    join_fingers.main(["--separate", str(CASES / "join_three_fingers.spice"), str(out)])
    devices = mos(out.read_text().splitlines())
    assert sorted(devices) == ["X0", "X1", "X2", "X3"]
    assert devices["X1"][6]["ad"] == pytest.approx(0.2e-12) and devices["X1"][1] == "OUT"
