#!/usr/bin/env python3
import sys
from collections import namedtuple
from pathlib import Path

import read
import wrdata

# WRITE BENCH PATTERN AND SCHEDULE
ROWS = read.ROWS
COLUMNS = read.COLUMNS
WRITE_ROWS = (0, 15)
MEASURED_COLUMNS = (0, 15)
START_NS = 20.0         # first D and WE change
SETUP_NS = 40.0         # D and WE at 50% to WSEL rising at 50%
PULSE_NS = 200.0        # WSEL 50% to 50%
HOLD_NS = 20.0          # WSEL falling to WE falling
PERIOD_NS = 400.0
WINDOW_NS = 300.0       # from WSEL rising at 50%
EDGE_NS = 1.0
LEVEL = 0.9             # of VRETENT, on the rising storage node
FALL_LEVEL = 0.1        # of VRETENT, on the falling storage node
WAVES = "write_waves.txt"
MIN_POINTS = 20

# WRITE BENCH AT THE PATTERN'S SUPPLY
# At 0.6 V and VBOOST 1.1 V the slow corner in the cold writes in hundreds of ns, so WSEL stays
# high long enough for a write of 400 ns to be measured and the window runs past its fall.
PATTERN_SETUP_NS = 100.0
PATTERN_PULSE_NS = 450.0
PATTERN_WINDOW_NS = 550.0
PATTERN_PERIOD_NS = 700.0
PATTERN_WAVES = "write_pattern_waves.txt"

# BOOST BENCH SCHEDULE
BOOST_RAMP_NS = 100.0
RAMP_DELAY_NS = 60.0    # second boosted write's WE falling to the start of the ramp
RAMP_SETTLE_NS = 200.0  # end of the ramp to the first unboosted data change
# The unboosted window is about 1.5 times the unboosted write at tt and 27 C (778 ns). A write
# that stalls in it still gives the speedup as a lower bound.
UNBOOSTED_SETUP_NS = 200.0
UNBOOSTED_PULSE_NS = 1200.0
UNBOOSTED_WINDOW_NS = UNBOOSTED_PULSE_NS
UNBOOSTED_GAP_NS = 100.0  # WE falling to the next data change
BOOST_WAVES = "boost_waves.txt"

Write = namedtuple("Write", "row pattern data_ns rise_ns fall_ns we_fall_ns window_ns phase")


class WriteError(ValueError):
    pass


def pattern_bit(pattern, column):
    """Pattern 0 holds 1 in column 0 and 0 in column 15, pattern 1 is its inverse."""
    return (column + 1 + pattern) % 2


def initial_bit(row, column):
    return pattern_bit(1, column)


def planned(row, pattern, data_ns, phase="boosted", setup=SETUP_NS, pulse=PULSE_NS, window=WINDOW_NS):
    rise = data_ns + setup
    fall = rise + pulse
    return Write(row, pattern, data_ns, rise, fall, fall + HOLD_NS, window, phase)


def writes():
    """The four words of the write bench, each flipping the cells of its row."""
    order = [(row, pattern) for row in WRITE_ROWS for pattern in (0, 1)]
    return [planned(row, pattern, START_NS + index * PERIOD_NS) for index, (row, pattern) in enumerate(order)]


def pattern_writes():
    """The four words of the write bench with the long pulses of the pattern's supply."""
    order = [(row, pattern) for row in WRITE_ROWS for pattern in (0, 1)]
    return [planned(row, pattern, START_NS + index * PATTERN_PERIOD_NS, "pattern", PATTERN_SETUP_NS,
                    PATTERN_PULSE_NS, PATTERN_WINDOW_NS) for index, (row, pattern) in enumerate(order)]


def stop_ns(writes):
    last = max(writes, key=lambda write: write.rise_ns)
    return last.rise_ns + last.window_ns


def boosted_writes():
    return [planned(0, pattern, START_NS + index * PERIOD_NS) for index, pattern in enumerate((0, 1))]


def boost_ramp():
    """Start and end in ns of VBOOST falling to VSUPPLY between the two phases."""
    start = boosted_writes()[-1].we_fall_ns + RAMP_DELAY_NS
    return start, start + BOOST_RAMP_NS


