import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sizing import spice

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "measure"))
import snm  # noqa: E402

TEMPERATURES = (-40, 27, 125)
HOLD_VDD = 0.5
HOLD_VBOOST = (0.5, 0.7)
HOLD_STEP = 0.005
SAMPLES = 40
SEEDS = {"tt": 101, "ss": 202, "ff": 303, "sf": 404, "fs": 505}


@dataclass(frozen=True)
class Core:
    pu: tuple = (2.0, 0.5)
    pd: tuple = (0.42, 4.0)
    ax: tuple = (0.42, 0.5)

    def label(self):
        return "PU {:g}/{:g} PD {:g}/{:g} AX {:g}/{:g}".format(*self.pu, *self.pd, *self.ax)


def half_cell(core, tag, vin, out, bitline):
    """One inverter of the core with its access device off on a discharged bitline."""
    return [
        spice.mos(f"pu{tag}", "pfet_g5v0d10v5", out, vin, "vret", "vboost", *core.pu),
        spice.mos(f"pd{tag}", "nfet_g5v0d10v5", out, vin, "0", "0", *core.pd),
        spice.mos(f"ax{tag}", "pfet_g5v0d10v5", out, "wwlb", bitline, "vboost", *core.ax),
    ]


# HOLD MARGIN

def hold_deck(core, corner, cells, seed, temperatures, vboosts, vdd=HOLD_VDD, step=HOLD_STEP):
    """Both terminals of every inverter forced, output current recorded on a grid.

    A free output node carries only femtoamperes here, and the DC sweep of a free node
    fails to converge in the steep part of the curve (ngspice then falls back to an
    unsettled transient operating point). The transfer curve is instead taken from the
    zero of the output current. Each cell has its own core devices, so under a mismatch
    corner both curves of a cell see the same draw.
    """
    lines = [spice.header("bit10t core hold butterfly", corner, seed)]
    lines.append(f"VRET vret 0 {vdd}")
    lines.append(f"VBOOST vboost 0 {vboosts[0]}")
    lines.append("EWWLB wwlb 0 vboost 0 1")
    lines.append("VIN vin 0 0")
    lines.append("VOUT vout 0 0")
    probes = ["v(vout)"]
    for cell in range(cells):
        for side in (1, 2):
            tag = f"{side}_{cell}"
            lines.append(f"VM{tag} vout o{tag} 0")
            lines += half_cell(core, tag, "vin", f"o{tag}", "0")
            probes.append(f"i(vm{tag})")
    body = []
    files = []
    for temperature in temperatures:
        body.append(f"option temp={temperature}")
        for vboost in vboosts:
            body.append(f"alter VBOOST dc={vboost}")
            # The output grid runs one step past both rails: a stored node sits within
            # microvolts of a rail, and its zero of current must lie inside the grid.
            body.append(f"dc VIN 0 {vdd + step / 2} {step} VOUT {-step} {vdd + 1.5 * step} {step}")
            name = f"hold_t{temperature}_vb{vboost:g}.txt"
            body.append(f"wrdata {name} {' '.join(probes)}")
            files.append((temperature, vboost, name))
    return "\n".join(lines) + "\n" + spice.control(body), files


def zero_contour(vin, vout, current):
    """Points (vin, vout) where the output current changes sign, found along both grid
    directions by linear interpolation of the current itself. Over one 5 mV step a
    weak-inversion current changes by well under a factor of e, so the straight line
    is close; a log-like compression would put every crossing near the middle of its
    step (up to half a step off, about 10 mV along a steep curve)."""
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    current = np.asarray(current, dtype=float)
    if current.shape != (len(vout), len(vin)):
        raise ValueError("current grid does not match its axes")
    if not np.all(np.isfinite(current)):
        raise ValueError("current grid has a non-finite value")
    level = current
    points = []
    for row, out in enumerate(vout):
        line = level[row]
        for index in np.nonzero(line[:-1] * line[1:] < 0)[0]:
            fraction = line[index] / (line[index] - line[index + 1])
            points.append((vin[index] + fraction * (vin[index + 1] - vin[index]), out))
    for column, inp in enumerate(vin):
        line = level[:, column]
        for index in np.nonzero(line[:-1] * line[1:] < 0)[0]:
            fraction = line[index] / (line[index] - line[index + 1])
            points.append((inp, vout[index] + fraction * (vout[index + 1] - vout[index])))
    if not points:
        raise ValueError("output current never changes sign")
    points = np.array(points)
    return points[:, 0], points[:, 1]


