"""Shared helpers of the measurement tests: write data files as ngspice does, run a CLI."""
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))


def write_wave(path, t, **cols):
    """A waveform file as `wrdata` writes it (wr_singlescale, wr_vecnames): names, then rows.
    Keyword names stand for vectors: out -> v(out)."""
    names = ["time"] + [f"v({n})" for n in cols]
    data = np.column_stack([t] + list(cols.values()))
    lines = [" " + "".join(f"{n:<17}" for n in names)]
    lines += [" " + "  ".join(f"{v:.9e}" for v in row) + " " for row in data]
    path.write_text("\n".join(lines) + "\n")
    return path


def write_table(path, header, rows):
    """A table as the benches' `echo` lines write it."""
    path.write_text("\n".join([header] + [" ".join(str(v) for v in r) for r in rows]) + "\n")
    return path


def run(script, *args):
    """Run measure/SCRIPT as the sign-off tool does; returns (exit code, {figure: text}, stderr)."""
    p = subprocess.run([sys.executable, str(ROOT / "measure" / script), *map(str, args)],
                       capture_output=True, text=True, cwd=ROOT)
    figures = dict(line.split(" = ") for line in p.stdout.splitlines())
    return p.returncode, figures, p.stderr
