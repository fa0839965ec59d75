#!/usr/bin/env python3
import sys
from pathlib import Path

import thin_stress
import wrdata

# BENCH SCHEDULE, in ns at the 50% points of the bench's sources
WRITES = (("BL", 100.0, 1100.0), ("BLB", 2100.0, 3100.0))  # rising bitline, WE up, WE down
PARKS = ((50.0, 100.0), (1100.0, 2100.0), (3100.0, 4100.0))
UNPOWERED = (4110.0, 4500.0)  # VNON_RETENT at 0 V, SLEEP_B high
HOLDS = ((0.0, 4800.0, 54800.0), (0.7, 55800.0, 105800.0))  # standby, bitlines held at V
SETTLED_NS = 20.0             # levels are judged over the last part of each window,
GUARD_NS = 2.0                # ending this long before the window's next edge
LEAK_NS = 5000.0              # currents are averaged over the last part of each hold
RISE = 0.9                    # of VBOOST
WAVES = "bldrv_wave.txt"
CELL_WAVES = "bldrv_cell.txt"   # the selected cell switched onto the bitlines
CELL_COLUMNS = ("time", "v(we)", "v(bl)", "v(blb)", "v(vnon_retent)", "v(vboost)", "v(q)", "v(qb)")
CELL_END_NS = 3200.0
RISE_BAND_V = 0.02              # rising bitline within this of VBOOST
RISE_WINDOW_NS = 500.0
STRESS = "bldrv_stress.txt"
COLUMNS = ("time", "v(we)", "v(bl)", "v(blb)", "v(vnon_retent)", "v(vboost)", "v(sleep_b)", "i(vhbl)", "i(vhblb)")
STANDBY_VBOOST = 0.7
MIN_POINTS = 50


class BenchError(ValueError):
    pass


# FILES

def read_table(path, columns):
    """The columns of a file that ngspice's wrdata wrote, by name, as lists of floats."""
    return wrdata.read_table(path, columns, BenchError)


def read_waves(path):
    waves = read_table(path, COLUMNS)
    if len(waves["time"]) < MIN_POINTS:
        raise BenchError(f"{path}: {len(waves['time'])} points, at least {MIN_POINTS} needed")
    waves["time"] = [value * 1e9 for value in waves["time"]]
    time = waves["time"]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise BenchError(f"{path}: time runs backwards")
    if time[-1] < HOLDS[-1][2] - 1.0:
        raise BenchError(f"{path}: the run ends at {time[-1]:.1f} ns, before the schedule's {HOLDS[-1][2]:.0f} ns")
    return waves


# WAVEFORMS

crossings = wrdata.crossings


def window(time, wave, start, stop):
    """Samples of wave with start <= t <= stop; a window that holds none fails."""
    found = [value for at, value in zip(time, wave) if start <= at <= stop]
    if not found:
        raise BenchError(f"no samples between {start:.1f} and {stop:.1f} ns")
    return found


def settled(waves, name, stop):
    return window(waves["time"], waves[name], stop - GUARD_NS - SETTLED_NS, stop - GUARD_NS)


def enable_edges(waves):
    """WE's rising and falling 50% crossings, checked against the schedule."""
    supply = max(window(waves["time"], waves["v(vnon_retent)"], 0.0, WRITES[-1][2]))
    if supply <= 0:
        raise BenchError("VNON_RETENT is never powered")
    edges = crossings(waves["time"], waves["v(we)"], supply / 2)
    expected = [(at, rising) for _, up, down in WRITES for at, rising in ((up, True), (down, False))]
    if len(edges) != len(expected) or any(
            rising != want or abs(at - want_at) > 1.0 for (at, rising), (want_at, want) in zip(edges, expected)):
        found = ", ".join(f"{at:.1f} {'up' if rising else 'down'}" for at, rising in edges) or "none"
        raise BenchError(f"WE edges at {found} ns do not match the schedule")
    return [edges[index][0] for index in range(0, len(edges), 2)]


# FIGURES

def judge_write(waves, line, start, stop):
    """Delay from WE to the rising bitline at 90% of VBOOST, or the window when it stalls."""
    time = waves["time"]
    vboost = min(window(time, waves["v(vboost)"], start, stop))
    level = RISE * vboost
    upward = [at for at, rising in crossings(time, waves[f"v({line.lower()})"], level) if start < at <= stop and rising]
    ends_high = settled(waves, f"v({line.lower()})", stop)[-1] >= level
    complete = bool(upward) and ends_high
    return {"line": line, "ns": upward[-1] - start if complete else stop - start, "complete": complete}


def judge_rise(waves, line, start):
    """WE at 50% to the rising bitline within 20 mV of VBOOST for good, or the window."""
    time = waves["time"]
    end = start + RISE_WINDOW_NS
    vboost = window(time, waves["v(vboost)"], start, end)
    line_wave = window(time, waves[f"v({line.lower()})"], start, end)
    stamps = [at for at in time if start <= at <= end]
    distances = [abs(boost - value) for boost, value in zip(vboost, line_wave)]
    ns = wrdata.settle(stamps, distances, start, end, RISE_BAND_V, BenchError)
    return {"line": line, "ns": ns, "complete": ns < RISE_WINDOW_NS}


