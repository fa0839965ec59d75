#!/usr/bin/env python3
"""Hold margin and data retention voltage of bit10t over the five process corners.

usage: hold_skew.py [--out FOLDER] [--record FILE] [--jobs N] [--schematic] [--seed N]
       hold_skew.py --tables FOLDER [--record FILE]

The specification's configuration gives tt, ss and ff, the crossings' gives sf
and fs. Both run the hold bench over a grid of VRETENT values with their own
rows, so every point has the nominal cell and 40 mismatch samples.
"""
import argparse
import csv
import re
import statistics
import subprocess
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
LIMIT_MV = 40.0
MARGIN_VDD = 0.5
GRID = [round(0.2 + 0.025 * index, 3) for index in range(13)]     # 0.2 to 0.5 V
RUNS = (
    ("signoff/birlk.toml", ["--corner", "typical,slow,fast"]),
    ("signoff/crossings.toml", ["--corner", "sf,fs"]),
)
PROCESS = {"typical": "tt", "slow": "ss", "fast": "ff", "sf": "sf", "fs": "fs"}
ORDER = ["tt", "ss", "ff", "sf", "fs"]
WHERE = re.compile(r"^(?P<corner>\S+) temp=(?P<temp>-?[\d.]+) vboost=(?P<vboost>[\d.]+) "
                   r"vdd=(?P<vdd>[\d.]+)(?: sample (?P<sample>\d+))?$")


class SkewError(ValueError):
    pass


# VALUES

def read_values(path):
    """Hold figures of one sign-off output as {(process, temp, vboost): {sample: {vdd: mV}}}.

    The nominal cell is sample None.
    """
    path = Path(path)
    if not path.is_file():
        raise SkewError(f"{path}: no such file")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or not {"row", "where", "value"} <= set(rows[0]):
        raise SkewError(f"{path}: no columns row, where and value")

    points = {}
    for number, row in enumerate(rows, start=2):
        match = WHERE.match(row["where"] or "")
        if not match:
            raise SkewError(f"{path}:{number}: cannot read '{row['where']}'")
        if match["corner"] not in PROCESS:
            raise SkewError(f"{path}:{number}: unknown corner {match['corner']}")
        try:
            value = float(row["value"])
        except (TypeError, ValueError):
            raise SkewError(f"{path}:{number}: no figure in '{row['value']}'") from None
        key = (PROCESS[match["corner"]], float(match["temp"]), float(match["vboost"]))
        sample = int(match["sample"]) if match["sample"] else None
        points.setdefault(key, {}).setdefault(sample, {})[round(float(match["vdd"]), 3)] = value
    return points


def merge(*parts):
    points = {}
    for part in parts:
        for key, samples in part.items():
            if key in points:
                raise SkewError(f"point {key} comes from two runs")
            points[key] = samples
    return points


# FIGURES

def retention_voltage(margins, grid, limit=LIMIT_MV):
    """Lowest VRETENT of the grid from which every higher point holds the limit, or None."""
    missing = [vdd for vdd in grid if vdd not in margins]
    if missing:
        raise SkewError(f"no figure at VRETENT {', '.join(f'{vdd:g}' for vdd in missing)} V")
    lowest = None
    for vdd in sorted(grid, reverse=True):
        if margins[vdd] < limit:
            break
        lowest = vdd
    return lowest


def point_figures(samples, grid, vdd=MARGIN_VDD, limit=LIMIT_MV):
    """Nominal margin, lowest sample, its sigma and both retention voltages of one point."""
    if None not in samples:
        raise SkewError("no nominal run")
    drawn = {sample: margins for sample, margins in samples.items() if sample is not None}
    if not drawn:
        raise SkewError("no mismatch sample")
    for margins in samples.values():
        if vdd not in margins:
            raise SkewError(f"no figure at VRETENT {vdd:g} V")

    at_vdd = [margins[vdd] for margins in drawn.values()]
    voltages = [retention_voltage(margins, grid, limit) for margins in drawn.values()]
    return {
        "nominal": samples[None][vdd],
        "lowest": min(at_vdd),
        "sigma": statistics.stdev(at_vdd) if len(at_vdd) > 1 else 0.0,
        "samples": len(at_vdd),
        "drv": retention_voltage(samples[None], grid, limit),
        "drv_mc": None if None in voltages else max(voltages),
    }


