"""Common-mode sweeps: known answers, worst point wherever it sits and in both orders,
missing points (absent row, ok=0, non-finite, failed meas) and wrong headers, which fail."""
import numpy as np
import pytest

from conftest import CASES, run, write_table
from measure.sweep import Missing, cm, cmrr, pm, points
from measure.tables import read

VCM = [0.0, 1.65, 3.3]


def sweep(tmp_path, kind, header, rows, expect=None):
    f = write_table(tmp_path / f"{kind}.txt", header, rows)
    return run("sweep.py", kind, f, "--expect", len(rows) if expect is None else expect)


@pytest.mark.parametrize("gm", [(100, 120, 140), (140, 120, 100), (120, 100, 140),
                                (140, 100, 120)])
def test_cm_known_ratio_any_order(tmp_path, gm):
    ugf = (9e6, 8.5e6, 10e6)
    code, fig, err = sweep(tmp_path, "cm", "vcm ok gm ugf",
                           [(v, 1, g * 1e-6, u) for v, g, u in zip(VCM, gm, ugf)])
    assert code == 0, err
    assert float(fig["gm_ratio"]) == pytest.approx(1.4, rel=1e-9)
    assert float(fig["vcm_gm_peak"]) == VCM[gm.index(140)]
    assert float(fig["vcm_gm_min"]) == VCM[gm.index(100)]
    assert float(fig["ugf_min_mhz"]) == 8.5 and float(fig["vcm_ugf_min"]) == 1.65


@pytest.mark.parametrize("where", [0, 1, 2])
def test_cm_ugf_min_wherever_it_sits(where):
    ugf = np.array([10e6, 11e6, 12e6])
    ugf[where] = 7.9e6
    p = {"vcm": np.array(VCM), "gm": np.array([1.0, 1.1, 1.2]), "ugf": ugf}
    f = cm(p)
    assert f["ugf_min_mhz"] == pytest.approx(7.9) and f["vcm_ugf_min"] == VCM[where]


@pytest.mark.parametrize("case, k", [("absent row", 1), ("ok=0", 1), ("nan", 1), ("gm=0", 1),
                                     ("negative ugf", 1), ("two bad", 2)])
def test_cm_missing_point_fails(tmp_path, case, k):
    rows = [[v, 1, g, 9e6] for v, g in zip(VCM, (1e-4, 1.2e-4, 1.4e-4))]
    if case == "absent row":
        del rows[1]
    elif case == "ok=0":
        rows[2][1] = 0
    elif case == "nan":
        rows[0][2] = "nan"
    elif case == "gm=0":
        rows[1][2] = 0
    elif case == "negative ugf":
        rows[2][3] = -1
    elif case == "two bad":
        rows[0][1] = rows[2][1] = 0
    code, fig, err = sweep(tmp_path, "cm", "vcm ok gm ugf", rows, expect=3)
    assert code == 1 and "missing" in err
    assert fig == {"gm_ratio": "1e9", "ugf_min_mhz": "0", "points_missing": str(k)}


def test_cm_failed_meas_row_from_ngspice():
    # tests/cases/cm_failed_meas.txt was written by ngspice (cm_failed_meas.sp): the failed meas
    # leaves its row a field short; the two good rows alone must not pass.
    code, fig, err = run("sweep.py", "cm", CASES / "cm_failed_meas.txt", "--expect", 3)
    assert code == 1 and fig["points_missing"] == "1" and "row 2" in err
    with pytest.raises(Missing):
        points(read(CASES / "cm_failed_meas.txt", lenient=True), ("vcm", "gm", "ugf"), 3)


@pytest.mark.parametrize("header", ["vcm ok gm", "vcm gm ugf", "vcm ok gm_s ugf", ""])
def test_cm_wrong_header_fails(tmp_path, header):
    rows = [(v, 1, 1e-4, 9e6) for v in VCM]
    code, fig, _ = sweep(tmp_path, "cm", header, rows)
    assert code == 1 and fig == {"gm_ratio": "1e9", "ugf_min_mhz": "0", "points_missing": "3"}


@pytest.mark.parametrize("case", ["missing file", "more rows than expected", "extra column"])
def test_cm_file_cases(tmp_path, case):
    rows = [(v, 1, 1e-4 * (1 + v / 10), 9e6, 0.7) for v in VCM]
    f = write_table(tmp_path / "cm.txt", "vcm ok gm ugf shift", rows)
    expect = 3
    if case == "missing file":
        f = tmp_path / "absent.txt"
    elif case == "more rows than expected":
        expect = 2
    code, fig, err = run("sweep.py", "cm", f, "--expect", expect, "--extra", "shift")
    if case == "extra column":
        assert code == 0 and float(fig["gm_ratio"]) == pytest.approx(1.33)
    else:  # the whole file is in doubt: every expected point counts as missing
        assert code == 1 and fig == {"gm_ratio": "1e9", "ugf_min_mhz": "0",
                                     "points_missing": str(expect)}


