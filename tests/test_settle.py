"""Settling of the follow staircase and of start-up: known time constants, offsets, worst of
unequal steps in both orders, never settling, garbled input."""
import numpy as np
import pytest

from conftest import run, write_wave
from measure.settle import follow, startup
from measure.tables import BadInput

DT, TAU = 1e-9, 100e-9
LN1000 = np.log(1000)


def staircase(levels, taus, length=2e-6, offset=0.0, t0=0.5e-6):
    """Input steps to levels[i] at t0 + i*length (ideal edges, start at levels[0]);
    the output follows each step as a first-order lag of taus[i], plus offset."""
    t = np.arange(int(round((t0 + len(levels[1:]) * length) / DT)) + 1) * DT
    steps = t0 + np.arange(len(levels) - 1) * length
    inp = np.full_like(t, levels[0])
    out = np.full_like(t, levels[0])
    for ti, lo, hi, tau in zip(steps, levels, levels[1:], taus):
        after = t >= ti
        inp[after] = hi
        out[after] = hi + (lo - hi) * np.exp(-(t[after] - ti) / tau)
    return t, out + offset, inp, list(steps)


def test_exponential_step_settles_in_tau_ln1000():
    err, settle, _, _ = follow(*staircase([0.2, 1.2], [TAU]))
    assert settle == pytest.approx(TAU * LN1000, rel=0.02)
    assert err < 1e-6


def test_band_is_used():
    _, settle, _, _ = follow(*staircase([0.2, 1.2], [TAU]), band=1e-2)
    assert settle == pytest.approx(TAU * np.log(100), rel=0.02)


@pytest.mark.parametrize("offset", [3e-3, -3e-3])
def test_offset_gives_err(offset):
    err, settle, _, _ = follow(*staircase([0.2, 3.1, 1.65], [TAU, TAU], offset=offset))
    assert err * 1e3 == pytest.approx(3.0, rel=1e-3)
    assert settle == pytest.approx(TAU * np.log(2900), rel=0.02)


@pytest.mark.parametrize("taus", [(TAU, 2 * TAU), (2 * TAU, TAU)])
def test_worst_of_unequal_steps_both_orders(taus):
    _, settle, _, details = follow(*staircase([0.2, 1.2, 2.2], taus))
    assert settle == pytest.approx(2 * TAU * LN1000, rel=0.02)
    assert len(details) == 2


@pytest.mark.parametrize("first", [True, False])
def test_worst_err_both_orders(first):
    t, out, inp, steps = staircase([0.2, 1.2, 2.2], [TAU, TAU])
    late = t >= steps[1]
    out = out + np.where(late ^ first, 5e-3, 1e-3)
    err, _, _, _ = follow(t, out, inp, steps)
    assert err * 1e3 == pytest.approx(5.0, rel=1e-3)


def test_never_settles_gives_step_length():
    # Ringing of 5 mV that lasts to the end of the step: never settled.
    t, out, inp, steps = staircase([0.2, 1.2, 2.2], [TAU, TAU])
    ring = (t >= steps[1]) & (t < steps[1] + 2e-6)
    out = out + np.where(ring, 5e-3 * np.sin(2 * np.pi * 10e6 * t), 0)
    _, settle, _, _ = follow(t, out, inp, steps)
    assert settle == pytest.approx(2e-6)
    # Too slow to settle in its step: still outside in the tail.
    _, settle, _, _ = follow(*staircase([0.2, 1.2], [2e-6]))
    assert settle == pytest.approx(2e-6)


def bumped(levels, bumps, at=1.2e-6, width=30e-9):
    """Staircase whose output after step i also carries a bump of bumps[i] volts, signed along
    the step (positive: past the new level), `at` after the edge, where the lag has settled."""
    t, out, inp, steps = staircase(levels, [TAU] * (len(levels) - 1))
    for ti, lo, hi, bump in zip(steps, levels, levels[1:], bumps):
        out += np.sign(hi - lo) * bump * np.exp(-(((t - ti - at) / width) ** 2))
    return t, out, inp, steps


def test_overshoot_of_falling_step():
    # 3.1 V to 1.65 V: 85 mV below the new level
    _, _, over, details = follow(*bumped([3.1, 1.65], [85e-3]))
    assert over * 1e3 == pytest.approx(85.0, rel=1e-3)
    assert details[0][5] == over


@pytest.mark.parametrize("levels", [[3.1, 1.65], [0.2, 1.65]])
def test_overshoot_sign(levels):
    # a bump back towards the old level is no overshoot, and a clean lag has none
    _, _, over, _ = follow(*bumped(levels, [-40e-3]))
    assert over < 1e-6
    _, _, over, _ = follow(*staircase(levels, [TAU]))
    assert over < 1e-6


