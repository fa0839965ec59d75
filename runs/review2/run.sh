#!/usr/bin/env bash
# Cell-level runs for the cases of the second plan review, on the schematic of bit10t.
set -euo pipefail
cd "$(dirname "$0")/../.."
make --no-print-directory build/netlist/bit10t.spice >/dev/null
out=build/review2
mkdir -p $out
cp "$PDK_ROOT/sky130A/libs.tech/combined/spinit" $out/.spiceinit

deck() { sed -e "s#PDK_ROOT#$PDK_ROOT#; s#build/netlist#$PWD/build/netlist#; s#TW#$2#" runs/review2/$1.sp > $out/$1_$2.sp; }

echo "case 1: floating WWLB, ss -40 C, VRETENT 0.5 V, VBOOST 0.7 V"
deck case1_floating_wwlb none
(cd $out && ngspice -b case1_floating_wwlb_none.sp 2>&1) | grep -E '^(w|t650)'

echo "case 2: boosted write of a 1, ss -40 C, 0.8 V, VBOOST 1.3 V; wordline low from 2 ns to TW+1 ns"
for width in 200n 9n 5n 3.5n; do
  deck case2_write $width
  echo "TW = $width"
  (cd $out && ngspice -b case2_write_$width.sp 2>&1) | grep -E '^(tq|tqb|qend|qbend)' || true
done
