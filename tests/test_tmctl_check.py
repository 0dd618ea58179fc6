"""Test-mode controller checks: hand-written sequences rendered as the bench's record, a correct
one and one fault each, both orders of the direct swap, and garbled or missing records."""
import numpy as np
import pytest

from conftest import CASES, run, write_wave
from measure.tables import BadInput
from measure.tmctl_check import CHECKS, check, runs, spread

DT = 1e-9
PERIOD = 20e-9
HOLD = 16
VDDD = 1.2
TRIANGLE = 25e-3, 1e6
LAG = 10
REQUEST = {"normal": (0, 0), "p": (1, 0), "n": (0, 1), "illegal": (1, 1)}
PINS = {"normal": (0, 0), "p": (1, 0), "n": (0, 1), "both": (1, 1)}


def read_case(name):
    """Events [(time, {signal: value})] and the end time of a case file (times in ns)."""
    events, end = [], None
    for line in (CASES / name).read_text().splitlines():
        fields = line.split("#")[0].split()
        if not fields:
            continue
        t = float(fields[0]) * 1e-9
        if fields[1:] == ["end"]:
            end = t
        else:
            events.append((t, dict(f.split("=") for f in fields[1:])))
    return events, end


def render(name):
    """The case as the bench's record: (time, {column: samples})."""
    events, end = read_case(name)
    n = int(round(end / DT)) + 1
    t = np.arange(n) * DT
    state = {key: np.empty(n, dtype=object) for key in ("rstn", "req", "pins", "p", "n")}
    for when, change in events:
        for key, value in change.items():
            state[key][int(round(when / DT)):] = value

    level = {"clk": VDDD * ((t % PERIOD) >= PERIOD / 2),
             "rstn": VDDD * (state["rstn"] == "1")}
    for k, name_ in enumerate(("req0", "req1")):
        level[name_] = VDDD * np.array([REQUEST[v][k] for v in state["req"]])
    for k, name_ in enumerate(("tm_noff", "tm_poff")):
        level[name_] = VDDD * np.array([PINS[v][k] for v in state["pins"]])

    amplitude, frequency = TRIANGLE
    triangle = amplitude * (4 * np.abs((t * frequency) % 1 - 0.5) - 1)
    for side, centre in (("p", 0.5), ("n", 2.8)):
        inp = centre + triangle
        out = inp.copy()
        for i in range(LAG, n):
            out[i] = inp[i - LAG] if state[side][i] == "track" else out[i - 1]
        level[f"in_{side}"], level[f"out_{side}"] = inp, out
    return t, {f"v({k})": v for k, v in level.items()}


def failed(name, **options):
    t, rows = render(name)
    count, _ = check(t, rows, HOLD, PERIOD, VDDD, **options)
    return {k: v for k, v in count.items() if v}


def write_case(path, name):
    t, rows = render(name)
    return write_wave(path, t, **{k[2:-1]: v for k, v in rows.items()})


def cli(path, hold=HOLD):
    return run("tmctl_check.py", path, "--hold-cycles", hold, "--period", PERIOD)


def test_runs_and_spread():
    mask = np.array([0, 1, 1, 0, 0, 0, 1, 0], dtype=bool)
    assert runs(mask) == [(1, 3), (6, 7)]
    assert runs(np.ones(3, dtype=bool)) == [(0, 3)]
    assert list(spread(mask, 1)) == [1, 1, 1, 1, 0, 1, 1, 1]


def test_correct_sequence_passes():
    assert failed("tmctl_good.txt") == {}


@pytest.mark.parametrize("case", ["tmctl_swap_pn.txt", "tmctl_swap_np.txt"])
def test_direct_swap_fails_in_both_orders(case):
    # the pins skip normal, and the restarting follower is still lost when the other goes
    assert failed(case) == {"hold": 1, "both_off": 1}


def test_hold_one_cycle_short_fails_exact_hold_passes():
    assert failed("tmctl_short_hold.txt") == {"hold": 1}
    t, rows = render("tmctl_good.txt")
    count, _ = check(t, rows, HOLD + 1, PERIOD, VDDD)
    # the two swaps hold exactly 16 cycles; the other entries wait 17 or more
    assert count["hold"] == 2


