"""The model bench (signoff command bench `model`), run once for each corner.

1. bench/model_runs.inc on the transistors ($SIGNOFF_HEADER, $SIGNOFF_NETLIST: every leaf as
   extracted), in $SIGNOFF_DIR/xtor.
2. The model's parameters fitted to those runs (measure/model_fit.py), written as a model card.
3. model/poise_rail.va compiled by OpenVAF, and the same runs on the model, in $SIGNOFF_DIR/model.
4. The wake-up lag tauwake fitted by runs of the power-down part alone on the model
   (bench/model_wake.inc, in $SIGNOFF_DIR/model/wake), and the card rewritten with it.
5. Figures: ugf_err_pct, the worst |UGF_model / UGF_transistors - 1| in % at the five points of
   ugf.txt; thd_err_db, |THD_model - THD_transistors| at 100 kHz; wake_err_pct and
   pd_idd_err_pct, the relative errors of the wake-up time and of the power-down supply current
   with the input at VDD-0.3 V, where neither is fitted (both are fitted at 0.3 V); all from
   this run. Then the transistors' THD, wake-up and
   power-down current for the record, and the model's own gm_ratio, ugf_min_mhz, gain_db and
   slew_vus.

    python3 measure/model_bench.py            (environment as signoff sets it)
"""
import math
import os
import pathlib
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import model_fit, settle, thd  # noqa: E402
from measure.tables import BadInput, column, fail, read, show  # noqa: E402

KIT_OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
CARD_ORDER = ("gmn", "vcn", "wn", "gmp", "vcp", "wp", "ilimn", "ilimp", "cm", "r1", "tau2n", "q2n",
              "tauzn", "tau2p", "q2p", "tauzp", "vfl", "wfl", "vfh", "wfh", "vol", "voh", "vosn", "vosp", "iq", "vibias", "taunon", "taunoff", "taupon", "taupoff",
              "cin0", "cin1", "cinb", "vinb", "winb", "cinr", "vinr", "winr", "ipd", "tauwake")
WAKE_AT = 10.5e-6   # PD falls (bench/model_pd.inc)


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BadInput(f"${name} is not set (run through signoff)")
    return value


