#!/usr/bin/env bash
# Hold margin of the bit10t schematic at the skew corners by the two methods of
# measure/snm_loop.py: the butterfly of the hold testbench and noise sources on the
# cut loop. Run from the repository root after `make netlist`:  bash runs/skew_loop/run.sh [OUT]
set -euo pipefail
out=${1:-runs/skew_loop/results.txt}
{
  echo "# made by bash runs/skew_loop/run.sh on $(date +%Y-%m-%d), bit10t schematic, gmin 1e-19, VRETENT 0.5 V"
  echo "process temp vboost | butterfly Q low, Q high | noise sources Q low, Q high"
  for process in sf fs; do
    for temp in -40 27 125; do
      for vboost in 0.5 0.7; do
        lines=$(python3 measure/snm_loop.py --process $process --temp $temp --vdd 0.5 --vboost $vboost \
          --out build/skew_loop/${process}_${temp}_${vboost})
        bench=$(echo "$lines" | sed -n 's/^butterfly of the hold testbench: //p')
        noise=$(echo "$lines" | sed -n 's/^noise sources on the cut loop: //p')
        [ -n "$bench" ] && [ -n "$noise" ] || { echo "snm_loop.py printed no lobes at $process $temp $vboost" >&2; exit 1; }
        echo "$process $temp $vboost | $bench | $noise"
      done
    done
  done
} > "$out.new"
mv "$out.new" "$out"
cat "$out"
