#!/usr/bin/env python3
"""Device data of sg13_hv_nmos / sg13_hv_pmos at the five corners of Poise-Rail.

Writes ngspice decks into a temporary folder (never the repository), runs `ngspice -b` on them,
reads the wrdata tables and writes doc/devices.md:

  * per device type, corner and geometry: |Vgs|, gm/ID and the Vdsat estimate 2/(gm/ID) at the
    current densities ID/(W/L) = 0.1, 0.3, 1, 3, 10 uA per square, at |Vds| = 1.0 V and in diode
    connection (|Vds| = |Vgs|); the constant-current threshold |Vgs| at ID = 0.1 uA * W/L and the
    weak-inversion (maximum) gm/ID;
  * one line per corner with Vth_n and Vth_p (constant current, W = 40u L = 1u) and their shift
    from tt;
  * the operating points of the designer's first-guess sizes (OP_POINTS below);
  * the first-order shifter estimates V_on, V_off, required shift, follower floor and margin at
    each corner and supply (also printed).

Body is tied to source in every sweep. gm is the model's own operating-point gm (PSP op value);
ID is the current through the source terminal (its 0 V source), so drain-bulk leakage is not
counted. At |Vds| = 1.0 V the model gm is cross-checked against the numerical slope dID/dVgs.

Any failed ngspice run, short table or value that cannot be found raises an error (exit 1);
no cell is ever left blank.

Usage: python3 scripts/devsweep.py [--jobs N] [--out doc/devices.md] [--keep]
"""

import argparse
import concurrent.futures as cf
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time

import numpy as np

# ---------------------------------------------------------------------------------------------
# Inputs (edit here)
# ---------------------------------------------------------------------------------------------

# corner name -> (model section of cornerMOShv.lib, temperature in C); the project's five corners
CORNERS = {
    "tt": ("mos_tt", 27.0),
    "ss_cold": ("mos_ss", -40.0),
    "ff_hot": ("mos_ff", 105.0),
    "sf_hot": ("mos_sf", 105.0),
    "fs_hot": ("mos_fs", 105.0),
}

# supplies at which the shifter estimates are made, per corner
SUPPLIES = {
    "tt": (3.0, 3.3, 3.6),
    "ss_cold": (3.0,),
    "ff_hot": (3.6,),
    "sf_hot": (3.0,),
    "fs_hot": (3.0,),
}

# geometries swept for the gm/ID tables: w is the total width, ng the finger count
# (w/ng <= 10 um a finger, the kit's limit)
GEOMETRIES = {
    "input pair": dict(w=40e-6, l=1.0e-6, ng=4, types=("n", "p")),
    "mirror": dict(w=4e-6, l=2.0e-6, ng=1, types=("n", "p")),
    "follower": dict(w=40e-6, l=0.5e-6, ng=4, types=("p",)),
    "output": dict(w=10e-6, l=0.5e-6, ng=1, types=("n", "p")),
}

# designer's first-guess sizes and currents of the devices the shifter estimates use
OP_POINTS = {
    "pair_n": dict(type="n", w=40e-6, l=1.0e-6, ng=4, id=14e-6, what="n-pair device"),
    "pair_p": dict(type="p", w=40e-6, l=1.0e-6, ng=4, id=14e-6, what="p-pair device"),
    "follower_p": dict(type="p", w=40e-6, l=0.5e-6, ng=4, id=8e-6, what="pMOS follower"),
    "tail_n": dict(type="n", w=16e-6, l=2.0e-6, ng=2, id=28e-6, what="nMOS tail"),
    "tail_p": dict(type="p", w=48e-6, l=2.0e-6, ng=6, id=28e-6, what="pMOS tail"),
}

DENSITIES = (0.1e-6, 0.3e-6, 1e-6, 3e-6, 10e-6)  # ID/(W/L), A per square
VTH_DENSITY = 0.1e-6                               # constant-current threshold: ID = 0.1 uA * W/L
WI_FLOOR = 1e-10                                   # max gm/ID searched for ID/(W/L) >= 0.1 nA
VDS = 1.0                                          # |Vds| of the saturation sweep
VGS_STOP, VGS_STEP = 3.3, 1e-3                     # |Vgs| sweep 0 .. 3.3 V in 1 mV steps
VTH_GEOM = "input pair"                            # geometry of the per-corner Vth summary (L=1u)
GM_CHECK_TOL = 0.03                                # model gm vs numerical dID/dVgs, relative