def grid_from_table(table, column, step):
    """Reshape a nested sweep (VIN inner, VOUT outer) into axes and a current grid."""
    vin = table["v-sweep"]
    vout = table["v(vout)"]
    count = int(np.sum(np.isclose(vout, vout[0], atol=step / 10)))
    if count < 3 or len(vin) % count:
        raise spice.SpiceError("nested sweep has an unexpected shape")
    rows = len(vin) // count
    vin_axis = vin[:count]
    vout_axis = vout[::count]
    if not (np.allclose(vin.reshape(rows, count), vin_axis)
            and np.allclose(vout.reshape(rows, count).T, vout_axis)):
        raise spice.SpiceError("nested sweep axes are not a regular grid")
    return vin_axis, vout_axis, table[column].reshape(rows, count)


def dedupe(q, qb):
    """One point per position across the Q = QB diagonal (mean of the others), because
    a contour taken along both grid directions repeats points."""
    q = np.asarray(q, dtype=float)
    qb = np.asarray(qb, dtype=float)
    if len(q) != len(qb) or len(q) < 3:
        raise ValueError("butterfly curve needs at least three points")
    if not (np.all(np.isfinite(q)) and np.all(np.isfinite(qb))):
        raise ValueError("butterfly curve has a non-finite value")
    across, inverse = np.unique(np.round(q - qb, 9), return_inverse=True)
    along = np.bincount(inverse, weights=q + qb) / np.bincount(inverse)
    return list((along + across) / 2), list((along - across) / 2)


def snm_from_curves(one_q, one_qb, two_q, two_qb):
    """Hold SNM (V) of two curves given as points in the (Q, QB) plane: the first with QB
    forced (Q read), the second with Q forced (QB read). The lobes and the largest
    squares are those of the sign-off bench's measure, measure/snm.py."""
    q_of_qb, qb = dedupe(one_q, one_qb)
    q, qb_of_q = dedupe(two_q, two_qb)
    return snm.butterfly_snm(q, qb_of_q, qb, q_of_qb)


def butterfly_snm(vin, q_of_qb, qb_of_q):
    """SNM (V) from two transfer curves on one input axis: Q with QB forced to vin, and
    QB with Q forced to vin."""
    vin = np.asarray(vin, dtype=float)
    if not (len(vin) == len(q_of_qb) == len(qb_of_q)):
        raise ValueError("butterfly curves need equal lengths")
    return snm_from_curves(q_of_qb, vin, vin, qb_of_q)


def cell_snm(table, cell, step):
    vin, vout, current = grid_from_table(table, f"i(vm1_{cell})", step)
    forced_qb, q = zero_contour(vin, vout, current)
    vin, vout, current = grid_from_table(table, f"i(vm2_{cell})", step)
    forced_q, qb = zero_contour(vin, vout, current)
    return snm_from_curves(q, forced_qb, forced_q, qb)


def hold_margins(core, run, corners=spice.CORNERS, samples=0, temperatures=TEMPERATURES,
                 vboosts=HOLD_VBOOST):
    """SNM in mV for each corner, temperature and VBOOST: one nominal value, or a list of
    samples under the corner's mismatch models with fixed seeds."""
    folder = spice.run_folder(run)
    jobs = []
    plans = []
    for corner in corners:
        model = f"{corner}_mm" if samples else corner
        cells = samples if samples else 1
        deck, files = hold_deck(core, model, cells, SEEDS[corner] if samples else None,
                                temperatures, vboosts)
        jobs.append((folder / corner, deck))
        plans.append((folder / corner, corner, cells, files))
    spice.run_many(jobs)
    margins = {}
    for place, corner, cells, files in plans:
        for temperature, vboost, name in files:
            columns = ["v-sweep", "v(vout)"]
            columns += [f"i(vm{side}_{cell})" for cell in range(cells) for side in (1, 2)]
            table = spice.read_table(place / name, columns)
            values = [1000 * cell_snm(table, cell, HOLD_STEP) for cell in range(cells)]
            margins[(corner, temperature, vboost)] = values if samples else values[0]
    return margins