def measure_cell(waves):
    """rise_ns of both writes with the selected cell on the bitlines."""
    if waves["time"][-1] < CELL_END_NS - 1.0:
        raise BenchError(f"the run with the cell ends at {waves['time'][-1]:.1f} ns, before {CELL_END_NS:.0f} ns")
    starts = enable_edges(waves)
    return [judge_rise(waves, line, start) for (line, _, _), start in zip(WRITES, starts)]


def average(time, wave, start, stop):
    """Time average of wave from start to stop, by the trapezoid rule."""
    points = [(at, value) for at, value in zip(time, wave) if start <= at <= stop]
    if len(points) < 2:
        raise BenchError(f"fewer than two samples between {start:.1f} and {stop:.1f} ns")
    area = sum((t2 - t1) * (v1 + v2) / 2 for (t1, v1), (t2, v2) in zip(points, points[1:]))
    return area / (points[-1][0] - points[0][0])


def judge_hold(waves, held, stop):
    """Standby current of each bitline, after checking that the window is standby."""
    time = waves["time"]
    start = stop - LEAK_NS
    for name, want in (("v(vboost)", STANDBY_VBOOST), ("v(vnon_retent)", 0.0), ("v(sleep_b)", 0.0),
                       ("v(bl)", held), ("v(blb)", held)):
        values = window(time, waves[name], start, stop)
        if max(abs(value - want) for value in values) > 1e-3:
            raise BenchError(f"{name} leaves {want} V between {start:.0f} and {stop:.0f} ns, so it is no standby hold")
    return [(f"{line} held at {held:.2f} V", abs(average(time, waves[f"i(vh{line.lower()})"], start, stop)))
            for line in ("BL", "BLB")]


def measure(waves):
    starts = enable_edges(waves)
    results = {"writes": [], "highs": [], "lows": [], "leaks": []}
    for (line, _, stop), start in zip(WRITES, starts):
        other = "BLB" if line == "BL" else "BL"
        results["writes"].append(judge_write(waves, line, start, stop))
        vboost = settled(waves, "v(vboost)", stop)
        driven = settled(waves, f"v({line.lower()})", stop)
        results["highs"].append((f"{line} written high", max(abs(b - v) for b, v in zip(vboost, driven))))
        results["lows"].append((f"{other} written low", max(abs(v) for v in settled(waves, f"v({other.lower()})", stop))))
    for name, (_, stop) in [("parked", span) for span in PARKS] + [("unpowered", UNPOWERED)]:
        for line in ("BL", "BLB"):
            results["lows"].append((f"{line} {name} at {stop:.0f} ns",
                                    max(abs(v) for v in settled(waves, f"v({line.lower()})", stop))))
    for held, _, stop in HOLDS:
        results["leaks"] += judge_hold(waves, held, stop)
    return results


def report(results):
    lines = []
    for write in results["writes"]:
        flag = "" if write["complete"] else "  STALLED (no rise to 90% of VBOOST in the window)"
        lines.append(f"{write['line']} rises in {write['ns']:.3f} ns{flag}")
    for label, value in results["highs"] + results["lows"]:
        lines.append(f"{label}: {value * 1e3:.6g} mV from its rail")
    for label, value in results["leaks"]:
        lines.append(f"{label}: {value * 1e12:.6g} pA")
    lines.append(f"high_mv = {max(value for _, value in results['highs']) * 1e3:.6g}")
    lines.append(f"low_mv = {max(value for _, value in results['lows']) * 1e3:.6g}")
    lines.append(f"delay_ns = {max(write['ns'] for write in results['writes']):.4g}")
    lines.append(f"stalled = {sum(not write['complete'] for write in results['writes'])}")
    lines.append(f"leak_na = {max(value for _, value in results['leaks']) * 1e9:.6g}")
    if "rises" in results:
        for rise in results["rises"]:
            flag = "" if rise["complete"] else "  STALLED (not within 20 mV of VBOOST in the window)"
            lines.append(f"{rise['line']} with the selected cell within 20 mV of VBOOST in {rise['ns']:.3f} ns{flag}")
        lines.append(f"rise_ns = {max(rise['ns'] for rise in results['rises']):.4g}")
    return lines


# POST SCRIPT

def measure_folder(folder):
    results = measure(read_waves(Path(folder) / WAVES))
    cell = wrdata.read_waves(Path(folder) / CELL_WAVES, CELL_COLUMNS, MIN_POINTS, BenchError)
    results["rises"] = measure_cell(cell)
    return results


def run_folder(argv):
    return wrdata.run_folder(argv, "bldrv.py", BenchError)


def main(argv):
    folder = run_folder(argv)
    print("\n".join(report(measure_folder(folder)) + thin_stress.folder_lines(folder, STRESS, BenchError)))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except BenchError as error:
        print(f"bldrv.py: {error}", file=sys.stderr)
        sys.exit(1)
