"""Input capacitance against the input level (measure/cin.py and bench/cin_sweep.inc): known
answers, worst points wherever they sit and in either row order, and missing or garbled input,
which must fail with the failing figures printed."""
import shutil
import subprocess

import numpy as np
import pytest

from conftest import CASES, run, write_table
from measure.cin import figures, points
from measure.tables import BadInput

HEADER = "vin ok vos vcs c10k c100k c1m g10k g100k g1m"
FAILING = {"cin_min_ff": "0", "cin_max_ff": "1e9"}
VCS = 1.9
VIN = np.round(0.2 + 0.05 * np.arange(59), 10)          # 0.2 to 3.1 V: VDD 3.3 V


def known_c(v):
    """A C(V) shaped like the buffer's, in F: 520 fF falling 40 fF/V, a 200 fF bump at VCS
    (1.9 V), and a rise of 1500 fF from 2.4 V to the top (smooth steps)."""
    base = 520e-15 - 40e-15 * v
    bump = 200e-15 * np.exp(-((v - VCS) / 0.08) ** 2)
    top = 1500e-15 / (1 + np.exp(-(v - 2.7) / 0.08))
    return base + bump + top


def rows(c=None, vin=VIN, vcs=VCS):
    c = known_c(vin) if c is None else c
    return [[v, 1, 4e-5, vcs, x, x, 1.01 * x, 6e-11, -1e-9, -1e-7] for v, x in zip(vin, c)]


def cli(tmp_path, rows_, expect=None, header=HEADER, *extra):
    f = write_table(tmp_path / "cin.txt", header, rows_)
    return run("cin.py", f, "--expect", len(rows_) if expect is None else expect, *extra)


def test_known_answer(tmp_path):
    c = known_c(VIN)
    code, fig, err = cli(tmp_path, rows())
    assert code == 0, err
    i_min, i_max = c.argmin(), c.argmax()
    assert float(fig["cin_min_ff"]) == pytest.approx(c[i_min] * 1e15, rel=0.01)
    assert float(fig["cin_max_ff"]) == pytest.approx(c[i_max] * 1e15, rel=0.01)
    assert float(fig["vin_cin_max_v"]) == pytest.approx(3.1)
    assert float(fig["vin_cin_min_v"]) == pytest.approx(VIN[i_min])
    assert float(fig["vcs_v"]) == pytest.approx(VCS)
    # hand-over window 1.6 to 2.2 V: the peak at VCS over the value at 1.6 V
    lo, peak = known_c(np.array([1.6, VCS]))
    assert float(fig["handover_bump_ff"]) == pytest.approx((peak - lo) * 1e15, rel=0.01)
    assert float(fig["handover_bump_pct"]) == pytest.approx(100 * (peak - lo) / lo, rel=0.01)
    assert float(fig["vin_handover_peak_v"]) == pytest.approx(VCS)
    hi = known_c(np.array([2.2]))[0]
    assert float(fig["handover_step_ff"]) == pytest.approx((hi - lo) * 1e15, rel=0.01)
    # top: from the smallest C above 2.2 V to the value at 3.1 V, about 1500 fF
    above = VIN >= 2.2 - 1e-9
    floor = c[above].min()
    assert float(fig["top_rise_ff"]) == pytest.approx((c[-1] - floor) * 1e15, rel=0.01)
    assert float(fig["top_rise_ff"]) == pytest.approx(1500, rel=0.05)
    assert float(fig["top_rise_pct"]) == pytest.approx(100 * (c[-1] - floor) / floor, rel=0.01)
    assert float(fig["vin_top_half_v"]) == pytest.approx(2.7)
    assert float(fig["dev_10k_pct"]) == pytest.approx(0, abs=1e-9)
    assert float(fig["dev_1m_pct"]) == pytest.approx(1.0, rel=1e-6)
    assert float(fig["gin_min_ns"]) == pytest.approx(-1)
    assert float(fig["gin_max_ns"]) == pytest.approx(-1)
    assert float(fig["points"]) == 59


def test_factor_two_and_sign_are_caught(tmp_path):
    one = cli(tmp_path, rows())[1]
    two = cli(tmp_path, rows(2 * known_c(VIN)))[1]
    for name in ("cin_min_ff", "cin_max_ff", "handover_bump_ff", "top_rise_ff"):
        assert float(two[name]) == pytest.approx(2 * float(one[name]), rel=1e-5)
    assert float(two["top_rise_pct"]) == pytest.approx(float(one["top_rise_pct"]), rel=1e-5)
    # a negative capacitance (current and voltage of the wrong sign) is not a measurement
    code, fig, err = cli(tmp_path, rows(-known_c(VIN)))
    assert code == 1 and fig == {**FAILING, "points_missing": "59"}


@pytest.mark.parametrize("order", [1, -1])
def test_rows_in_either_order(tmp_path, order):
    ref = figures(points(_table(rows()), 59))
    code, fig, err = cli(tmp_path, rows()[::order])
    assert code == 0, err
    assert {n: float(v) for n, v in fig.items()} == pytest.approx(ref, rel=1e-5)


@pytest.mark.parametrize("where", [0.2, 1.0, 2.5, 3.1])
def test_extremes_wherever_they_sit(where):
    c = np.full(len(VIN), 600e-15)
    c[np.isclose(VIN, where)] = 900e-15
    c[np.isclose(VIN, 1.3)] = 400e-15
    f = figures(points(_table(rows(c)), 59))
    assert f["cin_max_ff"] == pytest.approx(900) and f["vin_cin_max_v"] == pytest.approx(where)
    assert f["cin_min_ff"] == pytest.approx(400) and f["vin_cin_min_v"] == pytest.approx(1.3)


