"""The model_gm bench's code: the gm-only fit, the partial card, the model's gm ratio."""
import numpy as np
import pytest

from conftest import run, write_table
from measure import model_bench, model_fit
from measure.tables import BadInput

CM = model_fit.CM
GRID = np.round(np.arange(0, 3.3001, 0.05), 4)


def sweep_file(path, n=(9.0e7, 1.93, 0.045), p=(9.2e7, 1.71, 0.06), normal=None):
    """sweep.txt as bench/model_sweep.inc writes it: mode 1 p alone, mode 2 n alone, mode 0
    normal (the model's, with its k given)."""
    rows = []
    if normal is not None:
        rows += [(0, v, k, 1e7) for v, k in zip(GRID, normal)]
    rows += [(1, v, p[0] / (1 + np.exp(-(p[1] - v) / p[2])), 0) for v in GRID]
    rows += [(2, v, model_fit.logistic(v, *n), 0) for v in GRID]
    return write_table(path, "mode vcm k ugf", rows)


def test_fit_gm_known_answer(tmp_path):
    sweep_file(tmp_path / "sweep.txt")
    params, record = model_fit.fit_gm(tmp_path)
    assert params["gmn"] == pytest.approx(9.0e7 * CM, rel=1e-3)
    assert params["vcn"] == pytest.approx(1.93, abs=1e-3)
    assert params["wn"] == pytest.approx(0.045, rel=1e-2)
    assert params["gmp"] == pytest.approx(9.2e7 * CM, rel=1e-3)
    assert params["vcp"] == pytest.approx(1.71, abs=1e-3)
    assert params["wp"] == pytest.approx(0.06, rel=1e-2)
    assert params["cm"] == CM
    assert record["fit_rms_n"] < 1e-3 and record["fit_rms_p"] < 1e-3


def test_fit_gm_keeps_the_pairs_apart(tmp_path):
    # n and p curves swapped in size: each parameter must follow its own pair
    sweep_file(tmp_path / "sweep.txt", n=(5.0e7, 2.1, 0.05), p=(9.0e7, 1.6, 0.05))
    params, _ = model_fit.fit_gm(tmp_path)
    assert params["gmn"] == pytest.approx(5.0e7 * CM, rel=1e-3)
    assert params["gmp"] == pytest.approx(9.0e7 * CM, rel=1e-3)
    assert params["vcn"] == pytest.approx(2.1, abs=1e-3)
    assert params["vcp"] == pytest.approx(1.6, abs=1e-3)


def test_fit_gm_missing_mode_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    rows = [(1, v, 9e7 / (1 + np.exp(-(1.7 - v) / 0.05)), 0) for v in GRID]
    write_table(path, "mode vcm k ugf", rows)
    with pytest.raises(BadInput, match="mode 2"):
        model_fit.fit_gm(tmp_path)


def test_fit_gm_garbled_fails(tmp_path):
    path = sweep_file(tmp_path / "sweep.txt")
    lines = path.read_text().splitlines()
    lines[5] = "1 0.2 x 0"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BadInput):
        model_fit.fit_gm(tmp_path)


def test_gm_card_holds_only_its_names():
    params = {"gmn": 2.1e-4, "vcn": 1.92, "wn": 0.05, "gmp": 2.2e-4, "vcp": 1.93, "wp": 0.06,
              "cm": CM}
    text = model_bench.card(params, "ff_hot", tuple(params), "model_gm.py", "model_gm")
    assert ".model poise_rail_ff_hot poise_rail" in text
    assert "+ gmn=0.00021\n" in text and "+ vcp=1.93\n" in text
    assert "r1=" not in text and "model_gm bench" in text


@pytest.mark.parametrize("peak_first", [True, False])
def test_normal_sweep_ratio_in_both_orders(tmp_path, peak_first):
    k = np.full(len(GRID), 8e7)
    k[10] = 1.2e8 if peak_first else 6e7
    k[50] = 6e7 if peak_first else 1.2e8
    sweep_file(tmp_path / "sweep.txt", normal=k)
    ratio, ugf_min = model_bench.normal_sweep(tmp_path)
    assert ratio == pytest.approx(2.0)
    assert ugf_min == pytest.approx(1e7)


@pytest.mark.parametrize("bad", [0.0, -8e7])
def test_normal_sweep_dead_point_fails(tmp_path, bad):
    k = np.full(len(GRID), 8e7)
    k[20] = bad
    sweep_file(tmp_path / "sweep.txt", normal=k)
    with pytest.raises(BadInput):
        model_bench.normal_sweep(tmp_path)


def test_normal_sweep_missing_fails(tmp_path):
    sweep_file(tmp_path / "sweep.txt")
    with pytest.raises(BadInput, match="mode 0"):
        model_bench.normal_sweep(tmp_path)


def test_cli_without_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    code, figures, err = run("model_gm.py")
    assert code == 1 and figures == {"gm_ratio": "1e9"} and "not set" in err


def test_log_faults_reads_a_missed_operating_point():
    clean = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    assert model_bench.log_faults(clean) == []
    missed = clean + ("Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\n"
                      "Note: Transient op started\nNote: Transient op finished successfully\n")
    assert model_bench.log_faults(missed) == ["Warning: source stepping failed",
                                              "Note: Transient op started"]
    assert model_bench.log_faults("Error: no such vector adb\n") == ["Error: no such vector adb"]
    assert model_bench.log_faults("doAnalyses: TRAN:  Timestep too small\n") != []


def test_split_sweeps_join_under_one_header(tmp_path):
    a, b = tmp_path / "m1", tmp_path / "m2"
    a.mkdir(), b.mkdir()
    head = "mode vcm k ugf\n"
    (a / "sweep.txt").write_text(head + "".join(f"1 {0.1 * i:.1f} {10 - i} 0\n" for i in range(7)))
    (b / "sweep.txt").write_text(head + "".join(f"2 {0.1 * i:.1f} {20 + i} 0\n" for i in range(7)))
    model_bench.join_sweeps([a, b], tmp_path / "sweep.txt")
    modes = model_fit.sweep_modes(tmp_path / "sweep.txt")
    assert list(modes[1][1]) == [10, 9, 8, 7, 6, 5, 4] and list(modes[2][1]) == [20, 21, 22, 23, 24, 25, 26]


def test_split_sweeps_with_a_missing_header_fail(tmp_path):
    a, b = tmp_path / "m1", tmp_path / "m2"
    a.mkdir(), b.mkdir()
    (a / "sweep.txt").write_text("mode vcm k ugf\n1 0.2 5 0\n")
    (b / "sweep.txt").write_text("")
    with pytest.raises(BadInput):
        model_bench.join_sweeps([a, b], tmp_path / "sweep.txt")
