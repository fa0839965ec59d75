#!/usr/bin/env python3
import argparse
import os
import re
import resource
import subprocess
import sys
import time as clock
from collections import namedtuple
from pathlib import Path

HERE = Path(__file__).resolve().parent
REPO = HERE.parent.parent
sys.path.insert(0, str(HERE))
import decode  # noqa: E402

SCRIPT = "runs/pattern_probe/make_deck.py"
DECK = HERE / "pattern_probe.spice"
NETLIST = "build/signoff/birlk/netlists/birlk16x16.spice"
WAVES = "pattern_probe_waves.txt"
ROWS = COLUMNS = 16

# CORNERS
# The model lines are those that signoff puts in front of every bench deck.
CORNERS = {
    "tt": ("tt", "nom", "nom", "typical__cap_typical", 27.0),
    "ss": ("ss", "high", "high", "high__cap_high", -40.0),
}

# OPERATING POINT
VDD, VBOOST, VSLEEP = 0.6, 1.1, 3.3
VRETENT_STANDBY, VBOOST_STANDBY = 0.5, 0.7

# TIMING AT 0.6 V AND VBOOST 1.1 V
START_NS = 20.0
EDGE_NS = 1.0
SETUP_NS = 100.0        # D and WE to WSEL, the converter's 100 ns
PULSE_NS = 400.0        # WSEL high, the whole write's 400 ns
HOLD_NS = 20.0          # WSEL falling to WE falling, which parks the bitlines
RELEASE_NS = 100.0      # WSEL falling to the next data change, the keeper's release
READ_NS = 100.0         # RSEL window
READ_GAP_NS = 20.0
RAMP_NS = 50.0          # every supply and SLEEP_B edge of the standby episode
SETTLE_NS = 50.0        # after each of those edges
STANDBY_HOLD_NS = 2000.0
MAX_STEP_NS = 10.0

Write = namedtuple("Write", "row word data rise fall we_fall")
Read = namedtuple("Read", "row word rise fall phase")
Step = namedtuple("Step", "net start end level")
Plan = namedtuple("Plan", "writes reads steps standby stop")


# SCHEDULE

def word_bit(row, column, word):
    """Word 0 is the checkerboard of the read bench, word 1 its inverse."""
    return (row + column + 1 + word) % 2


def pattern_plan(hold_ns=STANDBY_HOLD_NS, read_ns=READ_NS):
    """Four writes on the corner words, each flipping its row, with the other word read as the
    write's WSEL falls; then the standby episode and the read-back of both words.

    Rows 0 and 15 start with the inverse of their first word. The inverse write of row 15 drives
    every bitline against the data that row 0 has just taken, so the read of row 0 after it is
    the disturb step, and the last read of row 15 is the read-back after standby.
    """
    stored = {0: 1, 15: 1}
    writes, reads = [], []
    now = START_NS
    for row, word in ((0, 0), (15, 0), (0, 1), (15, 1)):
        rise = now + SETUP_NS
        fall = rise + PULSE_NS
        writes.append(Write(row, word, now, rise, fall, fall + HOLD_NS))
        other = 15 - row
        reads.append(Read(other, stored[other], fall, fall + read_ns, "active"))
        stored[row] = word
        now = fall + max(RELEASE_NS, read_ns + READ_GAP_NS)

    steps = []
    entry = (("SLEEP_B", 0.0), ("VNON_RETENT", 0.0), ("VRETENT", VRETENT_STANDBY), ("VBOOST", VBOOST_STANDBY))
    leave = (("VBOOST", VBOOST), ("VRETENT", VDD), ("VNON_RETENT", VDD), ("SLEEP_B", VSLEEP))
    begin = now
    for index, (net, level) in enumerate(entry + leave):
        if index == len(entry):
            now += hold_ns
        steps.append(Step(net, now, now + RAMP_NS, level))
        now += RAMP_NS + SETTLE_NS
    standby = (begin + RAMP_NS / 2, steps[-1].start + RAMP_NS / 2)

    for row in (15, 0):
        reads.append(Read(row, stored[row], now, now + read_ns, "standby"))
        now += read_ns + READ_GAP_NS
    return Plan(writes, reads, steps, standby, now)


