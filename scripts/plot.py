"""Plots of Poise-Rail bench results (the PNGs in doc/ are written by this script).

    python3 scripts/plot.py follow FOLLOW_TXT OUT.png [--note TEXT]
        the follow bench's waveform file: input and output against time, and out - in in mV
    python3 scripts/plot.py cm OUT.png CORNER=CM_TXT [CORNER=CM_TXT ...] [--note TEXT]
        the cm bench's tables: total input gm against the input common mode, one line a corner
    python3 scripts/plot.py ugfpm OUT.png CORNER=CM_TXT,PM_TXT [...] [--note TEXT]
        open-loop UGF (cm bench) and unity-gain phase margin (pm bench) against common mode
    python3 scripts/plot.py thd OUT.png THD_CSV [CORNER=THD_DB ...] [--note TEXT]
        the model's THD against frequency (scripts/model_thd.py's thd.csv), one line a corner,
        with the transistors' thd bench figure at 100 kHz as a marker for each corner given
    python3 scripts/plot.py cin OUT.png CORNER=CIN_TXT [CORNER=CIN_TXT ...] [--note TEXT]
        the cin bench's tables: input capacitance at 100 kHz against the input level, one line
        a corner, with 1 MHz thin and dotted, and each corner's hand-over level VCS (the table's
        vcs column) marked
    python3 scripts/plot.py noise OUT.png LABEL=NOISE_TXT [LABEL=NOISE_TXT ...] [--note TEXT]
        the noise bench's tables: input-referred noise density (onoise/gain) against frequency,
        one line a table

--note names the run that made the data and its view (schematic, extracted or model); it is
printed on the plot. A missing or garbled file stops the script with an error.
"""
import argparse
import pathlib
import sys
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from measure.tables import column, read  # noqa: E402


def plot_follow(path, out, note):
    t = read(path)
    time, vout, vin = column(t, "time", path), column(t, "v(out)", path), column(t, "v(sig)", path)
    fig, (a, b) = plt.subplots(2, 1, figsize=(7, 5), sharex=True, height_ratios=[2, 1])
    a.plot(time * 1e6, vin, label="input (source)", lw=1)
    a.plot(time * 1e6, vout, "--", label="OUT", lw=1)
    a.set_ylabel("V")
    a.legend(loc="upper right", fontsize=8)
    a.set_title("Poise-Rail following the telemetry staircase", fontsize=10)
    b.plot(time * 1e6, (vout - vin) * 1e3, lw=0.8)
    b.axhline(1, color="gray", lw=0.5)
    b.axhline(-1, color="gray", lw=0.5)
    b.set_ylim(-5, 5)
    b.set_ylabel("out - in (mV)")
    b.set_xlabel("time (us)")
    fig.text(0.01, 0.005, note, fontsize=7)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(out, dpi=90)


def plot_cm(pairs, out, note):
    fig, a = plt.subplots(figsize=(7, 4))
    for pair in pairs:
        corner, path = pair.split("=", 1)
        t = read(path)
        vcm, gm = column(t, "vcm", path), column(t, "gm", path)
        a.plot(vcm, gm * 1e6, label=corner, lw=1)
    a.set_xlabel("input common mode (V)")
    a.set_ylabel("total input gm (uS, from 2 pi f Cm |A| at 100 kHz)")
    a.set_title("Poise-Rail: total input gm against common mode, OUT held at VDD/2", fontsize=10)
    a.legend(fontsize=8)
    a.grid(alpha=0.3)
    fig.text(0.01, 0.005, note, fontsize=7)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(out, dpi=90)


def plot_ugfpm(pairs, out, note):
    fig, (a, b) = plt.subplots(2, 1, figsize=(7, 5.5), sharex=True)
    for pair in pairs:
        corner, paths = pair.split("=", 1)
        cm_path, pm_path = paths.split(",")
        t = read(cm_path)
        a.plot(column(t, "vcm", cm_path), column(t, "ugf", cm_path) / 1e6, label=corner, lw=1)
        t = read(pm_path)
        vcm, pm = column(t, "vcm", pm_path), column(t, "pm", pm_path)
        order = vcm.argsort()
        b.plot(vcm[order], pm[order], label=corner, lw=1)
    a.axhline(8, color="gray", lw=0.6, ls=":")
    a.set_ylabel("open-loop UGF (MHz)")
    a.set_title("Poise-Rail: UGF and phase margin against common mode", fontsize=10)
    a.legend(fontsize=8, ncol=5)
    a.grid(alpha=0.3)
    b.axhline(55, color="gray", lw=0.6, ls=":")
    b.set_ylabel("phase margin, unity gain (deg)")
    b.set_xlabel("input common mode (V)")
    b.grid(alpha=0.3)
    fig.text(0.01, 0.005, note, fontsize=7)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(out, dpi=90)