def boost_writes():
    """Two boosted writes on row 0, then the same two words with VBOOST at VSUPPLY."""
    found = boosted_writes()
    data = boost_ramp()[1] + RAMP_SETTLE_NS
    for pattern in (0, 1):
        write = planned(0, pattern, data, "unboosted", UNBOOSTED_SETUP_NS, UNBOOSTED_PULSE_NS, UNBOOSTED_WINDOW_NS)
        found.append(write)
        data = write.we_fall_ns + UNBOOSTED_GAP_NS
    return found


def storage_nodes(row, column):
    return f"v(xdut.s{row}_{column})", f"v(xdut.sb{row}_{column})"


def wave_columns(rows=WRITE_ROWS):
    names = ["time"] + [f"v(wsel{row})" for row in rows] + ["v(vretent)", "v(vnon_retent)", "i(vret)"]
    for row in rows:
        for column in MEASURED_COLUMNS:
            names += storage_nodes(row, column)
    return names


def boost_wave_columns():
    return wave_columns((0,)) + ["v(vboost)"]


# WAVEFORM FILES

def read_waves(path, columns, schedule):
    """The run's waves, which must reach the end of the last write window."""
    waves = wrdata.read_waves(path, columns, MIN_POINTS, WriteError)
    end = stop_ns(schedule)
    if waves["time"][-1] < end - EDGE_NS:
        raise WriteError(f"{path}: the run ends at {waves['time'][-1]:.3f} ns, before the last window "
                         f"closes at {end:.3f} ns")
    return waves


def sample(time, wave, at):
    if at < time[0] or at > time[-1]:
        raise WriteError(f"no sample at {at:.3f} ns, the run covers {time[0]:.3f} to {time[-1]:.3f} ns")
    return read.sample(time, wave, at)


# ONE WRITE

def wsel_start(waves, write):
    """WSEL rising through half of VNON_RETENT inside its write, in ns."""
    name = f"v(wsel{write.row})"
    supply = waves["v(vnon_retent)"]
    offset = [select - level / 2 for select, level in zip(waves[name], supply)]
    for at, rising in wrdata.crossings(waves["time"], offset, 0.0):
        if rising and write.data_ns < at <= write.fall_ns and sample(waves["time"], supply, at) > 0:
            return at
    raise WriteError(f"{name} does not rise through half of VNON_RETENT between {write.data_ns:g} and "
                     f"{write.fall_ns:g} ns")


def judge(time, node, start, level, window, rising=True):
    """Time in ns from start to the node passing level in its direction, or the window and the
    reason it stalled."""
    now = sample(time, node, start)
    if (now >= level) if rising else (now <= level):
        return window, f"node already {'above' if rising else 'below'} the level as WSEL rises"
    for at, upwards in wrdata.crossings(time, node, level):
        if at > start + window:
            break
        if upwards == rising and at > start:
            return at - start, None
    return window, "no crossing inside the window"


def measure_writes(waves, schedule):
    """One result for each write and measured column.

    A write ends when the rising node has passed 90% and the falling node 10% of VRETENT,
    whichever comes later, and it counts only if the cell still holds the new value when the
    window closes, after WSEL has fallen.
    """
    time = waves["time"]
    results = []
    for index, write in enumerate(schedule):
        start = wsel_start(waves, write)
        vretent = sample(time, waves["v(vretent)"], start)
        high, low = LEVEL * vretent, FALL_LEVEL * vretent
        for column in MEASURED_COLUMNS:
            value = pattern_bit(write.pattern, column)
            q, qb = storage_nodes(write.row, column)
            node, other = (q, qb) if value else (qb, q)
            rise_ns, rise_reason = judge(time, waves[node], start, high, write.window_ns)
            fall_ns, fall_reason = judge(time, waves[other], start, low, write.window_ns, rising=False)
            ns, reason = max(rise_ns, fall_ns), rise_reason or (fall_reason and f"falling node: {fall_reason}")
            end = min(start + write.window_ns, time[-1])
            if reason is None and (sample(time, waves[node], end) < high or sample(time, waves[other], end) > low):
                ns, reason = write.window_ns, "the cell lost the new value after WSEL fell"
            results.append({"index": index, "write": write, "start": start, "column": column,
                            "value": value, "node": node, "rise_ns": rise_ns, "fall_ns": fall_ns,
                            "ns": ns, "reason": reason})
    return results


