#!/usr/bin/env python3
import argparse
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import snm  # noqa: E402
import snm_loop  # noqa: E402

REPO = Path(__file__).resolve().parent.parent
LIMIT = 0.01   # largest relative move of snm_mv for one decade of gmin
FIGURE = re.compile(r"^hold (\S+) (.*?): snm_mv=(\S+)\s*$", re.MULTILINE)
GMIN = re.compile(r"gmin=([0-9.eE+-]+)")


def scratch_config(config, gmin, folder):
    text = config.read_text()
    if len(GMIN.findall(text)) != 1:
        raise SystemExit(f"hold_gmin.py: expected one gmin= in {config}")
    path = folder / f"gmin_{gmin:g}.toml"
    path.write_text(GMIN.sub(f"gmin={gmin:g}", text))
    return path


def simulate(config, out, corner, temp, schematic):
    command = ["signoff", "sim", str(config.relative_to(REPO)), "hold", "--corner", corner,
               "--samples", "0", "--at", f"temp={temp:g}", "-j", "2", "--out", str(out.relative_to(REPO))]
    if schematic:
        command.append("--schematic")
    result = subprocess.run(command, cwd=REPO, capture_output=True, text=True)
    figures = {condition: float(value) for _, condition, value in FIGURE.findall(result.stdout)}
    if result.returncode != 0 or not figures:
        raise SystemExit(f"hold_gmin.py: '{' '.join(command)}' gave no figure:\n{result.stdout}{result.stderr}")
    return " ".join(command), figures


def main(argv):
    parser = argparse.ArgumentParser(description="hold SNM against gmin, one decade apart")
    parser.add_argument("--config", default="signoff/birlk.toml")
    parser.add_argument("--gmin", type=float, nargs="+", default=[1e-19, 1e-20])
    parser.add_argument("--corner", default="slow")
    parser.add_argument("--temp", type=float, default=-40)
    parser.add_argument("--schematic", action="store_true")
    parser.add_argument("--record", default="runs/hold_gmin.txt")
    args = parser.parse_args(argv)

    folder = REPO / "build" / "hold_gmin"
    folder.mkdir(parents=True, exist_ok=True)
    commands, results = [], {}
    for gmin in args.gmin:
        config = scratch_config(REPO / args.config, gmin, folder)
        command, figures = simulate(config, folder / f"gmin_{gmin:g}", args.corner, args.temp, args.schematic)
        commands.append(command)
        results[gmin] = figures

    view = "schematic" if args.schematic else "extracted layout"
    lines = [f"Hold SNM of bit10t ({view}) at corner {args.corner}, {args.temp:g} C, against gmin.",
             f"Each scratch configuration is {args.config} with only gmin changed, in build/hold_gmin/.",
             "", f"Made by: python3 measure/hold_gmin.py {' '.join(argv)}", "", "Commands:"] + [f"  {command}" for command in commands] + [""]
    pairs = list(zip(args.gmin, args.gmin[1:]))
    header = "conditions".ljust(32) + "".join(f"gmin {gmin:g}".rjust(13) for gmin in args.gmin)
    lines.append(header + "".join(f"{a:g} to {b:g}".rjust(18) for a, b in pairs))
    failed = set()
    for condition in results[args.gmin[0]]:
        values = [results[gmin].get(condition) for gmin in args.gmin]
        if None in values:
            raise SystemExit(f"hold_gmin.py: {condition} is missing from a run")
        moves = [abs(a - b) / abs(b) for a, b in zip(values, values[1:])]
        failed |= {pair for pair, move in zip(pairs, moves) if move >= LIMIT}
        lines.append(condition.ljust(32) + "".join(f"{value:13.5g}" for value in values)
                     + "".join(f"{move * 100:16.2f} %" for move in moves))

    shares = []
    for run in sorted((folder / f"gmin_{args.gmin[0]:g}").glob("spec/hold/*")):
        shares.append(snm_loop.released_share(run))
    lines += ["", f"Decade to decade moves are judged against {LIMIT * 100:g} %.",
              f"A released forcing resistor carries at most {max(shares):.2g} of the leakage into its node "
              f"held at 0 V (gmin {args.gmin[0]:g} runs).",
              ""]
    for a, b in pairs:
        lines.append(f"gmin {a:g} against {b:g}: {'FAIL' if (a, b) in failed else 'pass'}")
    lines.append("")
    text = "\n".join(lines)
    (REPO / args.record).write_text(text)
    print(text)
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (snm.CurveError, snm_loop.SimulationError) as error:
        print(f"hold_gmin.py: {error}", file=sys.stderr)
        sys.exit(1)