def spiceinit(folder, extra=()):
    kit = pathlib.Path(env("PDK_ROOT")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += [f"osdi {kit / name}" for name in KIT_OSDI]
    lines += [f"osdi {path}" for path in extra]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def log_faults(log):
    """Lines of an ngspice log that void the run: errors, aborts, a time step too small, and an
    operating point that gmin and source stepping both missed, which ngspice replaces silently by
    a transient one (the fit would then read a point that is not the circuit's)."""
    marks = ("simulation(s) aborted", "timestep too small", "source stepping failed",
             "transient op started")
    return [ln for ln in log.splitlines() if ln.lower().startswith(("error", "fatal"))
            or any(m in ln.lower() for m in marks)]


def ngspice(folder, deck_text, outputs):
    folder.mkdir(parents=True, exist_ok=True)
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    (folder / "run.sp").write_text(deck_text)
    p = subprocess.run(["ngspice", "-b", "run.sp", "-o", "run.log"], cwd=folder,
                       capture_output=True, text=True)
    log = (folder / "run.log").read_text(errors="replace") if (folder / "run.log").exists() else ""
    bad = log_faults(log)
    missing = [name for name in outputs if not (folder / name).exists()]
    if p.returncode != 0 or bad or missing:
        raise BadInput(f"ngspice in {folder} failed (exit {p.returncode}; {bad[:3]}; missing {missing})")


def common(vdd, vddd, vho, xtor, runs, mode_only=-1):
    return (f".options method=gear reltol=1e-4\n"
            f".csparam vmax={vdd}\n.csparam vdddp={vddd}\n.csparam vho={vho}\n.csparam xtor={xtor}\n"
            f".csparam mode_only={mode_only}\n"
            f".include {ROOT}/bench/model_fixture.inc\n.include {ROOT}/bench/{runs}\n.end\n")


def transistor_deck(vdd, vddd, bench="model", runs="model_runs.inc", mode_only=-1):
    return (f"* {bench} bench: transistor runs ({env('SIGNOFF_CORNER')})\n"
            f".include {env('SIGNOFF_HEADER')}\n.include {env('SIGNOFF_NETLIST')}\n"
            f".include {ROOT}/netlist/poise_rail.spice\n"
            f"Xdut vdd 0 vddd inp inn out ibias tmn tmp pd poise_rail\n"
            + common(vdd, vddd, -1, 1, runs, mode_only))


def split_sweeps(xtor, deck, modes):
    """The transistor runs as one ngspice process a single-pair mode, side by side, each in a
    folder of its own (xtor/mM, each with the operating point too); dc.txt from the first and
    sweep.txt joined in xtor. Each process is one thread, as every run."""
    folders = []
    for m in modes:
        folder = xtor / f"m{m}"
        folder.mkdir(parents=True, exist_ok=True)
        spiceinit(folder)
        folders.append(folder)
    with ThreadPoolExecutor(len(modes)) as pool:
        for job in [pool.submit(ngspice, f, deck(m), ("dc.txt", "sweep.txt")) for f, m in zip(folders, modes)]:
            job.result()
    shutil.copy(folders[0] / "dc.txt", xtor / "dc.txt")
    join_sweeps(folders, xtor / "sweep.txt")


def join_sweeps(folders, out):
    """The sweep.txt of each folder under one header, which must be the same in all."""
    texts = [(f / "sweep.txt").read_text().splitlines() for f in folders]
    if any(not t or t[0].split() != texts[0][0].split() for t in texts):
        raise BadInput(f"sweep.txt headers differ or are missing in {[str(f) for f in folders]}")
    out.write_text("\n".join([texts[0][0]] + [ln for t in texts for ln in t[1:]]) + "\n")


def card(params, corner, names=CARD_ORDER, script="model_bench.py", bench="model"):
    body = "\n".join(f"+ {name}={params[name]:.6g}" for name in names)
    return (f"* poise_rail model card, corner {corner}: generated by measure/{script} from\n"
            f"* the transistor runs of the {bench} bench at that corner\n"
            f".model poise_rail_{corner} poise_rail\n{body}\n")


def model_deck(card_text, corner, vdd, vddd, vho, temp, bench="model", runs="model_runs.inc"):
    return (f"* {bench} bench: model runs ({corner})\n.temp {temp}\n.param vdd={vdd}\n.param vddd={vddd}\n"
            f"{card_text}Ndut vdd 0 vddd inp inn out ibias tmn tmp pd poise_rail_{corner}\n"
            + common(vdd, vddd, vho, 0, runs))


def pd_currents(folder):
    """Supply current in power-down at the two input levels (pd.txt), in A; each must be positive."""
    pd = model_fit.scalars(folder / "pd.txt")
    values = np.array([pd.get("ipd_lo", math.nan), pd.get("ipd_hi", math.nan)])
    if not np.all(values > 0):
        raise BadInput(f"{folder}/pd.txt: power-down current missing or not positive ({values})")
    return values


def thd_file(path, f0=100e3):
    """THD of OUT over the last period of a model bench THD run, in dB."""
    wave = read(path)
    return thd.thd_db(column(wave, "time"), column(wave, "v(out)"), f0, 1)


def ugf_points(folder):
    table = read(folder / "ugf.txt", lenient=True)
    vcm, ugf = column(table, "vcm"), column(table, "ugf")
    if len(vcm) != 5 or not np.all(np.isfinite(ugf)) or not np.all(ugf > 0):
        raise BadInput(f"{folder}/ugf.txt: not five measured points")
    return vcm, ugf


def ugf_error_pct(ugf_model, ugf_xtor):
    """Worst |model / transistors - 1| in %, point by point."""
    ugf_model = np.asarray(ugf_model, float)
    ugf_xtor = np.asarray(ugf_xtor, float)
    if ugf_model.shape != ugf_xtor.shape or len(ugf_xtor) == 0 or not np.all(ugf_xtor > 0) \
            or not np.all(np.isfinite(ugf_model)):
        raise BadInput("UGF lists differ in length or hold unmeasured points")
    return float(np.max(np.abs(ugf_model / ugf_xtor - 1.0)) * 100.0)


def normal_sweep(folder):
    """gm_ratio and the lowest UGF of the normal-mode sweep over 0 V to VDD."""
    vcm, k, ugf = model_fit.sweep_modes(folder / "sweep.txt", (0,))[0]
    if not np.all(k > 0) or not np.all(ugf > 0):
        raise BadInput(f"{folder}/sweep.txt: normal-mode gm or UGF not positive everywhere")
    return float(np.max(k) / np.min(k)), float(np.min(ugf))


def transistors_then_model(fit, outputs, extra=(), bench="model", runs="model_runs.inc",
                           names=CARD_ORDER, script="model_bench.py", split=()):
    """bench/RUNS on the transistors in $SIGNOFF_DIR/xtor (outputs and extra), the card fitted
    to them there (fit(xtor, vdd, vddd) gives its parameters and a record, in fit.txt), then the
    same runs on the compiled model in $SIGNOFF_DIR/model (outputs). With split, RUNS holds only
    the operating point and the sweeps, and the transistors' sweep of each mode in split runs in
    a process of its own. Returns the three folders."""
    corner = env("SIGNOFF_CORNER")
    vdd = float(env("SIGNOFF_VDD"))
    vddd = float(env("SIGNOFF_VDDD"))
    temp = float(env("SIGNOFF_TEMP"))
    work = pathlib.Path(env("SIGNOFF_DIR")).resolve()

    xtor = work / "xtor"
    xtor.mkdir(parents=True, exist_ok=True)
    spiceinit(xtor)
    if split:
        split_sweeps(xtor, lambda m: transistor_deck(vdd, vddd, bench, runs, m), split)
    else:
        ngspice(xtor, transistor_deck(vdd, vddd, bench, runs), outputs + extra)

    params, record = fit(xtor, vdd, vddd)
    card_text = card(params, corner, names, script, bench)
    (work / f"poise_rail_{corner}.lib").write_text(card_text)
    with open(work / "fit.txt", "w") as f:
        for name, value in {**params, **record}.items():
            f.write(f"{name} {value:.6g}\n")

    model = work / "model"
    model.mkdir(parents=True, exist_ok=True)
    osdi = model / "poise_rail.osdi"
    p = subprocess.run(["openvaf", str(ROOT / "model" / "poise_rail.va"), "-o", str(osdi)],
                       capture_output=True, text=True)
    if p.returncode != 0 or not osdi.exists():
        raise BadInput(f"openvaf failed: {p.stderr[-500:]}")
    spiceinit(model, [osdi])
    vho = model_fit.scalars(xtor / "dc.txt").get("vho", math.nan)
    if not math.isfinite(vho):
        raise BadInput(f"{xtor}/dc.txt: no hand-over level")
    ngspice(model, model_deck(card_text, corner, vdd, vddd, vho, temp, bench, runs), outputs)
    return work, xtor, model


def wake_times(folder):
    """Wake-up of the two power-down runs (pd0.txt, pd1.txt): the time after PD falls until OUT
    stays within 1 mV of INP, in s."""
    out = []
    for name in ("pd0.txt", "pd1.txt"):
        wave = read(folder / name)
        out.append(settle.startup(column(wave, "time"), column(wave, "v(out)"), column(wave, "v(inp)"), WAKE_AT))
    return np.array(out)


def fit_wake(model, card_text, corner, vdd, vddd, vho, temp, target, runs=8):
    """tauwake that gives the model the transistors' wake-up time with the input at 0.3 V
    (target, s), by bisection in log tauwake between 1 ns and the target, each trial a run of
    bench/model_wake.inc on the compiled model in model/wake. Returns tauwake, the card with it,
    and the model's two times (0.3 V, VDD-0.3 V)."""
    folder = model / "wake"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(model / ".spiceinit", folder / ".spiceinit")
    if "tauwake=" not in card_text:
        raise BadInput("card has no tauwake line")

    def trial(tau):
        text = "\n".join(f"+ tauwake={tau:.6g}" if ln.startswith("+ tauwake=") else ln
                         for ln in card_text.splitlines()) + "\n"
        ngspice(folder, model_deck(text, corner, vdd, vddd, vho, temp, runs="model_wake.inc"),
                ("pd0.txt", "pd1.txt"))
        return text, wake_times(folder)

    lo, hi = math.log(1e-9), math.log(max(target, 2e-9))
    for _ in range(runs):
        mid = 0.5 * (lo + hi)
        _, times = trial(math.exp(mid))
        if times[0] > target:
            hi = mid
        else:
            lo = mid
    tau = math.exp(0.5 * (lo + hi))
    text, times = trial(tau)
    return tau, text, times


def main():
    work, xtor, model = transistors_then_model(
        model_fit.fit_all, ("dc.txt", "sweep.txt", "ugf.txt", "resp_n.txt", "resp_p.txt", "slew.txt",
                            "thd.txt", "pd.txt", "pd0.txt", "pd1.txt", "outlev.txt"),
        ("tails.txt",))
    corner = env("SIGNOFF_CORNER")
    vdd, vddd, temp = (float(env(n)) for n in ("SIGNOFF_VDD", "SIGNOFF_VDDD", "SIGNOFF_TEMP"))
    card_path = work / f"poise_rail_{corner}.lib"
    wake_x = wake_times(xtor)
    if not np.all(wake_x > 0):
        raise BadInput(f"{xtor}: a transistor wake-up time is not positive ({wake_x})")
    tau, card_text, wake_m = fit_wake(model, card_path.read_text(), corner, vdd, vddd,
                                      model_fit.scalars(xtor / "dc.txt")["vho"], temp, float(wake_x[0]))
    card_path.write_text(card_text)
    fit_lines = [ln for ln in (work / "fit.txt").read_text().splitlines() if not ln.startswith("tauwake ")]
    fit_lines += [f"tauwake {tau:.6g}", f"wake_xtor_lo {wake_x[0]:.6g}", f"wake_xtor_hi {wake_x[1]:.6g}",
                  f"wake_model_lo {wake_m[0]:.6g}", f"wake_model_hi {wake_m[1]:.6g}"]
    (work / "fit.txt").write_text("\n".join(fit_lines) + "\n")
    thd_x, thd_m = (thd_file(folder / "thd.txt") for folder in (xtor, model))
    ipd_x, ipd_m = (pd_currents(folder) for folder in (xtor, model))

    _, u_x = ugf_points(xtor)
    _, u_m = ugf_points(model)
    ratio_m, ugf_min = normal_sweep(model)
    dc_m = model_fit.scalars(model / "dc.txt")
    tr = read(model / "slew.txt")
    t, v = column(tr, "time"), column(tr, "v(out)")
    slews = [model_fit.slew_rate(t, v, a, a + 1e-6) for a in (1e-6, 2e-6, 4e-6, 5e-6)]
    with open(work / "ugf_points.txt", "w") as f:
        f.write("vcm ugf_xtor ugf_model\n")
        for a, b, c in zip(ugf_points(xtor)[0], u_x, u_m):
            f.write(f"{a:.4f} {b:.6g} {c:.6g}\n")
    show({
        "ugf_err_pct": ugf_error_pct(u_m, u_x),
        "thd_err_db": abs(thd_m - thd_x),
        "thd_xtor_db": thd_x,
        "thd_model_db": thd_m,
        "wake_err_pct": float(abs(wake_m[1] / wake_x[1] - 1) * 100),
        "wake_xtor_us": float(np.max(wake_x)) * 1e6,
        "pd_idd_err_pct": float(abs(ipd_m[1] / ipd_x[1] - 1) * 100),
        "pd_idd_xtor_ua": float(np.max(ipd_x)) * 1e6,
        "gm_ratio": ratio_m,
        "ugf_min_mhz": ugf_min / 1e6,
        "gain_db": dc_m["gain_db"],
        "slew_vus": min(slews) / 1e6,
    })


if __name__ == "__main__":
    try:
        main()
    except BadInput as e:
        fail(str(e), [("ugf_err_pct", "1e9"), ("gm_ratio", "1e9"), ("thd_err_db", "1e9"), ("wake_err_pct", "1e9")])
