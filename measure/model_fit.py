"""Fits of the Verilog-A model's parameters to the model bench's runs (bench/model_runs.inc).

Each function takes arrays or the bench's files and returns parameters in the model's own names
(model/poise_rail.va); anything that can't be fitted raises BadInput, so the bench fails.
"""
import math

import numpy as np
from scipy.optimize import curve_fit, least_squares

from measure.tables import BadInput, column, read

CM = 2.66e-12  # gm scale: the two Miller capacitors, 2% under their typical 2.71 pF
SR_LO, SR_HI = 0.2, 0.8


def logistic(v, amplitude, centre, width):
    return amplitude / (1.0 + np.exp(-(v - centre) / width))


def fit_transition(vcm, k, rising):
    """amplitude, centre, width of k = A / (1 + exp(-(v - c) / w)) for a pair that turns on as
    VCM rises (n) or, with rising False, as it falls (p: fitted on -v, centre returned in V)."""
    vcm = np.asarray(vcm, float)
    k = np.asarray(k, float)
    if len(vcm) < 6 or len(vcm) != len(k) or not np.all(np.isfinite(k)) or not np.all(np.isfinite(vcm)):
        raise BadInput("transition fit: too few or non-finite points")
    x = vcm if rising else -vcm
    order = np.argsort(x)
    x, k = x[order], k[order]
    top = np.max(k)
    if not top > 0:
        raise BadInput("transition fit: no gm in the curve")
    half = np.flatnonzero(k >= 0.5 * top)
    if len(half) == 0 or half[0] == 0:
        raise BadInput("transition fit: the curve has no rising edge inside the sweep")
    guess = (top, x[half[0]], 0.05)
    try:
        (a, c, w), _ = curve_fit(logistic, x, k, p0=guess, bounds=([0, x[0], 1e-3], [10 * top, x[-1], 1.0]),
                                 maxfev=20000)
    except (RuntimeError, ValueError) as e:
        raise BadInput(f"transition fit did not converge: {e}")
    rms = float(np.sqrt(np.mean((logistic(x, a, c, w) - k) ** 2)) / a)
    return {"amplitude": float(a), "centre": float(c if rising else -c), "width": float(w), "rms": rms}