@pytest.mark.parametrize("first, second", [(700e-15, 800e-15), (800e-15, 700e-15)])
def test_handover_peak_is_the_larger_of_two_unequal(first, second):
    c = np.full(len(VIN), 500e-15)
    c[np.isclose(VIN, 1.8)] = first
    c[np.isclose(VIN, 2.0)] = second
    f = figures(points(_table(rows(c)), 59))
    assert f["handover_bump_ff"] == pytest.approx(300)
    assert f["vin_handover_peak_v"] == pytest.approx(1.8 if first > second else 2.0)
    assert f["top_rise_ff"] == pytest.approx(0) and f["handover_step_ff"] == pytest.approx(0)


@pytest.mark.parametrize("first, second", [(0.01, -0.03), (-0.03, 0.01)])
def test_frequency_and_conductance_worst_of_two_unequal(first, second):
    r = rows()
    r[5][4] = r[5][5] * (1 + first)     # 10 kHz off by first at one level
    r[40][4] = r[40][5] * (1 + second)  # and by second at another
    r[5][8], r[40][8] = first * 1e-7, second * 1e-7     # g100k: 1 nS and -3 nS, either order
    f = figures(points(_table(r), 59))
    assert f["dev_10k_pct"] == pytest.approx(3.0)
    assert f["gin_min_ns"] == pytest.approx(-3) and f["gin_max_ns"] == pytest.approx(1)


@pytest.mark.parametrize("case, k", [("absent row", 1), ("ok=0", 1), ("nan", 1), ("c=0", 1),
                                     ("negative c1m", 1), ("vcs failing", 1), ("vos far", 2),
                                     ("short row", 1), ("garbled value", 1)])
def test_missing_point_fails(tmp_path, case, k):
    r = rows()
    if case == "absent row":
        del r[30]
    elif case == "ok=0":
        r[0][1] = 0
    elif case == "nan":
        r[10][5] = "nan"
    elif case == "c=0":
        r[58][5] = 0
    elif case == "negative c1m":
        r[20][6] = -1e-13
    elif case == "vcs failing":
        r[3][3] = -1
    elif case == "vos far":
        r[1][2] = 9
        r[2][2] = -0.03
    elif case == "short row":       # a failed line echoes nothing: the row is a field short
        r[7] = r[7][:4] + r[7][5:]
    elif case == "garbled value":
        r[8][4] = "1.2e-13x"
    code, fig, err = cli(tmp_path, r, expect=59)
    assert code == 1 and "missing" in err
    assert fig == {**FAILING, "points_missing": str(k)}


@pytest.mark.parametrize("case", ["missing file", "empty file", "wrong header",
                                  "more rows than expected", "repeated level"])
def test_file_cases_fail(tmp_path, case):
    r, header, expect = rows(), HEADER, 59
    f = write_table(tmp_path / "cin.txt", header, r)
    if case == "missing file":
        f = tmp_path / "absent.txt"
    elif case == "empty file":
        f.write_text("")
    elif case == "wrong header":
        f = write_table(tmp_path / "cin.txt", HEADER.replace("c100k", "c_100k"), r)
    elif case == "more rows than expected":
        expect = 58
    elif case == "repeated level":
        r[10][0] = r[9][0]
        f = write_table(tmp_path / "cin.txt", header, r)
    code, fig, err = run("cin.py", f, "--expect", expect)
    assert code == 1 and fig == {**FAILING, "points_missing": "59" if expect == 59 else "58"}


def test_window_outside_the_sweep_fails(tmp_path):
    # VCS read as 3.0 V: no top range above the hand-over window; the figures must not pass
    code, fig, err = cli(tmp_path, rows(vcs=3.0))
    assert code == 1 and fig == FAILING and "window" in err
    with pytest.raises(BadInput):
        figures(points(_table(rows(vcs=0.3)), 59))


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_bench_sweep_on_a_known_capacitance(tmp_path):
    # The bench's own control lines (bench/cin_sweep.inc) on C(V) = 0.5 pF + 0.4 pF/V^2 (V-1.6)^2
    # in parallel with 2 nS (tests/cases/cin_known.sp): each level within 1%, all 59 measured.
    subprocess.run(["ngspice", "-b", str(CASES / "cin_known.sp")], cwd=tmp_path,
                   capture_output=True, check=True, timeout=120)
    f = tmp_path / "cin.txt"
    p = points(_read(f), 59)
    want = 0.5e-12 + 0.4e-12 * (p["vin"] - 1.6) ** 2
    assert np.allclose(p["vin"], VIN)
    for col in ("c10k", "c100k", "c1m"):
        assert p[col] == pytest.approx(want, rel=0.01)
    for col in ("g10k", "g100k", "g1m"):
        assert p[col] == pytest.approx(np.full(59, 2e-9), rel=0.01)
    code, fig, err = run("cin.py", f, "--expect", 59)
    assert code == 0, err
    assert float(fig["cin_min_ff"]) == pytest.approx(500, rel=0.01)
    assert float(fig["vin_cin_min_v"]) == pytest.approx(1.6)
    assert float(fig["cin_max_ff"]) == pytest.approx(1400, rel=0.01)
    assert float(fig["vcs_v"]) == pytest.approx(1.9)


def _table(rows_):
    names = HEADER.split()
    data = np.array(rows_, dtype=float)
    return {n: data[:, i] for i, n in enumerate(names)}


def _read(path):
    from measure.tables import read
    return read(path, lenient=True)
