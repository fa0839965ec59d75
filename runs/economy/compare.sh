#!/bin/sh
# usage: runs/economy/compare.sh BENCH CORNER TEMP, from the root of the checkout
set -e
bench=$1
corner=$2
temp=$3
base=5256b827c4b2dfb1dbc99a247aff9b591b47892d
old=build/economy/old
out=build/economy/$bench-$corner-$temp

# OLD DECK AND MEASURE SCRIPTS
# The old bench is netlisted from its schematic at base and judged by the scripts of base.
mkdir -p $old/measure $out
git show $base:xschem/${bench}_tb.sch > $old/${bench}_tb.sch
xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 0' -o $old -N ${bench}_tb.spice \
    $old/${bench}_tb.sch > /dev/null
for name in read.py write.py wrdata.py; do
    git show $base:measure/$name > $old/measure/$name
done
sed -e "s#\"build/netlist/\([a-z_]*\)_tb.spice\"#\"$old/\1_tb.spice\"#" \
    -e "s#\"python3 measure/#\"python3 $old/measure/#" signoff/birlk.toml > $old/birlk.toml

# SIGN-OFF RUNS
case $bench in
    write_pattern) at="--at vdd=0.6 --at vboost=1.1" ;;
    *) at="" ;;
esac
signoff sim $old/birlk.toml $bench --corner $corner --at temp=$temp $at -j 1 --out $out/old > $out/old.txt 2>&1 &
signoff sim signoff/birlk.toml $bench --corner $corner --at temp=$temp $at -j 1 --out $out/new > $out/new.txt 2>&1 &
wait

# NGSPICE ALONE
# Each deck runs again by itself, because signoff sim's own CPU time includes the extraction.
for version in old new; do
    folder=$(dirname $(ls $out/$version/spec/$bench/*/run.sp))
    mkdir -p $out/$version-cpu
    cp $folder/run.sp $folder/cells.spice $out/$version-cpu/
    cp $out/$version/spice/.spiceinit $out/$version-cpu/
    (cd $out/$version-cpu && /usr/bin/time -f '%U %S' -o cpu.txt ngspice -b run.sp > run.log 2>&1) &
done
wait
cmp $out/old-cpu/cells.spice $out/new-cpu/cells.spice
grep -h "^$bench " $out/old.txt $out/new.txt
for version in old new; do
    echo "$version ngspice user and system CPU: $(cat $out/$version-cpu/cpu.txt)"
done
