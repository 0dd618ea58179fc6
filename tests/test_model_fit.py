import math

import numpy as np
import pytest

from conftest import write_table
from measure import model_bench, model_fit
from measure.tables import BadInput

GRID = np.round(np.arange(0, 3.3001, 0.05), 4)


def test_transition_n_known_answer():
    k = model_fit.logistic(GRID, 9.5e7, 1.93, 0.045)
    fit = model_fit.fit_transition(GRID, k, rising=True)
    assert fit["amplitude"] == pytest.approx(9.5e7, rel=1e-3)
    assert fit["centre"] == pytest.approx(1.93, abs=1e-3)
    assert fit["width"] == pytest.approx(0.045, rel=1e-2)


def test_transition_p_known_answer():
    k = 6.1e7 / (1 + np.exp(-(1.72 - GRID) / 0.08))
    fit = model_fit.fit_transition(GRID, k, rising=False)
    assert fit["amplitude"] == pytest.approx(6.1e7, rel=1e-3)
    assert fit["centre"] == pytest.approx(1.72, abs=1e-3)
    assert fit["width"] == pytest.approx(0.08, rel=1e-2)


def test_transition_wrong_direction_fails():
    k = model_fit.logistic(GRID, 9.5e7, 1.93, 0.045)
    with pytest.raises(BadInput):
        model_fit.fit_transition(GRID, k, rising=False)


@pytest.mark.parametrize("k", [np.zeros(len(GRID)), np.full(len(GRID), np.nan)])
def test_transition_garbled_fails(k):
    with pytest.raises(BadInput):
        model_fit.fit_transition(GRID, k, rising=True)


def ramp(slope, v0=0.2, v1=1.0, t_edge=1e-6):
    t = np.arange(0, 2e-6, 1e-9)
    v = np.clip(v0 + slope * (t - t_edge) * np.sign(v1 - v0), min(v0, v1), max(v0, v1))
    v[t < t_edge] = v0
    return t, v


@pytest.mark.parametrize("v0,v1", [(0.2, 1.0), (1.0, 0.2)])
def test_slew_known_answer_both_directions(v0, v1):
    t, v = ramp(12e6, v0, v1)
    assert model_fit.slew_rate(t, v, 1e-6, 2e-6) == pytest.approx(12e6, rel=0.01)


def test_slew_without_step_fails():
    t = np.arange(0, 2e-6, 1e-9)
    with pytest.raises(BadInput):
        model_fit.slew_rate(t, np.full(len(t), 0.5), 1e-6, 2e-6)


def test_tail_times_known_answer():
    t = np.arange(0, 4e-6, 1e-9)
    i = np.full(len(t), 28e-6)
    off = (t >= 1e-6) & (t < 2e-6)
    i[off] = 28e-6 * np.exp(-(t[off] - 1e-6) / 20e-9)
    on = t >= 2e-6
    i[on] = 28e-6 * (1 - np.exp(-(t[on] - 2e-6) / 150e-9))
    t_off, t_on = model_fit.tail_times(t, i, 1e-6, 2e-6)
    assert t_off == pytest.approx(20e-9 * math.log(10), rel=0.05)
    assert t_on == pytest.approx(150e-9 * math.log(10), rel=0.02)


def test_tail_barely_on_fails():
    t = np.arange(0, 4e-6, 1e-9)
    i = np.where((t >= 1e-6) & (t < 2e-6), 1e-8, 1.2e-6)
    with pytest.raises(BadInput):
        model_fit.tail_times(t, i, 1e-6, 2e-6)


def test_tail_never_off_fails():
    t = np.arange(0, 4e-6, 1e-9)
    with pytest.raises(BadInput):
        model_fit.tail_times(t, np.full(len(t), 28e-6), 1e-6, 2e-6)


def test_ugf_error_worst_in_both_orders():
    x = np.array([10e6, 12e6, 14e6])
    assert model_bench.ugf_error_pct([11e6, 12e6, 14e6], x) == pytest.approx(10.0)
    assert model_bench.ugf_error_pct([10e6, 12e6, 11.2e6], x) == pytest.approx(20.0)
    assert model_bench.ugf_error_pct([9e6, 12e6, 14e6], x) == pytest.approx(10.0)


@pytest.mark.parametrize("model", [[10e6, 12e6], [10e6, np.nan, 14e6]])
def test_ugf_error_unmeasured_fails(model):
    with pytest.raises(BadInput):
        model_bench.ugf_error_pct(model, [10e6, 12e6, 14e6])


def test_scalars_garbled_fails(tmp_path):
    path = write_table(tmp_path / "dc.txt", "name value", [("iq", "x")])
    with pytest.raises(BadInput):
        model_fit.scalars(path)
    path = write_table(tmp_path / "dc2.txt", "vcm k", [("iq", 1)])
    with pytest.raises(BadInput):
        model_fit.scalars(path)


