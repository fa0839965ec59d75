#!/usr/bin/env python3
"""Prints the table of BENCH.md from the folders that compare.sh left under build/economy."""
import re
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
WAVES = {"read": ("read_pattern.txt", "read_inverse.txt"), "write": ("write_waves.txt",),
         "write_pattern": ("write_pattern_waves.txt",), "boost": ("boost_waves.txt",)}


def figures(path, bench):
    for line in path.read_text().splitlines():
        if line.startswith(f"{bench} "):
            return {name: float(value) for name, value in re.findall(r"(\w+)=([-\d.e+]+)", line.split(":", 1)[1])}
    raise SystemExit(f"{path}: no figures of {bench}")


def cpu(folder):
    user, system = map(float, (folder / "cpu.txt").read_text().split()[:2])
    return user + system


def points(folder, bench):
    return sum(len((folder / name).read_text().splitlines()) - 1 for name in WAVES[bench])


def rows(bench):
    found = []
    for folder in sorted((REPO / "build" / "economy").glob(f"{bench}-*")):
        if not folder.is_dir() or not (folder / "new-cpu" / "cpu.txt").is_file():
            continue
        corner, temp = folder.name[len(bench) + 1:].rsplit("-", 1) if not folder.name.endswith("--40") \
            else (folder.name[len(bench) + 1:-4], "-40")
        old, new = figures(folder / "old.txt", bench), figures(folder / "new.txt", bench)
        for name in old:
            change = (new[name] - old[name]) / old[name] * 100 if old[name] else 0.0
            found.append((corner, temp, name, old[name], new[name], change))
        found.append((corner, temp, "ngspice CPU s", cpu(folder / "old-cpu"), cpu(folder / "new-cpu"),
                      (cpu(folder / "new-cpu") - cpu(folder / "old-cpu")) / cpu(folder / "old-cpu") * 100))
        found.append((corner, temp, "time points", points(folder / "old-cpu", bench),
                      points(folder / "new-cpu", bench), None))
    return found


def main(bench):
    lines = ["| corner | temperature (C) | figure | old | new | change (%) |", "|---|---|---|---|---|---|"]
    for corner, temp, name, old, new, change in rows(bench):
        shown = "" if change is None else f"{change:+.2f}"
        lines.append(f"| {corner} | {temp} | {name} | {old:g} | {new:g} | {shown} |")
    print("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv[1])