@pytest.mark.parametrize("case, expected", [
    ("tmctl_both_high.txt", {"both_high": 1}),
    # the short n request at 13.04 us splits the stuck n mode into two runs
    ("tmctl_no_exit.txt", {"unrequested": 2}),
    ("tmctl_reset_ignored.txt", {"reset": 1}),
    ("tmctl_dead_tail.txt", {"gm_on": 1, "both_off": 1}),
    ("tmctl_dead_switch.txt", {"gm_off": 1}),
])
def test_each_fault_is_counted(case, expected):
    assert failed(case) == expected


def test_request_never_followed_fails_and_counts_missing_coverage():
    t, rows = render("tmctl_good.txt")
    for name in ("v(tm_noff)", "v(tm_poff)"):
        rows[name] = np.zeros_like(t)
    for side in "pn":
        rows[f"v(out_{side})"] = np.concatenate((rows[f"v(in_{side})"][:LAG],
                                                 rows[f"v(in_{side})"][:-LAG]))
    count, _ = check(t, rows, HOLD, PERIOD, VDDD)
    # p requested at 0.3, 4.92 and 13.0 us (the last too short to judge), n at 2.56 and 8.0 us
    assert count["entry"] == 4
    assert count["coverage"] == 2


def test_window_bridges_a_lost_follower_crossing_the_band():
    # a held output crosses the triangle: inside the 5 mV band for 100 ns at 100 mV/us
    t, rows = render("tmctl_dead_tail.txt")
    assert check(t, rows, HOLD, PERIOD, VDDD, window=60e-9)[0]["both_off"] == 1
    assert check(t, rows, HOLD, PERIOD, VDDD, window=0)[0]["both_off"] > 1


def test_cli_prints_count(tmp_path):
    code, figures, _ = cli(write_case(tmp_path / "good.txt", "tmctl_good.txt"))
    assert code == 0 and figures == {"failures": "0"}
    code, figures, err = cli(write_case(tmp_path / "swap.txt", "tmctl_swap_pn.txt"))
    assert code == 0 and figures == {"failures": "2"}
    assert "hold" in err and "both_off" in err


@pytest.mark.parametrize("damage", ["missing column", "text", "short row", "time jitter", "nan",
                                    "empty"])
def test_garbled_record_fails(tmp_path, damage):
    path = write_case(tmp_path / "good.txt", "tmctl_good.txt")
    lines = path.read_text().splitlines()
    if damage == "missing column":
        lines = [" ".join(line.split()[:-1]) for line in lines]
    elif damage == "text":
        lines[100] = lines[100].replace(lines[100].split()[3], "high")
    elif damage == "short row":
        lines[100] = " ".join(lines[100].split()[:5])
    elif damage == "time jitter":
        fields = lines[100].split()
        fields[0] = f"{float(fields[0]) + 0.3e-9:.9e}"
        lines[100] = " ".join(fields)
    elif damage == "nan":
        lines[100] = lines[100].replace(lines[100].split()[8], "nan")
    else:
        lines = []
    path.write_text("\n".join(lines) + "\n")
    code, figures, err = cli(path)
    assert code == 1 and figures == {"failures": "1e9"}
    assert "FAIL" in err


def test_missing_record_fails(tmp_path):
    code, figures, _ = cli(tmp_path / "absent.txt")
    assert code == 1 and figures == {"failures": "1e9"}


def test_bad_options_fail():
    t, rows = render("tmctl_good.txt")
    with pytest.raises(BadInput):
        check(t, rows, 0, PERIOD, VDDD)
    with pytest.raises(BadInput):
        check(t, rows, HOLD, PERIOD, VDDD, band=0)


def test_every_check_is_reported():
    t, rows = render("tmctl_good.txt")
    assert set(check(t, rows, HOLD, PERIOD, VDDD)[0]) == set(CHECKS)
