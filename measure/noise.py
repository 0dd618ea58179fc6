"""Input-referred noise of the buffer from a .noise table (noise bench, outside CI).

The table holds `frequency onoise gain vos_col` rows: the output noise density (V/rtHz), the
closed-loop gain magnitude and the operating point's OUT - IN. The input-referred density is
onoise/gain, and the gain at the lowest frequency must be 1 within 1%. Between points each
density is taken as a power law in frequency, so interpolation and integral are exact for white
and 1/f noise.

Figures (names take --suffix): en_1k_nv and en_100k_nv (nV/rtHz), en_int_uv (input-referred,
10 Hz to 10 MHz, uV rms) and out_int_uv (the same at OUT).

    python3 measure/noise.py FILE [--suffix _p] [--vos-max 0.02]
"""
import argparse
import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from measure.tables import BadInput, column, fail, read, show  # noqa: E402

BAND = (10.0, 10e6)
SPOTS = {"1k": 1e3, "100k": 100e3}
GAIN_SLACK = 0.01
EDGE = 1e-6      # relative slack on the band edges: ngspice rounds its last frequency


def spectrum(table, vos_max=0.02, path=""):
    """Frequencies, input-referred and output densities of a checked table."""
    f = column(table, "frequency", path)
    out = column(table, "onoise", path)
    gain = column(table, "gain", path)
    vos = column(table, "vos_col", path)
    if len(f) < 2:
        raise BadInput(f"{path}: {len(f)} frequencies, not a sweep")
    for name, x in (("frequency", f), ("onoise", out), ("gain", gain), ("vos_col", vos)):
        if not np.all(np.isfinite(x)):
            raise BadInput(f"{path}: {name} is not finite everywhere")
    for name, x in (("frequency", f), ("onoise", out), ("gain", gain)):
        if not np.all(x > 0):
            raise BadInput(f"{path}: {name} is not positive everywhere")
    if np.any(np.diff(f) <= 0):
        raise BadInput(f"{path}: frequencies do not rise")
    if abs(gain[0] - 1) > GAIN_SLACK:
        raise BadInput(f"{path}: gain {gain[0]:.4g} at {f[0]:g} Hz: not a unity-gain loop")
    if np.max(np.abs(vos)) > vos_max:
        raise BadInput(f"{path}: OUT - IN is {np.max(np.abs(vos)):.3g} V, not a unity-gain "
                       "operating point")
    lo, hi = BAND
    if f[0] > lo * (1 + EDGE) or f[-1] < hi * (1 - EDGE):
        raise BadInput(f"{path}: {f[0]:g} to {f[-1]:g} Hz does not cover {lo:g} to {hi:g} Hz")
    return f, out / gain, out


def density_at(f, density, at):
    """Density at one frequency, on the power law through its two neighbours."""
    if not f[0] * (1 - EDGE) <= at <= f[-1] * (1 + EDGE):
        raise BadInput(f"{at:g} Hz lies outside {f[0]:g} to {f[-1]:g} Hz")
    i = int(np.clip(np.searchsorted(f, at), 1, len(f) - 1))
    slope = math.log(density[i] / density[i - 1]) / math.log(f[i] / f[i - 1])
    return density[i - 1] * (at / f[i - 1]) ** slope


def integrated(f, density, lo, hi):
    """RMS of a density over lo to hi: the square of each segment integrated as a power law."""
    inner = (f > lo) & (f < hi)
    fx = np.concatenate([[lo], f[inner], [hi]])
    px = np.array([density_at(f, density, x) for x in fx]) ** 2
    total = 0.0
    for f1, f2, p1, p2 in zip(fx[:-1], fx[1:], px[:-1], px[1:]):
        ratio = f2 / f1
        exponent = math.log(p2 / p1) / math.log(ratio) + 1
        if abs(exponent) < 1e-9:
            total += p1 * f1 * math.log(ratio)
        else:
            total += p1 * f1 * (ratio ** exponent - 1) / exponent
    return math.sqrt(total)


def figures(f, density, out, suffix=""):
    lo, hi = BAND
    result = {f"en_{name}_nv{suffix}": density_at(f, density, at) * 1e9
              for name, at in SPOTS.items()}
    result[f"en_int_uv{suffix}"] = integrated(f, density, lo, hi) * 1e6
    result[f"out_int_uv{suffix}"] = integrated(f, out, lo, hi) * 1e6
    return result


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("file")
    ap.add_argument("--suffix", default="", help="appended to every figure name")
    ap.add_argument("--vos-max", type=float, default=0.02,
                    help="largest abs(OUT - IN) of a unity-gain operating point (V)")
    a = ap.parse_args(argv)
    try:
        show(figures(*spectrum(read(a.file), a.vos_max, a.file), a.suffix))
    except BadInput as e:
        fail(e)
    return 0


if __name__ == "__main__":
    sys.exit(main())