def slew_rate(t, v, t0, t1):
    """Slew rate in V/s of the edge of v within [t0, t1]: 20 % to 80 % of the step between the
    level just before t0 and the level at t1, rising or falling."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    before = v[(t < t0) & (t > t0 - 0.1 * (t1 - t0))]
    inside = np.flatnonzero((t >= t0) & (t <= t1))
    if len(before) == 0 or len(inside) < 10:
        raise BadInput(f"slew: no samples around {t0:g} s")
    v0, v1 = before[-1], v[inside[-1]]
    step = v1 - v0
    if abs(step) < 0.05:
        raise BadInput(f"slew: no step after {t0:g} s ({step:g} V)")
    tw, vw = t[inside], (v[inside] - v0) / step
    t_lo = _crossing(tw, vw, SR_LO)
    t_hi = _crossing(tw, vw, SR_HI)
    if not t_hi > t_lo:
        raise BadInput(f"slew: edge after {t0:g} s not monotonic")
    return (SR_HI - SR_LO) * abs(step) / (t_hi - t_lo)


def _crossing(t, y, level):
    above = np.flatnonzero(y >= level)
    if len(above) == 0 or above[0] == 0:
        raise BadInput(f"no crossing of {level:g}")
    i = above[0]
    return t[i - 1] + (level - y[i - 1]) * (t[i] - t[i - 1]) / (y[i] - y[i - 1])


def tail_times(t, i, t_edge_off, t_edge_on, min_on=5e-6):
    """Turn-off and restart times of a tail current: the time from the pin edge at t_edge_off
    until i falls below 10 % of its on value, and from t_edge_on until it is back above 90 %.
    The on value must exceed min_on (the tails carry about 28 uA)."""
    t = np.asarray(t, float)
    i = np.asarray(i, float)
    on = i[(t < t_edge_off) & (t > 0.8 * t_edge_off)]
    if len(on) == 0 or not np.mean(on) > min_on:
        raise BadInput(f"tail: under {min_on:g} A before the off edge, so not a tail that is on")
    level = np.mean(on)
    after_off = (t >= t_edge_off) & (t < t_edge_on)
    below = np.flatnonzero(after_off & (i < 0.1 * level))
    if len(below) == 0:
        raise BadInput("tail: never below 10 % after the off edge")
    after_on = np.flatnonzero((t >= t_edge_on) & (i > 0.9 * level))
    if len(after_on) == 0:
        raise BadInput("tail: never back above 90 % after the on edge")
    return float(t[below[0]] - t_edge_off), float(t[after_on[0]] - t_edge_on)


def scalars(path):
    """name value rows of dc.txt as {name: value}."""
    with open(path) as f:
        lines = [ln.split() for ln in f if ln.strip()]
    if not lines or lines[0] != ["name", "value"]:
        raise BadInput(f"{path}: no 'name value' header")
    out = {}
    for fields in lines[1:]:
        if len(fields) != 2:
            raise BadInput(f"{path}: bad row {fields}")
        try:
            out[fields[0]] = float(fields[1])
        except ValueError:
            raise BadInput(f"{path}: bad value {fields}")
    return out


def sweep_modes(path, modes=(1, 2)):
    """sweep.txt as {mode: (vcm, k, ugf)} for the modes asked (0 normal, 1 p alone, 2 n alone);
    each must be there with six points or more."""
    table = read(path)
    mode, vcm, k, ugf = (column(table, n, path) for n in ("mode", "vcm", "k", "ugf"))
    out = {}
    for m in modes:
        sel = mode == m
        if sel.sum() < 6:
            raise BadInput(f"{path}: mode {m} has {sel.sum()} points")
        out[m] = (vcm[sel], k[sel], ugf[sel])
    return out


def fit_gm(run):
    """The pairs' transitions (gmn, vcn, wn, gmp, vcp, wp, with cm) from the single-pair sweeps
    in a run folder's sweep.txt, and the fits' rms errors."""
    modes = sweep_modes(f"{run}/sweep.txt")
    n = fit_transition(*modes[2][:2], rising=True)
    p = fit_transition(*modes[1][:2], rising=False)
    params = {
        "gmn": n["amplitude"] * CM, "vcn": n["centre"], "wn": n["width"],
        "gmp": p["amplitude"] * CM, "vcp": p["centre"], "wp": p["width"],
        "cm": CM,
    }
    return params, {"fit_rms_n": n["rms"], "fit_rms_p": p["rms"]}


def fit_all(run, vdd, vddd):
    """Model parameters from a transistor run folder (files of bench/model_runs.inc)."""
    dc = scalars(f"{run}/dc.txt")
    for name in ("iq", "vibias", "vho", "gain_db", "vout_hi", "vout_lo", "vos_lo", "vos_hi"):
        if name not in dc or not math.isfinite(dc[name]):
            raise BadInput(f"{run}/dc.txt: no {name}")
    params, gm_record = fit_gm(run)

    # DC gain at VDD/2 sets the first-stage resistance
    vm = vdd / 2
    gm_mid = (logistic(vm, params["gmn"], params["vcn"], params["wn"])
              + logistic(-vm, params["gmp"], -params["vcp"], params["wp"]))
    params["r1"] = 10 ** (dc["gain_db"] / 20) / gm_mid

    # each path's non-dominant poles and zero from its pair's open-loop response
    resp_rms = []
    for side in ("n", "p"):
        resp = read(f"{run}/resp_{side}.txt")
        f, hdb, hph = (column(resp, c) for c in ("frequency", "hdb", "hph"))
        tauz, tau2, q2, rms = fit_pole_zero(f, hdb, hph, 2 * math.pi * f[0] * 10 ** (hdb[0] / 20))
        params.update({f"tauz{side}": tauz, f"tau2{side}": tau2, f"q2{side}": q2})
        resp_rms.append(rms)

    # slew: p-pair steps from 1 us, n-pair steps from 3 us (bench/model_runs.inc)
    tr = read(f"{run}/slew.txt")
    t, vout = column(tr, "time"), column(tr, "v(out)")
    sp = [slew_rate(t, vout, a, a + 1e-6) for a in (1e-6, 2e-6)]
    sn = [slew_rate(t, vout, a, a + 1e-6) for a in (4e-6, 5e-6)]
    params["ilimp"] = float(np.mean(sp)) * CM
    params["ilimn"] = float(np.mean(sn)) * CM

    params["vol"] = max(dc["vout_lo"], 1e-3)
    params["voh"] = max(vdd - dc["vout_hi"], 1e-3)
    params["iq"] = dc["iq"] - 10e-6
    params["vibias"] = dc["vibias"]
    params["vosp"] = dc["vos_lo"]
    params["vosn"] = dc["vos_hi"]

    tails = read(f"{run}/tails.txt")
    t = column(tails, "time")
    n_off, n_on = tail_times(t, column(tails, "itn"), 1.01e-6, 3.01e-6)
    p_off, p_on = tail_times(t, column(tails, "itp"), 5.01e-6, 7.01e-6)
    ln10 = math.log(10)
    params.update(taunoff=n_off / ln10, taunon=n_on / ln10, taupoff=p_off / ln10, taupon=p_on / ln10)

    # loop gain against the output level near each rail, over the pairs' fitted gm
    lev = read(f"{run}/outlev.txt")
    v_lev = column(lev, "vcm")
    k_gm = (logistic(v_lev, params["gmn"], params["vcn"], params["wn"])
            + logistic(-v_lev, params["gmp"], -params["vcp"], params["wp"])) / CM
    out_level, out_rms = fit_output_level(v_lev, column(lev, "k"), k_gm, vdd)
    params.update(out_level)

    # input charge from the transistors' THD run
    th = read(f"{run}/thd.txt")
    cin, cin_rms = fit_input_charge(column(th, "time"), column(th, "v(inp_drv)"), column(th, "v(inp)"),
                                    vdd, dc["vho"])
    params.update(cin)

    # power-down supply current (pd.txt: less the reference) at the input at 0.3 V; the run at
    # VDD-0.3 V is left for the check
    pd = scalars(f"{run}/pd.txt")
    if not ("ipd_lo" in pd and math.isfinite(pd["ipd_lo"])):
        raise BadInput(f"{run}/pd.txt: no power-down current")
    params["ipd"] = max(pd["ipd_lo"], 0.0)
    params["tauwake"] = 1e-6   # a start: the model bench fits it by runs of the model

    record = {**gm_record, "fit_rms_cin": cin_rms, "fit_rms_outlev": out_rms, "fit_rms_resp_n_db": resp_rms[0], "fit_rms_resp_p_db": resp_rms[1], "vho": dc["vho"],
              "slew_p_rise": sp[0], "slew_p_fall": sp[1], "slew_n_rise": sn[0], "slew_n_fall": sn[1],
              "tail_n_off": n_off, "tail_n_on": n_on, "tail_p_off": p_off, "tail_p_on": p_on}
    return params, record


def sig(u):
    return 0.5 * (1.0 + np.tanh(0.5 * u))


def softplus(u, s):
    return s * np.logaddexp(0.0, u / s)


def input_capacitance(v, c):
    """C(v) of the model's input charge (model/poise_rail.va): c = cin0, cin1, cinb, vinb, winb,
    cinr, vinr, winr."""
    c0, c1, cb, vb, wb, cr, vr, wr = c
    sb = sig((v - vb) / wb)
    return c0 + c1 * v + 4 * cb * sb * (1 - sb) + cr * sig((v - vr) / wr)


def fit_input_charge(t, v_source, v_in, vdd, vho, r=1e3):
    """The model's input charge fitted to one settled sine through the source resistor r: the
    input current (v_source - v_in) / r against C(v_in) dv_in/dt, point by point. The bump is
    looked for within 0.3 V of the hand-over level vho, the rise in the upper half of the range.
    Returns {cin0 ...} and the fit's rms error relative to the current's rms."""
    t, v_source, v_in = (np.asarray(a, float) for a in (t, v_source, v_in))
    if len(t) < 100 or not all(np.all(np.isfinite(a)) for a in (t, v_source, v_in)):
        raise BadInput("input charge: too few or non-finite samples")
    current = (v_source - v_in) / r
    slope = np.gradient(v_in, t)
    if np.ptp(v_in) < 0.5 * (vdd - 0.4) or not np.sqrt(np.mean(current ** 2)) > 0:
        raise BadInput("input charge: the record is not a full-range sine with input current")
    scale = 1e-12

    def error(x):
        c = (x[0] * scale, x[1] * scale, x[2] * scale, x[3], x[4], x[5] * scale, x[6], x[7])
        return (input_capacitance(v_in, c) * slope - current) / scale / 1e6

    lo = [0, -5, 0, vho - 0.3, 0.02, 0, vdd / 2, 0.02]
    hi = [10, 5, 5, vho + 0.3, 0.3, 10, vdd, 0.5]
    fit = least_squares(error, [0.5, 0.0, 0.1, vho, 0.1, 1.0, vdd - 0.7, 0.1], bounds=(lo, hi))
    if not fit.success:
        raise BadInput("input charge fit did not converge")
    x = fit.x
    rms = float(np.sqrt(np.mean(fit.fun ** 2)) * scale * 1e6 / np.sqrt(np.mean(current ** 2)))
    names = ("cin0", "cin1", "cinb", "vinb", "winb", "cinr", "vinr", "winr")
    values = (x[0] * scale, x[1] * scale, x[2] * scale, x[3], x[4], x[5] * scale, x[6], x[7])
    return dict(zip(names, map(float, values))), rms


def output_factor(v, centre, width, low):
    """One side of the model's output-level factor: a logistic edge that falls toward the rail."""
    return sig((v - centre) / width) if low else sig((centre - v) / width)