def reverse_charge(time, current, start, end):
    """Charge in pC and peak in uA of the current pushed back into VRETENT between start and end.

    The charge sums trapezoids of the current clipped at zero on the file's own points.
    """
    points = [(start, sample(time, current, start))]
    points += [(at, value) for at, value in zip(time, current) if start < at < end]
    points.append((end, sample(time, current, end)))
    charge = sum((later - earlier) * (max(first, 0.0) + max(second, 0.0)) / 2
                 for (earlier, first), (later, second) in zip(points, points[1:]))
    return charge * 1e3, max(value for _, value in points) * 1e6


# REPORT

def result_line(result, extra=""):
    write = result["write"]
    node = result["node"][7:-1].upper()
    line = (f"{write.phase} write {result['index']}: row {write.row} column {result['column']} writes "
            f"{result['value']} on {node} in {result['ns']:.2f} ns (rising {result['rise_ns']:.2f}, "
            f"falling {result['fall_ns']:.2f}){extra}")
    return line if result["reason"] is None else f"{line}  STALLED ({result['reason']})"


def worst(results):
    if not results:
        raise WriteError("no write was measured")
    return max(result["ns"] for result in results), sum(result["reason"] is not None for result in results)


def measure_write_folder(folder, schedule=None, name=WAVES):
    schedule = writes() if schedule is None else schedule
    waves = read_waves(Path(folder) / name, wave_columns(), schedule)
    results = measure_writes(waves, schedule)
    charges = []
    for index, write in enumerate(schedule):
        start = next(result["start"] for result in results if result["index"] == index)
        charges.append(reverse_charge(waves["time"], waves["i(vret)"], start, write.fall_ns + HOLD_NS))
    return results, charges


def write_report(results, charges):
    lines = [result_line(result) for result in results]
    lines += [f"write {index}: {charge:.3f} pC into VRETENT, peak {peak:.3f} uA"
              for index, (charge, peak) in enumerate(charges)]
    time_ns, stalled = worst(results)
    lines.append(f"time_ns = {time_ns:.3f}")
    lines.append(f"stalled = {stalled}")
    lines.append(f"vretent_pc = {max(charge for charge, _ in charges):.3f}")
    lines.append(f"vretent_peak_ua = {max(peak for _, peak in charges):.3f}")
    return lines


def measure_boost_folder(folder):
    schedule = boost_writes()
    waves = read_waves(Path(folder) / BOOST_WAVES, boost_wave_columns(), schedule)
    results = measure_writes(waves, schedule)
    for result in results:
        result["vboost"] = sample(waves["time"], waves["v(vboost)"], result["start"])
    return results


def boost_report(results):
    lines = [result_line(result, f", VBOOST {result['vboost']:.3f} V") for result in results]
    boosted_ns, boosted_stalled = worst([result for result in results if result["write"].phase == "boosted"])
    unboosted_ns, unboosted_stalled = worst([result for result in results
                                             if result["write"].phase == "unboosted"])
    if unboosted_stalled:
        lines.append("the unboosted write stalled, so the speedup is a lower bound")
    lines.append(f"boosted_ns = {boosted_ns:.3f}")
    lines.append(f"unboosted_ns = {unboosted_ns:.3f}")
    lines.append(f"unboosted_stalled = {unboosted_stalled}")
    lines.append(f"boosted_stalled = {boosted_stalled}")
    lines.append(f"speedup = {unboosted_ns / boosted_ns:.3f}")
    return lines


# POST SCRIPT

def run_folder(argv):
    """The run folder and the bench it holds: write, boost or pattern."""
    flags = [argument for argument in argv if argument.startswith("-")]
    rest = [argument for argument in argv if not argument.startswith("-")]
    if len(flags) > 1 or any(flag not in ("--boost", "--pattern") for flag in flags):
        raise WriteError("usage: write.py [--boost | --pattern] [FOLDER]")
    bench = flags[0][2:] if flags else "write"
    return wrdata.run_folder(rest, "write.py [--boost | --pattern]", WriteError), bench


def main(argv):
    folder, bench = run_folder(argv)
    if bench == "boost":
        lines = boost_report(measure_boost_folder(folder))
    elif bench == "pattern":
        lines = write_report(*measure_write_folder(folder, pattern_writes(), PATTERN_WAVES))
    else:
        lines = write_report(*measure_write_folder(folder))
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except WriteError as error:
        print(f"write.py: {error}", file=sys.stderr)
        sys.exit(1)
