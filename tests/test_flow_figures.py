"""Flow figures: known slacks and violation counts, the worst corner in both orders, a negative
slack kept negative, cut, garbled or missing reports."""
import pytest

from conftest import CASES, run
from measure.flow_figures import corner_slacks, route_violations, worst_slacks
from measure.tables import BadInput

SLOW = (CASES / "flow_sta_slow.rpt").read_text()
FAST = (CASES / "flow_sta_fast.rpt").read_text()
CLEAN_LOG = (CASES / "flow_route_clean.log").read_text()
THREE_LOG = (CASES / "flow_route_three.log").read_text()
THREE_DRC = (CASES / "flow_drc_three.rpt").read_text()


def report(setup, hold):
    """The slow report with other worst slacks."""
    return (SLOW.replace("worst slack max 4.2765", f"worst slack max {setup}")
                .replace("worst slack min 0.3293", f"worst slack min {hold}"))


def test_known_corner():
    assert corner_slacks(SLOW) == (4.2765, 0.3293)
    assert corner_slacks(FAST) == (4.6991, 0.1111)


def test_worst_of_two_corners():
    setup, hold, _ = worst_slacks({"slow": SLOW, "fast": FAST})
    assert (setup, hold) == (4.2765, 0.1111)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_in_both_orders(order):
    texts = {"a": report(1.5, 0.9), "b": report(3.0, 0.2)}
    setup, hold, _ = worst_slacks({k: texts[k] for k in order})
    assert (setup, hold) == (1.5, 0.2)


def test_negative_slack_stays_negative():
    setup, hold, _ = worst_slacks({"slow": report(-0.0123, 0.5), "fast": report(2.0, -0.25)})
    assert (setup, hold) == (-0.0123, -0.25)


@pytest.mark.parametrize("text", [
    "",
    SLOW.replace("== end\n", ""),                              # cut short
    SLOW.replace("worst slack min 0.3293\n", ""),              # hold missing
    SLOW.replace("== hold\n", ""),                             # section missing
    SLOW.replace("4.2765", "INF"),                             # nothing constrained
    SLOW.replace("4.2765", "4.27x5"),                          # garbled number
    SLOW.replace("worst slack max 4.2765", "worst slack max 4.2765\nworst slack max 1.0"),
    SLOW.replace(" time 1ns", " time 1ps"),                    # other unit
])
def test_bad_report_fails(text):
    with pytest.raises(BadInput):
        corner_slacks(text)


def test_no_corner_fails():
    with pytest.raises(BadInput):
        worst_slacks({})


def test_route_counts():
    assert route_violations(CLEAN_LOG, "") == 0
    assert route_violations(THREE_LOG, THREE_DRC) == 3


@pytest.mark.parametrize("log, drc", [
    (CLEAN_LOG, THREE_DRC),                                           # report and log differ
    (THREE_LOG, ""),                                                  # report empty, log not
    (THREE_LOG.replace("[INFO DRT-0198] Complete detail routing.\n", ""), THREE_DRC),
    ("", ""),                                                         # no log
    (THREE_LOG, THREE_DRC.replace("violation type: Short", "Short")),  # garbled entry
    (THREE_LOG, "\tsrcs: net:clk\n" + THREE_DRC),                     # text before any entry
])
def test_bad_route_fails(log, drc):
    with pytest.raises(BadInput):
        route_violations(log, drc)


def test_cli_prints_three_figures(tmp_path):
    code, figures, err = run("flow_figures.py",
                             "--sta", f"fast={CASES / 'flow_sta_fast.rpt'}",
                             "--sta", f"slow={CASES / 'flow_sta_slow.rpt'}",
                             "--route-log", CASES / "flow_route_three.log",
                             "--drc", CASES / "flow_drc_three.rpt")
    assert code == 0, err
    assert figures == {"setup_slack_ns": "4.2765", "hold_slack_ns": "0.1111",
                       "route_violations": "3"}


@pytest.mark.parametrize("missing", ["sta", "log", "drc"])
def test_cli_missing_file_fails(tmp_path, missing):
    gone = tmp_path / "gone"
    paths = {"sta": CASES / "flow_sta_slow.rpt", "log": CASES / "flow_route_clean.log",
             "drc": CASES / "flow_drc_clean.rpt"}
    paths[missing] = gone
    code, figures, err = run("flow_figures.py", "--sta", f"slow={paths['sta']}",
                             "--route-log", paths["log"], "--drc", paths["drc"])
    assert code != 0
    assert figures == {}
    assert "FAIL" in err
