#!/usr/bin/env python3
"""Search the metal4 lanes and metal2 lifts of the bitline driver and print them as Tcl."""
import argparse
import itertools
import os
import random
import re
import subprocess
import sys
import tempfile
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
TCL = REPO / "magic" / "bldrv.tcl"

KEEP, LIMIT = 0.7, 10.11             # the column less its keep-out strips
BOTTOM = {"BL": 0.625, "BLB": 2.29}  # bitline pins on the lower edge
BOTTOM_Y = 0.35
LIFTS = [0.0, 0.63, -0.63, 1.26, -1.26, 0.95, -0.95, 1.89, -1.89]
LANE_HALF = 0.165                    # via3 with its metal4 enclosure
JOG_REACH = 0.19                     # via3 with its metal3 enclosure, along x
JOG_HALF = 0.165
M3_AREA = 0.24
STACK = (0.185, 0.14)                # metal2 of a via1 and via2 stack, half sizes
LINE = 0.16
PAD = 0.6                            # half the D pad
SPACE = {"metal2": 0.14, "metal3": 0.3, "metal4": 0.3}

CONTACTS = r"""
lappend auto_path [file join [pwd] magic]
package require birlk
set converter [birlk::cell lvlconv]
birlk::start bldrv_lanes
set placed [birlk::bldrv::layout search $birlk::bldrv::sizes $converter]
dict for {name pins} [dict get $placed contacts] {
    puts "CONTACTS $name: $pins"
}
dict for {net y} [dict get $placed tracks] {
    puts "TRACK $net $y"
}
quit -noprompt
"""


