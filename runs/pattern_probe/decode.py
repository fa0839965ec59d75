#!/usr/bin/env python3
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(REPO / "measure"))
import wrdata  # noqa: E402

COLUMNS = 16
MIN_POINTS = 20
STROBE_NS = 1.0         # before RSEL falls through 50%
WRITE_LEVEL, WRITE_FALL_LEVEL = 0.9, 0.1


class ProbeError(ValueError):
    pass


def word_bit(row, column, word):
    return (row + column + 1 + word) % 2


def columns(plan):
    names = ["time", "v(vretent)", "v(vnon_retent)", "v(vboost)", "v(sleep_b)"]
    names += [f"v(rsel{row})" for row in sorted({read.row for read in plan.reads})]
    names += [f"v(q{column})" for column in range(COLUMNS)]
    if plan.writes:
        names += [f"v(wsel{row})" for row in sorted({write.row for write in plan.writes})]
        names += [f"v(xdut.{kind}{row}_{column})" for row in (0, 15) for column in (0, 15) for kind in ("s", "sb")]
    if plan.standby:
        names += [f"v(xdut.wwlb{row})" for row in range(16)]
    return names


def load(path, plan):
    """The probe's waves, which must run to the end of the plan."""
    waves = wrdata.read_waves(path, columns(plan), MIN_POINTS, ProbeError)
    if waves["time"][-1] < plan.stop - 1.0:
        raise ProbeError(f"{path}: the run ends at {waves['time'][-1]:.1f} ns, the plan at {plan.stop:.1f} ns")
    return waves


def sample(time, wave, at):
    return wrdata.sample(time, wave, at, ProbeError)


# READS

def strobe(waves, read):
    """Each column's bit and its signed distance in mV from half of VNON_RETENT, towards the
    expected bit, at the strobe of one read."""
    time = waves["time"]
    at = read.fall - STROBE_NS
    half = sample(time, waves["v(vnon_retent)"], at) / 2
    if half <= 0:
        raise ProbeError(f"VNON_RETENT is off at the strobe of the read of row {read.row} at {at:.1f} ns")
    found = []
    for column in range(COLUMNS):
        level = sample(time, waves[f"v(q{column})"], at)
        expected = word_bit(read.row, column, read.word)
        margin = (level - half) if expected else (half - level)
        found.append({"column": column, "expected": expected, "bit": int(level > half), "margin_mv": margin * 1e3})
    return found


def access(waves, read, column):
    """RSEL at 50% to Q at 50% towards the expected bit, in ns, or None when Q did not start
    from the opposite bit, did not cross inside the window or does not hold the bit at its end."""
    time = waves["time"]
    half = sample(time, waves["v(vnon_retent)"], read.rise) / 2
    select = [level - half for level in waves[f"v(rsel{read.row})"]]
    rises = [at for at, up in wrdata.crossings(time, select, 0.0) if up and read.rise - 5 < at < read.fall]
    if not rises:
        raise ProbeError(f"RSEL{read.row} does not rise near {read.rise:.1f} ns")
    wave = waves[f"v(q{column})"]
    expected = word_bit(read.row, column, read.word)
    towards = [at for at, up in wrdata.crossings(time, wave, half) if rises[0] < at <= read.fall and up == bool(expected)]
    started = (sample(time, wave, rises[0]) > half) != bool(expected)
    ended = (sample(time, wave, read.fall - STROBE_NS) > half) == bool(expected)
    return towards[-1] - rises[0] if towards and started and ended else None


def access_report(waves, plan):
    """Read probe: worst access over the 16 columns of every read after the first."""
    lines, worst = [], []
    for index, read in enumerate(plan.reads[1:], start=1):
        times = [access(waves, read, column) for column in range(COLUMNS)]
        if any(value is None for value in times):
            failed = [column for column, value in enumerate(times) if value is None]
            lines.append(f"read {index}: row {read.row} did not complete in columns {failed}")
            worst.append(read.fall - read.rise)
            continue
        slowest = max(range(COLUMNS), key=lambda column: times[column])
        lines.append(f"read {index}: row {read.row}, slowest column {slowest} in {times[slowest]:.2f} ns, "
                     f"fastest {min(times):.2f} ns")
        worst.append(times[slowest])
    if not worst:
        raise ProbeError("the plan has no read after the first")
    lines.append(f"access_ns = {max(worst):.3f}")
    return lines


