"""Input-referred noise from a .noise table (measure/noise.py and bench/noise_runs.inc): known
answers for white and 1/f densities, the division by the gain, interpolation between points, and
missing or garbled input, which must fail."""
import math
import subprocess

import numpy as np
import pytest

from conftest import CASES, run, write_table
from measure.noise import density_at, figures, integrated, spectrum
from measure.tables import BadInput, read

HEADER = "frequency onoise gain vos_col"
FREQ = 10 ** (1 + np.arange(61) / 10)              # 10 Hz to 10 MHz, ten points a decade
KT4 = 4 * 1.380649e-23 * 300.15


def rows(out=None, gain=None, f=FREQ, vos=1e-5):
    out = np.full(len(f), 10e-9) if out is None else out
    gain = np.ones(len(f)) if gain is None else gain
    return [[x, o, g, vos] for x, o, g in zip(f, out, gain)]


def cli(tmp_path, rows_, *extra):
    """Run the script on a table; its figures are printed to six digits."""
    return run("noise.py", write_table(tmp_path / "noise.txt", HEADER, rows_), *extra)


def test_white_density_integrates_to_density_times_root_bandwidth():
    code, fig, err = run("noise.py", CASES / "noise_white.txt")
    assert code == 0, err
    assert float(fig["en_1k_nv"]) == pytest.approx(10, rel=1e-5)
    assert float(fig["en_100k_nv"]) == pytest.approx(10, rel=1e-5)
    assert float(fig["en_int_uv"]) == pytest.approx(10e-3 * math.sqrt(10e6 - 10), rel=1e-5)
    assert float(fig["out_int_uv"]) == pytest.approx(float(fig["en_int_uv"]), rel=1e-9)


def test_flicker_density_integrates_to_a_log():
    # 100 nV/rtHz at 1 kHz falling as 1/sqrt(f), on a grid from 9 Hz with 1 kHz between points
    code, fig, err = run("noise.py", CASES / "noise_flicker.txt")
    assert code == 0, err
    assert float(fig["en_1k_nv"]) == pytest.approx(100, rel=1e-5)
    assert float(fig["en_100k_nv"]) == pytest.approx(10, rel=1e-5)
    power = (100e-9) ** 2 * 1e3 * math.log(10e6 / 10)
    assert float(fig["en_int_uv"]) == pytest.approx(math.sqrt(power) * 1e6, rel=1e-5)


def test_interpolation_between_points():
    f = np.array([800.0, 1250.0])
    assert density_at(f, np.array([4e-9, 4e-9]), 1e3) == pytest.approx(4e-9)
    # a power law through both points: 1/f^0.5 from 800 Hz
    d = 50e-9 * np.sqrt(800 / f)
    assert density_at(f, d, 1e3) == pytest.approx(50e-9 * math.sqrt(0.8), rel=1e-9)
    assert density_at(f, d, 800.0) == pytest.approx(50e-9)
    with pytest.raises(BadInput):
        density_at(f, d, 2e3)


def test_integral_of_a_step_between_bands():
    # 20 nV/rtHz below 1 kHz, 10 nV/rtHz above, joined by one power-law segment
    f = np.array([10.0, 1e3, 1e3 * 1.0001, 10e6])
    d = np.array([20e-9, 20e-9, 10e-9, 10e-9])
    power = (20e-9) ** 2 * (1e3 - 10) + (10e-9) ** 2 * (10e6 - 1e3 * 1.0001)
    assert integrated(f, d, 10, 10e6) == pytest.approx(math.sqrt(power), rel=1e-4)


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_factor_two_is_caught(tmp_path, scale):
    one = cli(tmp_path, rows())[1]
    other = cli(tmp_path, rows(out=np.full(61, 10e-9 * scale)))[1]
    for name in ("en_1k_nv", "en_100k_nv", "en_int_uv", "out_int_uv"):
        assert float(other[name]) == pytest.approx(scale * float(one[name]), rel=1e-5)


