import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

REPO = Path(__file__).resolve().parent.parent
BUILD = REPO / "build" / "sizing"
CORNERS = ("tt", "ss", "ff")                 # the specification's
PROCESSES = CORNERS + ("sf", "fs")           # with the skew corners of the crossings
MAX_WORKERS = 2
TIMEOUT = 900
GMIN = 1e-19  # as signoff/birlk.toml; see doc/hold.md, gmin

# device name, polarity, minimum W and L (um) of the continuous model bins
DEVICES = {
    "nfet_g5v0d10v5": ("n", 0.42, 0.5),
    "pfet_g5v0d10v5": ("p", 0.42, 0.5),
    "nfet_01v8": ("n", 0.42, 0.15),
    "pfet_01v8": ("p", 0.42, 0.15),
    "nfet_01v8_lvt": ("n", 0.42, 0.15),
    "pfet_01v8_lvt": ("p", 0.42, 0.35),
}

SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

FATAL = re.compile(
    r"could not find a valid modelname|unknown subckt|no such vector|"
    r"error|timestep too small|singular matrix|simulation\(s\) aborted|"
    r"cannot open|not found",
    re.IGNORECASE | re.MULTILINE,
)


class SpiceError(RuntimeError):
    pass


def kit_file(*parts):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    path = Path(root).joinpath("sky130A", *parts)
    if not path.is_file():
        raise SpiceError(f"kit file missing: {path}")
    return path


def pdk_lib():
    return kit_file("libs.tech", "combined", "sky130.lib.spice")


def check_device(name):
    if name not in DEVICES:
        raise ValueError(f"unknown device '{name}', expected one of {', '.join(DEVICES)}")
    return DEVICES[name]


def check_corner(corner):
    base = corner[:-3] if corner.endswith("_mm") else corner
    if base not in PROCESSES:
        raise ValueError(f"unknown corner '{corner}', expected one of {', '.join(PROCESSES)}")
    return corner


def mos(name, device, drain, gate, source, body, width, length):
    """Instance line with the drawn junction areas of a single-finger device."""
    polarity, wmin, lmin = check_device(device)
    if width < wmin - 1e-9 or length < lmin - 1e-9:
        raise ValueError(f"{name}: {device} W={width} L={length} is below the model bins "
                         f"(W >= {wmin}, L >= {lmin})")
    area = width * 0.29
    perimeter = 2 * (width + 0.29)
    return (f"X{name} {drain} {gate} {source} {body} sky130_fd_pr__{device} "
            f"W={width:g} L={length:g} nf=1 ad={area:.4g} as={area:.4g} "
            f"pd={perimeter:.4g} ps={perimeter:.4g}")


def header(title, corner, seed=None):
    lines = [f"* {title}"]
    if seed is not None:
        lines.append(f".option seed={int(seed)}")
    lines.append(f".lib {pdk_lib()} {check_corner(corner)}")
    lines.append(f".option gmin={GMIN:g} reltol=1e-4")
    return "\n".join(lines)


def control(body):
    return ".control\nset num_threads=1\nset wr_vecnames\nset wr_singlescale\n" \
        + "\n".join(body) + "\n.endc\n.end\n"


# RUNS

def run_folder(name):
    folder = BUILD / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def run_one(folder, deck):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(deck)
    try:
        proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                              text=True, timeout=TIMEOUT)
    except FileNotFoundError as error:
        raise SpiceError("ngspice is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"ngspice timed out in {folder}") from error
    log = proc.stdout + proc.stderr
    (folder / "ngspice.log").write_text(log)
    if proc.returncode != 0:
        raise SpiceError(f"ngspice exit {proc.returncode} in {folder}:\n{log[-2000:]}")
    match = FATAL.search(log)
    if match:
        raise SpiceError(f"ngspice reported '{match.group(0)}' in {folder}:\n{log[-2000:]}")
    return log


def run_many(jobs):
    """Run (folder, deck) pairs, two ngspice processes at a time, in order of the jobs."""
    with ThreadPoolExecutor(max_workers=MAX_WORKERS) as pool:
        futures = [pool.submit(run_one, folder, deck) for folder, deck in jobs]
        return [future.result() for future in futures]


# PARSING

def read_table(path, columns=None):
    """Read a wrdata file with a header line into a dict of numpy arrays."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"missing simulator output {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise SpiceError(f"no data in {path}")
    names = lines[0]
    if any(re.fullmatch(r"[-+0-9.eE]+", name) for name in names):
        raise SpiceError(f"no header line in {path}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise SpiceError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise SpiceError(f"{path}:{number}: {error}") from error
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SpiceError(f"non-finite value in {path}")
    table = {name: data[:, index] for index, name in enumerate(names)}
    for column in columns or ():
        if column not in table:
            raise SpiceError(f"{path}: column '{column}' missing")
    return table


def crossing(time, wave, level, rising, after=0.0):
    """First time after 'after' at which wave crosses level in the given direction."""
    time = np.asarray(time)
    wave = np.asarray(wave)
    start = np.searchsorted(time, after)
    for index in range(max(start, 1), len(time)):
        before, now = wave[index - 1], wave[index]
        if (rising and before < level <= now) or (not rising and before > level >= now):
            fraction = (level - before) / (now - before)
            return time[index - 1] + fraction * (time[index] - time[index - 1])
    return None
