"""Checks of the test-mode controller driving two buffer-model followers (bench tmctl_sim).

Reads the bench's record (clock, reset, request and test pins at VDDD logic levels, each
follower's input and output), counts the failed checks of CHECKS (doc/tmctl.md gives their
rules) and prints failures = N, with each failure on stderr. A record that can't be read prints
failures = 1e9 and exits 1.

    python3 measure/tmctl_check.py FILE --hold-cycles N [--period 20e-9] [--vddd 1.2]
        [--band 5e-3] [--window 60e-9] [--lost-window 1e-6] [--settle S]
"""
import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from measure.tables import BadInput, column, fail, read, uniform_step  # noqa: E402

FAILING = "1e9"
CHECKS = ("both_high", "reset", "unrequested", "hold", "entry", "gm_on", "gm_off", "both_off",
          "coverage")
COLUMNS = ("v(clk)", "v(rstn)", "v(req0)", "v(req1)", "v(tm_noff)", "v(tm_poff)",
           "v(in_p)", "v(out_p)", "v(in_n)", "v(out_n)")

# two synchroniser stages, the steady stage and the output register; one more for the phase
# of an asynchronous change
LATENCY = 4
# pin driver edge and pin load after an asynchronous reset
PIN_DELAY = 5e-9

NORMAL, P_ALONE, N_ALONE, BOTH = 0, 1, 2, 3


def runs(mask):
    """(start, end) index pairs of the runs of True in mask, end exclusive."""
    m = np.concatenate(([False], np.asarray(mask, dtype=bool), [False]))
    edges = np.flatnonzero(np.diff(m.astype(np.int8)))
    return list(zip(edges[0::2], edges[1::2]))


def spread(mask, k):
    """True within k samples of any True sample of mask."""
    if k <= 0:
        return np.asarray(mask, dtype=bool)
    return np.convolve(np.asarray(mask, dtype=float), np.ones(2 * k + 1), mode="same") > 0.5


def last_true_time(t, mask):
    """For each sample, the time of the latest sample at or before it where mask holds."""
    idx = np.where(mask, np.arange(len(t)), -1)
    idx = np.maximum.accumulate(idx)
    out = np.full(len(t), -np.inf)
    out[idx >= 0] = t[idx[idx >= 0]]
    return out