def test_cmrr_known_answer(tmp_path):
    # 2.9 V of common mode, offset 1.0, 1.5, 1.1 mV: 0.5 mV p-p -> 20 log10(5800) = 75.27 dB;
    # the worst neighbour pair is the first: 1.45 V over 0.5 mV -> 69.25 dB.
    rows = [(0.2, 1, 1.0e-3), (1.65, 1, 1.5e-3), (3.1, 1, 1.1e-3)]
    code, fig, err = sweep(tmp_path, "cmrr", "vcm ok vos", rows)
    assert code == 0, err
    assert float(fig["cmrr_db"]) == pytest.approx(20 * np.log10(2.9 / 0.5e-3), abs=1e-3)
    assert float(fig["cmrr_incr_min_db"]) == pytest.approx(20 * np.log10(1.45 / 0.5e-3), abs=1e-3)
    assert float(fig["vos_pp_mv"]) == pytest.approx(0.5)


@pytest.mark.parametrize("order", [1, -1])
def test_cmrr_incremental_worst_both_orders_and_unsorted(order):
    vcm = np.array([0.2, 0.25, 0.3, 0.35])[::order]
    vos = np.array([0.0, 0.1e-3, 0.1e-3, 1.1e-3])[::order]
    f = cmrr({"vcm": vcm, "vos": vos})
    assert f["cmrr_incr_min_db"] == pytest.approx(20 * np.log10(0.05 / 1e-3))
    shuffled = {"vcm": vcm[[2, 0, 3, 1]], "vos": vos[[2, 0, 3, 1]]}
    assert cmrr(shuffled) == f


def test_cmrr_flat_offset_is_capped():
    f = cmrr({"vcm": np.array(VCM), "vos": np.full(3, 2e-3)})
    assert f["cmrr_db"] == 200 and f["cmrr_incr_min_db"] == 200 and f["vos_pp_mv"] == 0


@pytest.mark.parametrize("case", ["ok=0", "absent row", "duplicate vcm", "wrong header"])
def test_cmrr_missing_point_fails(tmp_path, case):
    rows = [[0.2, 1, 1e-3], [1.65, 1, 1.5e-3], [3.1, 1, 1.1e-3]]
    header = "vcm ok vos"
    if case == "ok=0":
        rows[1][1] = 0
    elif case == "absent row":
        del rows[2]
    elif case == "duplicate vcm":
        rows[2][0] = 1.65
    elif case == "wrong header":
        header = "vcm ok vos_mv"
    code, fig, _ = sweep(tmp_path, "cmrr", header, rows, expect=3)
    assert code == 1 and fig == {"cmrr_db": "0"}


@pytest.mark.parametrize("where", [0, 1, 2])
def test_pm_min_wherever_it_sits(tmp_path, where):
    pms = [70.0, 68.0, 66.0]
    pms[where] = 52.5
    rows = [(v, 1, p, u) for v, p, u in zip(VCM, pms, (20e6, 31e6, 25e6))]
    code, fig, err = sweep(tmp_path, "pm", "vcm ok pm ugf", rows)
    assert code == 0, err
    assert set(fig) == {"pm_min_deg", "vcm_pm_min", "loop_ugf_max_mhz"}
    assert float(fig["pm_min_deg"]) == 52.5 and float(fig["vcm_pm_min"]) == VCM[where]
    assert float(fig["loop_ugf_max_mhz"]) == 31


def test_pm_negative_margin_is_a_measurement():
    f = pm({"vcm": np.array(VCM), "pm": np.array([60.0, -10.0, 50.0]), "ugf": np.ones(3)})
    assert f["pm_min_deg"] == -10 and f["vcm_pm_min"] == 1.65


@pytest.mark.parametrize("case", ["ok=0", "absent row", "inf pm", "wrong header", "empty"])
def test_pm_missing_point_fails(tmp_path, case):
    rows = [[v, 1, 60.0, 20e6] for v in VCM]
    header = "vcm ok pm ugf"
    if case == "ok=0":
        rows[0][1] = 0
    elif case == "absent row":
        del rows[0]
    elif case == "inf pm":
        rows[1][2] = "inf"
    elif case == "wrong header":
        header = "vcm ok phase ugf"
    elif case == "empty":
        header, rows = "", []
    code, fig, _ = sweep(tmp_path, "pm", header, rows, expect=3)
    assert code == 1 and fig == {"pm_min_deg": "-999"}
