import argparse
import json
import sys
from dataclasses import asdict, replace
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sizing import core, devices, layout, readpath, spice

HOLD_LIMIT = 40.0  # mV
READ_LIMIT = 50.0  # ns, RSEL to Q
WRITE_BUDGET = 50.0  # ns, the core's share of the 200 ns write row
CORNER_TEMPERATURES = [(corner, temperature) for corner in spice.CORNERS
                       for temperature in core.TEMPERATURES]
READ_WINDOW = 200.0  # ns
STANDARD_WINDOW = 1500.0  # ns

# CHOSEN SIZES

CORE = core.Core(pu=(2.0, 0.5), pd=(0.42, 4.0), ax=(0.42, 0.5))
CORE_CANDIDATES = [
    ("chosen", CORE),
    ("pu_1", replace(CORE, pu=(1.0, 0.5))),
    ("pu_4", replace(CORE, pu=(4.0, 0.5))),
    ("pd_l3p5", replace(CORE, pd=(0.42, 3.5))),
    ("ax_0p84", replace(CORE, ax=(0.84, 0.5))),
]

# Pull-down lengths tried for hold at the skew corners, the first cell's included
PD_ATTEMPTS = [("pd_l2", 2.0), ("pd_l3", 3.0), ("pd_l3p5", 3.5), ("pd_l4", 4.0)]
WRITE_PROCESSES = spice.CORNERS + ("sf", "fs")
READ = readpath.ReadPath()

STANDARD = replace(READ, port_n=readpath.Device("nfet_01v8", 2.0, 0.15),
                   port_p=readpath.Device("pfet_01v8", 2.0, 0.15))
CANDIDATES = [
    ("std_0p42", replace(STANDARD, port_n=readpath.Device("nfet_01v8", 0.42, 0.15),
                         port_p=readpath.Device("pfet_01v8", 0.42, 0.15)), STANDARD_WINDOW),
    ("std_2", STANDARD, STANDARD_WINDOW),
    ("std_4", replace(STANDARD, port_n=readpath.Device("nfet_01v8", 4.0, 0.15),
                      port_p=readpath.Device("pfet_01v8", 4.0, 0.15)), STANDARD_WINDOW),
    ("lvt_0p42", replace(READ, port_n=readpath.Device("nfet_01v8_lvt", 0.42, 0.15),
                         port_p=readpath.Device("pfet_01v8_lvt", 0.42, 0.35)), READ_WINDOW),
    ("lvt_1", READ, READ_WINDOW),
    ("lvt_2", replace(READ, port_n=readpath.Device("nfet_01v8_lvt", 1.0, 0.15),
                      port_p=readpath.Device("pfet_01v8_lvt", 2.0, 0.35)), READ_WINDOW),
]


CASCADES = [
    ("casc_n2_p2", READ),
    ("casc_low_n4_p0p42", replace(READ, cascade_n=readpath.Device("nfet_01v8_lvt", 4.0, 0.15),
                                  cascade_p=readpath.Device("pfet_01v8_lvt", 0.42, 0.35))),
    ("casc_low_n4_p1", replace(READ, cascade_n=readpath.Device("nfet_01v8_lvt", 4.0, 0.15),
                               cascade_p=readpath.Device("pfet_01v8_lvt", 1.0, 0.35))),
]


def least(values):
    """Key and value of the smallest figure; a list counts by its smallest member."""
    key = min(values, key=lambda name: min(np.atleast_1d(values[name])))
    return key, float(min(np.atleast_1d(values[key])))


def hold_failures(margins, limit=HOLD_LIMIT):
    return [key for key, value in margins.items() if min(np.atleast_1d(value)) < limit]


def write_failures(times, limit=WRITE_BUDGET):
    return [key for key, value in times.items() if value is None or value > limit]


def read_failures(reads, limit=READ_LIMIT):
    failures = []
    for key, results in reads.items():
        slowest = readpath.worst(results)
        if not slowest["complete"] or slowest["access"] > limit:
            failures.append(key)
    return failures


def read_row(name, results):
    slowest = readpath.worst(results)
    flag = "" if slowest["complete"] else " (window, not complete)"
    return f"{name}: {slowest['access']:.2f} ns{flag}, " + readpath.report_line("", results)[2:]


