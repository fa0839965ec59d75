#!/bin/sh
# usage: runs/economy/rerun.sh FOLDER SPICEINIT_FOLDER, with run.sp and cells.spice in FOLDER
set -e
folder=$1
init=$2
cp "$init/.spiceinit" "$folder/.spiceinit"
cd "$folder"
/usr/bin/time -f '%U %S %e' -o cpu.txt ngspice -b run.sp > run.log 2>&1
awk '{printf "user %s s, system %s s, wall %s s\n", $1, $2, $3}' cpu.txt