def check(t, rows, hold_cycles, period, vddd=1.2, band=5e-3, window=60e-9, lost_window=1e-6,
          settle=None):
    """Failed checks {check: count} and messages [(time, text)] of one record.

    rows holds the record's columns by name (COLUMNS); t is uniformly sampled.
    """
    if hold_cycles < 1 or not period > 0 or not vddd > 0 or not band > 0:
        raise BadInput("hold cycles, period, VDDD and band must be positive")
    if window < 0 or not lost_window > 0:
        raise BadInput("window must not be negative, lost window must be positive")
    dt = uniform_step(t)
    settle = hold_cycles * period if settle is None else settle
    for name in COLUMNS:
        if not np.all(np.isfinite(rows[name])):
            raise BadInput(f"non-finite sample in {name}")

    high = {n: rows[n] > vddd / 2 for n in COLUMNS[:6]}
    rst = high["v(rstn)"]
    pins = high["v(tm_noff)"].astype(int) + 2 * high["v(tm_poff)"].astype(int)
    req = high["v(req0)"].astype(int) + 2 * high["v(req1)"].astype(int)
    hold = hold_cycles * period
    count = dict.fromkeys(CHECKS, 0)
    notes = []

    def fault(name, i, text):
        count[name] += 1
        notes.append((t[i], f"{name}: {text}"))

    for i, _ in runs(pins == BOTH):
        fault("both_high", i, "TM_NOFF and TM_POFF both high")

    # reset: asynchronous, so the pins must be low within the pin delay
    last_fall = last_true_time(t, np.concatenate(([False], rst[:-1] & ~rst[1:])))
    last_fall = np.where(np.isfinite(last_fall), last_fall, t[0])
    for i, _ in runs(~rst & (t - last_fall > PIN_DELAY) & (pins != NORMAL)):
        fault("reset", i, "a pin high in reset")

    # pins against the request
    rise = np.concatenate(([False], ~rst[:-1] & rst[1:]))
    last_rise = last_true_time(t, rise)
    for mode in (P_ALONE, N_ALONE):
        age = t - last_true_time(t, req == mode)
        for i, _ in runs((pins == mode) & (age > LATENCY * period)):
            fault("unrequested", i, f"mode {mode:02b} on the pins, not requested")

    single = (pins == P_ALONE) | (pins == N_ALONE)
    for i in np.flatnonzero(single[1:] & (pins[1:] != pins[:-1])) + 1:
        if pins[i - 1] != NORMAL:
            fault("hold", i, f"mode {pins[i]:02b} straight from {pins[i - 1]:02b}")
            continue
        before = np.flatnonzero(pins[:i] != NORMAL)
        start = max(t[before[-1] + 1] if len(before) else t[0], last_rise[i], t[0])
        if t[i] - start < hold - period / 4:
            fault("hold", i, f"mode {pins[i]:02b} after {(t[i] - start) / period:.2f} cycles "
                  f"of normal")

    for mode in (P_ALONE, N_ALONE):
        for i0, i1 in runs(req == mode):
            if not rst[i1 - 1]:
                continue
            start = max(t[i0], last_rise[i1 - 1])
            due = start + (hold_cycles + LATENCY + 2) * period
            if np.any(pins[i0:i1][t[i0:i1] >= due] != mode):
                fault("entry", i0, f"request {mode:02b} not followed")

    # followers against the pins
    tail_on = {"p": pins != N_ALONE, "n": pins != P_ALONE}
    lost = {}
    seen = {(side, state): 0 for side in "pn" for state in (True, False)}
    lost_samples = max(1, int(round(lost_window / dt)))
    for side in "pn":
        err = np.abs(rows[f"v(out_{side})"] - rows[f"v(in_{side})"])
        outside = err > band
        lost[side] = spread(outside, int(round(window / dt)))
        for on in (True, False):
            for i0, i1 in runs(tail_on[side] == on):
                sel = np.arange(i0, i1)[t[i0:i1] >= t[i0] + settle]
                if len(sel) == 0:
                    continue
                if on and np.any(outside[sel]):
                    fault("gm_on", sel[0], f"{side} follower lost with its tail on")
                if not on:
                    if len(sel) < lost_samples:
                        continue
                    inside = max((b - a for a, b in runs(~outside[sel])), default=0)
                    if inside >= lost_samples:
                        fault("gm_off", sel[0], f"{side} follower tracks with its tail off")
                seen[(side, on)] += 1
    for (side, on), n in seen.items():
        if n == 0:
            fault("coverage", 0, f"{side} follower never checked with its tail "
                  f"{'on' if on else 'off'}")

    for i, _ in runs(lost["p"] & lost["n"]):
        fault("both_off", i, "both followers lost")

    return count, sorted(notes)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("file")
    ap.add_argument("--hold-cycles", type=int, required=True)
    ap.add_argument("--period", type=float, default=20e-9)
    ap.add_argument("--vddd", type=float, default=1.2)
    ap.add_argument("--band", type=float, default=5e-3)
    ap.add_argument("--window", type=float, default=60e-9)
    ap.add_argument("--lost-window", type=float, default=1e-6)
    ap.add_argument("--settle", type=float)
    a = ap.parse_args(argv)
    try:
        table = read(a.file)
        t = column(table, "time", a.file)
        rows = {n: column(table, n, a.file) for n in COLUMNS}
        count, notes = check(t, rows, a.hold_cycles, a.period, a.vddd, a.band, a.window,
                             a.lost_window, a.settle)
    except BadInput as e:
        fail(str(e), [("failures", FAILING)])
    for when, text in notes:
        print(f"{when * 1e6:10.4f} us  {text}", file=sys.stderr)
    print(" ".join(f"{n} {count[n]}" for n in CHECKS), file=sys.stderr)
    print(f"failures = {sum(count.values())}")


if __name__ == "__main__":
    main()
