#!/usr/bin/env python3
"""CPU time and Newton iterations of the first transient of a deck, segment by segment.

deck: copies a signoff sim run folder and puts a stop at each time before the first tran line,
with ngspice's rusage at every stop. report: reads the run.log of that deck, run by rerun.sh.

usage: segments.py deck RUN_FOLDER OUT TIME_NS [TIME_NS ...]
       segments.py report OUT TIME_NS [TIME_NS ...]
"""
import re
import shutil
import sys
from pathlib import Path


def deck(source, out, stops):
    lines = []
    done = False
    for line in (Path(source) / "run.sp").read_text().splitlines():
        if line.startswith("tran ") and not done:
            lines += [f"stop when time > {stop:g}n" for stop in stops]
            lines.append(line)
            for index in range(len(stops)):
                lines += ["rusage all", f"delete {index + 1}", "resume"]
            lines.append("rusage all")
            done = True
        else:
            lines.append(line)
    Path(out).mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(source) / "cells.spice", Path(out) / "cells.spice")
    (Path(out) / "run.sp").write_text("\n".join(lines) + "\n")


def report(out, stops):
    log = (Path(out) / "run.log").read_text()
    values = [[float(value) for value in re.findall(rf"^{name} = ([\d.]+)", log, re.MULTILINE)]
              for name in ("Transient timepoints", "Transient iterations", "Transient analysis time")]
    ends = ["stop"] + [f"{stop:g}" for stop in stops] + ["end"]
    print("| from (ns) | to (ns) | time points | iterations | CPU (s) |")
    print("|---|---|---|---|---|")
    before = (0.0, 0.0, 0.0)
    for index, now in enumerate(zip(*values)):
        if index > len(stops):
            break
        start = "0" if index == 0 else ends[index]
        points, iterations, cpu = (now[part] - before[part] for part in range(3))
        print(f"| {start} | {ends[index + 1]} | {points:.0f} | {iterations:.0f} | {cpu:.2f} |")
        before = now


if __name__ == "__main__":
    command, *rest = sys.argv[1:]
    if command == "deck":
        deck(rest[0], rest[1], [float(stop) for stop in rest[2:]])
    else:
        report(rest[0], [float(stop) for stop in rest[1:]])
