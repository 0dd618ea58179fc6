"""THD of a periodic waveform by coherent FFT (thd bench).

The record is the last `periods` whole periods of the column: exactly periods/f0 seconds
ending at the last sample, N = periods/(f0 dt) samples on a uniform grid (N must come out whole
to 1% of a sample, else the record is not coherent and the check fails). The mean is removed and
the FFT taken with no window, so the fundamental sits in bin `periods` and harmonic k in bin
k*periods (k = 2..harmonics, those below Nyquist):

    THD_dB = 10 log10( sum_k |X[k periods]|^2 / |X[periods]|^2 )

The fundamental must carry at least half the record's AC power, else the signal is not a sine
at f0 (wrong f0, non-integer number of periods, dead output) and the check fails.

    python3 measure/thd.py FILE --col 'v(out)' --f0 100e3 --periods 1 [--harmonics 10] [--name thd_db]
"""
import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from measure.tables import BadInput, column, fail, read, show, uniform_step  # noqa: E402

FLOOR_DB = -300.0  # harmonics below double-precision rounding: report this floor


def thd_db(t, x, f0, periods, harmonics=10):
    """THD in dB of the last `periods` periods of x(t) at fundamental f0."""
    if len(t) < 2 or not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))):
        raise BadInput("too few or non-finite samples")
    dt = uniform_step(t)
    n_exact = periods / (f0 * dt)
    n = int(round(n_exact))
    if abs(n_exact - n) > 0.01:
        raise BadInput(f"periods/f0 is {n_exact:.3f} samples, not a whole number: not coherent")
    if n > len(x):
        raise BadInput(f"record needs {n} samples, file has {len(x)}")
    bins = [k * periods for k in range(2, harmonics + 1) if k * periods < n / 2]
    if len(bins) < 2:
        raise BadInput(f"too few samples per period: {n} samples hold under 3 harmonics")
    rec = x[-n:] - np.mean(x[-n:])
    power = np.abs(np.fft.rfft(rec)) ** 2
    fund, total = power[periods], np.sum(power[1:])
    if not (total > 0 and fund >= 0.5 * total):
        raise BadInput(f"fundamental bin holds {fund / total if total > 0 else 0:.0%} of the AC "
                       "power: not a sine at f0 over whole periods")
    ratio = np.sum(power[bins]) / fund
    return max(10 * np.log10(ratio), FLOOR_DB) if ratio > 0 else FLOOR_DB


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("file")
    ap.add_argument("--col", required=True)
    ap.add_argument("--f0", type=float, required=True)
    ap.add_argument("--periods", type=int, required=True)
    ap.add_argument("--harmonics", type=int, default=10)
    ap.add_argument("--name", default="thd_db")
    a = ap.parse_args(argv)
    try:
        if a.periods < 1 or not a.f0 > 0 or a.harmonics < 2:
            raise BadInput("need periods >= 1, f0 > 0, harmonics >= 2")
        table = read(a.file)
        value = thd_db(column(table, "time", a.file), column(table, a.col, a.file),
                       a.f0, a.periods, a.harmonics)
        print(f"{a.file}: {a.periods} periods of {a.col}, THD {value:.2f} dB", file=sys.stderr)
        show({a.name: value}, fmt="{:.2f}")
    except BadInput as e:
        fail(e)
    return 0


if __name__ == "__main__":
    sys.exit(main())
