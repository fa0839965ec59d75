#!/usr/bin/env bash
# Runs currents.sp with the kit's models and writes currents.txt.
set -euo pipefail
cd "$(dirname "$0")"
deck=$(mktemp)
trap 'rm -f "$deck"' EXIT
{ head -n 1 currents.sp; echo ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt"; tail -n +2 currents.sp; } > "$deck"
ngspice -b "$deck" 2>&1 | grep '_ua' > currents.txt
