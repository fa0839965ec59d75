#!/bin/sh
# usage: runs/economy/uic_check.sh RUN_FOLDER SPICEINIT_FOLDER OUT
set -e
mkdir -p "$3"
cp "$1/run.sp" "$1/cells.spice" "$2/.spiceinit" "$3/"
# The same deck from an operating point
sed -i 's/^\(tran .*\) uic$/\1/' "$3/run.sp"
grep -q '^tran ' "$3/run.sp"
! grep -q '^tran .* uic' "$3/run.sp"
cd "$3"
/usr/bin/time -f '%U %S' -o cpu.txt ngspice -b run.sp > run.log 2>&1