# STANDBY

def lowest_wordline(waves, start, end):
    """Lowest WWLB of any row between start and end, as (mV, row, ns)."""
    time = waves["time"]
    inside = [index for index, at in enumerate(time) if start <= at <= end]
    if len(inside) < 2:
        raise ProbeError(f"fewer than two samples in the standby episode {start:.1f} to {end:.1f} ns")
    low = None
    for row in range(16):
        wave = waves[f"v(xdut.wwlb{row})"]
        index = min(inside, key=lambda point: wave[point])
        if low is None or wave[index] < low[0]:
            low = (wave[index], row, time[index])
    return low[0] * 1e3, low[1], low[2]


# WRITES

def write_time(waves, write, column, window):
    """WSEL at 50% to the later of the rising node at 90% and the falling one at 10% of VRETENT,
    in ns, or None when either is not there inside the window."""
    time = waves["time"]
    half = sample(time, waves["v(vnon_retent)"], write.rise) / 2
    select = [level - half for level in waves[f"v(wsel{write.row})"]]
    rises = [at for at, up in wrdata.crossings(time, select, 0.0) if up and write.data < at < write.fall]
    if not rises:
        raise ProbeError(f"WSEL{write.row} does not rise near {write.rise:.1f} ns")
    start = rises[0]
    vretent = sample(time, waves["v(vretent)"], start)
    q, qb = waves[f"v(xdut.s{write.row}_{column})"], waves[f"v(xdut.sb{write.row}_{column})"]
    high, low = (q, qb) if word_bit(write.row, column, write.word) else (qb, q)
    up = [at for at, rising in wrdata.crossings(time, high, WRITE_LEVEL * vretent) if rising and start < at <= start + window]
    down = [at for at, rising in wrdata.crossings(time, low, WRITE_FALL_LEVEL * vretent)
            if not rising and start < at <= start + window]
    return max(up[-1], down[-1]) - start if up and down else None


# REPORT

def pattern_report(waves, plan):
    lines = []
    for index, write in enumerate(plan.writes):
        times = [write_time(waves, write, column, write.fall - write.rise) for column in (0, 15)]
        shown = ", ".join("stalled" if value is None else f"{value:.2f} ns" for value in times)
        lines.append(f"write {index}: row {write.row} word {write.word}, columns 0 and 15 in {shown}")

    errors = {"active": 0, "standby": 0}
    margins = []
    for index, read in enumerate(plan.reads):
        bits = strobe(waves, read)
        wrong = [item["column"] for item in bits if item["bit"] != item["expected"]]
        errors[read.phase] += len(wrong)
        margins += [item["margin_mv"] for item in bits]
        word = "".join(str(item["bit"]) for item in bits)
        times = [access(waves, read, column) for column in range(COLUMNS)]
        timed = [value for value in times if value is not None]
        speed = f", slowest Q edge {max(timed):.2f} ns after RSEL in {len(timed)} columns" if timed else ""
        lines.append(f"read {index} ({read.phase}): row {read.row} word {read.word} reads {word} (column 0 first), "
                     f"{len(wrong)} wrong, margin {min(item['margin_mv'] for item in bits):.1f} mV{speed}")

    if plan.standby:
        low, row, at = lowest_wordline(waves, *plan.standby)
        lines.append(f"lowest WWLB in standby on row {row} at {at:.1f} ns")
    lines.append(f"errors = {errors['active']}")
    lines.append(f"standby_errors = {errors['standby']}")
    if plan.standby:
        lines.append(f"standby_wwlb_mv = {low:.1f}")
    lines.append(f"margin_mv = {min(margins):.1f}")
    return lines