def fit_output_level(vcm, k, k_gm, vdd):
    """The output-level factor's edge at each rail (vfl, wfl, vfh, wfh) from the loop gain in
    unity gain, OUT at the input level (k), over the pairs' own (k_gm, OUT at VDD/2), at levels
    below VDD/2 for the low side and above for the high one. Returns the parameters and the
    fit's rms error."""
    vcm, k, k_gm = (np.asarray(a, float) for a in (vcm, k, k_gm))
    if len(vcm) < 8 or not (np.all(np.isfinite(k)) and np.all(np.isfinite(k_gm))) \
            or not np.all(k > 0) or not np.all(k_gm > 0):
        raise BadInput("output level fit: too few, non-finite or non-positive points")
    ratio = k / k_gm
    params, errors = {}, []
    for low, sel, tag in ((True, vcm < vdd / 2, "l"), (False, vcm > vdd / 2, "h")):
        if sel.sum() < 4:
            raise BadInput(f"output level fit: {sel.sum()} points on one side")
        v, r = vcm[sel], ratio[sel]
        edge = 0.0 if low else vdd
        guess = (edge + (0.1 if low else -0.1), 0.05)
        lo, hi = ([-1.0, 0.005], [1.0, 0.5]) if low else ([vdd - 1.0, 0.005], [vdd + 1.0, 0.5])
        fit = least_squares(lambda x: output_factor(v, *x, low) - r, guess, bounds=(lo, hi))
        if not fit.success:
            raise BadInput("output level fit did not converge")
        params.update({f"vf{tag}": float(fit.x[0]), f"wf{tag}": float(fit.x[1])})
        errors.append(float(np.sqrt(np.mean(fit.fun ** 2))))
    return params, max(errors)