# WRITE

def write_deck(core, corner, temperatures, vdd=0.8, vboost=1.3, pulse=100.0, edge=1.0,
               bitline_cap=0.0):
    """Write a 1 into Q of a cell that holds 0, bitlines driven by ideal sources."""
    lines = [spice.header("bit10t core write", corner)]
    lines.append(f"VRET vret 0 {vdd}")
    lines.append(f"VBOOST vboost 0 {vboost}")
    start = 5.0
    lines.append(f"VWWLB wwlb 0 PWL(0 {vboost} {start}n {vboost} {start + edge}n 0 "
                 f"{start + pulse}n 0 {start + pulse + edge}n {vboost})")
    lines.append(f"VBL bl 0 {vboost}")
    lines.append("VBLB blb 0 0")
    lines += half_cell(core, "1", "qb", "q", "bl")
    lines += half_cell(core, "2", "q", "qb", "blb")
    if bitline_cap:
        lines.append(f"Cq q 0 {bitline_cap}f")
    lines.append(f".ic v(q)=0 v(qb)={vdd}")
    stop = start + pulse + 50.0
    body = []
    files = []
    for temperature in temperatures:
        body.append(f"option temp={temperature}")
        body.append(f"tran 0.02n {stop}n uic")
        body.append("linearize")
        name = f"write_t{temperature}.txt"
        body.append(f"wrdata {name} v(wwlb) v(q) v(qb)")
        files.append((temperature, name))
    return "\n".join(lines) + "\n" + spice.control(body), files, start, pulse, stop


def write_time(table, start, pulse, vdd=0.8, vboost=1.3):
    """WWLB at 50% to the later of Q rising to 90% and QB falling to 10% of VRETENT, in
    ns; None if either never gets there inside the pulse or the cell falls back once the
    wordline closes."""
    time = table["time"] * 1e9
    begin = spice.crossing(time, table["v(wwlb)"], vboost / 2, False, start - 1)
    if begin is None:
        raise spice.SpiceError("wordline never falls")
    rise = spice.crossing(time, table["v(q)"], 0.9 * vdd, True, begin)
    fall = spice.crossing(time, table["v(qb)"], 0.1 * vdd, False, begin)
    if rise is None or fall is None:
        return None
    done = max(rise, fall)
    if done > start + pulse:
        return None
    if table["v(q)"][-1] < 0.9 * vdd or table["v(qb)"][-1] > 0.1 * vdd:
        return None
    return done - begin


def write_times(core, run, corners=spice.CORNERS, temperatures=TEMPERATURES, vboost=1.3):
    folder = spice.run_folder(run)
    jobs = []
    plans = []
    for corner in corners:
        deck, files, start, pulse, _ = write_deck(core, corner, temperatures, vboost=vboost)
        jobs.append((folder / corner, deck))
        plans.append((folder / corner, corner, files, start, pulse))
    spice.run_many(jobs)
    times = {}
    for place, corner, files, start, pulse in plans:
        for temperature, name in files:
            table = spice.read_table(place / name, ["time", "v(wwlb)", "v(q)", "v(qb)"])
            times[(corner, temperature)] = write_time(table, start, pulse, vboost=vboost)
    return times


def main(argv=None):
    parser = argparse.ArgumentParser(description="bit10t core hold margin and write time")
    parser.add_argument("--pu", type=float, nargs=2, default=[2.0, 0.5])
    parser.add_argument("--pd", type=float, nargs=2, default=[0.42, 4.0])
    parser.add_argument("--ax", type=float, nargs=2, default=[0.42, 0.5])
    parser.add_argument("--samples", type=int, default=0)
    parser.add_argument("--run", default="core")
    args = parser.parse_args(argv)
    core = Core(tuple(args.pu), tuple(args.pd), tuple(args.ax))
    margins = hold_margins(core, args.run + "_hold", samples=args.samples)
    print(core.label())
    for key, value in margins.items():
        if args.samples:
            print(f"hold {key}: min {min(value):.1f} mean {np.mean(value):.1f} mV")
        else:
            print(f"hold {key}: {value:.1f} mV")
    times = write_times(core, args.run + "_write")
    for key, value in times.items():
        print(f"write {key}: {'no write' if value is None else format(value, '.2f') + ' ns'}")


if __name__ == "__main__":
    main()
