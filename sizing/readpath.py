import argparse
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sizing import spice

CELL_HEIGHT = 3.21  # um, drawn bit10t pitch along a column (make layout)
CELL_WIDTH = 10.81  # um, drawn bit10t pitch along a row
WIRE_CAP = 0.2  # fF/um, met1/met2 at minimum width and spacing with crossing lines
COLUMNS = 16
LOCAL_ROWS = 8
Q_LOAD = 10.0  # fF, output pin and controller input


@dataclass(frozen=True)
class Device:
    kind: str
    w: float
    l: float


@dataclass(frozen=True)
class Inverter:
    n: Device
    p: Device


@dataclass(frozen=True)
class ReadPath:
    port_n: Device = Device("nfet_01v8_lvt", 0.5, 0.15)
    port_p: Device = Device("pfet_01v8_lvt", 1.0, 0.35)
    cascade_n: Device = Device("nfet_01v8_lvt", 2.0, 0.15)
    cascade_p: Device = Device("pfet_01v8_lvt", 2.0, 0.35)
    driver: Inverter = Inverter(Device("nfet_01v8_lvt", 2.0, 0.15), Device("pfet_01v8_lvt", 4.0, 0.35))
    output: Inverter = Inverter(Device("nfet_01v8_lvt", 1.0, 0.15), Device("pfet_01v8_lvt", 0.42, 0.35))
    keeper: Inverter = Inverter(Device("nfet_01v8", 0.42, 2.0), Device("pfet_01v8", 0.42, 2.0))
    local_wire: float = None  # fF; None takes the wire of the drawn pitch
    global_wire: float = None
    row_wire: float = None

    def __post_init__(self):
        for name, value in wire_caps(CELL_WIDTH, CELL_HEIGHT).items():
            if getattr(self, name) is None:
                object.__setattr__(self, name, value)

    def label(self):
        return (f"port {self.port_p.kind} {self.port_p.w:g}/{self.port_p.l:g} "
                f"{self.port_n.kind} {self.port_n.w:g}/{self.port_n.l:g}")


def wire_caps(width, height):
    """Wire capacitance in fF of the local and global read bitlines and a row, for a
    cell pitch in um: eight or sixteen cells along a column and 16 along a row, with
    the stubs to the cascade, the output stage and the row driver."""
    if width <= 0 or height <= 0:
        raise ValueError(f"cell pitch must be positive, got {width} x {height} um")
    return {
        "local_wire": WIRE_CAP * (LOCAL_ROWS * height + 5.0),
        "global_wire": WIRE_CAP * (2 * LOCAL_ROWS * height + 20.0),
        "row_wire": WIRE_CAP * (COLUMNS * width + 10.0),
    }


def at_pitch(path, width, height):
    return replace(path, **wire_caps(width, height))


class Netlist:
    def __init__(self):
        self.lines = []

    def mos(self, name, device, drain, gate, source, body):
        self.lines.append(spice.mos(name, device.kind, drain, gate, source, body, device.w, device.l))

    def inverter(self, name, cell, a, y):
        self.mos(name + "n", cell.n, y, a, "vss", "vss")
        self.mos(name + "p", cell.p, y, a, "vnr", "vnr")

    def tristate(self, name, n, p, a, en, enb, y):
        """Stack VNR - P(a) - P(enb) - y - N(en) - N(a) - VSS."""
        self.mos(name + "p2", p, name + "_np", a, "vnr", "vnr")
        self.mos(name + "p1", p, y, enb, name + "_np", "vnr")
        self.mos(name + "n2", n, y, en, name + "_nn", "vss")
        self.mos(name + "n1", n, name + "_nn", a, "vss", "vss")

    def nor(self, name, inputs, y, n, p):
        node = "vnr"
        for index, a in enumerate(inputs):
            nxt = y if index == len(inputs) - 1 else f"{name}_p{index}"
            self.mos(f"{name}p{index}", p, nxt, a, node, "vnr")
            self.mos(f"{name}n{index}", n, y, a, "vss", "vss")
            node = nxt

    def nand(self, name, inputs, y, n, p):
        node = "vss"
        for index, a in enumerate(inputs):
            nxt = y if index == len(inputs) - 1 else f"{name}_n{index}"
            self.mos(f"{name}n{index}", n, nxt, a, node, "vss")
            self.mos(f"{name}p{index}", p, y, a, "vnr", "vnr")
            node = nxt

    def cap(self, name, node, femto):
        self.lines.append(f"C{name} {node} 0 {femto:.4g}f")