def test_input_density_is_output_over_gain(tmp_path):
    # a closed-loop gain falling from 1 above 100 kHz: the input-referred density rises with it
    gain = 1 / np.sqrt(1 + (FREQ / 1e6) ** 2)
    code, fig, err = cli(tmp_path, rows(out=10e-9 * gain, gain=gain))
    assert code == 0, err
    assert float(fig["en_1k_nv"]) == pytest.approx(10, rel=1e-5)
    assert float(fig["en_100k_nv"]) == pytest.approx(10, rel=1e-5)
    assert float(fig["en_int_uv"]) == pytest.approx(10e-3 * math.sqrt(10e6 - 10), rel=1e-5)
    # at OUT: 10 nV/rtHz under a 1 MHz pole, integrated within the power-law segments' error
    power = (10e-9) ** 2 * 1e6 * (math.atan(10) - math.atan(1e-5))
    assert float(fig["out_int_uv"]) == pytest.approx(math.sqrt(power) * 1e6, rel=0.01)


def test_suffix_names_every_figure(tmp_path):
    code, fig, err = cli(tmp_path, rows(), "--suffix", "_p")
    assert code == 0, err
    assert set(fig) == {"en_1k_nv_p", "en_100k_nv_p", "en_int_uv_p", "out_int_uv_p"}


@pytest.mark.parametrize("case", ["nan density", "zero gain", "negative density", "short row",
                                  "garbled value", "late start", "early stop", "repeated frequency",
                                  "falling frequency", "one row", "offset far", "gain not one",
                                  "infinite offset"])
def test_bad_table_fails(tmp_path, case):
    r = rows()
    if case == "nan density":
        r[20][1] = "nan"
    elif case == "zero gain":
        r[30][2] = 0
    elif case == "negative density":
        r[40][1] = -1e-8
    elif case == "short row":       # a row ngspice cut short
        r[7] = r[7][:3]
    elif case == "garbled value":
        r[8][1] = "1.0e-08x"
    elif case == "late start":
        r = r[1:]
    elif case == "early stop":
        r = r[:-1]
    elif case == "repeated frequency":
        r[11][0] = r[10][0]
    elif case == "falling frequency":
        r[10], r[11] = r[11], r[10]
    elif case == "one row":
        r = r[:1]
    elif case == "offset far":
        r = rows(vos=0.05)
    elif case == "gain not one":
        r = rows(gain=np.full(61, 0.9))
    elif case == "infinite offset":
        r[0][3] = "inf"
    code, fig, err = cli(tmp_path, r)
    assert code == 1 and fig == {} and "FAIL" in err


@pytest.mark.parametrize("case", ["missing file", "empty file", "wrong header", "missing column"])
def test_bad_file_fails(tmp_path, case):
    f = write_table(tmp_path / "noise.txt", HEADER, rows())
    if case == "missing file":
        f = tmp_path / "absent.txt"
    elif case == "empty file":
        f.write_text("")
    elif case == "wrong header":
        f = write_table(tmp_path / "noise.txt", HEADER.replace("onoise", "o_noise"), rows())
    elif case == "missing column":
        f = write_table(tmp_path / "noise.txt", "frequency onoise gain",
                        [r[:3] for r in rows()])
    code, fig, err = run("noise.py", f)
    assert code == 1 and fig == {} and "FAIL" in err


def test_bench_runs_on_a_known_resistor(tmp_path):
    # The bench's own control lines (bench/noise_runs.inc) on 10 kohm into a unity-gain copy
    # with a 10 kHz pole (tests/cases/noise_known.sp): 4kTR at the input at every frequency.
    subprocess.run(["ngspice", "-b", str(CASES / "noise_known.sp")], cwd=tmp_path,
                   capture_output=True, check=True, timeout=120)
    density = math.sqrt(KT4 * 10e3)
    for table in ("noise.txt", "noise_p.txt", "noise_n.txt"):
        f, en, out = spectrum(read(tmp_path / table))
        assert en == pytest.approx(np.full(len(f), density), rel=1e-4)
        fig = figures(f, en, out)
        assert fig["en_1k_nv"] == pytest.approx(density * 1e9, rel=1e-4)
        assert fig["en_int_uv"] == pytest.approx(density * math.sqrt(10e6 - 10) * 1e6, rel=1e-4)
        power = KT4 * 10e3 * 1e4 * (math.atan(1000) - math.atan(0.001))
        assert fig["out_int_uv"] == pytest.approx(math.sqrt(power) * 1e6, rel=0.005)
