"""Reading the waveform files that ngspice's wrdata writes (set wr_vecnames, wr_singlescale)."""
import math
import os
from pathlib import Path


class WaveError(ValueError):
    pass


def read_table(path, columns, error=WaveError):
    """The named columns of the file as lists of floats; every fault of the file raises error."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise error(f"{path}: empty")
    names = [name.lower() for name in lines[0]]
    for column in columns:
        if column not in names:
            raise error(f"{path}: no column '{column}' in header '{' '.join(lines[0])}'")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise error(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise error(f"{path}:{number}: not a number in '{' '.join(fields)}'") from None
        if not all(math.isfinite(value) for value in values):
            raise error(f"{path}:{number}: value that is not finite")
        rows.append(values)
    if not rows:
        raise error(f"{path}: no data")
    return {name: [row[names.index(name)] for row in rows] for name in columns}


def read_waves(path, columns, least, error=WaveError):
    """As read_table, with at least `least` points and the time in ns, running forwards."""
    waves = read_table(path, columns, error)
    if len(waves["time"]) < least:
        raise error(f"{path}: {len(waves['time'])} points, at least {least} needed")
    waves["time"] = [value * 1e9 for value in waves["time"]]
    if any(later < earlier for earlier, later in zip(waves["time"], waves["time"][1:])):
        raise error(f"{path}: time runs backwards")
    return waves


def crossings(time, wave, level):
    """Every crossing of level as (time, rising), in order."""
    found = []
    for index in range(1, len(time)):
        before, now = wave[index - 1], wave[index]
        if (before < level) != (now < level):
            fraction = (level - before) / (now - before)
            found.append((time[index - 1] + fraction * (time[index] - time[index - 1]), now >= level))
    return found


def sample(time, wave, at, error=WaveError):
    """The wave at a time inside the run, interpolated between its points."""
    if not time[0] <= at <= time[-1]:
        raise error(f"no sample at {at:.3f} ns, the run covers {time[0]:.3f} to {time[-1]:.3f} ns")
    for index in range(1, len(time)):
        if time[index] >= at:
            span = time[index] - time[index - 1]
            if span == 0:
                return wave[index]
            return wave[index - 1] + (at - time[index - 1]) / span * (wave[index] - wave[index - 1])
    return wave[-1]


def settle(time, distances, start, end, band, error=WaveError):
    """Time from start to a distance from a rail entering band for good, or the window (end - start)
    when it is still outside band as the window closes."""
    points = [(at, value) for at, value in zip(time, distances) if start <= at <= end]
    if len(points) < 2:
        raise error(f"fewer than two samples between {start:.1f} and {end:.1f} ns")
    if points[-1][1] > band:
        return end - start
    outside = [index for index, (_, value) in enumerate(points) if value > band]
    if not outside:
        return 0.0
    (t1, d1), (t2, d2) = points[outside[-1]], points[outside[-1] + 1]
    return t1 + (d1 - band) / (d1 - d2) * (t2 - t1) - start


def run_folder(argv, script, error=WaveError):
    """The run folder of a post script: its one argument, or SIGNOFF_DIR."""
    if len(argv) > 1:
        raise error(f"usage: {script} [FOLDER]")
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise error("give the run folder or set SIGNOFF_DIR")
    return Path(folder)
