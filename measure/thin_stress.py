#!/usr/bin/env python3
import re
import sys
from pathlib import Path

import wrdata

# A thin-oxide device of the kit may see at most this much between any two of its terminals.
LIMIT_V = 1.8
THIN = re.compile(r"^sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?$")
KIT = re.compile(r"^sky130_fd_pr__")
GROUND = {"0", "gnd"}
MIN_POINTS = 20


class StressError(ValueError):
    pass


# NETLISTS

def logical_lines(text):
    """Lines of a SPICE netlist with continuations joined, comments and blanks dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise StressError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def split_instance(fields):
    """Nodes and subcircuit name of an X line: the name is the last field before the parameters."""
    plain = []
    for field in fields[1:]:
        if "=" in field:
            break
        plain.append(field)
    if len(plain) < 2:
        raise StressError(f"instance line too short: {' '.join(fields)}")
    return [node.lower() for node in plain[:-1]], plain[-1].lower()


def read_subckts(text):
    """Each .subckt as its ports and its X lines."""
    subckts, current = {}, None
    for line in logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise StressError(f".subckt {fields[1]} opens inside .subckt {current}")
            current = fields[1].lower()
            subckts[current] = {"ports": [port.lower() for port in fields[2:] if "=" not in port], "lines": []}
        elif keyword == ".ends":
            if current is None:
                raise StressError(".ends without .subckt")
            current = None
        elif current is not None and keyword.startswith("x"):
            subckts[current]["lines"].append(fields)
    if current is not None:
        raise StressError(f".subckt {current} is never closed")
    return subckts


def flatten(top_fields, subckts):
    """Every kit device below the top instances, as (path, model, [d, g, s, b] vector names)."""
    devices = []

    def expand(fields, prefix, mapping):
        nodes, name = split_instance(fields)
        path = f"{prefix}{fields[0].lower()}"
        if KIT.match(name):
            if len(nodes) != 4:
                raise StressError(f"{path}: {len(nodes)} terminals on a kit device, 4 expected")
            devices.append((path, name, [mapping(node) for node in nodes]))
            return
        if name not in subckts:
            raise StressError(f"{path}: no subcircuit {name}")
        ports = subckts[name]["ports"]
        if len(nodes) != len(ports):
            raise StressError(f"{path}: {len(nodes)} nodes for the {len(ports)} ports of {name}")
        bound = dict(zip(ports, [mapping(node) for node in nodes]))

        def inner(node, bound=bound, path=path):
            return bound.get(node, f"{path}.{node}")

        for line in subckts[name]["lines"]:
            expand(line, path + ".", inner)

    for fields in top_fields:
        expand(fields, "", lambda node: node)
    return devices


def top_instances(deck, subckts):
    """The deck's own X lines that place a subcircuit of the cells."""
    found = []
    for line in logical_lines(deck):
        fields = line.split()
        if fields[0].lower().startswith("x") and split_instance(fields)[1] in subckts:
            found.append(fields)
    if not found:
        raise StressError("the deck places no cell")
    return found


# STRESS

def worst(devices, waves):
    """Largest voltage between two terminals of a thin device, as (volts, device, pair, ns)."""
    thin = [device for device in devices if THIN.match(device[1])]
    if not thin:
        raise StressError("no thin-oxide device in the netlist")
    time = waves["time"]
    result = None
    for path, _, terminals in thin:
        columns = []
        for node in terminals:
            if node in GROUND:
                columns.append([0.0] * len(time))
            elif f"v({node})" in waves:
                columns.append(waves[f"v({node})"])
            elif node in waves:
                columns.append(waves[node])
            else:
                raise StressError(f"{path}: no waveform of its node {node}")
        for first in range(4):
            for second in range(first + 1, 4):
                gaps = [abs(a - b) for a, b in zip(columns[first], columns[second])]
                index = max(range(len(gaps)), key=gaps.__getitem__)
                if result is None or gaps[index] > result[0]:
                    result = (gaps[index], path, ("dgsb"[first], "dgsb"[second]), time[index])
    return result


def read_all(path):
    """A wrdata file of every vector, keyed by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise StressError(f"{path}: no such file")
    header = path.read_text().split("\n", 1)[0].split()
    names = [name.lower() for name in header]
    if not names or names[0] != "time":
        raise StressError(f"{path}: the first column is not time")
    waves = wrdata.read_waves(path, sorted(set(names)), MIN_POINTS, StressError)
    return waves


def measure_folder(folder, waves_file):
    folder = Path(folder)
    for name in ("run.sp", "cells.spice"):
        if not (folder / name).is_file():
            raise StressError(f"{folder / name}: no such file")
    subckts = read_subckts((folder / "cells.spice").read_text())
    devices = flatten(top_instances((folder / "run.sp").read_text(), subckts), subckts)
    return worst(devices, read_all(folder / waves_file))


def report(result):
    volts, path, pair, at = result
    flag = "" if volts <= LIMIT_V else f"  OVER the {LIMIT_V} V of a thin-oxide device"
    return [f"thin-oxide stress: {volts:.4f} V between {pair[0]} and {pair[1]} of {path} at {at:.1f} ns{flag}",
            f"thin_v = {volts:.4f}"]


def folder_lines(folder, waves_file, error=StressError):
    """The report lines of a bench's stress run, for a post script that raises its own error."""
    try:
        return report(measure_folder(folder, waves_file))
    except StressError as problem:
        raise error(str(problem)) from None


def main(argv):
    if len(argv) not in (1, 2):
        raise StressError("usage: thin_stress.py WAVES [FOLDER]")
    folder = wrdata.run_folder(argv[1:], "thin_stress.py WAVES [FOLDER]", StressError)
    print("\n".join(report(measure_folder(folder, argv[0]))))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except StressError as error:
        print(f"thin_stress.py: {error}", file=sys.stderr)
        sys.exit(1)
