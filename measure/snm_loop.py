#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import snm  # noqa: E402

REPO = Path(__file__).resolve().parent.parent
RUN_TIMEOUT_S = 300
SWEEP_STEP_V = 1e-3

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""

ERROR = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
    r"could not find a valid modelname|unknown subckt|cannot open|not found|"
    r"undefined parameter|too (few|many) parameters",
    re.IGNORECASE | re.MULTILINE)

STANDBY = """VRET VRETENT 0 {vdd}
VBST VBOOST 0 {vboost}
VWWLB WWLB 0 {vboost}
VBL BL 0 0
VBLB BLB 0 0
VNR VNON_RETENT 0 0
VRWL RWL 0 0
VRWLB RWLB 0 0
VRBL RBL 0 0
"""


class SimulationError(RuntimeError):
    pass


# NGSPICE

def header(process, temp, vdd, vboost, gmin):
    # The kit's library section is written out as plain includes, because
    # ngspice takes seconds to read a .lib section and a fraction of one to
    # include the same files.
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    library = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise SimulationError(f"no model library at {library}")
    section = re.search(rf"^\.lib {process}\n(.*?)^\.endl {process}\b", library.read_text(),
                        re.MULTILINE | re.DOTALL)
    if not section:
        raise SimulationError(f"no section '{process}' in {library}")
    models = []
    for line in section.group(1).splitlines():
        if line.startswith(".include"):
            line = f".include {library.parent / line.split()[1]}"
        if line.startswith((".include", ".param")):
            models.append(line)
    return ("\n".join(models) + "\n"
            f".option gmin={gmin:g}\n"
            f".temp {temp:g}\n"
            f".param vdd={vdd:g} vboost={vboost:g}\n")


def run(folder, deck):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=RUN_TIMEOUT_S)
    except FileNotFoundError:
        raise SimulationError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice ran past {RUN_TIMEOUT_S} s in {folder}") from None
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    problem = ERROR.search(log)
    if result.returncode != 0 or problem:
        reason = problem.group(0).strip() if problem else f"exit {result.returncode}"
        raise SimulationError(f"ngspice failed in {folder}: {reason}")
    return log


# HOLD BENCH

def bench_lobes(folder, hold_deck, process="tt", temp=27, vdd=0.5, vboost=0.7, gmin=1e-19):
    """Both lobes from the hold testbench deck, run outside the sign-off command."""
    title, _, body = Path(hold_deck).read_text().partition("\n")
    run(folder, f"{title}\n{header(process, temp, vdd, vboost, gmin)}{body}")
    return snm.file_lobes(Path(folder) / snm.FORCED_Q, Path(folder) / snm.FORCED_QB)


def released_share(folder):
    """Largest current in a released forcing resistor over the node's own leakage.

    The leakage of a node is what its forcing source takes with the node held
    at 0 V. At the upper rail that current is lost in rounding, because it is
    read across 1e-3 ohm.
    """
    columns = ("i(vfq)", "i(vfqb)")
    curves = {name: snm.read_curve(Path(folder) / name, columns=columns) for name in (snm.FORCED_Q, snm.FORCED_QB)}
    share = 0.0
    for forced, released, source in ((snm.FORCED_Q, snm.FORCED_QB, "i(vfq)"), (snm.FORCED_QB, snm.FORCED_Q, "i(vfqb)")):
        leakage = abs(curves[forced][source][0])
        if leakage == 0:
            raise SimulationError(f"{forced}: no current in {source} with the node at 0 V")
        share = max(share, max(abs(value) for value in curves[released][source]) / leakage)
    return share


# LOOP-BROKEN CELL

def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def open_loop(netlist, cell="bit10t"):
    """The cell as a subcircuit <cell>_open whose inverters take their inputs on QIN and QBIN."""
    lines = logical_lines(netlist)
    out, inside, opened = [], False, {"q": 0, "qb": 0}
    for line in lines:
        words = line.split()
        if words[:2] and words[0].lower() == ".subckt" and words[1].lower() == cell:
            inside = True
            out.append(f".subckt {cell}_open {' '.join(words[2:])} QIN QBIN")
            continue
        if inside and words and words[0].lower() == ".ends":
            inside = False
        elif inside and len(words) > 5 and words[0][0] in "xX" and words[5].startswith("sky130_fd_pr__"):
            drain, gate = words[1].lower(), words[2].lower()
            if (drain, gate) in (("q", "qb"), ("qb", "q")):
                words[2] = "QIN" if gate == "q" else "QBIN"
                opened[drain] += 1
                line = " ".join(words)
        out.append(line)
    if opened != {"q": 2, "qb": 2}:
        raise SimulationError(f"expected two devices driving each of Q and QB from the other "
                              f"node in {cell}, found {opened['q']} and {opened['qb']}")
    return "\n".join(out) + "\n"


