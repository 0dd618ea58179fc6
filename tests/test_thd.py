"""THD by coherent FFT: known harmonics, sign, DC, coherence and garbled input."""
import shutil
import subprocess

import numpy as np
import pytest

from conftest import CASES, run, write_wave
from measure.tables import BadInput
from measure.thd import thd_db

F0, DT = 100e3, 10e-9


def sine(a2=0.0, a3=0.0, dc=0.0, periods=7, dt=DT, f0=F0):
    """periods of 1 V at f0 plus a2 at 2 f0 and a3 at 3 f0 (phases shifted), sampled at dt."""
    t = np.arange(int(round(periods / (f0 * dt))) + 1) * dt
    w = 2 * np.pi * f0 * t
    return t, dc + np.sin(w) + a2 * np.sin(2 * w + 0.4) + a3 * np.cos(3 * w - 1.1)


def test_known_harmonics():
    # 3 mV at 2f and 4 mV at 3f on 1 V: sqrt(3^2 + 4^2) mV = 5 mV -> -46.02 dB.
    assert thd_db(*sine(3e-3, 4e-3), F0, 5) == pytest.approx(-46.02, abs=0.05)


def test_factor_two_and_sign_are_caught():
    # Twice the harmonics is +6.02 dB; a small distortion must come out negative.
    one, two = thd_db(*sine(3e-3, 4e-3), F0, 5), thd_db(*sine(6e-3, 8e-3), F0, 5)
    assert two - one == pytest.approx(6.02, abs=0.05)
    assert one < 0


def test_harmonics_order_does_not_matter():
    assert thd_db(*sine(4e-3, 3e-3), F0, 5) == pytest.approx(-46.02, abs=0.05)


def test_pure_sine_and_dc_offset():
    assert thd_db(*sine(), F0, 5) < -100
    assert thd_db(*sine(3e-3, 4e-3, dc=1.65), F0, 5) == pytest.approx(-46.02, abs=0.05)


def test_takes_the_last_periods_only():
    # The first periods are badly distorted (start-up); the last 5 are clean.
    t, x = sine(3e-3, 4e-3, periods=8)
    x[t < 2.5 / F0] += 0.3 * np.sin(2 * 2 * np.pi * F0 * t[t < 2.5 / F0])
    assert thd_db(t, x, F0, 5) == pytest.approx(-46.02, abs=0.05)


def test_one_period_as_the_bench_takes_it():
    # 2.5 us of a distorted start, then one clean period on the bench's 5 ns grid
    t, x = sine(3e-3, 4e-3, periods=1.25, dt=5e-9)
    early = t < 0.25 / F0
    x[early] += 0.3 * np.sin(2 * 2 * np.pi * F0 * t[early])
    assert thd_db(t, x, F0, 1) == pytest.approx(-46.02, abs=0.05)
    assert thd_db(*sine(6e-3, 8e-3, periods=1, dt=5e-9), F0, 1) == pytest.approx(-40.00, abs=0.05)


def test_harmonics_above_nyquist_are_left_out():
    # 20 samples a period: bins 10..45 of 100; the 10th harmonic (bin 50) is not counted.
    t, x = sine(3e-3, 4e-3, dt=0.5e-6)
    assert thd_db(t, x, F0, 5) == pytest.approx(-46.02, abs=0.05)


@pytest.mark.parametrize("case, reason", [
    ("non-integer samples", "not a whole number"), ("wrong f0", "not a sine at f0"),
    ("non-uniform", "not uniform"), ("short", "record needs"),
    ("too coarse", "too few samples per period"), ("dead output", "not a sine at f0"),
    ("nan", "non-finite")])
def test_bad_records_fail(case, reason):
    t, x = sine(3e-3, 4e-3)
    f0 = F0
    if case == "non-integer samples":
        t, x = sine(3e-3, 4e-3, dt=3e-8)          # 5 periods = 1666.7 samples
    elif case == "wrong f0":
        f0 = 5 / (5500 * DT)                      # whole 5500 samples, 5.5 signal periods
    elif case == "non-uniform":
        t = t.copy()
        t[-100:] += 0.2 * DT * np.sin(np.arange(100))
    elif case == "short":
        t, x = t[:3000], x[:3000]                 # 3 periods held, 5 asked
    elif case == "too coarse":
        t, x = sine(dt=2e-6)                      # 5 samples a period
    elif case == "dead output":
        x = np.full_like(t, 1.65)
    elif case == "nan":
        x = x.copy()
        x[-10] = np.nan
    with pytest.raises(BadInput, match=reason):
        thd_db(t, x, f0, 5)


def test_cli_prints_two_decimals(tmp_path):
    t, x = sine(3e-3, 4e-3, dc=1.65)
    f = write_wave(tmp_path / "thd.txt", t, out=x, inp=x * 0)
    code, figures, _ = run("thd.py", f, "--col", "v(out)", "--f0", F0, "--periods", 5)
    assert code == 0 and figures == {"thd_db": "-46.02"}


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_cli_on_ngspice_output(tmp_path):
    # A waveform written by ngspice itself (tests/cases/thd_ngspice_2nd.sp): 5 mV at 2f.
    subprocess.run(["ngspice", "-b", str(CASES / "thd_ngspice_2nd.sp")], cwd=tmp_path,
                   capture_output=True, check=True)
    f = tmp_path / "thd_ngspice_2nd.txt"
    code, figures, _ = run("thd.py", f, "--col", "v(b)", "--f0", F0, "--periods", 5)
    assert code == 0 and float(figures["thd_db"]) == pytest.approx(-46.02, abs=0.05)


def garble(path):
    lines = path.read_text().splitlines()
    lines[1000] = lines[1000][:20] + "x" + lines[1000][21:]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("case, reason", [
    ("missing file", "No such file"), ("empty file", "empty file"), ("missing column", "no column"),
    ("garbled line", "line 1001"), ("short line", "line 501"), ("too few samples", "record needs")])
def test_cli_fails_on_bad_input(tmp_path, case, reason):
    t, x = sine(3e-3, 4e-3)
    f = write_wave(tmp_path / "thd.txt", t, out=x)
    col = "v(out)"
    if case == "missing file":
        f = tmp_path / "absent.txt"
    elif case == "empty file":
        f.write_text("")
    elif case == "missing column":
        col = "v(in)"
    elif case == "garbled line":
        garble(f)
    elif case == "short line":
        f.write_text(f.read_text().replace(f.read_text().splitlines()[500] + "\n", " 1e-6\n"))
    elif case == "too few samples":
        write_wave(f, t[:40], out=x[:40])
    code, figures, err = run("thd.py", f, "--col", col, "--f0", F0, "--periods", 5)
    assert code == 1 and figures == {} and reason in err
