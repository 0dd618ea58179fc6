"""Wiring capacitance between leaves: a made-up chip of two leaves with a known answer, the
rewritten wire-load block, and extractions that must be refused."""
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import wire_caps  # noqa: E402

CASE = ROOT / "tests/cases/wire_caps"


def args(top, *more):
    return [str(CASE / top), "--leaves", str(CASE), "--lvs", str(CASE / "lvs.spice"), *more]


def test_known_chip():
    values = wire_caps.wiring(CASE / "top.spice", CASE, CASE / "lvs.spice")
    assert list(values) == ["P", "A"]
    total, held, c = values["A"]
    assert (total, held, c) == pytest.approx((11.5e-15, 9.0e-15, 2.5e-15))
    assert values["P"] == pytest.approx((4.5e-15, 3.0e-15, 1.5e-15))


def test_block_rewritten(tmp_path):
    chip = tmp_path / "chip.spice"
    shutil.copy(CASE / "chip.spice", chip)
    assert wire_caps.main(args("top.spice", "--write", str(chip))) == 0
    lines = chip.read_text().splitlines()
    assert [l for l in lines if l.startswith("CW")] == ["CWP P VSS 1.5f", "CWA A VSS 2.5f"]
    assert lines[:4] == ["* chip: top level", ".subckt chip VDD VSS P", "X1 VDD VSS P A leaf_one",
                         "X2 VDD VSS A leaf_two"]
    assert lines[-1] == ".ends chip"
    assert any("written by scripts/wire_caps.py" in l for l in lines)
    assert not any("20f" in l for l in lines)


@pytest.mark.parametrize("top", ["top_garbled.spice", "top_short.spice", "missing.spice"])
def test_refused(top, tmp_path, capsys):
    chip = tmp_path / "chip.spice"
    shutil.copy(CASE / "chip.spice", chip)
    assert wire_caps.main(args(top, "--write", str(chip))) == 1
    assert "FAIL" in capsys.readouterr().err
    assert chip.read_text() == (CASE / "chip.spice").read_text()