def schedule(window, gap=20.0, edge=0.5):
    """Three reads: row a (0), row b (1, measured), row a (0, measured). Times in ns."""
    start = 5.0
    reads = []
    for index, row in enumerate("aba"):
        rise = start + index * (window + gap)
        reads.append((row, rise, rise + window))
    return reads, edge, reads[-1][2] + gap


def pwl(points):
    return "PWL(" + " ".join(f"{t:.4g}n {v:.4g}" for t, v in points) + ")"


def deck(path, corner, temperature, vdd=0.8, window=200.0):
    reads, edge, stop = schedule(window)
    net = Netlist()
    lines = [spice.header("read path, schematic estimate", corner)]
    lines.append(f".temp {temperature}")
    lines.append(f"VNR vnr 0 {vdd}")
    lines.append("VSS vss 0 0")

    # row selects
    for row in "ab":
        points = [(0, 0)]
        for name, rise, fall in reads:
            if name == row:
                points += [(rise, 0), (rise + edge, vdd), (fall, vdd), (fall + edge, 0)]
        lines.append(f"VRSEL_{row} rsel_{row} 0 {pwl(points)}")

    # stored data: row a holds 0, row b holds 1, the other six rows of the group and the
    # idle group hold the complement of the value being read
    lines.append(f"VQB_a qb_a 0 {vdd}")
    lines.append("VQB_b qb_b 0 0")
    points = [(0, 0)]
    level = 0
    for name, rise, fall in reads:
        wanted = vdd if name == "b" else 0.0
        if wanted != level:
            points += [(rise - 10, level), (rise - 10 + edge, wanted)]
            level = wanted
    lines.append(f"VQB_x qb_x 0 {pwl(points)}")
    lines.append("EIDLE rbl_idle 0 vnr qb_x 1")

    # row drivers and row loads
    for row in "ab":
        net.inverter(f"drv{row}1", path.driver, f"rsel_{row}", f"rwlb_{row}")
        net.inverter(f"drv{row}2", path.driver, f"rwlb_{row}", f"rwl_{row}")
        net.cap(f"rwl_{row}", f"rwl_{row}", path.row_wire)
        net.cap(f"rwlb_{row}", f"rwlb_{row}", path.row_wire)
        net.tristate(f"port{row}", path.port_n, path.port_p, f"qb_{row}", f"rwl_{row}", f"rwlb_{row}",
                     "rbl")
        for column in range(1, COLUMNS):
            y = f"rbl_{row}{column}"
            net.tristate(f"load{row}{column}", path.port_n, path.port_p, f"qb_{row}",
                         f"rwl_{row}", f"rwlb_{row}", y)
            net.cap(f"{row}{column}", y, path.local_wire)

    # unselected ports on the local bitline
    for index in range(LOCAL_ROWS - 2):
        net.tristate(f"idle{index}", path.port_n, path.port_p, "qb_x", "vss", "vnr", "rbl")
    net.cap("rbl", "rbl", path.local_wire)

    # group select, one-hot OR of the eight row selects
    net.nor("gnor", ["rsel_a", "rsel_b", "vss", "vss"], "gsel_b", path.driver.n,
            replace(path.driver.p, w=2 * path.driver.p.w))
    net.nand("gnand", ["gsel_b", "vnr"], "gen", path.driver.n, path.driver.p)
    net.inverter("ginv", path.driver, "gen", "genb")
    net.cap("gen", "gen", path.row_wire)
    net.cap("genb", "genb", path.row_wire)
    for column in range(1, COLUMNS):
        net.tristate(f"cload{column}", path.cascade_n, path.cascade_p, "vss", "gen", "genb",
                     f"grbl_{column}")

    # cascade, idle cascade, keeper and output
    net.tristate("casc", path.cascade_n, path.cascade_p, "rbl", "gen", "genb", "grbl")
    net.tristate("cidle", path.cascade_n, path.cascade_p, "rbl_idle", "vss", "vnr", "grbl")
    net.cap("grbl", "grbl", path.global_wire)
    net.inverter("out", path.output, "grbl", "q")
    net.inverter("keep", path.keeper, "q", "grbl")
    net.cap("q", "q", Q_LOAD)

    lines += net.lines
    lines.append(".nodeset v(rbl)=0 v(grbl)={0} v(q)=0".format(vdd))
    probes = "v(rsel_a) v(rsel_b) v(rwl_a) v(rwlb_a) v(rwl_b) v(rwlb_b) v(gen) v(genb) v(rbl) v(grbl) v(q)"
    body = [f"tran 0.05n {stop:.4g}n", "linearize", f"wrdata read.txt {probes}"]
    return "\n".join(lines) + "\n" + spice.control(body), reads


STAGES = ("driver", "port", "cascade", "output")


