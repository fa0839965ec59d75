#!/usr/bin/env bash
# Hold bench at the skew corners on a schematic whose pull-downs are each split into
# two 0.42/2 devices in series, against the single 0.42/4 device of the cell.
# Run from the repository root after `make netlist`:  bash runs/pd_split/run.sh
set -euo pipefail
out=build/pd_split
rm -rf "$out"; mkdir -p "$out/netlist"
cp build/netlist/rbuf4t.spice "$out/netlist/"
python3 - "$out/netlist/bit10t.spice" <<'PY'
import re, sys
lines = open("build/netlist/bit10t.spice").read().splitlines()
out, index = [], 0
while index < len(lines):
    match = re.match(r"XPD([12]) (\S+) (\S+) VSS VSS (\S+) L=4 (.*)", lines[index])
    if match:
        side, drain, gate, model, rest = match.groups()
        more = lines[index + 1]
        out += [f"XPD{side}A {drain} {gate} pd{side} VSS {model} L=2 {rest}", more,
                f"XPD{side}B pd{side} {gate} VSS VSS {model} L=2 {rest}", more]
        index += 2
        continue
    out.append(lines[index])
    index += 1
if sum(line.startswith("XPD") for line in out) != 4:
    sys.exit("pull-downs not found in build/netlist/bit10t.spice")
open(sys.argv[1], "w").write("\n".join(out) + "\n")
PY
sed -e 's|^name = "birlk_crossings"|name = "pd_split"|' \
    -e "s|^schematic = \"build/netlist/{cell}.spice\"|schematic = \"$out/netlist/{cell}.spice\"|" \
    signoff/crossings.toml > "$out/split.toml"
grep -q "$out/netlist" "$out/split.toml" || { echo "schematic path not replaced" >&2; exit 1; }
{
  echo "# made by bash runs/pd_split/run.sh on $(date +%Y-%m-%d): signoff sim $out/split.toml hold --schematic --corner sf,fs"
  signoff sim "$out/split.toml" hold --schematic --corner sf,fs -j 2 --out "$out/run" 2>&1 | grep -E "^(hold|row) "
} > runs/pd_split/results.txt
cat runs/pd_split/results.txt