def read_plan(read_ns=400.0, gap_ns=50.0):
    """The read path alone: rows 15, 0, 15 and 0 from the checkerboard, every read the
    opposite of the one before it in every column."""
    reads = []
    now = START_NS
    for row in (15, 0, 15, 0):
        reads.append(Read(row, 0, now, now + read_ns, "active"))
        now += read_ns + gap_ns
    return Plan([], reads, [], None, now)


# SOURCES

def pwl(points):
    return "PWL(" + " ".join(f"{at:g}n {level}" for at, level in points) + ")"


def pulse(spans, high="{vdd}"):
    points = [(0.0, "0")]
    for rise, fall in spans:
        points += [(rise - EDGE_NS / 2, "0"), (rise + EDGE_NS / 2, high),
                   (fall - EDGE_NS / 2, high), (fall + EDGE_NS / 2, "0")]
    return pwl(points)


def data(writes, column):
    """D of a column: set with WE at each write's data change, held until the next."""
    points = [(0.0, "0")]
    level = "0"
    for write in writes:
        bit = "{vdd}" if word_bit(write.row, column, write.word) else "0"
        if bit != level:
            points += [(write.data - EDGE_NS / 2, level), (write.data + EDGE_NS / 2, bit)]
            level = bit
    return pwl(points)


def supply(steps, net, start):
    """A supply or SLEEP_B through the standby episode, as a PWL, or its DC level."""
    points = [(0.0, start)]
    level = start
    for step in steps:
        if step.net == net:
            points += [(step.start, level), (step.end, f"{step.level:g}")]
            level = f"{step.level:g}"
    return pwl(points) if len(points) > 1 else start


def sources(plan):
    lines = [f"VRET VRETENT 0 {supply(plan.steps, 'VRETENT', '{vdd}')}",
             f"VNR VNON_RETENT 0 {supply(plan.steps, 'VNON_RETENT', '{vdd}')}",
             f"VBST VBOOST 0 {supply(plan.steps, 'VBOOST', '{vboost}')}",
             f"VSLP SLEEP_B 0 {supply(plan.steps, 'SLEEP_B', '{vsleep}')}"]
    for row in range(ROWS):
        spans = [(write.rise, write.fall) for write in plan.writes if write.row == row]
        if spans:
            lines.append(f"VWSEL{row} WSEL{row} 0 {pulse(spans)}")
    for row in range(ROWS):
        spans = [(read.rise, read.fall) for read in plan.reads if read.row == row]
        if spans:
            lines.append(f"VRSEL{row} RSEL{row} 0 {pulse(spans)}")
    if plan.writes:
        lines.append(f"VWE WE 0 {pulse([(write.data, write.we_fall) for write in plan.writes])}")
        lines.append(f"VDA DA 0 {data(plan.writes, 0)}")
        lines.append(f"VDB DB 0 {data(plan.writes, 1)}")
    return lines


def dut(plan):
    driven_wsel = {write.row for write in plan.writes}
    driven_rsel = {read.row for read in plan.reads}
    nets = [f"WSEL{row}" if row in driven_wsel else "0" for row in range(ROWS)]
    nets += [f"RSEL{row}" if row in driven_rsel else "0" for row in range(ROWS)]
    nets += ["WE" if plan.writes else "0"]
    nets += [("DA" if column % 2 == 0 else "DB") if plan.writes else "0" for column in range(COLUMNS)]
    nets += [f"Q{column}" for column in range(COLUMNS)]
    nets += ["SLEEP_B", "VRETENT", "VNON_RETENT", "VBOOST", "0"]
    return "xdut " + " ".join(nets) + " birlk16x16"


def initial_conditions(plan):
    """Every storage node, supply and wordline starts at its level, since the transient starts
    without an operating point. Written rows hold the inverse of their first word."""
    first = {}
    for write in plan.writes:
        first.setdefault(write.row, write.word)
    lines = [".ic v(vretent)={vdd} v(vnon_retent)={vdd} v(vboost)={vboost} v(sleep_b)={vsleep} "
             + " ".join(f"v(xdut.wwlb{row})={{vboost}}" for row in range(ROWS))]
    for row in range(ROWS):
        word = 1 - first[row] if row in first else 0
        nodes = []
        for column in range(COLUMNS):
            bit = word_bit(row, column, word)
            nodes += [f"v(xdut.s{row}_{column})={'{vdd}' if bit else '0'}",
                      f"v(xdut.sb{row}_{column})={'0' if bit else '{vdd}'}"]
        lines.append(".ic " + " ".join(nodes))
    return lines


