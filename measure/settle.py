"""Settling of the unity-gain buffer: the follow staircase and the start-up runs.

follow: the input steps at T0 < T1 < ... < Tn (edges start at Ti); step i lasts from Ti to
T(i+1), the last one to the end of the file, length L_i. Over the last `tail` fraction of it:

    settled_out_i = mean(out),  settled_in_i = mean(in)  (time averages)
    err_i    = |settled_out_i - settled_in_i|
    settle_i = t_i - Ti, t_i = when |out - settled_out_i| last falls to `band` (0 if never
               outside); L_i if it is still outside in the tail (never settled)
    over_i   = max(s_i (out - settled_out_i), 0) over the step, s_i = sign(settled_in_i -
               settled_in_(i-1)), the input before T0 standing for settled_in_(-1);
               max |out - settled_out_i| if the input moves by no more than `band` (no direction)

    err_mv = max_i err_i * 1e3,  settle_us = max_i settle_i * 1e6,
    overshoot_mv = max_i over_i * 1e3

startup: per file (one run) with its ramp end Tr, on the samples from Tr up to the window's end
Te (the next edge, excluded; the file's end, included, unless --until gives one):

    settle = t_last - Tr, t_last = when |out - in| last falls to `band` (0 if never outside);
             the window length (Te - Tr) if still outside at its last sample
    settle_us = max over files * 1e6 (printed under --figure's name; the pd bench's wake-up
                runs use it with PD's falling edge for the ramp end)

The crossing time is interpolated linearly between the last sample outside the band and the
next one. Per-step and per-file details go to stderr.

    python3 measure/settle.py follow FILE --out 'v(out)' --in 'v(in)' --steps T0,T1,... [--band 1e-3] [--tail 0.2]
    python3 measure/settle.py startup FILE [FILE ...] --out 'v(out)' --in 'v(in)' --after TR[,TR...]
        [--until TE[,TE...]] [--band 1e-3] [--figure settle_us]

A file may be listed more than once with other windows (the pd_toggle bench's five wake-ups).
"""
import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from measure.tables import BadInput, column, fail, read, show  # noqa: E402

MIN_SAMPLES = 2  # fewest samples in a step's tail or after a ramp end


def last_exit(t, dev, band):
    """(time at which |dev| last falls to band, index of the last sample outside);
    (None, None) if never outside, (None, last index) if outside at the last sample."""
    outside = np.flatnonzero(np.abs(dev) > band)
    if len(outside) == 0:
        return None, None
    i = outside[-1]
    if i == len(t) - 1:
        return None, i
    a, b = abs(dev[i]), abs(dev[i + 1])
    return t[i] + (a - band) / (a - b) * (t[i + 1] - t[i]), i


def follow(t, out, inp, steps, band=1e-3, tail=0.2):
    """(worst err, worst settle, worst overshoot, per-step details) of a staircase; times in s,
    volts in V."""
    _check(t, out, inp)
    steps = np.asarray(steps, dtype=float)
    if len(steps) < 1 or np.any(np.diff(steps) <= 0) or steps[0] < t[0] or steps[-1] >= t[-1]:
        raise BadInput(f"steps must rise strictly inside the file's {t[0]:g} to {t[-1]:g} s")
    if not 0 < tail < 1:
        raise BadInput("tail must lie between 0 and 1")
    ends = np.append(steps[1:], t[-1])
    before = t < steps[0]
    i_old = inp[before][-1] if np.any(before) else inp[0]
    details = []
    for k, (t0, t1) in enumerate(zip(steps, ends)):
        last = k == len(steps) - 1
        sel = (t >= t0) & ((t <= t1) if last else (t < t1))
        ts, o, i = t[sel], out[sel], inp[sel]
        tail_start = t1 - tail * (t1 - t0)
        in_tail = ts >= tail_start
        if np.count_nonzero(in_tail) < MIN_SAMPLES:
            raise BadInput(f"step {k} at {t0:g} s: too few samples in its tail")
        o_fin, i_fin = _mean(ts[in_tail], o[in_tail]), _mean(ts[in_tail], i[in_tail])
        t_exit, j = last_exit(ts, o - o_fin, band)
        if j is None:
            settle = 0.0
        elif ts[j] >= tail_start:
            settle = t1 - t0
        else:
            settle = t_exit - t0
        details.append((t0, i_fin, o_fin, abs(o_fin - i_fin), settle,
                        overshoot(o - o_fin, i_fin - i_old, band)))
        i_old = i_fin
    err = max(d[3] for d in details)
    return err, max(d[4] for d in details), max(d[5] for d in details), details


