#!/usr/bin/env python3
"""Variants of the read bench's deck, made from the run folder of
signoff sim signoff/birlk.toml read --corner slow --at temp=-40 and run by rerun.sh.

usage: read_trials.py RUN_FOLDER OUT_FOLDER tmax4|preread_ic|smooth_edges
       read_trials.py measure OUT_FOLDER preread_ic   (every read of rows 0, 7, 8 and 15 measured)
"""
import re
import shutil
import sys
from pathlib import Path

STOP = "385.25n"


def longer_steps(deck):
    return deck.replace(f"tran 0.25n {STOP} 0 2n", f"tran 0.25n {STOP} 0 4n")


def pwl(spans, window=60.0, edge=0.5):
    points = ["0n 0"]
    for rise in spans:
        fall = rise + window
        points += [f"{rise - edge / 2:g}n 0", f"{rise + edge / 2:g}n {{vdd}}",
                   f"{fall - edge / 2:g}n {{vdd}}", f"{fall + edge / 2:g}n 0"]
    return "PWL(" + " ".join(points) + ")"


def preread_ic(deck):
    """Rows 0, 7, 8 and 15 from 5 ns, without the read of row 15 before them; Q starts at the
    opposite of row 0's bit instead."""
    starts = {0: [5], 7: [85], 8: [165], 15: [245]}
    lines = []
    for line in deck.replace(f"tran 0.25n {STOP} 0 2n", "tran 0.25n 305.25n 0 2n").split("\n"):
        found = re.match(r"^VRSEL(\d+) ", line)
        if found and int(found.group(1)) in starts:
            row = int(found.group(1))
            line = f"VRSEL{row} RSEL{row} 0 " + pwl(starts[row])
        lines.append(line)
        if line.startswith(".param inverse=0"):
            lines.append(".ic " + " ".join(f"v(q{column})={{vdd*inverse}}" if column % 2 == 0
                                           else f"v(q{column})={{vdd*(1-inverse)}}" for column in range(16)))
    return "\n".join(lines)


def smooth_edges(deck):
    """Each RSEL pulse as a sum of tanh edges in a B source, which sets no breakpoints."""
    lines = []
    for line in deck.split("\n"):
        found = re.match(r"^VRSEL(\d+) (\S+) 0 PWL\((.*)\)$", line)
        if found:
            row, points = int(found.group(1)), found.group(3).split()
            times = [float(point[:-1]) for point in points[0::2]]
            spans = [(times[index] + 0.25, times[index + 2] + 0.25) for index in range(1, len(times) - 1, 4)]
            terms = " + ".join(f"(1+tanh((time-{rise:g}n)/0.18n))*(1-tanh((time-{fall:g}n)/0.18n))"
                               for rise, fall in spans)
            line = f"BRSEL{row} RSEL{row} 0 V={{vdd/4}}*({terms})"
        lines.append(line)
    return "\n".join(lines)


def measure_preread_ic(folder):
    sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "measure"))
    import read
    rows = (0, 7, 8, 15)
    results = []
    for name, inverse in read.RUNS:
        waves = read.read_waves(Path(folder) / name, read.columns_for(rows, read.MEASURED_COLUMNS))
        reads, half = read.find_reads(waves, rows)
        for row, rise, fall in reads:
            for column in read.MEASURED_COLUMNS:
                value = read.stored_bit(row, column, inverse)
                result = read.judge(waves["time"], waves[f"v(q{column})"], rise, fall, value, half)
                results.append(dict(result, file=name, row=row, column=column, value=value))
    print("\n".join(read.report(results)))


def main(source, out, variant):
    if source == "measure":
        measure_preread_ic(out)
        return
    change = {"tmax4": longer_steps, "preread_ic": preread_ic, "smooth_edges": smooth_edges}[variant]
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(source) / "cells.spice", out / "cells.spice")
    (out / "run.sp").write_text(change((Path(source) / "run.sp").read_text()))


if __name__ == "__main__":
    main(*sys.argv[1:])
