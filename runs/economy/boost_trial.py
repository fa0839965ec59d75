#!/usr/bin/env python3
"""The boost bench's deck with other unboosted set-up, window and gap, made from a run folder
of signoff sim signoff/birlk.toml boost and run by rerun.sh; measure reads it back with the same
schedule.

usage: boost_trial.py deck RUN_FOLDER OUT SETUP_NS WINDOW_NS GAP_NS
       boost_trial.py measure OUT SETUP_NS WINDOW_NS GAP_NS
"""
import re
import shutil
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO / "measure"))
sys.path.insert(0, str(REPO / "scripts"))
import macro_schematic  # noqa: E402
import write  # noqa: E402


def schedule(setup, window, gap):
    write.UNBOOSTED_SETUP_NS, write.UNBOOSTED_PULSE_NS = setup, window
    write.UNBOOSTED_WINDOW_NS, write.UNBOOSTED_GAP_NS = window, gap
    return write.boost_writes()


def deck(source, out, setup, window, gap):
    writes = schedule(setup, window, gap)
    start, end = write.boost_ramp()
    vboost = macro_schematic.pwl([(0.0, "{vboost}"), (start, "{vboost}"), (end, "{vdd}")])
    values = {name: value for name, _, value in macro_schematic.bench_sources(writes, vboost)}
    lines = []
    for line in (Path(source) / "run.sp").read_text().splitlines():
        name = line.split(" ")[0]
        if name in values and re.match(r"^V\w+ \w+ 0 ", line):
            line = " ".join(line.split(" ", 3)[:3] + [values[name]])
        if line.startswith("tran "):
            line = f"tran 0.25n {write.stop_ns(writes):g}n 0 10n uic"
        lines.append(line)
    Path(out).mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(source) / "cells.spice", Path(out) / "cells.spice")
    (Path(out) / "run.sp").write_text("\n".join(lines) + "\n")


def measure(out, setup, window, gap):
    schedule(setup, window, gap)
    print("\n".join(write.boost_report(write.measure_boost_folder(out))))


if __name__ == "__main__":
    command, *rest = sys.argv[1:]
    if command == "deck":
        deck(rest[0], rest[1], *map(float, rest[2:]))
    else:
        measure(rest[0], *map(float, rest[1:]))
