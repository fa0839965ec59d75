#!/usr/bin/env python3
"""Hold margin and data retention voltage of bit10t over the five process corners.

usage: hold_skew.py [--out FOLDER] [--record FILE] [--jobs N] [--schematic] [--seed N]
       hold_skew.py --tables FOLDER [--record FILE]

The specification's configuration gives tt, ss and ff, the crossings' gives sf
and fs. Both run the hold bench with their own rows at each VRETENT of the grid,
one sign-off simulation each, so every point has the nominal cell and 40
mismatch samples.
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
FOLDER = re.compile(r"^(?P<corner>[a-z]+)_temp_(?P<temp>-?[\d.]+)_vboost_(?P<vboost>[\d.]+)_"
                    r"vdd_(?P<vdd>[\d.]+)(?:_sample_(?P<sample>\d+))?$")
FIGURE = re.compile(r"^snm_mv = (\S+)$", re.MULTILINE)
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


def read_runs(folder):
    """Hold figures that measure/snm.py printed in each run folder of one sign-off output.

    signoff leaves a whole mismatch row out of values.csv when one of its runs voids, so
    the figures of the healthy samples are taken from their own folders. A folder without
    a figure is a void run and is left out.
    """
    runs = Path(folder) / "spec" / "hold"
    if not runs.is_dir():
        raise SkewError(f"{runs}: no run folders")
    points = {}
    for run in sorted(runs.iterdir()):
        match = FOLDER.match(run.name)
        if not match:
            raise SkewError(f"{run}: cannot read the folder name")
        if match["corner"] not in PROCESS:
            raise SkewError(f"{run}: unknown corner {match['corner']}")
        log = run / "post.log"
        figures = FIGURE.findall(log.read_text()) if log.is_file() else []
        if len(figures) > 1:
            raise SkewError(f"{log}: {len(figures)} figures")
        if not figures:
            continue
        try:
            value = float(figures[0])
        except ValueError:
            raise SkewError(f"{log}: no number in 'snm_mv = {figures[0]}'") from None
        key = (PROCESS[match["corner"]], float(match["temp"]), float(match["vboost"]))
        sample = int(match["sample"]) if match["sample"] else None
        points.setdefault(key, {}).setdefault(sample, {})[round(float(match["vdd"]), 3)] = value
    return points


def check_against(points, listed, tolerance=0.01):
    """Every figure of values.csv must be the one found in its run folder."""
    for key, samples in listed.items():
        for sample, margins in samples.items():
            for vdd, value in margins.items():
                found = points.get(key, {}).get(sample, {}).get(vdd)
                if found is None or abs(found - value) > tolerance:
                    raise SkewError(f"{key} sample {sample} at {vdd:g} V: values.csv has {value}, "
                                    f"its run folder {found}")


def merge_grid(parts):
    """Points of runs that differ in VRETENT or corner; one figure twice is an error."""
    points = {}
    for part in parts:
        for key, samples in part.items():
            for sample, margins in samples.items():
                known = points.setdefault(key, {}).setdefault(sample, {})
                for vdd, value in margins.items():
                    if vdd in known:
                        raise SkewError(f"point {key} sample {sample} at VRETENT {vdd:g} V comes from two runs")
                    known[vdd] = value
    return points


# FIGURES

def retention_voltage(margins, grid, limit=LIMIT_MV):
    """Lowest VRETENT of the grid from which every higher point holds the limit, or None,
    and the VRETENT of a void run that stopped the search, or None.

    A run that voided (no figure) only matters where the search reaches it: below the
    first point under the limit it is never looked at.
    """
    lowest = None
    for vdd in sorted(grid, reverse=True):
        if vdd not in margins:
            return lowest, vdd
        if margins[vdd] < limit:
            break
        lowest = vdd
    return lowest, None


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
    nominal, nominal_void = retention_voltage(samples[None], grid, limit)
    found = [retention_voltage(margins, grid, limit) for margins in drawn.values()]
    voids = sorted({void for _, void in found if void is not None}, reverse=True)
    return {
        "nominal": samples[None][vdd],
        "lowest": min(at_vdd),
        "sigma": statistics.stdev(at_vdd) if len(at_vdd) > 1 else 0.0,
        "samples": len(at_vdd),
        "drv": nominal,
        "drv_void": nominal_void,
        "drv_mc": None if any(value is None for value, _ in found) else max(value for value, _ in found),
        "drv_mc_void": voids[0] if voids else None,
    }


# TABLES

def voltage_text(vdd, grid, void=None):
    text = f"above {max(grid):g}" if vdd is None else f"{vdd:.3f}"
    if vdd is not None and vdd == min(grid) and void is None:
        text += " or lower"
    return text if void is None else f"{text}, run at {void:g} V void"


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
        retention.append(f"{head} {voltage_text(figures['drv'], grid, figures['drv_void'])} | "
                         f"{voltage_text(figures['drv_mc'], grid, figures['drv_mc_void'])} |")
    return "\n".join(margin) + "\n", "\n".join(retention) + "\n"


# RUNS

def simulate(config, extra, vdd, folder, jobs, schematic, seed):
    """One sign-off simulation of the hold bench at one VRETENT; its figures are read later."""
    command = ["signoff", "sim", config, "hold", "-j", str(jobs), "--out", str(folder),
               "--at", f"vdd={vdd:g}", *extra]
    if schematic:
        command.append("--schematic")
    if seed is not None:
        command += ["--seed", str(seed)]
    try:
        result = subprocess.run(command, cwd=REPO, capture_output=True, text=True)
    except FileNotFoundError:
        raise SkewError("signoff is not on the PATH") from None
    # signoff sim exits 1 when a row is missed, which low VRETENT is meant to show; a run
    # that voids leaves its figure out of values.csv, and the tables stop on that.
    if result.returncode not in (0, 1):
        raise SkewError(f"'{' '.join(command)}' exited {result.returncode}:\n"
                        f"{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return command


def capped_config(config, minutes, folder):
    """A scratch copy of the configuration whose hold bench voids a run after MINUTES."""
    text = (REPO / config).read_text()
    bench = 'name = "hold"\n'
    if text.count(bench) != 1 or "minutes" in text:
        raise SkewError(f"{config}: expected one hold bench without a minutes key")
    path = folder / Path(config).name
    folder.mkdir(parents=True, exist_ok=True)
    path.write_text(text.replace(bench, bench + f"minutes = {minutes}\n"))
    return str(path.relative_to(REPO))


def run_folders(folder):
    return [folder / f"run{index}_{vdd:g}" for index in range(len(RUNS)) for vdd in GRID]


def main(argv):
    parser = argparse.ArgumentParser(description="hold margin and retention voltage over five corners")
    parser.add_argument("--out", default="build/hold_skew")
    parser.add_argument("--tables", help="only make the tables from an earlier --out folder")
    parser.add_argument("--record", help="write the tables and commands to this file")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--schematic", action="store_true")
    parser.add_argument("--seed", type=int)
    parser.add_argument("--minutes", type=int, default=2,
                        help="a run that takes longer is void and shows as void in the tables")
    args = parser.parse_args(argv)
    if args.jobs < 1 or args.minutes < 1:
        raise SkewError("--jobs and --minutes must be at least 1")

    folder = Path(args.tables or args.out)
    commands = []
    if not args.tables:
        for index, (config, extra) in enumerate(RUNS):
            config = capped_config(config, args.minutes, (REPO / folder / "configs").resolve())
            for vdd in GRID:
                command = simulate(config, extra, vdd, folder / f"run{index}_{vdd:g}", args.jobs,
                                   args.schematic, args.seed)
                if vdd == GRID[0]:
                    commands.append(" ".join(command).replace(f"vdd={vdd:g}", "vdd=V").replace(
                        f"run{index}_{vdd:g}", f"run{index}_V"))
    points = merge_grid(read_runs(path) for path in run_folders(folder))
    check_against(points, merge_grid(read_values(path / "spec" / "values.csv") for path in run_folders(folder)))
    margin, retention = tables(points, GRID)

    text = (f"Hold margin at VRETENT {MARGIN_VDD:g} V (mV)\n\n{margin}\n"
            f"Data retention voltage: lowest VRETENT of the grid {min(GRID):g} to {max(GRID):g} V "
            f"in 25 mV steps from which the margin is at least {LIMIT_MV:g} mV\n\n{retention}")
    if commands:
        text = ("Made by python3 measure/hold_skew.py " + " ".join(argv) + ", which ran for each V of "
                f"{GRID[0]:g} to {GRID[-1]:g} V in 25 mV steps\n\n"
                + "".join(f"    {command}\n" for command in commands) + "\n" + text)
    print(text, end="")
    if args.record:
        Path(args.record).write_text(text)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except SkewError as error:
        print(f"hold_skew.py: {error}", file=sys.stderr)
        sys.exit(1)