MODES = ("vds1", "diode")
MODE_LABEL = {"vds1": "|Vds| = 1.0 V", "diode": "diode, |Vds| = |Vgs|"}
DEVICE = {"n": "sg13_hv_nmos", "p": "sg13_hv_pmos"}
MIN_L = {"n": 0.45e-6, "p": 0.40e-6}


class SweepError(RuntimeError):
    pass


# ---------------------------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------------------------

def check_geometry(name, t, w, l, ng):
    if not (MIN_L[t] <= l <= 10e-6):
        raise SweepError(f"{name}: L = {l*1e6:g} um outside the kit's model range for {t}MOS")
    if not (0.3e-6 <= w / ng <= 10e-6 + 1e-12):
        raise SweepError(f"{name}: finger width {w/ng*1e6:g} um outside 0.3 .. 10 um")


def device_list(t):
    """(key, w, l, ng) of every device of type t in one deck: sweep geometries and op points."""
    devs = []
    for g, p in GEOMETRIES.items():
        if t in p["types"]:
            devs.append(("geom:" + g, p["w"], p["l"], p["ng"]))
    for k, p in OP_POINTS.items():
        if p["type"] == t:
            devs.append(("op:" + k, p["w"], p["l"], p["ng"]))
    for key, w, l, ng in devs:
        check_geometry(key, t, w, l, ng)
    return devs


def write_deck(folder, t, corner):
    """One deck per device type and corner; every device twice (|Vds| = 1 V and diode)."""
    lib, temp = CORNERS[corner]
    sign = 1.0 if t == "n" else -1.0
    devs = device_list(t)
    lines = [
        f"* devsweep {DEVICE[t]} {corner}",
        f".lib cornerMOShv.lib {lib}",
        f".temp {temp:g}",
        "Vg g 0 0",
        f"Vd d 0 {sign*VDS:g}",
        "Vb b 0 0",
    ]
    inst = []  # (key, mode, instance index)
    k = 0
    for key, w, l, ng in devs:
        for mode in MODES:
            drain = "d" if mode == "vds1" else "g"
            lines.append(f"X{k} {drain} g s{k} b {DEVICE[t]} w={w:.4g} l={l:.4g} ng={ng}")
            lines.append(f"Vs{k} s{k} 0 0")
            inst.append((key, mode, k))
            k += 1
    vecs = []
    for _, _, i in inst:
        vecs += [f"i(vs{i})", f"@n.x{i}.n{DEVICE[t]}[gm]"]
    stop = sign * VGS_STOP
    step = sign * VGS_STEP
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "save " + " ".join(vecs),
        f"dc vg 0 {stop:g} {step:g}",
        "wrdata sweep.dat " + " ".join(vecs),
        "echo devsweep_done",
        ".endc",
        ".end",
    ]
    sub = os.path.join(folder, f"{t}_{corner}")
    os.makedirs(sub)
    shutil.copy(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice",
                             ".spiceinit"), sub)
    with open(os.path.join(sub, "deck.cir"), "w") as f:
        f.write("\n".join(lines) + "\n")
    return sub, inst


NPOINTS = int(round(VGS_STOP / VGS_STEP)) + 1
ERROR_RE = re.compile(r"(^|\s)(error|fatal|aborted|singular matrix|timestep too small|"
                      r"no convergence|could not|cannot|unknown)", re.IGNORECASE)


def run_deck(job):
    t, corner, sub, inst = job
    env = dict(os.environ, PDK="ihp-sg13g2")
    with open(os.path.join(sub, "log.txt"), "w") as log:
        rc = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=sub, env=env, stdout=log,
                            stderr=subprocess.STDOUT).returncode
    text = open(os.path.join(sub, "log.txt")).read()
    where = f"{DEVICE[t]} {corner} ({sub})"
    if rc != 0:
        raise SweepError(f"ngspice exit {rc}: {where}")
    bad = [ln for ln in text.splitlines() if ERROR_RE.search(ln)]
    if bad:
        raise SweepError(f"ngspice reported: {bad[0].strip()!r}: {where}")
    if "devsweep_done" not in text:
        raise SweepError(f"ngspice did not reach the end of its control block: {where}")
    dat = os.path.join(sub, "sweep.dat")
    if not os.path.exists(dat):
        raise SweepError(f"no sweep.dat: {where}")
    with open(dat) as f:
        header = f.readline().split()
    data = np.loadtxt(dat, skiprows=1, ndmin=2)
    if data.shape != (NPOINTS, 1 + 2 * len(inst)) or len(header) != data.shape[1]:
        raise SweepError(f"sweep.dat has shape {data.shape}, header {len(header)} names, "
                         f"expected ({NPOINTS}, {1 + 2*len(inst)}): {where}")
    if not np.all(np.isfinite(data)):
        raise SweepError(f"non-finite value in sweep.dat: {where}")
    vg = np.abs(data[:, 0])
    if abs(vg[-1] - VGS_STOP) > 1e-6 or np.any(np.diff(vg) <= 0):
        raise SweepError(f"gate sweep not 0 .. {VGS_STOP} V: {where}")
    curves = {}
    for j, (key, mode, i) in enumerate(inst):
        if header[1 + 2 * j].lower() != f"i(vs{i})":
            raise SweepError(f"column {1+2*j} is {header[1+2*j]}, expected i(vs{i}): {where}")
        curves[(key, mode)] = (vg, np.abs(data[:, 1 + 2 * j]), np.abs(data[:, 2 + 2 * j]))
    return t, corner, curves


