"""Plots of Poise-Rail bench results (the PNGs in doc/ are written by this script).

    python3 scripts/plot.py follow FOLLOW_TXT OUT.png [--note TEXT]
        the follow bench's waveform file: input and output against time, and out - in in mV
    python3 scripts/plot.py cm OUT.png CORNER=CM_TXT [CORNER=CM_TXT ...] [--note TEXT]
        the cm bench's tables: total input gm against the input common mode, one line a corner

--note names the run that made the data and its view (schematic, extracted or model); it is
printed on the plot. A missing or garbled file stops the script with an error.
"""
import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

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


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("kind", choices=["follow", "cm"])
    p.add_argument("args", nargs="+")
    p.add_argument("--note", default="")
    a = p.parse_args(argv)
    if a.kind == "follow":
        if len(a.args) != 2:
            p.error("follow takes FOLLOW_TXT OUT.png")
        plot_follow(a.args[0], a.args[1], a.note)
    else:
        if len(a.args) < 2:
            p.error("cm takes OUT.png CORNER=CM_TXT ...")
        plot_cm(a.args[1:], a.args[0], a.note)


if __name__ == "__main__":
    main()