def main(argv=None):
    parser = argparse.ArgumentParser(description="bit cell and read port sizing runs")
    parser.add_argument("--samples", type=int, default=core.SAMPLES)
    parser.add_argument("--skip", nargs="*", default=[],
                        choices=["devices", "cores", "attempts", "hold", "mismatch", "write",
                                 "candidates", "cascades", "read"])
    parser.add_argument("--record", default="runs/sizing.txt",
                        help="summary file kept with the project (relative to the repository)")
    args = parser.parse_args(argv)
    summary = {"core": asdict(CORE), "read": asdict(READ)}
    lines = []

    if "devices" not in args.skip:
        sweeps = devices.sweep("devices", [(name, *size) for name, size in devices.SIZES.items()],
                               vds_list=(0.8,), reverse_list=(0.0, 0.2))
        lines.append("DEVICES (|Id| at |Vds| 0.8 V, |Vgs| 0 / 0.5 / 0.8 V)")
        for result in sweeps:
            values = " ".join(f"{devices.current_at(result, v):.3e}" for v in (0.0, 0.5, 0.8))
            lines.append(f"{result['device']} {result['w']:g}/{result['l']:g} {result['corner']} "
                         f"{result['temp']} C vrb {result['vrb']:g}: {values}")

    if "cores" not in args.skip:
        lines.append("CORE CANDIDATES (ss, -40 C: hold at VRETENT 0.5 V, VBOOST 0.5 / 0.7 V; "
                     "write at 0.8 V, VBOOST 1.3 V)")
        for name, cell in CORE_CANDIDATES:
            margins = core.hold_margins(cell, f"cores/{name}_hold", corners=("ss",),
                                        temperatures=(-40,))
            times = core.write_times(cell, f"cores/{name}_write", corners=("ss",),
                                     temperatures=(-40,))
            write = times[("ss", -40)]
            lines.append(f"{name} {cell.label()}: hold {margins[('ss', -40, 0.5)]:.1f} / "
                         f"{margins[('ss', -40, 0.7)]:.1f} mV, write "
                         f"{'no write' if write is None else format(write, '.2f') + ' ns'}")

    if "attempts" not in args.skip:
        lines.append("PULL-DOWN ATTEMPTS (hold at sf, -40 C, VRETENT 0.5 V: nominal at VBOOST 0.5 / 0.7 V "
                     f"and least of {args.samples} samples at 0.7 V; write at ss and sf, -40 C; read at "
                     "ss, -40 C with the wires of the drawn pitch; drawn pitch and bounding box)")
        drawn = layout.drawn_cells({name: {"PD": {"l": length}} for name, length in PD_ATTEMPTS})
        jobs = []
        for name, length in PD_ATTEMPTS:
            width, height = drawn[name]["pitch"]
            jobs.append((name, readpath.at_pitch(READ, width, height), "ss", -40, READ_WINDOW))
        reads = readpath.simulate(jobs, "attempts_read")
        for (name, length), read in zip(PD_ATTEMPTS, reads):
            cell = replace(CORE, pd=(0.42, length))
            hold = core.hold_margins(cell, f"attempts/{name}_hold", corners=("sf",), temperatures=(-40,))
            spread = core.hold_margins(cell, f"attempts/{name}_mc", corners=("sf",), temperatures=(-40,),
                                       samples=args.samples, vboosts=(0.7,))
            times = core.write_times(cell, f"attempts/{name}_write", corners=("ss", "sf"), temperatures=(-40,))
            pitch, box = drawn[name]["pitch"], drawn[name]["box"]
            writes = " / ".join("no write" if times[(corner, -40)] is None else f"{times[(corner, -40)]:.2f}"
                                for corner in ("ss", "sf"))
            slowest = readpath.worst(read)
            flag = "" if slowest["complete"] else " (window, not complete)"
            lines.append(f"{name} PD 0.42/{length:g}: hold {hold[('sf', -40, 0.5)]:.1f} / "
                         f"{hold[('sf', -40, 0.7)]:.1f} mV, least sample {min(spread[('sf', -40, 0.7)]):.1f} mV, "
                         f"write {writes} ns, read {slowest['access']:.2f} ns{flag}, "
                         f"pitch {pitch[0]:.2f} x {pitch[1]:.2f} um ({pitch[0] * pitch[1]:.2f} um2), "
                         f"box {box[0]:.3f} x {box[1]:.3f} um ({box[0] * box[1]:.2f} um2)")

    if "hold" not in args.skip:
        margins = core.hold_margins(CORE, "hold")
        summary["hold"] = {str(key): value for key, value in margins.items()}
        key, value = least(margins)
        lines.append(f"HOLD (nominal, mV), least {value:.1f} at {key}")
        lines += [f"{key}: {value:.1f}" for key, value in margins.items()]
        lines.append(f"failures: {hold_failures(margins)}")

    if "mismatch" not in args.skip:
        margins = core.hold_margins(CORE, "hold_mc", samples=args.samples)
        summary["hold_mc"] = {str(key): value for key, value in margins.items()}
        key, value = least(margins)
        lines.append(f"HOLD ({args.samples} mismatch samples, mV), least {value:.1f} at {key}")
        lines += [f"{key}: min {min(value):.1f} mean {np.mean(value):.1f} sd {np.std(value):.1f}"
                  for key, value in margins.items()]
        lines.append(f"failures: {hold_failures(margins)}")

    if "write" not in args.skip:
        times = core.write_times(CORE, "write", corners=WRITE_PROCESSES)
        summary["write"] = {str(key): value for key, value in times.items()}
        lines.append("WRITE (core, ideal bitlines, ns)")
        lines += [f"{key}: {'no write' if value is None else format(value, '.2f')}"
                  for key, value in times.items()]
        lines.append(f"failures: {write_failures(times)}")

    if "candidates" not in args.skip:
        jobs = [(name, path, "ss", -40, window) for name, path, window in CANDIDATES]
        results = readpath.simulate(jobs, "read_candidates")
        lines.append("READ PORT CANDIDATES (ss, -40 C, 0.8 V)")
        for (name, path, _), result in zip(CANDIDATES, results):
            lines.append(read_row(f"{name} {path.label()}", result))
            summary.setdefault("candidates", {})[name] = result

    if "cascades" not in args.skip:
        jobs = [(name, path, "ss", -40, READ_WINDOW) for name, path in CASCADES]
        results = readpath.simulate(jobs, "read_cascades")
        lines.append("CASCADE CANDIDATES with the chosen port (ss, -40 C, 0.8 V)")
        for (name, path), result in zip(CASCADES, results):
            trip = readpath.trip_points(path, [("ss", -40)], f"trip_{name}")[("ss", -40)]
            label = (f"cascade {path.cascade_n.kind} {path.cascade_n.w:g}/{path.cascade_n.l:g} "
                     f"{path.cascade_p.kind} {path.cascade_p.w:g}/{path.cascade_p.l:g}, trip {trip:.3f} V")
            lines.append(read_row(f"{name} {label}", result))

    if "read" not in args.skip:
        jobs = [(f"{corner}_{temperature}", READ, corner, temperature, READ_WINDOW)
                for corner, temperature in CORNER_TEMPERATURES]
        results = readpath.simulate(jobs, "read")
        reads = {(corner, temperature): result
                 for (corner, temperature), result in zip(CORNER_TEMPERATURES, results)}
        summary["read_corners"] = {str(key): value for key, value in reads.items()}
        lines.append(f"READ ({READ.label()})")
        lines += [read_row(str(key), value) for key, value in reads.items()]
        lines.append(f"failures: {read_failures(reads)}")
        trips = readpath.trip_points(READ, CORNER_TEMPERATURES, "trip")
        summary["cascade_trip"] = {str(key): value for key, value in trips.items()}
        lines.append("CASCADE TRIP POINT (V, input equal to output, VNON_RETENT 0.8 V)")
        lines += [f"{key}: {value:.3f}" for key, value in trips.items()]

    text = "\n".join(lines)
    print(text)
    spice.BUILD.mkdir(parents=True, exist_ok=True)
    (spice.BUILD / "summary.txt").write_text(text + "\n")
    (spice.BUILD / "summary.json").write_text(json.dumps(summary, indent=1, default=str))
    if args.record and not args.skip:
        command = "python3 sizing/size_cell.py" + (f" --samples {args.samples}"
                                                   if args.samples != core.SAMPLES else "")
        head = [f"Sizing runs of bit10t and rbuf4t, schematic estimates, gmin {spice.GMIN:g}.",
                f"Made by: {command}", "Run folders: build/sizing/", ""]
        (spice.REPO / args.record).write_text("\n".join(head) + text + "\n")


if __name__ == "__main__":
    main()
