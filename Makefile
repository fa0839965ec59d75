MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc
PYTHON ?= python3

CELLS := rbuf4t bit10t
BENCHES := hold_tb
SIGNOFF_BENCHES := hold
JOBS ?= $(shell nproc)

.PHONY: all setup layout netlist test test-tcl test-python signoff bench-cpu clean

all: layout netlist

# SET-UP
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p $${HOME:-/root}/.xschem
	tclsh magic/autoload.tcl

# LAYOUT
layout:
	mkdir -p build/mag build/gds
	$(MAGIC) magic/build.tcl </dev/null

# NETLISTS
netlist: $(CELLS:%=build/netlist/%.spice) $(BENCHES:%=build/netlist/%.spice)

build/netlist/%_tb.spice: xschem/%_tb.sch xschem/*.sym xschem/xschemrc
	mkdir -p build/netlist
	$(XSCHEM) --tcl 'set top_is_subckt 0' -o build/netlist -N $*_tb.spice $<
	test -s $@

build/netlist/%.spice: xschem/%.sch xschem/*.sym xschem/xschemrc
	mkdir -p build/netlist
	$(XSCHEM) -o build/netlist -N $*.spice $<
	test -s $@

# OWN TESTS
test: setup test-tcl test-python

test-tcl:
	$(MAGIC) tests/tcl/all.tcl </dev/null

test-python: netlist
	$(PYTHON) -m pytest -q tests/python

# SIGN-OFF
signoff: setup layout netlist
	mkdir -p runs
	env time -f '%e %U %S' -o build/signoff.time signoff run signoff/birlk.toml; \
	status=$$?; $(PYTHON) scripts/runtimes.py build/signoff/birlk/report.json build/signoff.time runs/ci_times.csv; exit $$status

# CPU time of each bench, simulated once more on its own (signoff run can't split it)
bench-cpu: layout netlist
	mkdir -p runs
	$(PYTHON) scripts/bench_cpu.py signoff/birlk.toml runs/bench_cpu.csv $(JOBS) $(SIGNOFF_BENCHES)

clean:
	rm -rf build