def loop_deck(cell_netlist, process, temp, vdd, vboost, gmin):
    # With the loop cut, both inputs follow one sweep, and each inverter's
    # output has a single solution at every point.
    return (f"* bit10t with its loop cut, both inverters swept together\n"
            f"{header(process, temp, vdd, vboost, gmin)}"
            f"{open_loop(cell_netlist)}"
            f"Xdut WWLB BL BLB RWL RWLB RBL Q QB VRETENT VNON_RETENT VBOOST 0 IN IN bit10t_open\n"
            f"{STANDBY}"
            f"VIN IN 0 0\n"
            f".csparam vtop={{vdd}}\n"
            f".control\n"
            f"set wr_singlescale\n"
            f"set wr_vecnames\n"
            f"let vlow = -vtop\n"
            f"let vhigh = 2 * vtop\n"
            f"dc vin $&vlow $&vhigh {SWEEP_STEP_V:g}\n"
            f"wrdata open_loop.txt v(in) v(q) v(qb)\n"
            f".endc\n"
            f".end\n")


# NOISE SOURCES

def fixed_points(first, second, noise, grid):
    """Roots of Q = second(first(Q + noise) - noise) on the grid, counted by sign changes."""
    count, previous = 0, 0
    for q in grid:
        residue = second(first(q + noise) - noise) - q
        sign = (residue > 0) - (residue < 0)
        if sign and previous and sign != previous:
            count += 1
        previous = sign or previous
    return count


def upset_voltage(first, second, vdd, polarity, resolution=1e-5):
    """Smallest noise of one polarity at which the loop keeps one state only."""
    step = 1e-4
    grid = [-0.1 * vdd + step * index for index in range(int(1.2 * vdd / step) + 1)]

    def bistable(size):
        return fixed_points(first, second, polarity * size, grid) >= 3

    if not bistable(0.0):
        return 0.0
    low, high = 0.0, vdd
    if bistable(high):
        raise SimulationError(f"still bistable with {vdd} V of noise")
    while high - low > resolution:
        middle = (low + high) / 2
        low, high = (middle, high) if bistable(middle) else (low, middle)
    return (low + high) / 2


def noise_margins(sweep, q_of_in, qb_of_in, vdd):
    """Seevinck's noise voltages for a stored 0 and a stored 1, as (Q low, Q high).

    The inverter that drives QB sees Q + noise, the one that drives Q sees
    QB - noise. A positive noise upsets a stored 0, a negative one a stored 1.
    """
    def curve(values):
        return lambda x: snm.interpolate(sweep, values, min(max(x, sweep[0]), sweep[-1]))
    drive_qb, drive_q = curve(qb_of_in), curve(q_of_in)
    return (upset_voltage(drive_qb, drive_q, vdd, +1),
            upset_voltage(drive_qb, drive_q, vdd, -1))


def noise_lobes(folder, cell_netlist, process="tt", temp=27, vdd=0.5, vboost=0.7, gmin=1e-19):
    """Both lobes of the loop-broken cell by noise sources, as (Q low, Q high)."""
    run(folder, loop_deck(Path(cell_netlist).read_text(), process, temp, vdd, vboost, gmin))
    curve = snm.read_curve(Path(folder) / "open_loop.txt", columns=("v(in)", "v(q)", "v(qb)"))
    return noise_margins(curve["v(in)"], curve["v(q)"], curve["v(qb)"], vdd)


def curve_lobes(folder, vdd):
    """Noise sources applied to the two curves of a hold testbench run folder, as (Q low, Q high).

    Each forced sweep holds one inverter's transfer curve, so the loop can be
    closed on them again without the butterfly's geometry.
    """
    first = snm.read_curve(Path(folder) / snm.FORCED_Q)
    second = snm.read_curve(Path(folder) / snm.FORCED_QB)
    if first["v-sweep"] != second["v-sweep"]:
        raise snm.CurveError(f"{folder}: the two sweeps differ")
    return noise_margins(first["v-sweep"], second["v(q)"], first["v(qb)"], vdd)


# COMPARISON

def main(argv):
    parser = argparse.ArgumentParser(description="hold SNM of bit10t by the butterfly and by noise sources")
    parser.add_argument("--cell", default="build/netlist/bit10t.spice")
    parser.add_argument("--deck", default="build/netlist/hold_tb.spice")
    parser.add_argument("--out", default="build/hold_loop")
    parser.add_argument("--process", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--vdd", type=float, default=0.5)
    parser.add_argument("--vboost", type=float, default=0.7)
    parser.add_argument("--gmin", type=float, default=1e-19)
    parser.add_argument("--curves", help="a hold run folder: both methods on its curves, no simulation")
    args = parser.parse_args(argv)

    if args.curves:
        folder = Path(args.curves)
        pairs = (("butterfly of the curves", snm.file_lobes(folder / snm.FORCED_Q, folder / snm.FORCED_QB)),
                 ("noise sources on the curves", curve_lobes(folder, args.vdd)))
        print_lobes(pairs)
        return

    point = dict(process=args.process, temp=args.temp, vdd=args.vdd, vboost=args.vboost, gmin=args.gmin)
    out = REPO / args.out
    bench = bench_lobes(out / "butterfly", REPO / args.deck, **point)
    noise = noise_lobes(out / "noise", REPO / args.cell, **point)
    print_lobes((("butterfly of the hold testbench", bench), ("noise sources on the cut loop", noise)))


def print_lobes(pairs):
    for label, pair in pairs:
        low, high = ("none" if side is None else f"{side * 1e3:.2f} mV" for side in pair)
        print(f"{label}: Q low {low}, Q high {high}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (SimulationError, snm.CurveError) as error:
        print(f"snm_loop.py: {error}", file=sys.stderr)
        sys.exit(1)
