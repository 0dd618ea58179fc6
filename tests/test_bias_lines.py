"""Bias-line deviation: known answers in both signs, the worst of unequal deviations in both
orders, missing and garbled input."""
import pytest

from conftest import CASES, run
from measure.bias_lines import LINES

REF = CASES / "bias_ref.toml"


def cli(lines, ref=REF, corner="tt"):
    return run("bias_lines.py", lines, "--ref", ref, "--corner", corner)


def write_lines(path, **shift_mv):
    """The tt reference's lines, each shifted by its keyword in mV."""
    ref = dict(line.split(" = ") for line in REF.read_text().split("[ss_cold]")[0].splitlines()
               if " = " in line)
    values = [float(ref[n]) + shift_mv.get(n, 0.0) * 1e-3 for n in LINES]
    path.write_text(" ".join(LINES) + "\n" + " ".join(f"{v:.6f}" for v in values) + "\n")
    return path


@pytest.mark.parametrize("case, expected", [("bias_lines_vcs_up.txt", 2.5), ("bias_lines_vbn_down.txt", 3.0)])
def test_known_deviation_either_sign(case, expected):
    code, figures, _ = cli(CASES / case)
    assert code == 0
    assert float(figures["line_dev_mv"]) == pytest.approx(expected, abs=0.002)


@pytest.mark.parametrize("first, second", [("vcp", "vab_n"), ("vab_n", "vcp")])
def test_worst_of_unequal_in_both_orders(tmp_path, first, second):
    lines = write_lines(tmp_path / "lines.txt", **{first: 1.0, second: -4.0})
    code, figures, err = cli(lines)
    assert code == 0
    assert float(figures["line_dev_mv"]) == pytest.approx(4.0, abs=0.002)
    assert second in err


def test_corner_chosen():
    # the tt run against the ss_cold column: VCS 1.94747 V against 1.39116 V
    code, figures, _ = cli(CASES / "bias_lines_vcs_up.txt", corner="ss_cold")
    assert code == 0
    assert float(figures["line_dev_mv"]) == pytest.approx(556.31, abs=0.002)


@pytest.mark.parametrize("case", ["bias_lines_no_vcs.txt", "bias_lines_nan.txt", "bias_lines_short_row.txt",
                                  "bias_lines_two_rows.txt", "no_such_file.txt"])
def test_bad_run_fails(case):
    code, figures, err = cli(CASES / case)
    assert code == 1
    assert figures == {"line_dev_mv": "1e9"}
    assert "FAIL" in err


@pytest.mark.parametrize("ref, corner", [(REF, "ff_hot"), (CASES / "bias_ref_garbled.toml", "tt"),
                                         (CASES / "no_such_ref.toml", "tt"), (CASES / "tmctl_good.txt", "tt")])
def test_bad_reference_fails(ref, corner):
    code, figures, _ = cli(CASES / "bias_lines_vcs_up.txt", ref=ref, corner=corner)
    assert code == 1
    assert figures == {"line_dev_mv": "1e9"}
