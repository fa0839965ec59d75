#!/usr/bin/env python3
# Hold bench of the bit10t schematic against ngspice's reltol, at two gmin values.
# Run from the repository root after `make netlist`:  python3 runs/hold_reltol/run.py
import sys
import time
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO / "measure"))
import snm  # noqa: E402
import snm_loop  # noqa: E402

POINTS = [("ss", -40, 0.7), ("sf", -40, 0.7)]
GMINS = [1e-17, 1e-19]
RELTOLS = ["1e-3", "1e-4", "1e-5", "1e-6"]

title, _, body = (REPO / "build" / "netlist" / "hold_tb.spice").read_text().partition("\n")
lines = [f"# made by python3 runs/hold_reltol/run.py on {time.strftime('%Y-%m-%d')}, bit10t schematic, VRETENT 0.5 V",
         "process temp vboost gmin reltol | Q low, Q high (mV)"]
for process, temp, vboost in POINTS:
    for gmin in GMINS:
        for reltol in RELTOLS:
            folder = REPO / "build" / "hold_reltol" / f"{process}_{gmin:g}_{reltol}"
            deck = f"{title}\n{snm_loop.header(process, temp, 0.5, vboost, gmin)}.option reltol={reltol}\n{body}"
            try:
                snm_loop.run(folder, deck)
                lobes = snm.file_lobes(folder / snm.FORCED_Q, folder / snm.FORCED_QB)
                text = ", ".join("none" if side is None else f"{side * 1e3:.2f}" for side in lobes)
            except (snm.CurveError, snm_loop.SimulationError) as error:
                text = f"failed: {str(error).splitlines()[0]}"
            lines.append(f"{process} {temp} {vboost} {gmin:g} {reltol} | {text}")
out = REPO / "runs" / "hold_reltol" / "results.txt"
out.write_text("\n".join(lines) + "\n")
print(out.read_text(), end="")