# ---------------------------------------------------------------------------------------------
# Analysis
# ---------------------------------------------------------------------------------------------

def trim(curve, what):
    """Drop the Vgs = 0 point of a diode sweep (Vds = 0, no current); all others must conduct."""
    vg, i, gm = curve
    s = 1 if i[0] == 0 else 0
    if not np.all(i[s:] > 0):
        raise SweepError(f"{what}: zero current inside the sweep")
    return vg[s:], i[s:], gm[s:]


def at_current(curve, target, what, check_gm):
    """|Vgs| and gm/ID where ID first reaches target (log-linear interpolation)."""
    vg, i, gm = trim(curve, what)
    if i[0] >= target:
        raise SweepError(f"{what}: ID at Vgs = 0 ({i[0]:.3g} A) already above {target:.3g} A")
    above = np.nonzero(i >= target)[0]
    if above.size == 0:
        raise SweepError(f"{what}: ID never reaches {target:.3g} A up to |Vgs| = {VGS_STOP} V")
    k = above[0]
    if not (i[k - 1] < target <= i[k]):
        raise SweepError(f"{what}: no bracket for {target:.3g} A")
    f = (math.log(target) - math.log(i[k - 1])) / (math.log(i[k]) - math.log(i[k - 1]))
    v = vg[k - 1] + f * (vg[k] - vg[k - 1])
    r = gm / i
    gmid = r[k - 1] + f * (r[k] - r[k - 1])
    if not (math.isfinite(v) and math.isfinite(gmid) and gmid > 0):
        raise SweepError(f"{what}: bad value Vgs={v} gm/ID={gmid}")
    if check_gm:
        # numerical slope of ln(ID) at the same point, from the neighbours of the bracket
        lo, hi = max(k - 2, 0), min(k + 1, len(vg) - 1)
        num = (math.log(i[hi]) - math.log(i[lo])) / (vg[hi] - vg[lo])
        if abs(num / gmid - 1) > GM_CHECK_TOL:
            raise SweepError(f"{what}: model gm/ID {gmid:.3f} vs numerical {num:.3f} /V")
    return v, gmid


def max_gmid(curve, wl, what):
    vg, i, gm = trim(curve, what)
    sel = (i / wl >= WI_FLOOR) & (i / wl <= DENSITIES[-1])
    if np.count_nonzero(sel) < 10:
        raise SweepError(f"{what}: too few points for the weak-inversion gm/ID")
    r = gm[sel] / i[sel]
    j = int(np.argmax(r))
    return float(r[j]), float(i[sel][j] / wl)


def analyse(curves_by_tc):
    """Tables keyed by (type, corner, key, mode)."""
    res = {}
    for (t, corner), curves in curves_by_tc.items():
        for (key, mode), curve in curves.items():
            if key.startswith("geom:"):
                p = GEOMETRIES[key[5:]]
            else:
                p = OP_POINTS[key[3:]]
            wl = p["w"] / p["l"]
            what = f"{DEVICE[t]} {corner} {key} {mode}"
            chk = mode == "vds1"
            entry = {"wl": wl}
            if key.startswith("geom:"):
                entry["dens"] = [at_current(curve, d * wl, f"{what} {d*1e6:g}uA/sq", chk)
                                 for d in DENSITIES]
                entry["vth"] = at_current(curve, VTH_DENSITY * wl, what + " Vth", chk)[0]
                entry["gmid_max"] = max_gmid(curve, wl, what)
            else:
                entry["op"] = at_current(curve, p["id"], f"{what} {p['id']*1e6:g}uA", chk)
            res[(t, corner, key, mode)] = entry
    return res


