"""Wall time of each bench's runs in a signoff output folder, for the CPU table of doc/design.md.

Every run has a folder BENCH/RUN whose *.log.cmd file is written as the run starts; the run's
time is the newest file in its folder less that start. Each ngspice run is single-threaded, so
on a machine that is not oversubscribed the sum over a bench's runs is its CPU time.

    python3 scripts/run_times.py build/signoff/poise_rail/spec [more folders]
"""
import argparse
import pathlib
import sys


def run_seconds(folder):
    """Seconds from the run's start (its .log.cmd file) to its newest file."""
    starts = sorted(folder.glob("*.log.cmd"))
    if not starts:
        raise ValueError(f"{folder}: no *.log.cmd, not a run folder")
    start = min(p.stat().st_mtime for p in starts)
    end = max(p.stat().st_mtime for p in folder.rglob("*") if p.is_file())
    return end - start


def bench_times(top):
    """{bench: [seconds of each run]} for the bench folders under top."""
    top = pathlib.Path(top)
    if not top.is_dir():
        raise ValueError(f"{top}: no such folder")
    times = {}
    for bench in sorted(p for p in top.iterdir() if p.is_dir()):
        runs = [r for r in bench.iterdir() if r.is_dir() and any(r.glob("*.log.cmd"))]
        if runs:
            times[bench.name] = [run_seconds(r) for r in runs]
    if not times:
        raise ValueError(f"{top}: no bench run folders")
    return times


def table(times):
    """Markdown rows: bench, runs, sum of run times, longest run; largest sum first."""
    rows = ["| bench | runs | sum of runs (s) | longest run (s) |", "|---|---|---|---|"]
    for name, secs in sorted(times.items(), key=lambda kv: -sum(kv[1])):
        rows.append(f"| {name} | {len(secs)} | {sum(secs):.0f} | {max(secs):.0f} |")
    total = sum(sum(s) for s in times.values())
    rows.append(f"| all | {sum(len(s) for s in times.values())} | {total:.0f} | |")
    return "\n".join(rows)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("folders", nargs="+")
    a = ap.parse_args(argv)
    try:
        for folder in a.folders:
            print(f"{folder}\n\n{table(bench_times(folder))}\n")
    except ValueError as e:
        print(f"run_times: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
