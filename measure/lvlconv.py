#!/usr/bin/env python3
import sys
from pathlib import Path

import wrdata

# BENCH SCHEDULE
RISE_NS = 20.0          # A rising through 50%
FALL_NS = 320.0         # A falling through 50%
WINDOW_NS = 300.0       # each edge's window, A 50% to the next edge
SETTLE_NS = 1.0         # levels are read this long before a window ends
COLUMNS = ["time", "v(a)", "v(y)", "v(yb)", "v(vboost)", "v(vnon_retent)"]
SWITCHING = (("lvlconv_active.txt", ""), ("lvlconv_unboosted.txt", "unboosted_"))
UNPOWERED = ("lvlconv_off_active.txt", "lvlconv_off_sleep.txt")
MIN_POINTS = 20


class MeasureError(ValueError):
    pass


# WAVEFORM FILES

def read_waves(path, columns=COLUMNS):
    return wrdata.read_waves(path, columns, MIN_POINTS, MeasureError)


crossings = wrdata.crossings


def sample(time, wave, at):
    return wrdata.sample(time, wave, at, MeasureError)


# SWITCHING RUNS

def input_edges(waves):
    """A's 50% crossings, which must be one rise and one fall near the schedule."""
    time = waves["time"]
    supply = sample(time, waves["v(vnon_retent)"], RISE_NS)
    if supply <= 0:
        raise MeasureError("VNON_RETENT is not powered in a switching run")
    edges = crossings(time, waves["v(a)"], supply / 2)
    if [rising for _, rising in edges] != [True, False]:
        raise MeasureError(f"A crosses 50% {len(edges)} times, a rise and a fall expected")
    for (at, _), planned in zip(edges, (RISE_NS, FALL_NS)):
        if abs(at - planned) > 1.0:
            raise MeasureError(f"A crosses 50% at {at:.2f} ns, the schedule has {planned:.2f} ns")
    return [at for at, _ in edges]


def judge_edge(time, wave, start, rising, boost):
    """Delay of Y from A at start, or the window with the edge flagged as stalled."""
    end = start + WINDOW_NS
    toward = [at for at, up in crossings(time, wave, boost / 2) if start < at <= end and up == rising]
    settled = sample(time, wave, end - SETTLE_NS) > boost / 2
    if toward and settled == rising:
        return toward[-1] - start, True
    return WINDOW_NS, False


def measure_switching(waves):
    """delay_ns, high_mv and low_mv of one switching run, each the worst of both edges.

    The levels are distances from their rail, so an output past the rail counts too.
    """
    time = waves["time"]
    rise, fall = input_edges(waves)
    delays, highs, lows, stalled = [], [], [], 0
    for start, rising in ((rise, True), (fall, False)):
        boost = sample(time, waves["v(vboost)"], start)
        if boost <= 0:
            raise MeasureError("VBOOST is not powered in a switching run")
        delay, complete = judge_edge(time, waves["v(y)"], start, rising, boost)
        delays.append(delay)
        stalled += not complete
        at = start + WINDOW_NS - SETTLE_NS
        high, low = ("v(y)", "v(yb)") if rising else ("v(yb)", "v(y)")
        supply = sample(time, waves["v(vboost)"], at)
        highs.append(abs(supply - sample(time, waves[high], at)) * 1e3)
        lows.append(abs(sample(time, waves[low], at)) * 1e3)
    return {"delay_ns": max(delays), "high_mv": max(highs), "low_mv": max(lows), "stalled": stalled}


# UNPOWERED INPUT

def measure_safe(waves):
    """VBOOST minus YB at the end of a run with the input domain off."""
    time = waves["time"]
    if max(abs(value) for value in waves["v(vnon_retent)"]) > 1e-3:
        raise MeasureError("VNON_RETENT is not at 0 V in an unpowered run")
    end = time[-1]
    boost = sample(time, waves["v(vboost)"], end)
    if boost <= 0:
        raise MeasureError("VBOOST is not powered at the end of an unpowered run")
    return abs(boost - sample(time, waves["v(yb)"], end)) * 1e3


# REPORT

def measure_folder(folder):
    folder = Path(folder)
    figures = {}
    for name, prefix in SWITCHING:
        for key, value in measure_switching(read_waves(folder / name)).items():
            figures[prefix + key] = value
    figures["safe_mv"] = max(measure_safe(read_waves(folder / name)) for name in UNPOWERED)
    return figures


def report(figures):
    lines = []
    for key in ("delay_ns", "high_mv", "low_mv", "stalled",
                "unboosted_delay_ns", "unboosted_high_mv", "unboosted_low_mv", "unboosted_stalled", "safe_mv"):
        if key not in figures:
            raise MeasureError(f"no figure {key}")
        value = figures[key]
        lines.append(f"{key} = {value}" if key.endswith("stalled") else f"{key} = {value:.3f}")
    return lines


def run_folder(argv):
    return wrdata.run_folder(argv, "lvlconv.py", MeasureError)


def main(argv):
    print("\n".join(report(measure_folder(run_folder(argv)))))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"lvlconv.py: {error}", file=sys.stderr)
        sys.exit(1)