def overshoot(dev, move, band):
    """Largest excursion of dev (out less its settled level) past the level in the direction
    of the input's move; either way if the input moved by no more than band."""
    if abs(move) <= band:
        return float(np.max(np.abs(dev)))
    return max(float(np.max(np.sign(move) * dev)), 0.0)


def startup(t, out, inp, t_ramp, band=1e-3, t_until=None):
    """Settle time of one start-up run after its ramp end t_ramp, up to t_until (the file's
    end if None), in s."""
    _check(t, out, inp)
    if t_until is None:
        t_until = t[-1]
    if not t_until > t_ramp:
        raise BadInput(f"window end {t_until:g} s is not after the ramp end {t_ramp:g} s")
    sel = (t >= t_ramp) & ((t < t_until) if t_until < t[-1] else (t <= t_until))
    if np.count_nonzero(sel) < MIN_SAMPLES:
        raise BadInput(f"too few samples from {t_ramp:g} to {t_until:g} s")
    t_exit, j = last_exit(t[sel], out[sel] - inp[sel], band)
    if j is None:
        return 0.0
    if t_exit is None:
        return t_until - t_ramp
    return t_exit - t_ramp


def _mean(t, y):
    """Time average of y(t) (trapezoids; the plain mean on a uniform grid)."""
    return np.trapezoid(y, t) / (t[-1] - t[0])


def _check(t, out, inp):
    if len(t) < 2 * MIN_SAMPLES:
        raise BadInput(f"too few samples ({len(t)})")
    if not all(np.all(np.isfinite(v)) for v in (t, out, inp)):
        raise BadInput("non-finite sample")
    if np.any(np.diff(t) <= 0):
        raise BadInput("time does not rise")


def _times(text):
    try:
        return [float(v) for v in text.split(",")]
    except ValueError:
        raise BadInput(f"not a list of times: {text!r}")


def _waves(path, a):
    table = read(path)
    return (column(table, "time", path), column(table, a.out, path),
            column(table, getattr(a, "in"), path))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="mode", required=True)
    f = sub.add_parser("follow")
    f.add_argument("file")
    f.add_argument("--steps", required=True)
    f.add_argument("--tail", type=float, default=0.2)
    s = sub.add_parser("startup")
    s.add_argument("files", nargs="+")
    s.add_argument("--after", required=True)
    s.add_argument("--until")
    s.add_argument("--figure", default="settle_us")
    for p in (f, s):
        p.add_argument("--out", required=True)
        p.add_argument("--in", required=True)
        p.add_argument("--band", type=float, default=1e-3)
    a = ap.parse_args(argv)
    try:
        if not a.band > 0:
            raise BadInput("band must be positive")
        if a.mode == "follow":
            err, settle, over, details = follow(*_waves(a.file, a), _times(a.steps), a.band,
                                                a.tail)
            for t0, i_fin, o_fin, e, st, ov in details:
                print(f"step at {t0 * 1e6:.4g} us: in {i_fin:.6g} V, out {o_fin:.6g} V, "
                      f"err {e * 1e3:.4g} mV, settle {st * 1e6:.4g} us, "
                      f"overshoot {ov * 1e3:.4g} mV", file=sys.stderr)
            show({"err_mv": err * 1e3, "settle_us": settle * 1e6, "overshoot_mv": over * 1e3})
        else:
            after = _times(a.after)
            if len(after) == 1:
                after = after * len(a.files)
            if len(after) != len(a.files):
                raise BadInput(f"{len(after)} ramp end times for {len(a.files)} files")
            until = _times(a.until) if a.until else [None] * len(a.files)
            if len(until) != len(a.files):
                raise BadInput(f"{len(until)} window ends for {len(a.files)} files")
            worst = 0.0
            for path, t_ramp, t_until in zip(a.files, after, until):
                st = startup(*_waves(path, a), t_ramp, a.band, t_until)
                print(f"{path}: settle {st * 1e6:.4g} us after {t_ramp * 1e6:.4g} us",
                      file=sys.stderr)
                worst = max(worst, st)
            show({a.figure: worst * 1e6})
    except BadInput as e:
        fail(e)
    return 0


if __name__ == "__main__":
    sys.exit(main())