def shifter(res):
    rows = []
    for corner in CORNERS:
        vgs_n = res[("n", corner, "op:pair_n", "vds1")]["op"][0]
        vsg_p = res[("p", corner, "op:pair_p", "vds1")]["op"][0]
        vdsat_tn = 2.0 / res[("n", corner, "op:tail_n", "vds1")]["op"][1]
        vdsat_tp = 2.0 / res[("p", corner, "op:tail_p", "vds1")]["op"][1]
        vsg_f = res[("p", corner, "op:follower_p", "vds1")]["op"][0]
        for vdd in SUPPLIES[corner]:
            v_on = vgs_n + vdsat_tn
            v_off = vdd - vsg_p - vdsat_tp
            vsh = v_off - v_on
            rows.append(dict(corner=corner, vdd=vdd, v_on=v_on, v_off=v_off, vsh=vsh,
                             vsg_f=vsg_f, margin=vsh - vsg_f))
    for r in rows:
        for k, v in r.items():
            if k != "corner" and not math.isfinite(v):
                raise SweepError(f"shifter estimate {k} not finite at {r['corner']}")
    return rows


# ---------------------------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------------------------

def um(x):
    return f"{x*1e6:g}u"


def mv(x):
    """Volts to whole millivolts (no '-0')."""
    return int(round(x * 1e3)) + 0


def shifter_table(rows):
    out = ["| corner | VDD (V) | V_on (V) | V_off (V) | required shift Vsh (V) "
           "| follower floor Vsg,f (V) | margin Vsh - Vsg,f (V) |",
           "|---|---|---|---|---|---|---|"]
    for r in rows:
        out.append(f"| {r['corner']} | {r['vdd']:.1f} | {r['v_on']:.3f} | {r['v_off']:.3f} | "
                   f"{r['vsh']:.3f} | {r['vsg_f']:.3f} | {r['margin']:+.3f} |")
    return out


def ngspice_version():
    p = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    m = re.search(r"ngspice-\S+", p.stdout)
    if p.returncode != 0 or not m:
        raise SweepError("cannot read the ngspice version")
    return m.group(0)