# TABLES

def voltage_text(vdd, grid):
    return f"above {max(grid):g}" if vdd is None else f"{vdd:.3f}"


def tables(points, grid):
    keys = sorted(points, key=lambda key: (ORDER.index(key[0]), key[1], key[2]))
    margin = ["| process | temp (C) | VBOOST (V) | snm_mv | lowest of 40 samples | sigma of samples |",
              "|---|---|---|---|---|---|"]
    retention = ["| process | temp (C) | VBOOST (V) | DRV nominal (V) | DRV, worst of 40 samples (V) |",
                 "|---|---|---|---|---|"]
    for key in keys:
        try:
            figures = point_figures(points[key], grid)
        except SkewError as error:
            raise SkewError(f"{key[0]} {key[1]:g} C VBOOST {key[2]:g} V: {error}") from None
        process, temp, vboost = key
        head = f"| {process} | {temp:g} | {vboost:g} |"
        margin.append(f"{head} {figures['nominal']:.1f} | {figures['lowest']:.1f} | {figures['sigma']:.1f} |")
        retention.append(f"{head} {voltage_text(figures['drv'], grid)} | {voltage_text(figures['drv_mc'], grid)} |")
    return "\n".join(margin) + "\n", "\n".join(retention) + "\n"


# RUNS

def simulate(config, extra, folder, jobs, schematic, seed):
    command = ["signoff", "sim", config, "hold", "-j", str(jobs), "--out", str(folder),
               "--at", "vdd=" + ",".join(f"{vdd:g}" for vdd in GRID), *extra]
    if schematic:
        command.append("--schematic")
    if seed is not None:
        command += ["--seed", str(seed)]
    try:
        result = subprocess.run(command, cwd=REPO, capture_output=True, text=True)
    except FileNotFoundError:
        raise SkewError("signoff is not on the PATH") from None
    # A missed row exits 0 in signoff sim; a void run shows up as a missing figure.
    if result.returncode != 0:
        raise SkewError(f"'{' '.join(command)}' exited {result.returncode}:\n{result.stderr[-2000:]}")
    return " ".join(command)


def main(argv):
    parser = argparse.ArgumentParser(description="hold margin and retention voltage over five corners")
    parser.add_argument("--out", default="build/hold_skew")
    parser.add_argument("--tables", help="only make the tables from an earlier --out folder")
    parser.add_argument("--record", help="write the tables and commands to this file")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--schematic", action="store_true")
    parser.add_argument("--seed", type=int)
    args = parser.parse_args(argv)
    if args.jobs < 1:
        raise SkewError("--jobs must be at least 1")

    folder = Path(args.tables or args.out)
    commands = []
    if not args.tables:
        for index, (config, extra) in enumerate(RUNS):
            commands.append(simulate(config, extra, folder / f"run{index}", args.jobs, args.schematic, args.seed))
    points = merge(*(read_values(folder / f"run{index}" / "spec" / "values.csv") for index in range(len(RUNS))))
    margin, retention = tables(points, GRID)

    text = (f"Hold margin at VRETENT {MARGIN_VDD:g} V (mV)\n\n{margin}\n"
            f"Data retention voltage: lowest VRETENT of the grid {min(GRID):g} to {max(GRID):g} V "
            f"in 25 mV steps from which the margin is at least {LIMIT_MV:g} mV\n\n{retention}")
    if commands:
        text = "Made by python3 measure/hold_skew.py, which ran\n\n" + "".join(
            f"    {command}\n" for command in commands) + "\n" + text
    print(text, end="")
    if args.record:
        Path(args.record).write_text(text)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except SkewError as error:
        print(f"hold_skew.py: {error}", file=sys.stderr)
        sys.exit(1)