@pytest.mark.parametrize("bumps", [(40e-3, 85e-3), (85e-3, 40e-3)])
def test_worst_overshoot_both_orders(bumps):
    _, _, over, details = follow(*bumped([3.1, 1.65, 0.2, 1.65], bumps + (10e-3,)))
    assert over * 1e3 == pytest.approx(85.0, rel=1e-3)
    assert sorted(d[5] * 1e3 for d in details) == pytest.approx([10.0, 40.0, 85.0], abs=0.05)


@pytest.mark.parametrize("sign", [1, -1])
def test_overshoot_without_a_move_counts_either_way(sign):
    # input held: a 20 mV disturbance of either sign counts
    t, out, inp, steps = staircase([1.65, 1.65, 0.2], [TAU, TAU])
    out = out + sign * 20e-3 * np.exp(-(((t - steps[0] - 1e-6) / 50e-9) ** 2))
    _, _, over, _ = follow(t, out, inp, steps)
    assert over * 1e3 == pytest.approx(20.0, rel=1e-3)


@pytest.mark.parametrize("steps", [[0.1e-6, 0.05e-6], [5e-6], [-1e-6], []])
def test_bad_steps_fail(steps):
    t, out, inp, _ = staircase([0.2, 1.2], [TAU])
    with pytest.raises(BadInput):
        follow(t, out, inp, steps)


def ramp_run(v_in, tau, t_ramp=10e-6, t_end=40e-6, v0=1.65):
    """Start-up run: out dead at v0 until the ramp ends, then a lag of tau to v_in."""
    t = np.arange(int(round(t_end / DT)) + 1) * DT
    out = np.where(t < t_ramp, v0, v_in + (v0 - v_in) * np.exp(-(t - t_ramp) / tau))
    return t, out, np.full_like(t, v_in)


def test_startup_exponential():
    # 1.35 V off at the ramp end: settles in tau ln(1350).
    assert startup(*ramp_run(0.3, 1e-6), 10e-6) == pytest.approx(1e-6 * np.log(1350), rel=0.02)


def test_startup_dead_output_gives_run_length():
    t, out, inp = ramp_run(0.3, 1e-6)
    assert startup(t, np.full_like(t, 1.65), inp, 10e-6) == pytest.approx(30e-6)


def test_startup_never_outside_after_ramp_is_zero():
    t, out, inp = ramp_run(0.3, 1e-6)
    out[t >= 10e-6] = 0.3 + 0.5e-3
    assert startup(t, out, inp, 10e-6) == 0.0


def test_startup_samples_before_ramp_end_are_ignored():
    t, out, inp = ramp_run(0.3, 1e-6)
    assert startup(t, out, inp, 25e-6) == 0.0


@pytest.mark.parametrize("order", [(1e-6, 3e-6), (3e-6, 1e-6)])
def test_startup_cli_worst_of_files_both_orders(tmp_path, order):
    files = [write_wave(tmp_path / f"run{k}.txt", t, out=o, inp=i)
             for k, (t, o, i) in enumerate(ramp_run(3.0, tau) for tau in order)]
    code, figures, err = run("settle.py", "startup", *files, "--out", "v(out)",
                             "--in", "v(inp)", "--after", "10e-6")
    assert code == 0, err
    assert float(figures["settle_us"]) == pytest.approx(3 * np.log(1350), rel=0.02)


def test_startup_cli_ramp_ends_per_file(tmp_path):
    # Each run is judged from its own ramp end: 10 us (fast ramp) and 20 us (slow ramp).
    (t, o, i), (t2, o2, i2) = ramp_run(0.3, 1e-6), ramp_run(0.3, 1e-6, t_ramp=20e-6)
    fast = write_wave(tmp_path / "fast.txt", t, out=o, inp=i)
    slow = write_wave(tmp_path / "slow.txt", t2, out=o2, inp=i2)
    code, figures, _ = run("settle.py", "startup", fast, slow, "--out", "v(out)",
                           "--in", "v(inp)", "--after", "10e-6,20e-6")
    assert code == 0 and float(figures["settle_us"]) == pytest.approx(np.log(1350), rel=0.02)
    code, figures, err = run("settle.py", "startup", fast, slow, "--out", "v(out)",
                             "--in", "v(inp)", "--after", "10e-6,20e-6,30e-6")
    assert code == 1 and figures == {} and "ramp end times" in err


def test_follow_cli(tmp_path):
    t, out, inp, steps = staircase([0.2, 3.1, 1.65], [TAU, TAU], offset=-3e-3)
    f = write_wave(tmp_path / "follow.txt", t, out=out, inp=inp)
    code, figures, err = run("settle.py", "follow", f, "--out", "v(out)", "--in", "v(inp)",
                             "--steps", ",".join(map(str, steps)))
    assert code == 0, err
    assert set(figures) == {"err_mv", "settle_us", "overshoot_mv"}
    assert float(figures["err_mv"]) == pytest.approx(3.0, rel=1e-3)
    assert float(figures["settle_us"]) == pytest.approx(0.1 * np.log(2900), rel=0.02)
    assert float(figures["overshoot_mv"]) < 1e-3
    assert "step at" in err


