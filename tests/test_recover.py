"""Recovery of a forced bias node: known time constants, band, worst of unequal runs in both
orders, never recovering, runs that did not start where forced, garbled input."""
import numpy as np
import pytest

from conftest import run
from measure.recover import recover
from measure.tables import BadInput

DT, TAU, END = 1e-9, 100e-9, 3e-6
REF = 1.3


def lag(v0, tau=TAU, ref=REF, end=END):
    """A node forced to v0 at t = 0 that returns to ref as a first-order lag of tau."""
    t = np.arange(int(round(end / DT)) + 1) * DT
    node = ref + (v0 - ref) * np.exp(-t / tau)
    return t, node, np.full_like(t, ref), np.full_like(t, v0)


def write_run(path, t, node, ref, start):
    names = ["time", "v(xdut.vcs)", "vref", "vstart"]
    rows = np.column_stack([t, node, ref, start])
    lines = [" " + "".join(f"{n:<17}" for n in names)]
    lines += [" " + "  ".join(f"{v:.9e}" for v in row) + " " for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def cli(*files, rel=None):
    args = [*files, "--node", "v(xdut.vcs)", "--ref", "vref", "--start", "vstart",
            "--figure", "vcs_settle_us"]
    return run("recover.py", *args, *(["--rel", rel] if rel else []))


@pytest.mark.parametrize("v0", [0.0, 3.3])
def test_exponential_from_each_rail(v0):
    # |v0 - ref| / (0.01 ref) = 100 from 0 V, 153.8 from 3.3 V
    expected = TAU * np.log(abs(v0 - REF) / (0.01 * REF))
    assert recover(*lag(v0)) == pytest.approx(expected, rel=0.01)


def test_band_is_relative_to_the_reference():
    assert recover(*lag(0.0), rel=0.02) == pytest.approx(TAU * np.log(50), rel=0.01)
    t, node, ref, start = lag(0.0, ref=2 * REF)
    assert recover(t, node, ref, start) == pytest.approx(TAU * np.log(100), rel=0.01)


def test_node_that_never_arrives_gives_run_length():
    t, node, ref, start = lag(0.0, tau=2e-6)
    assert recover(t, node, ref, start) == pytest.approx(END)
    # settles on the wrong side of the reference: a second stable state
    t, node, ref, start = lag(0.0)
    assert recover(t, -node + 2 * start, ref, start) == pytest.approx(END)


@pytest.mark.parametrize("taus", [(TAU, 3 * TAU), (3 * TAU, TAU)])
def test_cli_worst_of_unequal_runs_both_orders(tmp_path, taus):
    files = [write_run(tmp_path / f"vcsinit{k}", *lag(v0, tau))
             for k, (v0, tau) in enumerate(zip((0.0, 3.3), taus))]
    code, figures, err = cli(*files)
    assert code == 0, err
    worst = max(tau * np.log(abs(v0 - REF) / (0.01 * REF)) for v0, tau in zip((0.0, 3.3), taus))
    assert float(figures["vcs_settle_us"]) == pytest.approx(worst * 1e6, rel=0.01)


@pytest.mark.parametrize("case, reason", [
    ("missing file", "No such file"), ("empty file", "empty file"),
    ("missing column", "no column"), ("garbled line", "line 301"), ("nan", "non-finite"),
    ("not forced", "not at the start level"), ("start inside band", "lies within the band"),
    ("reference moves", "not a constant positive level"),
    ("negative reference", "not a constant positive level"), ("bad rel", "rel must be positive")])
def test_cli_fails_on_bad_input(tmp_path, case, reason):
    t, node, ref, start = lag(0.0)
    f = tmp_path / "vcsinit0"
    rel = None
    if case == "not forced":
        node = np.full_like(t, REF + 0.1)
    elif case == "start inside band":
        t, node, ref, start = lag(REF * 1.005)
    elif case == "reference moves":
        ref = ref + 1e-3 * t / END
    elif case == "negative reference":
        t, node, ref, start = lag(0.0, ref=-REF)
    elif case == "nan":
        node[400] = np.nan
    elif case == "bad rel":
        rel = "0"
    write_run(f, t, node, ref, start)
    if case == "missing file":
        f = tmp_path / "absent"
    elif case == "empty file":
        f.write_text("")
    elif case == "missing column":
        f.write_text(f.read_text().replace("vstart", "vbegin", 1))
    elif case == "garbled line":
        lines = f.read_text().splitlines()
        lines[300] = lines[300].replace("e", "#", 1)
        f.write_text("\n".join(lines))
    good = write_run(tmp_path / "vcsinit1", *lag(3.3))
    code, figures, err = cli(good, f, rel=rel)
    assert code == 1 and figures == {"vcs_settle_us": "1e9"} and reason in err, err