def contacts():
    """The pins of each column as [(column, [(net, x, y)])] and the tracks between the converters."""
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    with tempfile.NamedTemporaryFile("w", suffix=".tcl", delete=False) as handle:
        handle.write(CONTACTS)
    try:
        run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), handle.name],
                             cwd=REPO, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    finally:
        os.unlink(handle.name)
    found = []
    tracks = {}
    for line in run.stdout.splitlines():
        track = re.match(r"^TRACK (\w+) ([-\d.e]+)$", line)
        if track:
            tracks[track.group(1)] = float(track.group(2))
        match = re.match(r"^CONTACTS (\w+): (.*)$", line)
        if match:
            pins = [(net, float(x), float(y))
                    for net, x, y in re.findall(r"\{(\w+) ([-\d.e]+) ([-\d.e]+)\}", match.group(2))]
            found.append((match.group(1), pins))
    if not found:
        raise SystemExit(f"bldrv_lanes: Magic printed no contacts:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return found, tracks


def jog(x, y, lane):
    x1, x2 = min(x, lane) - JOG_REACH, max(x, lane) + JOG_REACH
    short = M3_AREA / (2 * JOG_HALF) - (x2 - x1)
    if short > 0:
        x1, x2 = x1 - short / 2, x2 + short / 2
    low = min(x, KEEP)
    if x1 < low:
        x1, x2 = low, x2 + low - x1
    elif x2 > LIMIT:
        x1, x2 = x1 - (x2 - LIMIT), LIMIT
    return (x1, y - JOG_HALF, x2, y + JOG_HALF)


def near(a, b, space):
    return (a[0] < b[2] + space - 1e-6 and b[0] < a[2] + space - 1e-6
            and a[1] < b[3] + space - 1e-6 and b[1] < a[3] + space - 1e-6)


class Plan:
    def __init__(self, pins, tracks=None):
        self.pins = pins  # (net, x, y, movable)
        self.tracks = tracks or {}
        self.nets = sorted({pin[0] for pin in pins}) + ["D"]
        grid = [round(KEEP + LANE_HALF + 0.105 * k, 3) for k in range(100)
                if KEEP + LANE_HALF + 0.105 * k <= LIMIT - LANE_HALF + 1e-9]
        self.choices = {net: grid for net in self.nets}
        self.choices["D"] = [x for x in grid if x <= 9.0]
        self.choices["BL"] = [x for x in grid if x <= 1.6]
        self.choices["BLB"] = [x for x in grid if x >= BOTTOM["BLB"]]

    def shapes(self, lanes, lifts):
        metal2, metal3, spans = [], [], {}
        for (net, x, y, movable), lift in zip(self.pins, lifts):
            at = y + lift
            if movable:
                metal2.append((net, (x - STACK[0], y - STACK[1], x + STACK[0], y + STACK[1])))
            if lift:
                metal2.append((net, (x - LINE, min(y, at), x + LINE, max(y, at))))
                metal2.append((net, (x - STACK[0], at - STACK[1], x + STACK[0], at + STACK[1])))
            metal3.append((net, jog(x, at, lanes[net])))
            low, high = spans.get(net, (at, at))
            spans[net] = (min(low, at), max(high, at))
        spans.setdefault("D", (PAD, PAD))
        for net, y in self.tracks.items():
            if net in spans:
                spans[net] = (min(spans[net][0], y), max(spans[net][1], y))
            metal3.append((net, (0.0, y - JOG_HALF, LIMIT + KEEP, y + JOG_HALF)))
        metal4 = [(net, (lanes[net] - LANE_HALF, spans[net][0] - LANE_HALF, lanes[net] + LANE_HALF,
                         spans[net][1] + LANE_HALF)) for net in self.nets]
        metal4.append(("D", (lanes["D"] - PAD, 0.2, lanes["D"] + PAD, 0.2 + 2 * PAD)))
        return {"metal2": metal2, "metal3": metal3, "metal4": metal4}

    def clashes(self, lanes, lifts):
        found = []
        for layer, shapes in self.shapes(lanes, lifts).items():
            for a, b in itertools.combinations(shapes, 2):
                if a[0] != b[0] and near(a[1], b[1], SPACE[layer]):
                    found.append((layer, a, b))
        return found

    def cost(self, lanes, lifts):
        return len(self.clashes(lanes, lifts)) + 0.001 * sum(abs(lift) for lift in lifts)

    def lift_choices(self, index):
        net, x, y, movable = self.pins[index]
        return LIFTS if movable else [0.0, 0.63]

    def search(self, seed, restarts):
        """Coordinate descent from random lanes, over lanes and lifts, until nothing clashes."""
        draw = random.Random(seed)
        best = None
        for _ in range(restarts):
            lanes = {net: draw.choice(self.choices[net]) for net in self.nets}
            lifts = [0.0] * len(self.pins)
            cost = self.cost(lanes, lifts)
            while True:
                better = False
                for net in draw.sample(self.nets, len(self.nets)):
                    scores = []
                    for x in self.choices[net]:
                        lanes[net] = x
                        scores.append((self.cost(lanes, lifts), draw.random(), x))
                    scores.sort()
                    lanes[net] = scores[0][2]
                    if scores[0][0] < cost - 1e-9:
                        cost, better = scores[0][0], True
                for index in draw.sample(range(len(self.pins)), len(self.pins)):
                    scores = []
                    for lift in self.lift_choices(index):
                        lifts[index] = lift
                        scores.append((self.cost(lanes, lifts), draw.random(), lift))
                    scores.sort()
                    lifts[index] = scores[0][2]
                    if scores[0][0] < cost - 1e-9:
                        cost, better = scores[0][0], True
                if not better:
                    break
            if best is None or cost < best[0]:
                best = (cost, dict(lanes), list(lifts))
            if cost < 1:
                break
        return best


def tables(columns, lanes, lifts, nets):
    """The two Tcl variables, lifts keyed by {column net count}."""
    entries = []
    index = 0
    for name, pins in columns:
        count = {}
        for net, _, _ in pins:
            count[net] = count.get(net, 0) + 1
            if lifts[index]:
                entries.append(f"{{{name} {net} {count[net]}}} {lifts[index]:g}")
            index += 1
    bottom = {net: BOTTOM_Y + lifts[index + offset] for offset, net in enumerate(BOTTOM)}
    lines = ["    variable lanes {" + " ".join(f"{net} {lanes[net]:g}" for net in nets) + "}",
             "    variable lifts {"]
    for start in range(0, len(entries), 4):
        lines.append("        " + " ".join(entries[start:start + 4]))
    lines.append("        " + " ".join(f"{net} {y:g}" for net, y in bottom.items()))
    lines.append("    }")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seed", type=int, default=14)
    parser.add_argument("--restarts", type=int, default=40)
    parser.add_argument("--check", action="store_true", help="fail if magic/bldrv.tcl holds other tables")
    args = parser.parse_args()
    columns, tracks = contacts()
    pins = [(net, x, y, True) for _, found in columns for net, x, y in found]
    pins += [(net, x, BOTTOM_Y, False) for net, x in BOTTOM.items()]
    plan = Plan(pins, tracks)
    cost, lanes, lifts = plan.search(args.seed, args.restarts)
    if cost >= 1:
        for clash in plan.clashes(lanes, lifts)[:10]:
            print(clash, file=sys.stderr)
        raise SystemExit(f"bldrv_lanes: no plan without clashes after {args.restarts} starts")
    text = tables(columns, lanes, lifts, plan.nets)
    if args.check:
        source = TCL.read_text()
        start = source.index("    variable lanes {")
        end = source.index("    }\n", source.index("    variable lifts {")) + len("    }\n")
        if source[start:end] != text:
            raise SystemExit("bldrv_lanes: magic/bldrv.tcl holds other tables; run scripts/bldrv_lanes.py")
        return
    sys.stdout.write(text)


if __name__ == "__main__":
    main()
