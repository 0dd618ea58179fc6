#!/usr/bin/env python3
"""Random hand-over step (offstep.dvos_mv) split by device groups."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

# groups as "name: cell instance ..., cell instance ..."; a cell named without instances is whole
DESIGNS = {
    "current": [
        "n-pair: pr_input XMN1 XMN2",
        "n current switch: pr_input XMCS1 XMCS2",
        "p-pair: pr_input XMP1 XMP2",
        "followers: pr_input XMS1 XMS2",
        "follower sources: pr_input XMS3 XMS4",
        "tails and tail switches: pr_input XMTN XMSW1 XMSW2 XMSW3 XMTP XMSW4 XMSW5 XMSW6",
        "pr_sum: pr_sum",
        "pr_out: pr_out",
        "pr_bias: pr_bias",
        "pr_steer: pr_steer",
    ],
    "firstcut": [
        "n-pair: pr_input XMN1 XMN2",
        "n current switch: pr_input XMCS1 XMCS2",
        "p-pair: pr_input XMP1 XMP2",
        "followers: pr_input XMS1 XMS2",
        "follower sources: pr_input XMS5 XMS6",
        "shifter I R drop: pr_input XMS3 XMS4 XRSP XRSN XCBP XCBN",
        "tails and tail switches: pr_input XMTN XMSW1 XMSW2 XMSW3 XMTP XMSW4 XMSW5 XMSW6",
        "pr_sum: pr_sum",
        "pr_out: pr_out",
        "pr_bias: pr_bias",
        "pr_steer: pr_steer",
    ],
}

CONFIG = "signoff/poise_rail.toml"
BENCH = "offstep"
SIGMA_LINE = re.compile(
    r"^offstep (\S+) mismatch: dvos_mv=(\S+?)(?:\(sigma ([-+0-9.eE]+)\))?$")
STEP_LINE = re.compile(r"^dvos_mv = (\S+)")


class Failure(Exception):
    pass


def parse_group(text):
    name, sep, body = text.partition(":")
    if not sep or not name.strip():
        raise Failure(f"group '{text}' has no 'name:'")
    members = {}
    for part in body.split(","):
        words = part.split()
        if not words:
            raise Failure(f"group '{name.strip()}' has an empty cell entry")
        cell = words[0]
        if cell in members and (not members[cell] or not words[1:]):
            raise Failure(f"group '{name.strip()}' names cell {cell} twice")
        members.setdefault(cell, set()).update(word.upper() for word in words[1:])
    return name.strip(), members


def kit_switchable(pdk_root):
    """Kit subcircuits whose mismatch an mm_ok instance parameter switches."""
    models = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    libraries = sorted(models.glob("*mismatch.lib"))
    if not libraries:
        raise Failure(f"no mismatch libraries under {models}")
    names = set()
    for library in libraries:
        current = None
        for line in library.read_text(errors="replace").splitlines():
            words = line.split()
            if not words:
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1].lower()
            elif keyword == ".ends":
                current = None
            elif current and "mm_ok" in line.split(";")[0].lower():
                names.add(current)
    return names


def logical_lines(lines):
    """Index ranges of the physical lines that make up each statement."""
    start = None
    for index, line in enumerate(lines):
        if line.startswith("+") and start is not None:
            continue
        if start is not None:
            yield start, index
        start = index
    if start is not None:
        yield start, len(lines)


def split_comment(line):
    code, sep, comment = line.partition(";")
    return code, sep + comment


def instances(lines):
    """(cell, instance, model, first line, end line) of every X element."""
    cell = None
    for first, end in logical_lines(lines):
        code = " ".join(split_comment(line)[0].lstrip("+") for line in lines[first:end])
        words = re.sub(r"\s*=\s*", "=", code).split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            cell = words[1]
        elif keyword == ".ends":
            cell = None
        elif keyword.startswith("x"):
            positional = [word for word in words if "=" not in word]
            yield cell, words[0].upper(), positional[-1].lower(), first, end


def switch_off(lines, keep, kit):
    """Add mm_ok=0 to every kit device not in keep; returns the new lines and what was switched."""
    lines = list(lines)
    switched = set()
    for cell, name, model, first, end in instances(lines):
        if model not in kit or (cell, name) in keep:
            continue
        for index in range(first, end):
            code, comment = split_comment(lines[index])
            code = re.sub(r"\s+mm_ok\s*=\s*\S+", "", code, flags=re.IGNORECASE)
            if index == end - 1:
                code = code.rstrip() + " mm_ok=0"
                comment = ("   " + comment) if comment else ""
            lines[index] = code + comment
        switched.add((cell, name))
    return lines, switched


def tracked_files(tree):
    # new benches and netlists that are not yet added to git must come along
    result = subprocess.run(["git", "-C", str(tree), "ls-files", "-z", "--cached", "--others",
                             "--exclude-standard"], capture_output=True, text=True)
    if result.returncode != 0:
        raise Failure(f"git ls-files failed in {tree}: {result.stderr.strip()}")
    return [name for name in result.stdout.split("\0") if name]


def describe(tree):
    head = subprocess.run(["git", "-C", str(tree), "rev-parse", "--short", "HEAD"],
                          capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "-C", str(tree), "status", "--porcelain"],
                             capture_output=True, text=True).stdout.split("\n")
    changed = [line[3:] for line in changed if line.strip()]
    if not changed:
        return f"{tree} at {head}"
    return f"{tree} at {head} with uncommitted or untracked {', '.join(changed)}"


def copy_tree(tree, files, destination):
    if destination.exists():
        shutil.rmtree(destination)
    for name in files:
        source = tree / name
        if not source.is_file():
            continue
        target = destination / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(source, target)


def design_devices(copy, kit):
    devices = {}
    for netlist in sorted((copy / "netlist").glob("*.spice")):
        for cell, name, model, _, _ in instances(netlist.read_text().splitlines()):
            if model in kit:
                devices[(cell, name)] = model
    return devices


def resolve(groups, devices):
    """Each group's set of (cell, instance); kit devices left out of every group form 'rest'."""
    cells = {cell for cell, _ in devices}
    resolved = []
    for name, members in groups:
        chosen = set()
        for cell, names in members.items():
            if cell not in cells:
                raise Failure(f"group '{name}': no kit device in a cell named {cell}")
            in_cell = {key for key in devices if key[0] == cell}
            if not names:
                chosen |= in_cell
                continue
            missing = sorted(names - {instance for _, instance in in_cell})
            if missing:
                raise Failure(f"group '{name}': {cell} has no kit device {' '.join(missing)}")
            chosen |= {(cell, instance) for instance in names}
        resolved.append((name, chosen))

    seen = {}
    for name, chosen in resolved:
        for key in chosen:
            if key in seen:
                raise Failure(f"{key[0]} {key[1]} is in both '{seen[key]}' and '{name}'")
            seen[key] = name
    rest = set(devices) - set(seen)
    if rest:
        resolved.append(("rest", rest))
    return resolved


