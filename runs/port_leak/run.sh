#!/usr/bin/env bash
# Standby current from VRETENT of one bit10t with and without its read port
# (rbuf4t), schematic netlist, QB stored high, VNON_RETENT and the read lines at 0 V.
# It shows whether the lvt port gates on QB add leakage in standby.
# Run from the repository root after `make netlist`:  bash runs/port_leak/run.sh
set -euo pipefail
out=build/port_leak
rm -rf "$out"; mkdir -p "$out"
lib="$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
sed -e 's/^\.subckt bit10t /.subckt bit10t_noport /' -e '/^X1 .* rbuf4t$/d' \
    build/netlist/bit10t.spice > "$out/noport.spice"
grep -q '^X1 ' "$out/noport.spice" && { echo "port instance not removed" >&2; exit 1; }
printf 'set ngbehavior=hsa\nset ng_nomodcheck\n' > "$out/.spiceinit"
for point in "tt 27" "ss -40" "ff 125"; do
  set -- $point
  cat > "$out/$1_$2.sp" <<DECK
* bit10t standby current with and without the read port, $1 $2 C
.lib $lib $1
.include ../../build/netlist/rbuf4t.spice
.include ../../build/netlist/bit10t.spice
.include noport.spice
.option gmin=1e-17
.temp $2
VRA vra 0 0.5
VRB vrb 0 0.5
VBOOST vboost 0 0.7
XA vboost 0 0 0 0 0 qa qba vra 0 vboost 0 bit10t
XB vboost 0 0 0 0 0 qb qbb vrb 0 vboost 0 bit10t_noport
.nodeset v(qa)=0 v(qba)=0.5 v(qb)=0 v(qbb)=0.5
.control
set num_threads=1
op
print v(qa) v(qba) v(qb) v(qbb)
print i(vra)
print i(vrb)
.endc
.end
DECK
  (cd "$out" && ngspice -b "$1_$2.sp" > "$1_$2.log" 2>&1)
  echo "== $1 $2 C"
  grep -E '^(v|i)\(' "$out/$1_$2.log"
done
