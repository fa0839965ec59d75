#!/usr/bin/env python3
import bisect
import math
import os
import sys
from pathlib import Path

FORCED_Q = "butterfly_q.txt"    # Q swept, QB read
FORCED_QB = "butterfly_qb.txt"  # QB swept, Q read
MIN_POINTS = 21
TOUCH_V = 1e-6                  # curves closer than this count as touching
FORCED_V = 1e-3                 # largest distance of a forced node from its sweep
RAIL_V = 1e-3                   # how far past its sweep a curve is carried on


class CurveError(ValueError):
    pass


# CURVE FILES

def read_curve(path, columns=("v-sweep", "v(q)", "v(qb)")):
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise CurveError(f"{path}: empty")

    names = [name.lower() for name in lines[0]]
    for column in columns:
        if column not in names:
            raise CurveError(f"{path}: no column '{column}' in header '{' '.join(lines[0])}'")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise CurveError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise CurveError(f"{path}:{number}: not a number in '{' '.join(fields)}'") from None
        if not all(math.isfinite(value) for value in values):
            raise CurveError(f"{path}:{number}: value that is not finite")
        rows.append(values)
    if len(rows) < MIN_POINTS:
        raise CurveError(f"{path}: {len(rows)} points, at least {MIN_POINTS} needed")

    return {name: [row[names.index(name)] for row in rows] for name in columns}


# BUTTERFLY

def rotate(x, y):
    """A curve in the frame turned by 45 degrees, as (u, v) with u rising."""
    if len(x) != len(y) or len(x) < 2:
        raise CurveError("a curve needs two equal columns of at least two points")
    points = sorted(((a - b) / math.sqrt(2), (a + b) / math.sqrt(2)) for a, b in zip(x, y))
    u = [point[0] for point in points]
    if any(later <= earlier for earlier, later in zip(u, u[1:])):
        raise CurveError("a transfer curve rises at 45 degrees or steeper, so it is no inverter")
    return u, [point[1] for point in points]


def interpolate(u, v, at):
    index = min(max(bisect.bisect_right(u, at), 1), len(u) - 1)
    fraction = (at - u[index - 1]) / (u[index] - u[index - 1])
    return v[index - 1] + fraction * (v[index] - v[index - 1])


def extend(forced, read):
    """The curve carried on along its end segments to RAIL_V beyond both ends of its sweep.

    A stored node can sit a few microvolts outside the supply, on leakage from
    the VBOOST well, so the stable point that closes a lobe at a rail may lie
    just past the end of the swept range.
    """
    points = sorted(zip(forced, read))
    if len(points) < 2 or points[0][0] == points[1][0] or points[-2][0] == points[-1][0]:
        raise CurveError("a curve needs distinct sweep values at both ends")
    (f0, r0), (f1, r1) = points[0], points[1]
    (g1, s1), (g0, s0) = points[-2], points[-1]
    first = (f0 - RAIL_V, r0 - (r1 - r0) / (f1 - f0) * RAIL_V)
    last = (g0 + RAIL_V, s0 + (s0 - s1) / (g0 - g1) * RAIL_V)
    points = [first] + points + [last]
    return [point[0] for point in points], [point[1] for point in points]


def lobes(q, qb_of_q, qb, q_of_qb):
    """Side of the largest square in each lobe, in volts, as (Q low, Q high).

    The first curve is QB read while Q is swept, the second Q read while QB
    is swept. A lobe that the curves do not enclose is None.
    """
    q, qb_of_q = extend(q, qb_of_q)
    qb, q_of_qb = extend(qb, q_of_qb)
    u_a, v_a = rotate(q, qb_of_q)
    u_b, v_b = rotate(q_of_qb, qb)

    start, stop = max(u_a[0], u_b[0]), min(u_a[-1], u_b[-1])
    if start >= stop:
        raise CurveError("the two curves do not overlap")
    grid = sorted({u for u in u_a + u_b if start <= u <= stop})
    gap = [interpolate(u_a, v_a, u) - interpolate(u_b, v_b, u) for u in grid]

    # A lobe is a run of one sign with a crossing or a touch at both ends.
    # A run that reaches the end of the grid, past the rail, is open.
    sign = [1 if d > TOUCH_V else -1 if d < -TOUCH_V else 0 for d in gap]
    found = {1: None, -1: None}
    first = 0
    while first < len(sign):
        last = first
        while last + 1 < len(sign) and sign[last + 1] == sign[first]:
            last += 1
        if sign[first] != 0 and first > 0 and last < len(sign) - 1:
            side = max(abs(d) for d in gap[first:last + 1]) / math.sqrt(2)
            if found[sign[first]] is None or side > found[sign[first]]:
                found[sign[first]] = side
        first = last + 1
    return found[1], found[-1]


def smaller_lobe(q_low, q_high):
    """Seevinck's hold SNM, or 0 where the curves enclose fewer than two lobes."""
    if q_low is None or q_high is None:
        return 0.0
    return min(q_low, q_high)


def butterfly_snm(q, qb_of_q, qb, q_of_qb):
    return smaller_lobe(*lobes(q, qb_of_q, qb, q_of_qb))


# POST SCRIPT

def curve_files(argv):
    if len(argv) == 2:
        return Path(argv[0]), Path(argv[1])
    if len(argv) > 2:
        raise CurveError("usage: snm.py [FOLDER | FORCED_Q FORCED_QB]")
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise CurveError("give the run folder or the two curve files, or set SIGNOFF_DIR")
    return Path(folder) / FORCED_Q, Path(folder) / FORCED_QB


def check_forced(curve, node, path):
    worst = max(abs(value - sweep) for value, sweep in zip(curve[node], curve["v-sweep"]))
    if worst > FORCED_V:
        raise CurveError(f"{path}: {node} is {worst * 1e3:.1f} mV off the sweep, so it was not forced")


def file_lobes(forced_q, forced_qb):
    """Both lobes from the two curve files of a hold testbench run."""
    first = read_curve(forced_q)
    second = read_curve(forced_qb)
    check_forced(first, "v(q)", forced_q)
    check_forced(second, "v(qb)", forced_qb)
    return lobes(first["v(q)"], first["v(qb)"], second["v(qb)"], second["v(q)"])


def main(argv):
    q_low, q_high = file_lobes(*curve_files(argv))

    def text(side):
        return "none" if side is None else f"{side * 1e3:.2f} mV"
    print(f"butterfly lobes: Q low {text(q_low)}, Q high {text(q_high)}")
    if q_low is None or q_high is None:
        print("the curves enclose fewer than two lobes, so the cell is not bistable")
    print(f"snm_mv = {smaller_lobe(q_low, q_high) * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except CurveError as error:
        print(f"snm.py: {error}", file=sys.stderr)
        sys.exit(1)