def expected_off(keep, devices):
    return {key for key in devices if key not in keep}


def check_simulated(out, corner, off, devices):
    """The netlist ngspice ran must carry mm_ok=0 on exactly the switched devices."""
    cells = out / "spec" / BENCH / f"{corner}_sample_1" / "cells.spice"
    if not cells.is_file():
        raise Failure(f"{cells} is missing")
    lines = cells.read_text().splitlines()
    found_off, found = set(), set()
    for cell, name, model, first, end in instances(lines):
        if (cell, name) not in devices:
            continue
        found.add((cell, name))
        code = " ".join(split_comment(line)[0] for line in lines[first:end]).lower()
        if re.search(r"\bmm_ok\s*=\s*0\b", code):
            found_off.add((cell, name))
    lost = set(devices) - found
    if lost:
        raise Failure(f"{cells} lacks {' '.join(sorted(f'{c}.{n}' for c, n in lost))}")
    if found_off != off:
        wrong = sorted(f"{c}.{n}" for c, n in found_off ^ off)
        raise Failure(f"{cells}: mm_ok=0 differs from the plan at {' '.join(wrong)}")


def sample_steps(out, corner, samples):
    steps = []
    for index in range(1, samples + 1):
        log = out / "spec" / BENCH / f"{corner}_sample_{index}" / "run.log"
        values = [STEP_LINE.match(line) for line in log.read_text().splitlines()] \
            if log.is_file() else []
        values = [float(match.group(1)) for match in values if match]
        if len(values) != 1:
            raise Failure(f"{log}: no single dvos_mv")
        steps.append(values[0])
    return steps


def run_group(tree, files, scratch, label, keep, devices, kit, corner, samples, cores):
    copy = scratch / "runs" / label
    copy_tree(tree, files, copy)
    off = expected_off(keep, devices)
    switched = set()
    for netlist in sorted((copy / "netlist").glob("*.spice")):
        text = netlist.read_text()
        lines, done = switch_off(text.splitlines(), keep, kit)
        netlist.write_text("\n".join(lines) + ("\n" if text.endswith("\n") else ""))
        switched |= done
    if switched != off:
        raise Failure(f"{label}: the netlists switched other devices than planned")

    # the groups name schematic instances; an extracted view renumbers them and has no mm_ok
    out = Path("build") / "offstep"
    command = ["signoff", "sim", CONFIG, BENCH, "--schematic", "--corner", corner,
               "--samples", str(samples), "-j", str(cores), "--out", str(out)]
    began = time.monotonic()
    result = subprocess.run(command, cwd=copy, capture_output=True, text=True)
    seconds = time.monotonic() - began
    (copy / "build" / "step_groups.log").write_text(result.stdout + result.stderr)

    # signoff exits 1 whenever the locked row is missed, so its code is no verdict here
    sigmas = [SIGMA_LINE.match(line) for line in result.stdout.splitlines()]
    sigmas = [match for match in sigmas if match and match.group(1) == corner]
    if len(sigmas) != 1:
        raise Failure(f"{label}: no sigma from signoff (exit {result.returncode}); "
                      f"see {copy / 'build' / 'step_groups.log'}")
    check_simulated(copy / out, corner, off, devices)
    steps = sample_steps(copy / out, corner, samples)

    # signoff prints a bare value when every sample gave the same step
    if sigmas[0].group(3) is None:
        if len(set(steps)) != 1:
            raise Failure(f"{label}: signoff printed no sigma, yet the samples differ")
        return 0.0, steps, seconds, " ".join(command)
    return float(sigmas[0].group(3)), steps, seconds, " ".join(command)


