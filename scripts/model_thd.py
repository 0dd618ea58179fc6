"""THD of the buffer model in unity gain, outside CI (make model-thd, make model-spectrum).

Each corner's model card comes from the model bench (signoff sim ... model), so the model
stands for the transistors at that corner. THD against frequency (1 kHz to 1 MHz, 0.2 V to
VDD-0.2 V) and against swing (100 kHz, the sine's peaks a set distance from each rail), rated load, input through 1 kohm; or, with --spectrum,
the harmonics of a long record at 100 kHz. Writes a table (markdown) and the data as CSV.

    python3 scripts/model_thd.py --cards build/model_fit/spec/model --out build/model_thd
    python3 scripts/model_thd.py --cards ... --out build/model_spectrum --spectrum
"""
import argparse
import concurrent.futures
import pathlib
import subprocess
import sys
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure.tables import BadInput, column, read  # noqa: E402
from measure.thd import thd_db  # noqa: E402

FREQS = (1e3, 3e3, 10e3, 30e3, 100e3, 300e3, 1e6)
SWING_MARGINS = (1.2, 0.8, 0.4, 0.2, 0.1, 0.05)
PERIODS = 5
SAMPLES = 400

DECK = """* model THD run
.temp {temp}
{card}
Ndut vdd 0 vddd inp out out ibias 0 0 0 poise_rail_{corner}
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Iref vdd ibias 10u
Rload out mid 20k
Cload out 0 5p
Emid mid 0 vdd 0 0.5
Vsig sig 0 dc {mid} sin({mid} {amp} {f0})
Rinp sig inp 1k
.nodeset v(out)={mid}
.control
set num_threads=1
tran {step} {tstop} {tstart} {step}
linearize v(out)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata wave.txt v(out)
.endc
.end
"""


def corners():
    limits = tomllib.loads((ROOT / "signoff" / "poise_rail.limits.toml").read_text())
    return {c["name"]: c for c in limits["corner"]}


def run(job):
    folder, corner, info, card, f0, amp, periods = job
    folder.mkdir(parents=True, exist_ok=True)
    step = 1 / (f0 * SAMPLES)
    tstop = (2 + periods) / f0
    (folder / "run.sp").write_text(DECK.format(
        temp=info["temp"], card=card, corner=corner, vdd=info["vdd"], vddd=info["params"]["vddd"],
        mid=info["vdd"] / 2, amp=amp, f0=f0, step=step, tstop=tstop, tstart=2 / f0))
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {folder.parent.parent / 'poise_rail.osdi'}\n")
    p = subprocess.run(["ngspice", "-b", "run.sp", "-o", "run.log"], cwd=folder, capture_output=True)
    if p.returncode != 0 or not (folder / "wave.txt").exists():
        raise BadInput(f"ngspice failed in {folder}")
    wave = read(folder / "wave.txt")
    return column(wave, "time"), column(wave, "v(out)")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--cards", required=True, help="model bench folder holding CORNER/poise_rail_CORNER.lib")
    ap.add_argument("--out", required=True)
    ap.add_argument("--spectrum", action="store_true")
    ap.add_argument("-j", type=int, default=4)
    args = ap.parse_args()
    out = pathlib.Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    osdi = out / "poise_rail.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "poise_rail.va"), "-o", str(osdi)], check=True,
                   capture_output=True)

    jobs, keys = [], []
    for corner, info in corners().items():
        card_path = pathlib.Path(args.cards) / corner / f"poise_rail_{corner}.lib"
        if not card_path.exists():
            raise SystemExit(f"no model card {card_path}: run the model bench at {corner} first")
        card = card_path.read_text()
        full = info["vdd"] / 2 - 0.2
        if args.spectrum:
            jobs.append((out / "runs" / corner, corner, info, card, 100e3, full, 64))
            keys.append((corner, "spectrum", 100e3))
            continue
        for f0 in FREQS:
            jobs.append((out / "runs" / f"{corner}_f{f0:g}", corner, info, card, f0, full, PERIODS))
            keys.append((corner, "freq", f0))
        for margin in SWING_MARGINS:
            amp = info["vdd"] / 2 - margin
            jobs.append((out / "runs" / f"{corner}_a{amp:.3f}", corner, info, card, 100e3, amp, PERIODS))
            keys.append((corner, "swing", margin))

    with concurrent.futures.ProcessPoolExecutor(args.j) as pool:
        waves = list(pool.map(run, jobs))

    rows = []
    for (corner, kind, x), (t, v) in zip(keys, waves):
        if kind == "spectrum":
            n = len(t) - 1
            x_f = np.fft.rfft(v[-n:] - np.mean(v[-n:]))
            fund = abs(x_f[64])
            for h in range(2, 11):
                rows.append((corner, kind, h, 20 * np.log10(abs(x_f[64 * h]) / fund + 1e-30)))
            continue
        rows.append((corner, kind, x, thd_db(t, v, 100e3 if kind == "swing" else x, PERIODS)))

    with open(out / "thd.csv", "w") as f:
        f.write("corner,kind,x,db\n")
        for r in rows:
            f.write(f"{r[0]},{r[1]},{r[2]:g},{r[3]:.2f}\n")
    for kind, label in (("freq", "THD against frequency (0.2 V to VDD-0.2 V), dB"),
                        ("swing", "THD at 100 kHz against the sine's distance from each rail (V), dB"),
                        ("spectrum", "harmonic k at 100 kHz, 0.2 V to VDD-0.2 V, dB below the fundamental")):
        sel = [r for r in rows if r[1] == kind]
        if not sel:
            continue
        xs = sorted({r[2] for r in sel})
        names = list(corners())
        print(f"\n{label}\n\n| {'k' if kind == 'spectrum' else 'x'} | " + " | ".join(names) + " |")
        print("|---" * (len(names) + 1) + "|")
        for x in xs:
            cells = [next((f"{r[3]:.1f}" for r in sel if r[0] == c and r[2] == x), "-") for c in names]
            print(f"| {x:g} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main()
