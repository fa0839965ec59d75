#!/usr/bin/env python3
"""Hand estimate of the boosted write time at tt and 27 C, VRETENT 0.8 V, VBOOST 1.3 V.

usage: estimate.py EXTRACTED.spice

The wordline keeper's delay comes from its own bench, the rest from single-device currents
(currents.txt, written by run.sh) and the node capacitances: wiring from the extracted macro,
gates and drains from the device sizes.
"""
import re
import sys
from collections import Counter
from pathlib import Path

HERE = Path(__file__).resolve().parent
VDD = 0.8
VBOOST = 1.3
AX_ON = 0.35            # V on WWLB where the access device starts to conduct
THICK_FF_UM2 = 2.97     # toxe 11.6 nm of the g5v0d10v5 models
THIN_FF_UM2 = 8.8       # toxe 3.93 nm of the 01v8 models
OVERLAP_FF_UM = 0.25    # gate overlap on each side of the channel
JUNCTION_FF = 0.3       # one drain of the cell
KEEPER_LOAD_FF = 146.0  # the wordline load of the keeper's own bench

# Wordline keeper at tt and 27 C on its own bench: WSEL at 50% to WWLB at AX_ON, in ns
KEEPER_NS = 4.00


class EstimateError(ValueError):
    pass


def gate_ff(w, l, thick=True):
    return (THICK_FF_UM2 if thick else THIN_FF_UM2) * w * l + 2 * OVERLAP_FF_UM * w


def wiring_ff(path):
    """Extracted capacitance in fF of every net, summed over its coupling capacitors."""
    path = Path(path)
    if not path.is_file():
        raise EstimateError(f"{path}: no such file")
    found = Counter()
    for line in path.read_text().splitlines():
        if line[:1] in "Cc" and not line.lower().startswith(".c"):
            fields = line.split()
            if len(fields) < 4:
                raise EstimateError(f"{path}: capacitor line without a value: {line}")
            try:
                value = float(fields[3])
            except ValueError:
                raise EstimateError(f"{path}: capacitor value that is no number: {line}") from None
            for net in fields[1:3]:
                found[net.lower()] += value * 1e15
    if not found:
        raise EstimateError(f"{path}: no capacitors")
    return found


def currents(path=HERE / "currents.txt"):
    """Each device's mean current in uA over its swing."""
    found = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"(\w+)_ua at \S+ V? ?(-?[\d.e+-]+) at \S+ V (-?[\d.e+-]+)$", line.strip())
        if not match:
            raise EstimateError(f"{path}: unread line: {line}")
        found[match.group(1)] = (float(match.group(2)) + float(match.group(3))) / 2
    for name in ("access", "pulldown", "release", "keeper"):
        if name not in found:
            raise EstimateError(f"{path}: no {name} current")
    return found


def node_loads():
    """Gate and drain capacitance of Q, QB and one access gate, in fF."""
    q = gate_ff(2.0, 0.5) + gate_ff(0.42, 4.0) + 3 * JUNCTION_FF
    qb = q + gate_ff(1.0, 0.35, thick=False) + gate_ff(0.5, 0.15, thick=False)
    return q, qb, gate_ff(0.42, 0.5)


def estimate(wiring, amps, row, column, columns=16):
    """Both values written into one cell: the rising node charges through the access device,
    and the falling one starts once the rising one is half way up, through its pull-down with
    the rising node lifted above VRETENT."""
    q, qb, access = node_loads()
    cq = wiring[f"s{row}_{column}"] + q
    cqb = wiring[f"sb{row}_{column}"] + qb
    cwl = wiring[f"wwlb{row}"] + columns * access
    wordline = (cwl - KEEPER_LOAD_FF) * (VBOOST - AX_ON) / amps["keeper"]
    found = {"cq_ff": cq, "cqb_ff": cqb, "cwl_ff": cwl, "keeper_ns": KEEPER_NS, "wordline_ns": wordline}
    for value, rising, falling in ((1, cq, cqb), (0, cqb, cq)):
        rise = rising * 0.9 * VDD / (amps["access"] - amps["pulldown"])
        fall = rise / 2 + falling * 0.9 * VDD / amps["release"]
        found[f"rise{value}_ns"] = rise
        found[f"fall{value}_ns"] = fall
    found["write_ns"] = KEEPER_NS + wordline + max(found["rise1_ns"], found["fall1_ns"],
                                                   found["rise0_ns"], found["fall0_ns"])
    return found


def worst(path):
    wiring, amps = wiring_ff(path), currents()
    cells = [(row, column) for row in (0, 15) for column in (0, 15)]
    for row, column in cells:
        for net in (f"s{row}_{column}", f"sb{row}_{column}", f"wwlb{row}"):
            if net not in wiring:
                raise EstimateError(f"{path}: no capacitance on {net}")
    results = {cell: estimate(wiring, amps, *cell) for cell in cells}
    return results, max(result["write_ns"] for result in results.values())


def main(argv):
    if len(argv) != 1:
        raise EstimateError("usage: estimate.py EXTRACTED.spice")
    results, write_ns = worst(argv[0])
    for (row, column), result in results.items():
        print(f"row {row} column {column}: " + ", ".join(f"{key} {value:.2f}" for key, value in result.items()))
    print(f"write_ns = {write_ns:.2f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except EstimateError as error:
        print(f"estimate.py: {error}", file=sys.stderr)
        sys.exit(1)