# DECK

def model_lines(corner):
    process, resistance, capacitance, rescap, _ = CORNERS[corner]
    kit = "$PDK_ROOT/sky130A/libs.tech/combined"
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{resistance}.spice",
             f"continuous/parameters_cap_{capacitance}.spice"]
    files += [f"continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/res_{rescap}.spice", f"rescap/res_{rescap}__lin.spice"]
    return [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"] + [
        f".include {kit}/{name}" for name in files]


def deck(plan, corner="tt", netlist=NETLIST, title="pattern probe on the extracted birlk16x16", command="",
         max_step=MAX_STEP_NS):
    temperature = CORNERS[corner][4]
    probes = (["v(vretent)", "v(vnon_retent)", "v(vboost)", "v(sleep_b)", "v(we)"]
              + [f"v(wsel{row})" for row in sorted({write.row for write in plan.writes})]
              + [f"v(rsel{row})" for row in sorted({read.row for read in plan.reads})]
              + [f"v(q{column})" for column in range(COLUMNS)]
              + [f"v(xdut.wwlb{row})" for row in range(ROWS)]
              + [f"v(xdut.{kind}{row}_{column})" for row in (0, 15) for column in (0, 15) for kind in ("s", "sb")]
              + [f"v(xdut.{line}{column})" for column in (0, 15) for line in ("bl", "blb")])
    if not plan.writes:
        probes.remove("v(we)")
        probes += [f"v(xdut.{net})" for net in ("rwl0", "rwlb0", "rwl15", "rwlb15", "en0", "enb0", "en1", "enb1",
                                                 "lbl0_0", "lbl0_1", "lbl1_0", "lbl1_1", "gbl0", "gbl1")]
    lines = [f"* {title}, {corner} {temperature:g} C",
             f"* Generated by {SCRIPT}{command}; scratch deck, not a sign-off bench.",
             "* Runs from a folder whose .spiceinit sets num_threads=1, ngbehavior=hsa and ng_nomodcheck",
             "* and puts the repository's root on sourcepath, so the netlist path is the root's."]
    lines += model_lines(corner)
    lines += [".option seed=1 gmin=1e-19", f".temp {temperature:g}",
              f".param vdd={VDD:g} vboost={VBOOST:g} vsleep={VSLEEP:g}",
              f".include {netlist}", "", dut(plan)]
    lines += [f"CQ{column} Q{column} 0 10f" for column in range(COLUMNS)]
    lines += sources(plan) + initial_conditions(plan)
    lines += [".option klu itl1=400", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran 0.25n {plan.stop:g}n 0 {max_step:g}n uic", "rusage all",
              f"wrdata {WAVES} " + " ".join(probes), ".endc", ".end"]
    return "\n".join(lines) + "\n"


# RUN

SPICEINIT = ["set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck"]
STATISTICS = {"accepted": r"Accepted timepoints\s*=\s*(\d+)", "points": r"Transient timepoints\s*=\s*(\d+)",
              "iterations": r"Transient iterations\s*=\s*(\d+)", "rejected": r"Rejected timepoints\s*=\s*(\d+)",
              "tran_s": r"Transient analysis time\s*=\s*([0-9.]+)"}


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime, usage.ru_stime