def report(res, rows, out_path, version):
    cmd = f"python3 scripts/devsweep.py --out {out_path}"
    L = [f"Generated by scripts/devsweep.py with `{cmd}` (`--jobs N` changes only the run time); "
         "do not edit by hand.",
         "",
         "# sg13_hv device data at the Poise-Rail corners",
         "",
         "## What was run",
         "",
         f"{version}, one thread, DC sweeps of |Vgs| from 0 to {VGS_STOP} V in "
         f"{VGS_STEP*1e3:g} mV steps, "
         "IHP SG13G2 models `.lib cornerMOShv.lib mos_XX`, devices sg13_hv_nmos and "
         "sg13_hv_pmos, body tied to source, at |Vds| = 1.0 V and in diode connection "
         "(|Vds| = |Vgs|); pMOS values are magnitudes (Vsg, Vsd). Corners: " +
         ", ".join(f"{c} ({lib}, {temp:g} C)" for c, (lib, temp) in CORNERS.items()) + ".",
         "",
         "Definitions:",
         "",
         "- ID is the source-terminal current; gm is the model's operating-point gm (PSP). At "
         f"|Vds| = 1.0 V the script checks it against the numerical slope dID/dVgs (within "
         f"{GM_CHECK_TOL*100:g}%) at every reported point. In diode connection gm is still "
         "dID/dVgs at fixed Vds (gds not included).",
         "- Vdsat est. = 2/(gm/ID): an estimate (exact for a square-law device in strong "
         "inversion; in weak inversion the real saturation voltage is about 4 to 5 kT/q, "
         "the estimate gives 2nkT/q).",
         f"- Vth (constant current) = |Vgs| at ID = {VTH_DENSITY*1e6:g} uA * W/L, at the stated "
         "|Vds|.",
         f"- Max gm/ID (weak inversion) = the largest gm/ID over ID/(W/L) from "
         f"{WI_FLOOR*1e9:g} nA to {DENSITIES[-1]*1e6:g} uA per square; the density where it "
         "falls is given beside it.",
         "- W is the total width, ng the finger count.",
         ""]

    # per-corner Vth summary
    g = GEOMETRIES[VTH_GEOM]
    L += [f"## Thresholds per corner (constant current, W = {um(g['w'])} L = {um(g['l'])} "
          f"ng = {g['ng']}, |Vds| = 1.0 V)", "",
          "| corner | Vth_n (V) | Vth_p (V) | Vth_n - tt (mV) | Vth_p - tt (mV) "
          "| Vth_n + Vth_p - tt (mV) |",
          "|---|---|---|---|---|---|"]
    key = "geom:" + VTH_GEOM
    vn0 = res[("n", "tt", key, "vds1")]["vth"]
    vp0 = res[("p", "tt", key, "vds1")]["vth"]
    summary = []
    for c in CORNERS:
        vn = res[("n", c, key, "vds1")]["vth"]
        vp = res[("p", c, key, "vds1")]["vth"]
        dn, dp = mv(vn - vn0), mv(vp - vp0)
        L.append(f"| {c} | {vn:.3f} | {vp:.3f} | {dn:+d} | {dp:+d} | {mv(vn+vp-vn0-vp0):+d} |")
        summary.append(f"{c:8s} Vth_n = {vn:.3f} V ({dn:+4d} mV)  "
                       f"Vth_p = {vp:.3f} V ({dp:+4d} mV)")
    L.append("")

    # pair operating points
    L += ["## Pair operating points (first-guess sizes, |Vds| = 1.0 V, body tied to source)", "",
          "Sizes and currents are the `OP_POINTS` dict at the top of the script.", "",
          "| corner | n pair " + f"{um(OP_POINTS['pair_n']['w'])}/{um(OP_POINTS['pair_n']['l'])} "
          f"at {OP_POINTS['pair_n']['id']*1e6:g} uA: Vgs (V) | gm/ID (1/V) | gm (uS) "
          f"| p pair {um(OP_POINTS['pair_p']['w'])}/{um(OP_POINTS['pair_p']['l'])} at "
          f"{OP_POINTS['pair_p']['id']*1e6:g} uA: Vsg (V) | gm/ID (1/V) | gm (uS) "
          f"| p follower {um(OP_POINTS['follower_p']['w'])}/{um(OP_POINTS['follower_p']['l'])} "
          f"at {OP_POINTS['follower_p']['id']*1e6:g} uA: Vsg (V) | gm/ID (1/V) "
          f"| n tail {um(OP_POINTS['tail_n']['w'])}/{um(OP_POINTS['tail_n']['l'])} at "
          f"{OP_POINTS['tail_n']['id']*1e6:g} uA: Vdsat est. (V) "
          f"| p tail {um(OP_POINTS['tail_p']['w'])}/{um(OP_POINTS['tail_p']['l'])} at "
          f"{OP_POINTS['tail_p']['id']*1e6:g} uA: Vdsat est. (V) |",
          "|---|---|---|---|---|---|---|---|---|---|---|"]
    for c in CORNERS:
        def op(t, k):
            return res[(t, c, "op:" + k, "vds1")]["op"]
        vn, gn = op("n", "pair_n")
        vp, gp = op("p", "pair_p")
        vf, gf = op("p", "follower_p")
        tn = 2 / op("n", "tail_n")[1]
        tp = 2 / op("p", "tail_p")[1]
        L.append(f"| {c} | {vn:.3f} | {gn:.2f} | {gn*OP_POINTS['pair_n']['id']*1e6:.0f} "
                 f"| {vp:.3f} | {gp:.2f} | {gp*OP_POINTS['pair_p']['id']*1e6:.0f} "
                 f"| {vf:.3f} | {gf:.2f} | {tn:.3f} | {tp:.3f} |")
    L.append("")
    L += ["The follower's Vsg is the shifter's floor: a pMOS follower adds at least its own Vsg. "
          "Finger counts: " + ", ".join(f"{k} ng = {p['ng']}" for k, p in OP_POINTS.items())
          + ".", ""]

    # shifter estimates
    L += ["## Shifter estimates (first order)", "",
          "These are first-order estimates from the device sweeps above, taken at the edges "
          "where the tails reach full current: V_on = Vgs,n(14 uA) + Vdsat,tn (n-pair fully on), "
          "V_off = VDD - Vsg,p(14 uA) - Vdsat,tp (p-pair fully off), required shift "
          "Vsh = V_off - V_on, follower floor Vsg,f(8 uA), margin = Vsh - Vsg,f. The circuit's "
          "own replica sets the shift; these numbers only size it. Left out: body effect "
          "(an n-pair whose body is the substrate sits at Vsb = Vdsat,tn at its edge), the pair "
          "devices' actual Vds, and the real (not 2/(gm/ID)) saturation voltage of the tails.",
          ""]
    L += shifter_table(rows)
    L.append("")

    # per-geometry tables
    L += ["## gm/ID tables per geometry", ""]
    for t in ("n", "p"):
        for gname, g in GEOMETRIES.items():
            if t not in g["types"]:
                continue
            key = "geom:" + gname
            vgs = "Vgs" if t == "n" else "Vsg"
            vds = "Vds" if t == "n" else "Vsd"
            L += [f"### {DEVICE[t]} {gname}: W = {um(g['w'])} L = {um(g['l'])} ng = {g['ng']} "
                  f"(W/L = {g['w']/g['l']:g})", "",
                  f"| corner | ID/(W/L) (uA/sq) | ID (uA) "
                  f"| {vgs} (V), {vds} 1 V | gm/ID (1/V), {vds} 1 V | Vdsat est. (V), {vds} 1 V "
                  f"| {vgs} (V), diode | gm/ID (1/V), diode | Vdsat est. (V), diode |",
                  "|---|---|---|---|---|---|---|---|---|"]
            for c in CORNERS:
                a = res[(t, c, key, "vds1")]
                b = res[(t, c, key, "diode")]
                for j, d in enumerate(DENSITIES):
                    va, ga = a["dens"][j]
                    vb, gb = b["dens"][j]
                    L.append(f"| {c} | {d*1e6:g} | {d*a['wl']*1e6:.4g} | {va:.3f} | {ga:.2f} "
                             f"| {2/ga:.3f} | {vb:.3f} | {gb:.2f} | {2/gb:.3f} |")
            L += ["", f"| corner | Vth cc (V), {vds} 1 V | Vth cc (V), diode "
                  f"| max gm/ID (1/V), {vds} 1 V | at ID/(W/L) (uA/sq) |",
                  "|---|---|---|---|---|"]
            for c in CORNERS:
                a = res[(t, c, key, "vds1")]
                b = res[(t, c, key, "diode")]
                mx, at = a["gmid_max"]
                L.append(f"| {c} | {a['vth']:.3f} | {b['vth']:.3f} | {mx:.2f} | {at*1e6:.3g} |")
            L.append("")
    return "\n".join(L), summary


