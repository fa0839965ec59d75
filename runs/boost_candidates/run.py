#!/usr/bin/env python3
"""Converter candidates on the kit's models: delay at the two operating points and standby current from VBOOST."""
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

KINDS = {"nl": "nfet_01v8_lvt", "n": "nfet_01v8", "pl": "pfet_01v8_lvt", "p": "pfet_01v8",
         "nh": "nfet_g5v0d10v5", "ph": "pfet_g5v0d10v5"}
LOAD_F = 15e-15   # each output: 5 fF of driver gates and about 10 fF of extracted wiring


def kit():
    if not os.environ.get("PDK_ROOT"):
        sys.exit("run.py: set PDK_ROOT to the folder that holds sky130A")
    return Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined"


def header(corner, temp):
    LIB = kit()
    rescap = {"ss": "high", "ff": "low"}.get(corner, "nom")
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
             f".include {LIB}/continuous/parameters_fet_{corner}.spice",
             f".include {LIB}/continuous/parameters_res_{rescap}.spice",
             f".include {LIB}/continuous/parameters_cap_{rescap}.spice"]
    lines += [f".include {LIB}/continuous/models_{name}.spice" for name in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {LIB}/corners/{corner}.spice", f".include {LIB}/corners/{corner}/specialized_cells.spice",
              ".option seed=1 gmin=1e-19", f".temp {temp}"]
    return "\n".join(lines)


def device(name, d, g, s, b, kind, w, l):
    return (f"X{name} {d} {g} {s} {b} sky130_fd_pr__{KINDS[kind]} L={l} W={w} nf=1 ad={w * 0.29:.4g} as={w * 0.29:.4g} "
            f"pd={2 * (w + 0.29):.4g} ps={2 * (w + 0.29):.4g}")


# CANDIDATES
# A: the converter as first signed off, a thick-oxide latch with thick series devices on VBOOST.
# B: the latch in lvt thin oxide behind a thick NMOS header gated by SLEEP_B, series devices lvt.
# C: B with a wider input stage, standard-Vt series devices, the safe-state pull-down MK and the
#    decoupling capacitor MD on the switched rail (the converter as now drawn).
def converter(name):
    common_in = {"A": (1.2, 2, 4), "B": (1.2, 4, 8), "C": (2, 6, 12)}[name]
    mp0, mn0, mn = common_in
    lines = [".subckt lvc A SLEEP_B Y YB VNR VB VSS",
             device("MP0", "AB", "A", "VNR", "VNR", "pl", mp0, 0.35),
             device("MN0", "AB", "A", "VSS", "VSS", "nl", mn0, 0.15),
             device("MN1", "N1", "A", "VSS", "VSS", "nl", mn, 0.15),
             device("MN2", "N2", "AB", "VSS", "VSS", "nl", mn, 0.15),
             device("MS", "YB", "VNR", "VB", "VB", "ph", 1.2, 1)]
    if name == "A":
        lines += [device("MC1", "YB", "SLEEP_B", "N1", "VSS", "nh", 2, 0.5),
                  device("MC2", "Y", "SLEEP_B", "N2", "VSS", "nh", 2, 0.5),
                  device("MP1", "X1", "Y", "VB", "VB", "ph", 2, 0.5), device("MP2", "X2", "YB", "VB", "VB", "ph", 2, 0.5),
                  device("MQ1", "YB", "A", "X1", "VB", "ph", 2.4, 0.5), device("MQ2", "Y", "AB", "X2", "VB", "ph", 2.4, 0.5)]
    else:
        series = ("pl", 1.2, 0.35) if name == "B" else ("p", 1.2, 0.15)
        length = 0.5 if name == "B" else 2
        lines += [device("MC1", "YB", "SLEEP_B", "N1", "VSS", "nh", 2, length),
                  device("MC2", "Y", "SLEEP_B", "N2", "VSS", "nh", 2, length),
                  device("MH", "VB", "SLEEP_B", "VH", "VSS", "nh", 2, 0.5),
                  device("MP1", "X1", "Y", "VH", "VH", "pl", 1.2, 0.35), device("MP2", "X2", "YB", "VH", "VH", "pl", 1.2, 0.35),
                  device("MQ1", "YB", "A", "X1", "VH", *series), device("MQ2", "Y", "AB", "X2", "VH", *series)]
        if name == "C":
            lines += [device("MK", "N2", "YB", "VSS", "VSS", "nh", 1.2, 0.5), device("MD", "VSS", "VH", "VSS", "VSS", "n", 2, 1)]
    return "\n".join(lines + [".ends"])


def delay_deck(name, corner, temp, vdd, vboost):
    return f"""* {name} delay
{header(corner, temp)}
{converter(name)}
xd A SLP Y YB VNR VB 0 lvc
VNR VNR 0 {vdd}
VB VB 0 {vboost}
VS SLP 0 3.3
VA A 0 pwl(0 0 19.75n 0 20.25n {vdd} 319.75n {vdd} 320.25n 0)
CY Y 0 {LOAD_F}
CYB YB 0 {LOAD_F}
.ic v(yb)={vboost} v(y)=0
.control
tran 0.1n 620n 0 0.5n
meas tran up when v(y)={vboost / 2} rise=1
meas tran down when v(y)={vboost / 2} fall=1
let delay_ns = max(up - 20n, down - 320n) * 1e9
print delay_ns
.endc
.end
"""


def standby_deck(name, corner, temp):
    # Active levels, then SLEEP_B, VNON_RETENT and VBOOST fall in the mode order; the current
    # is averaged over the last 10 us of 50 us at VBOOST 0.7 V.
    return f"""* {name} standby
{header(corner, temp)}
{converter(name)}
xd 0 SLP Y YB VNR VB 0 lvc
VNR VNR 0 pwl(0 0.8 100n 0.8 200n 0)
VB VB 0 pwl(0 1.3 300n 1.3 400n 0.7)
VS SLP 0 pwl(0 3.3 50n 3.3 100n 0)
.control
tran 10n 50u 0 100n
meas tran ivb avg i(VB) from=40u to=50u
let standby_pa = -ivb * 1e12
print standby_pa
.endc
.end
"""


def simulate(deck, key):
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "run.sp"
        path.write_text(deck)
        out = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder).stdout
    found = re.search(rf"^{key}\s*=\s*([-+0-9.eE]+)", out, re.M)
    if not found:
        raise RuntimeError(f"no {key} in the ngspice output:\n{out[-2000:]}")
    return float(found.group(1))


def main():
    jobs = []
    for name in "ABC":
        for corner, temp, vdd, vboost in (("ss", -40, 0.6, 1.1), ("ss", -40, 0.8, 1.3)):
            jobs.append((name, f"delay at {vdd} V, VBOOST {vboost} V, {corner} {temp} C (ns)",
                         delay_deck(name, corner, temp, vdd, vboost), "delay_ns"))
        for corner, temp in (("tt", 27), ("tt", 125), ("ff", 27), ("ff", 125)):
            jobs.append((name, f"standby current from VBOOST at 0.7 V, {corner} {temp} C (pA)",
                         standby_deck(name, corner, temp), "standby_pa"))
    workers = int(sys.argv[1]) if len(sys.argv) > 1 else 2
    with ThreadPoolExecutor(workers) as pool:
        results = [(name, label, pool.submit(simulate, deck, key)) for name, label, deck, key in jobs]
        for name, label, future in results:
            print(f"{name}  {label}: {future.result():.4g}")


if __name__ == "__main__":
    main()