def spread(steps):
    if len(set(steps)) == 1:
        return 0.0
    mean = sum(steps) / len(steps)
    return math.sqrt(sum((step - mean) ** 2 for step in steps) / (len(steps) - 1))


def interval(samples, z=1.645):
    """90 % bounds of the true sigma over a sample sigma (Wilson-Hilferty chi-square)."""
    k = samples - 1
    low = k * (1 - 2 / (9 * k) - z * math.sqrt(2 / (9 * k))) ** 3
    high = k * (1 - 2 / (9 * k) + z * math.sqrt(2 / (9 * k))) ** 3
    return math.sqrt(k / high), math.sqrt(k / low)


def slug(name):
    return re.sub(r"[^a-z0-9]+", "_", name.lower()).strip("_")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tree", type=Path, default=Path.cwd(),
                        help="project tree (a git checkout); default: the current folder")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--design", choices=sorted(DESIGNS), default="current",
                        help="group table at the top of this script")
    parser.add_argument("--group", action="append", metavar="'NAME: CELL INSTANCE ...'",
                        help="a group in place of the design's table; may be repeated")
    parser.add_argument("--samples", type=int, default=20)
    parser.add_argument("-j", "--cores", type=int, default=2)
    parser.add_argument("--scratch", type=Path,
                        help="default: TREE/build/step_groups/DESIGN_CORNER")
    parser.add_argument("--no-none", action="store_true",
                        help="skip the run with every kit device switched off")
    args = parser.parse_args()

    tree = args.tree.resolve()
    scratch = (args.scratch or tree / "build" / "step_groups" /
               f"{args.design}_{args.corner}").resolve()
    try:
        groups = [parse_group(text) for text in (args.group or DESIGNS[args.design])]
        files = tracked_files(tree)
        kit = kit_switchable(os.environ.get("PDK_ROOT", "/opt/pdk"))
        source = scratch / "tree"
        copy_tree(tree, files, source)
        heading = describe(tree)

        # every run starts from this frozen copy, so later edits in the tree do not mix in
        devices = design_devices(source, kit)
        resolved = resolve(groups, devices)
        runs = [("all", set(devices))] + resolved
        if not args.no_none:
            runs.append(("none", set()))
        labels = [slug(name) for name, _ in runs]
        if len(set(labels)) != len(labels):
            raise Failure("two groups share a name (or 'all', 'none', 'rest')")

        rows, command = [], ""
        for name, keep in runs:
            label = slug(name)
            sigma, steps, seconds, command = run_group(
                source, files, scratch, label, keep, devices, kit, args.corner,
                args.samples, args.cores)
            mean = sum(steps) / len(steps)
            print(f"{name}: sigma {sigma:g} mV, mean {mean:.3f} mV, {len(keep)} devices on, "
                  f"{seconds:.0f} s", file=sys.stderr)
            rows.append((name, sigma, spread(steps), mean, len(keep)))
    except Failure as failure:
        print(f"step_groups: {failure}", file=sys.stderr)
        return 1

    total = rows[0][1]
    groups_only = [row for row in rows if row[0] not in ("all", "none")]
    rss = math.sqrt(sum(row[1] ** 2 for row in groups_only))
    print(f"Design: {heading}, corner {args.corner}, {args.samples} samples.")
    print(f"Each row: `{command}` in a copy with mm_ok=0 on every kit device outside the group.")
    print()
    print("| Group | Devices | Sigma (mV) | Share of all variance (%) | Mean (mV) |")
    print("|---|---|---|---|---|")
    for name, sigma, _, mean, count in rows:
        share = f"{100 * sigma ** 2 / total ** 2:.0f}" if total > 0 else "-"
        print(f"| {name} | {count} | {sigma:.3g} | {share} | {mean:.3f} |")
    share = f"{100 * rss ** 2 / total ** 2:.0f}" if total > 0 else "-"
    print(f"| root-sum-square of the groups | | {rss:.3g} | {share} | |")

    low, high = interval(args.samples)
    print()
    print(f"With {args.samples} samples the true sigma lies within {low:.2f} to {high:.2f} times "
          f"a table value (90 %). A switched-off device draws no random number, so the "
          f"devices that are on take the first numbers of each sample's seed. Groups of the same "
          f"number and kind of devices thus share their draws and compare closely with each "
          f"other, while 'all' has its own, and the root-sum-square meets 'all' only within "
          f"that spread.")

    none = [row for row in rows if row[0] == "none"]
    if none and none[0][2] > 1e-3 * max(total, 1e-9):
        print(f"step_groups: with every kit device switched off the step still varies "
              f"(sigma {none[0][2]:.3g} mV), so some mismatch is not reached", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