# ---------------------------------------------------------------------------------------------

def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=1, help="parallel ngspice runs (default 1)")
    ap.add_argument("--out", default="doc/devices.md", help="report path (default doc/devices.md)")
    ap.add_argument("--keep", action="store_true", help="keep the temporary run folder")
    args = ap.parse_args()
    if args.jobs < 1:
        ap.error("--jobs must be >= 1")
    if "PDK_ROOT" not in os.environ:
        raise SweepError("PDK_ROOT is not set")
    if shutil.which("ngspice") is None:
        raise SweepError("ngspice not found")

    t0 = time.time()
    version = ngspice_version()
    folder = tempfile.mkdtemp(prefix="devsweep_")
    ok = False
    try:
        jobs = []
        for t in ("n", "p"):
            for c in CORNERS:
                sub, inst = write_deck(folder, t, c)
                jobs.append((t, c, sub, inst))
        curves = {}
        with cf.ThreadPoolExecutor(max_workers=args.jobs) as ex:
            for t, c, cv in ex.map(run_deck, jobs):
                curves[(t, c)] = cv
        res = analyse(curves)
        rows = shifter(res)
        text, summary = report(res, rows, args.out, version)
        ok = True
    finally:
        if ok and not args.keep:
            shutil.rmtree(folder)
        else:
            print(f"run folder kept: {folder}", file=sys.stderr)

    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    with open(args.out, "w") as f:
        f.write(text + "\n")
    print("Thresholds, constant current ID = 0.1 uA * W/L, W = 40u L = 1u, |Vds| = 1.0 V "
          "(shift from tt):")
    for s in summary:
        print("  " + s)
    print("Shifter, first-order estimates from device sweeps (the replica sets the shift):")
    for ln in shifter_table(rows):
        print("  " + ln)
    print(f"wrote {args.out}; {len(jobs)} ngspice runs in {time.time()-t0:.1f} s "
          f"with --jobs {args.jobs}")


if __name__ == "__main__":
    try:
        main()
    except SweepError as e:
        print(f"devsweep: error: {e}", file=sys.stderr)
        sys.exit(1)