def test_follow_cli_overshoot(tmp_path):
    t, out, inp, steps = bumped([1.65, 0.2, 3.1, 1.65], [0, 30e-3, 85e-3])
    f = write_wave(tmp_path / "follow.txt", t, out=out, inp=inp)
    code, figures, err = run("settle.py", "follow", f, "--out", "v(out)", "--in", "v(inp)",
                             "--steps", ",".join(map(str, steps)))
    assert code == 0, err
    assert float(figures["overshoot_mv"]) == pytest.approx(85.0, rel=1e-3)


@pytest.mark.parametrize("case, reason", [
    ("missing file", "No such file"), ("empty file", "empty file"),
    ("missing column", "no column"), ("garbled line", "line 301"), ("nan", "non-finite"),
    ("bad steps", "not a list of times")])
def test_cli_fails_on_bad_input(tmp_path, case, reason):
    t, out, inp, steps = staircase([0.2, 1.2], [TAU])
    f = write_wave(tmp_path / "follow.txt", t, out=out, inp=inp)
    args = ["--out", "v(out)", "--in", "v(inp)", "--steps", ",".join(map(str, steps))]
    if case == "missing file":
        f = tmp_path / "absent.txt"
    elif case == "empty file":
        f.write_text("")
    elif case == "missing column":
        args[3] = "v(in)"
    elif case == "garbled line":
        lines = f.read_text().splitlines()
        lines[300] = lines[300].replace("e", "#", 1)
        f.write_text("\n".join(lines))
    elif case == "nan":
        out[400] = np.nan
        write_wave(f, t, out=out, inp=inp)
    elif case == "bad steps":
        args[5] = "0.5u"
    for mode in (["follow", f] + args, ["startup", f] + args[:4] + ["--after", steps[0]]):
        if case == "bad steps" and mode[0] == "startup":
            mode[-1] = "0.5u"
        code, figures, err = run("settle.py", *mode)
        assert code == 1 and figures == {} and reason in err, (mode[0], err)


def toggle_run(tau_first, tau_second):
    """Two wake-ups of one file: out dead at 1.65 V in power-down (0 to 10 us and 20 to 30 us),
    then a lag to 0.3 V with its own time constant after each falling edge (10 and 30 us)."""
    t = np.arange(int(round(40e-6 / DT)) + 1) * DT
    out = np.full_like(t, 1.65)
    for t_fall, t_next, tau in ((10e-6, 20e-6, tau_first), (30e-6, 40e-6 + DT, tau_second)):
        w = (t >= t_fall) & (t < t_next)
        out[w] = 0.3 + 1.35 * np.exp(-(t[w] - t_fall) / tau)
    return t, out, np.full_like(t, 0.3)


def test_startup_window_ends_before_the_next_power_down():
    # Judged to the file's end, the first wake-up would take in the second power-down.
    t, out, inp = toggle_run(1e-6, 0.5e-6)
    assert startup(t, out, inp, 10e-6, t_until=20e-6) == pytest.approx(np.log(1350) * 1e-6, rel=0.02)
    assert startup(t, out, inp, 10e-6) > 20e-6


def test_startup_never_within_window_gives_window_length():
    t, out, inp = toggle_run(20e-6, 1e-6)
    assert startup(t, out, inp, 10e-6, t_until=20e-6) == pytest.approx(10e-6)


def test_startup_window_end_before_ramp_end_fails():
    t, out, inp = toggle_run(1e-6, 1e-6)
    with pytest.raises(BadInput):
        startup(t, out, inp, 10e-6, t_until=5e-6)


@pytest.mark.parametrize("taus", [(0.5e-6, 1e-6), (1e-6, 0.5e-6)])
def test_startup_cli_one_file_two_windows_worst_both_orders(tmp_path, taus):
    t, out, inp = toggle_run(*taus)
    f = write_wave(tmp_path / "tg.txt", t, out=out, inp=inp)
    code, figures, err = run("settle.py", "startup", f, f, "--out", "v(out)", "--in", "v(inp)",
                             "--after", "10e-6,30e-6", "--until", "20e-6,40e-6",
                             "--figure", "wake_us")
    assert code == 0, err
    assert float(figures["wake_us"]) == pytest.approx(np.log(1350), rel=0.02)
    assert "settle_us" not in figures


def test_startup_cli_window_count_must_match(tmp_path):
    t, out, inp = toggle_run(1e-6, 1e-6)
    f = write_wave(tmp_path / "tg.txt", t, out=out, inp=inp)
    code, figures, err = run("settle.py", "startup", f, f, "--out", "v(out)", "--in", "v(inp)",
                             "--after", "10e-6,30e-6", "--until", "20e-6")
    assert code == 1 and figures == {} and "window ends" in err