def sample(time, wave, at):
    return float(np.interp(at, time, wave))


def measure(folder, reads, vdd=0.8):
    """Access time and stage delays (ns) of the two measured reads.

    A read that does not reach the output inside its window is reported as the window
    length with complete=False, so a failing size keeps a number.
    """
    table = spice.read_table(Path(folder) / "read.txt",
                             ["time", "v(rsel_a)", "v(rbl)", "v(grbl)", "v(q)"])
    time = table["time"] * 1e9
    half = vdd / 2
    results = []
    for row, rise, fall in reads[1:]:
        value = 1 if row == "b" else 0
        start = spice.crossing(time, table[f"v(rsel_{row})"], half, True, rise - 1)
        if start is None:
            raise spice.SpiceError(f"row select {row} never rises")
        enable = f"v(rwlb_{row})" if value else f"v(rwl_{row})"
        opposite = (sample(time, table["v(q)"], start) > half) != bool(value)
        nodes = [(enable, not value), ("v(rbl)", bool(value)), ("v(grbl)", not value),
                 ("v(q)", bool(value))]
        marks = []
        last = start
        for node, rising in nodes:
            # a floating bitline can drift to the new value before its read starts
            if last is not None and (sample(time, table[node], start) > half) == rising:
                mark = last
            else:
                mark = spice.crossing(time, table[node], half, rising, start)
            marks.append(mark)
            last = mark
        settled = sample(time, table["v(q)"], fall) > half
        if settled != bool(value) or not opposite:
            marks[-1] = None
        complete = all(mark is not None and mark <= fall for mark in marks)
        stages = {}
        last = start
        for stage, mark in zip(STAGES, marks):
            stages[stage] = None if mark is None else mark - last
            last = mark if mark is not None else last
        access = marks[-1] - start if complete else fall - rise
        results.append({"value": value, "access": access, "complete": complete, "stages": stages})
    return results


def simulate(jobs, run):
    """jobs: list of (name, ReadPath, corner, temperature, window)."""
    folder = spice.run_folder(run)
    prepared = []
    for name, path, corner, temperature, window in jobs:
        text, reads = deck(path, corner, temperature, window=window)
        prepared.append((folder / name, text, reads))
    spice.run_many([(place, text) for place, text, _ in prepared])
    return [measure(place, reads) for place, _, reads in prepared]


def trip_deck(path, corner, temperature, vdd=0.8, step=0.001):
    """The enabled cascade alone, its input swept from 0 to VDD."""
    net = Netlist()
    lines = [spice.header("cascade trip point", corner), f".temp {temperature}",
             f"VNR vnr 0 {vdd}", "VSS vss 0 0", "VA a 0 0"]
    net.tristate("casc", path.cascade_n, path.cascade_p, "a", "vnr", "vss", "y")
    lines += net.lines
    body = [f"dc VA 0 {vdd + step / 2} {step}", "wrdata trip.txt v(y)"]
    return "\n".join(lines) + "\n" + spice.control(body)


def trip_point(table):
    """Input voltage (V) at which the inverting output equals the input."""
    vin = table["v-sweep"]
    gap = table["v(y)"] - vin
    point = spice.crossing(vin, gap, 0.0, False)
    if point is None:
        raise spice.SpiceError("the cascade output never crosses its input")
    return point


def trip_points(path, points, run):
    """Cascade trip point in V for each (corner, temperature)."""
    folder = spice.run_folder(run)
    jobs = [(folder / f"{corner}_{temperature}", trip_deck(path, corner, temperature))
            for corner, temperature in points]
    spice.run_many(jobs)
    return {point: trip_point(spice.read_table(place / "trip.txt", ["v-sweep", "v(y)"]))
            for point, (place, _) in zip(points, jobs)}


def worst(results):
    slowest = max(results, key=lambda result: (not result["complete"], result["access"]))
    return slowest


def report_line(name, results):
    parts = []
    for result in results:
        stages = " ".join(f"{stage} {'-' if value is None else format(value, '.2f')}"
                          for stage, value in result["stages"].items())
        flag = "" if result["complete"] else " (not complete, window length)"
        parts.append(f"read {result['value']}: {result['access']:.2f} ns{flag} [{stages}]")
    return f"{name}: " + "; ".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(description="read path transient")
    parser.add_argument("--run", default="readpath")
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--temp", type=float, default=-40)
    parser.add_argument("--window", type=float, default=200.0)
    args = parser.parse_args(argv)
    path = ReadPath()
    results = simulate([("base", path, args.corner, args.temp, args.window)], args.run)
    print(report_line(path.label(), results[0]))


if __name__ == "__main__":
    main()