def response(k, tz, tau, q, wrap=False):
    f = np.logspace(5, 9, 161)
    s = 2j * np.pi * f
    h = 1e5 / (1 + s * 1e5 / k) * (1 + s * tz) / (1 + s * tau / q + (s * tau) ** 2)
    ph = np.degrees(np.angle(h)) if wrap else np.degrees(np.unwrap(np.angle(h)))
    return f, 20 * np.log10(np.abs(h)), ph


@pytest.mark.parametrize("tz,tau,q", [(4e-9, 3.8e-9, 0.83), (1e-9, 3e-9, 0.4), (-2e-9, 1e-9, 1.2)])
def test_pole_zero_known_answer(tz, tau, q):
    k = 2 * np.pi * 14e6
    fit = model_fit.fit_pole_zero(*response(k, tz, tau, q), k)
    assert fit[0] == pytest.approx(tz, rel=0.02)
    assert fit[1] == pytest.approx(tau, rel=0.02)
    assert fit[2] == pytest.approx(q, rel=0.02)


def test_pole_zero_wrapped_phase():
    k = 2 * np.pi * 14e6
    fit = model_fit.fit_pole_zero(*response(k, 4e-9, 3.8e-9, 0.83, wrap=True), k)
    assert fit[1] == pytest.approx(3.8e-9, rel=0.02)


def test_pole_zero_no_crossing_fails():
    f, hdb, ph = response(2 * np.pi * 14e6, 4e-9, 3.8e-9, 0.83)
    with pytest.raises(BadInput):
        model_fit.fit_pole_zero(f, hdb + 200, ph, 2 * np.pi * 14e6)


CIN = (0.62e-12, -0.04e-12, 0.2e-12, 1.93, 0.08, 1.45e-12, 2.75, 0.12)


def sine_through_source(c, vdd=3.3, r=1e3):
    """A settled 100 kHz sine at INP and the source voltage that drives it through r into the
    charge of C(v)."""
    t = np.arange(0, 10e-6, 5e-9)
    v = vdd / 2 + (vdd / 2 - 0.2) * np.sin(2 * np.pi * 1e5 * t)
    i = model_fit.input_capacitance(v, c) * np.gradient(v, t)
    return t, v + r * i, v


def test_input_charge_known_answer():
    params, rms = model_fit.fit_input_charge(*sine_through_source(CIN), 3.3, 1.95)
    assert params["cin0"] == pytest.approx(CIN[0], rel=0.05)
    assert params["cinb"] == pytest.approx(CIN[2], rel=0.1)
    assert params["vinb"] == pytest.approx(CIN[3], abs=0.01)
    assert params["cinr"] == pytest.approx(CIN[5], rel=0.05)
    assert params["vinr"] == pytest.approx(CIN[6], abs=0.01)
    assert rms < 0.01


def test_input_charge_finds_no_rise_where_there_is_none():
    t, src, v = sine_through_source((0.62e-12, 0, 0, 1.93, 0.08, 0, 2.75, 0.12))
    t, src2, _ = sine_through_source((0.62e-12, 0, 0, 1.93, 0.08, 1.45e-12, 2.75, 0.12))
    flat, _ = model_fit.fit_input_charge(t, src, v, 3.3, 1.95)
    top, _ = model_fit.fit_input_charge(t, src2, v, 3.3, 1.95)
    assert flat["cinr"] < 0.05e-12 and top["cinr"] > 1.3e-12


@pytest.mark.parametrize("garble", ["nan", "flat"])
def test_input_charge_garbled_fails(garble):
    t, src, v = sine_through_source(CIN)
    if garble == "nan":
        v[10] = np.nan
    else:
        v = np.full(len(t), 1.65)
    with pytest.raises(BadInput):
        model_fit.fit_input_charge(t, src, v, 3.3, 1.95)


def test_output_level_known_answer():
    v = np.array([0.2, 0.25, 0.3, 0.35, 0.4, 0.5, 0.6, 0.8, 1.0])
    v = np.concatenate([v, 3.3 - v])
    ratio = np.where(v < 1.65, model_fit.output_factor(v, 0.12, 0.06, True),
                     model_fit.output_factor(v, 3.2, 0.04, False))
    params, rms = model_fit.fit_output_level(v, 9e7 * ratio, np.full(len(v), 9e7), 3.3)
    assert params["vfl"] == pytest.approx(0.12, abs=0.005)
    assert params["wfl"] == pytest.approx(0.06, rel=0.05)
    assert params["vfh"] == pytest.approx(3.2, abs=0.005)
    assert params["wfh"] == pytest.approx(0.04, rel=0.05)
    assert rms < 1e-3


def test_output_level_garbled_fails():
    v = np.linspace(0.2, 3.1, 18)
    with pytest.raises(BadInput):
        model_fit.fit_output_level(v, np.full(18, np.nan), np.full(18, 9e7), 3.3)
    with pytest.raises(BadInput):
        model_fit.fit_output_level(v[:3], np.full(3, 9e7), np.full(3, 9e7), 3.3)
