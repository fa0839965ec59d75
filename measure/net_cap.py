#!/usr/bin/env python3
"""Wiring capacitance of nets in an extracted netlist.

usage: net_cap.py NETLIST NET [NET ...]

Sums the capacitors that Magic's extraction writes (C lines) with one end on the net,
to every other node, and prints one line a net in fF, then the largest. Device
capacitance (gates, junctions) is not in these lines and is not counted. A net that no
capacitor touches, or a C line that can't be read, fails.
"""
import sys
from pathlib import Path

from thin_stress import StressError, logical_lines

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}


class CapError(ValueError):
    pass


def farads(text):
    value = text.lower().rstrip("f") if text.lower().endswith("ff") else text.lower()
    try:
        if value and value[-1] in SCALE:
            return float(value[:-1]) * SCALE[value[-1]]
        return float(value)
    except ValueError:
        raise CapError(f"unreadable capacitance {text!r}") from None


def wiring(text, nets):
    """Capacitance in fF touching each of the nets, case-insensitive as SPICE is."""
    wanted = {net.lower(): net for net in nets}
    found = {net: 0.0 for net in nets}
    touched = set()
    try:
        lines = logical_lines(text)
    except StressError as error:
        raise CapError(str(error)) from None
    for line in lines:
        if not line[0] in "Cc":
            continue
        fields = line.split()
        if len(fields) < 4:
            raise CapError(f"a capacitor line with too few fields: {line!r}")
        value = farads(fields[3]) * 1e15
        if value < 0:
            raise CapError(f"a negative capacitor: {line!r}")
        ends = {fields[1].lower(), fields[2].lower()}
        for end in ends:
            if end in wanted:
                found[wanted[end]] += value
                touched.add(wanted[end])
    missing = [net for net in nets if net not in touched]
    if missing:
        raise CapError(f"no capacitor touches {', '.join(missing)}")
    return found


def main(argv):
    if len(argv) < 3:
        sys.stderr.write("usage: net_cap.py NETLIST NET [NET ...]\n")
        return 2
    path = Path(argv[1])
    try:
        found = wiring(path.read_text(), argv[2:])
    except OSError as error:
        sys.stderr.write(f"net_cap.py: {error}\n")
        return 1
    except CapError as error:
        sys.stderr.write(f"net_cap.py: {path}: {error}\n")
        return 1
    for net, value in found.items():
        print(f"{net} {value:.2f} fF")
    worst = max(found, key=found.get)
    print(f"largest {worst} {found[worst]:.2f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