def plot_thd(csv, points, out, note):
    rows = [line.strip().split(",") for line in open(csv)][1:]
    rows = [r for r in rows if len(r) == 4 and r[1] == "freq"]
    if not rows:
        raise SystemExit(f"{csv}: no THD-against-frequency rows")
    fig, a = plt.subplots(figsize=(7, 4))
    corners = list(dict.fromkeys(r[0] for r in rows))
    colours = {}
    for corner in corners:
        sel = sorted((float(r[2]), float(r[3])) for r in rows if r[0] == corner)
        line, = a.semilogx([x for x, _ in sel], [y for _, y in sel], lw=1, marker=".", label=f"{corner}, model")
        colours[corner] = line.get_color()
    for point in points:
        corner, value = point.split("=", 1)
        a.semilogx([100e3], [float(value)], marker="o", ls="none", mfc="none",
                   color=colours.get(corner, "k"), label=f"{corner}, transistors")
    a.axhline(-60, color="gray", lw=0.6, ls=":")
    a.set_xlabel("frequency (Hz)")
    a.set_ylabel("THD, unity gain, 0.2 V to VDD-0.2 V (dB)")
    a.set_title("Poise-Rail: THD against frequency", fontsize=10)
    a.legend(fontsize=7, ncol=2)
    a.grid(alpha=0.3)
    fig.text(0.01, 0.005, note, fontsize=7)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(out, dpi=90)


def plot_cin(pairs, out, note):
    fig, a = plt.subplots(figsize=(7, 4))
    for pair in pairs:
        corner, path = pair.split("=", 1)
        t = read(path)
        vin, c100k, c1m = (column(t, n, path) for n in ("vin", "c100k", "c1m"))
        vcs = float(np.median(column(t, "vcs", path)))
        line, = a.plot(vin, c100k * 1e15, label=f"{corner}, 100 kHz", lw=1.2, marker=".", ms=3)
        a.plot(vin, c1m * 1e15, ":", color=line.get_color(), lw=0.8, label=f"{corner}, 1 MHz")
        a.axvline(vcs, color=line.get_color(), lw=0.8, ls="--")
        a.annotate(f"VCS {corner}\n{vcs:.2f} V", (vcs, 0.97), xycoords=("data", "axes fraction"),
                   fontsize=7, color=line.get_color(), ha="right", va="top",
                   xytext=(-2, 0), textcoords="offset points")
    a.set_xlabel("input level, source DC (V)")
    a.set_ylabel("input capacitance Im(I/V)/(2 pi f) (fF)")
    a.set_title("Poise-Rail: input capacitance against the input level, unity gain, rated load",
                fontsize=10)
    a.legend(fontsize=7, loc="center left")
    a.grid(alpha=0.3)
    lines = textwrap.wrap(note, 125) or [""]
    fig.text(0.01, 0.005, "\n".join(lines), fontsize=7)
    fig.tight_layout(rect=(0, 0.03 * len(lines), 1, 1))
    fig.savefig(out, dpi=90)


def plot_noise(pairs, out, note):
    fig, a = plt.subplots(figsize=(7, 4))
    for pair, style in zip(pairs, ["-", "--", "-.", ":"] * len(pairs)):
        label, path = pair.split("=", 1)
        t = read(path)
        f, onoise, gain = (column(t, n, path) for n in ("frequency", "onoise", "gain"))
        a.loglog(f, onoise / gain * 1e9, style, lw=1.2, label=label)
    a.set_xlabel("frequency (Hz)")
    a.set_ylabel("input-referred noise (nV/rtHz)")
    a.set_title("Poise-Rail: input-referred noise density, unity gain, rated load, 0 ohm source",
                fontsize=10)
    a.legend(fontsize=7)
    a.grid(alpha=0.3, which="both")
    lines = textwrap.wrap(note, 125) or [""]
    fig.text(0.01, 0.005, "\n".join(lines), fontsize=7)
    fig.tight_layout(rect=(0, 0.03 * len(lines), 1, 1))
    fig.savefig(out, dpi=90)


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("kind", choices=["follow", "cm", "ugfpm", "thd", "cin", "noise"])
    p.add_argument("args", nargs="+")
    p.add_argument("--note", default="")
    a = p.parse_args(argv)
    if a.kind == "follow":
        if len(a.args) != 2:
            p.error("follow takes FOLLOW_TXT OUT.png")
        plot_follow(a.args[0], a.args[1], a.note)
    elif a.kind == "cm":
        if len(a.args) < 2:
            p.error("cm takes OUT.png CORNER=CM_TXT ...")
        plot_cm(a.args[1:], a.args[0], a.note)
    elif a.kind == "ugfpm":
        if len(a.args) < 2:
            p.error("ugfpm takes OUT.png CORNER=CM_TXT,PM_TXT ...")
        plot_ugfpm(a.args[1:], a.args[0], a.note)
    elif a.kind == "cin":
        if len(a.args) < 2:
            p.error("cin takes OUT.png CORNER=CIN_TXT ...")
        plot_cin(a.args[1:], a.args[0], a.note)
    elif a.kind == "noise":
        if len(a.args) < 2:
            p.error("noise takes OUT.png LABEL=NOISE_TXT ...")
        plot_noise(a.args[1:], a.args[0], a.note)
    else:
        if len(a.args) < 2:
            p.error("thd takes OUT.png THD_CSV [CORNER=THD_DB ...]")
        plot_thd(a.args[1], a.args[2:], a.args[0], a.note)


if __name__ == "__main__":
    main()