def run(folder, text):
    """Runs ngspice on text in folder and returns its log and the CPU and wall seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT + [f"setcs sourcepath = ( $sourcepath '{REPO}' )"]) + "\n")
    (folder / "deck.spice").write_text(text)
    (folder / WAVES).unlink(missing_ok=True)
    user, system = children_cpu()
    started = clock.monotonic()
    result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    wall = clock.monotonic() - started
    after_user, after_system = children_cpu()
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    (folder / "cpu.txt").write_text(f"{after_user - user:.2f} {after_system - system:.2f} {wall:.2f}\n")
    if result.returncode != 0 or not (folder / WAVES).is_file():
        raise decode.ProbeError(f"ngspice exited {result.returncode} in {folder}; see run.log")
    return log, after_user - user, after_system - system, wall


def recorded(folder):
    """The log and CPU figures of an earlier run in folder."""
    try:
        user, system, wall = (float(field) for field in (folder / "cpu.txt").read_text().split())
        return (folder / "run.log").read_text(), user, system, wall
    except (OSError, ValueError) as error:
        raise decode.ProbeError(f"{folder}: no complete earlier run ({error})") from None


def statistics(log):
    found = {}
    for name, pattern in STATISTICS.items():
        match = re.search(pattern, log)
        if not match:
            raise decode.ProbeError(f"no '{name}' in ngspice's rusage output")
        found[name] = float(match.group(1))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="types out the pattern probe deck, and runs it")
    parser.add_argument("--check", action="store_true", help="exit 1 if the committed deck differs")
    parser.add_argument("--run", metavar="FOLDER", help="write the deck to FOLDER, run it there and decode it")
    parser.add_argument("--hold-ns", type=float, default=STANDBY_HOLD_NS, help="standby hold")
    parser.add_argument("--read-ns", type=float, default=READ_NS, help="read window; the read probe takes 400 ns unless given")
    parser.add_argument("--decode", action="store_true", help="decode the earlier run in FOLDER again")
    parser.add_argument("--read-probe", action="store_true", help="the read path alone, four long reads")
    parser.add_argument("--max-step-ns", type=float, default=MAX_STEP_NS, help="largest time step")
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    parser.add_argument("--netlist", default=NETLIST, help="extracted birlk16x16, from the repository's root")
    args = parser.parse_args(argv)

    if args.read_probe:
        window = 400.0 if args.read_ns == READ_NS else args.read_ns
        plan = read_plan(window)
        options = f" --read-probe --read-ns {window:g} --corner {args.corner}"
        text = deck(plan, args.corner, args.netlist, "read path probe on the extracted birlk16x16", options)
    else:
        plan = pattern_plan(args.hold_ns, args.read_ns)
        options = "" if args.hold_ns == STANDBY_HOLD_NS else f" --hold-ns {args.hold_ns:g}"
        options += "" if args.read_ns == READ_NS else f" --read-ns {args.read_ns:g}"
        options += "" if args.corner == "tt" else f" --corner {args.corner}"
        options += "" if args.max_step_ns == MAX_STEP_NS else f" --max-step-ns {args.max_step_ns:g}"
        text = deck(plan, args.corner, args.netlist, command=options, max_step=args.max_step_ns)

    if args.decode and not args.run:
        parser.error("--decode needs --run FOLDER")
    if args.check:
        same = DECK.is_file() and DECK.read_text() == deck(pattern_plan())
        print(f"{DECK.name} is {'up to date' if same else 'out of date'}")
        return 0 if same else 1
    if not args.run:
        if text != deck(pattern_plan()):
            parser.error("only the default deck is committed; give --run FOLDER for the others")
        DECK.write_text(text)
        return 0

    folder = Path(args.run).resolve()
    if args.decode and (not (folder / "deck.spice").is_file() or (folder / "deck.spice").read_text() != text):
        print(f"make_deck.py: the deck in {folder} was not made with these options", file=sys.stderr)
        return 1
    try:
        log, user, system, wall = recorded(folder) if args.decode else run(folder, text)
        shown = folder.relative_to(REPO) if folder.is_relative_to(REPO) else folder.name
        lines = [f"# made by {SCRIPT}{options} --run {shown}", f"cpu_user_s = {user:.1f}", f"cpu_sys_s = {system:.1f}", f"wall_s = {wall:.1f}",
                 f"simulated_ns = {plan.stop:g}"]
        lines += [f"{name} = {value:g}" for name, value in statistics(log).items()]
        waves = decode.load(folder / WAVES, plan)
        lines += decode.access_report(waves, plan) if args.read_probe else decode.pattern_report(waves, plan)
    except decode.ProbeError as error:
        print(f"make_deck.py: {error}", file=sys.stderr)
        return 1
    (folder / "report.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