def fit_pole_zero(freq, hdb, hph, k):
    """Zero and non-dominant pole pair, H2 = (1 + s tauz) / (1 + s tau2 / q2 + s^2 tau2^2), that
    turn the integrator k / s into the measured open-loop response, fitted in log magnitude and
    phase from UGF/20 (far above the dominant pole) to twice the UGF. Returns tauz, tau2, q2 and
    the fit's rms error in dB (phase counted as 8.7 dB per radian)."""
    freq, hdb, hph = (np.asarray(a, float) for a in (freq, hdb, hph))
    if len(freq) < 10 or not (np.all(np.isfinite(hdb)) and np.all(np.isfinite(hph))) or not k > 0:
        raise BadInput("pole-zero fit: too few or non-finite points")
    above = np.flatnonzero(hdb <= 0)
    if len(above) == 0 or above[0] == 0:
        raise BadInput("pole-zero fit: the gain never crosses 0 dB")
    f_u = freq[above[0]]
    band = (freq <= 2 * f_u) & (freq >= f_u / 20)
    if band.sum() < 8:
        raise BadInput("pole-zero fit: fewer than 8 points in the band")
    s = 2j * math.pi * freq[band]
    measured = hdb[band] / 20 * math.log(10) + 1j * np.radians(hph[band])
    scale = 1 / (2 * math.pi * f_u)

    def error(x):
        tz, tau, q = x[0] * scale, math.exp(x[1]) * scale, math.exp(x[2])
        model = np.log(k / s * (1 + s * tz) / (1 + s * tau / q + (s * tau) ** 2))
        d = model - measured
        d = d.real + 1j * ((d.imag + math.pi) % (2 * math.pi) - math.pi)
        return np.concatenate([d.real, d.imag])

    best = None
    for q0 in (0.3, 0.7, 1.5):
        fit = least_squares(error, [0.0, math.log(0.2), math.log(q0)],
                            bounds=([-20.0, math.log(1e-3), math.log(0.05)], [20.0, math.log(20.0), math.log(20.0)]))
        if fit.success and (best is None or fit.cost < best.cost):
            best = fit
    if best is None:
        raise BadInput("pole-zero fit did not converge")
    rms_db = float(np.sqrt(np.mean(best.fun ** 2)) * 20 / math.log(10))
    return float(best.x[0] * scale), float(math.exp(best.x[1]) * scale), float(math.exp(best.x[2])), rms_db
