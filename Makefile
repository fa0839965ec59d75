MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc
PYTHON ?= python3

CELLS := rbuf4t bit10t rcascade array16x16 lvlconv wlkeeper bldrv birlk16x16
BENCHES := hold_tb read_tb lvlconv_tb wlkeeper_tb bldrv_tb write_tb boost_tb write_pattern_tb
SIGNOFF_BENCHES := signoff/birlk.toml:hold signoff/birlk.toml:read signoff/birlk.toml:lvlconv \
	signoff/birlk.toml:wlkeeper signoff/birlk.toml:bldrv signoff/birlk.toml:write signoff/birlk.toml:boost \
	signoff/birlk.toml:write_pattern \
	signoff/crossings.toml:hold
SIGNOFF_CONFIGS := birlk:birlk crossings:birlk_crossings
JOBS ?= $(shell nproc)

.PHONY: all setup layout netlist floorplan test test-tcl test-python signoff bench-cpu clean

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

# The picture of the macro's floorplan in doc/, drawn from the GDS
floorplan: layout
	$${PYTHON_EXE:-$(PYTHON)} scripts/floorplan_png.py build/gds/birlk16x16.gds doc/floorplan.png 1600

# NETLISTS
netlist: $(CELLS:%=build/netlist/%.spice) $(BENCHES:%=build/netlist/%.spice)

build/netlist/%_tb.spice: xschem/%_tb.sch xschem/*.sch xschem/*.sym xschem/xschemrc
	mkdir -p build/netlist
	$(XSCHEM) --tcl 'set top_is_subckt 0' -o build/netlist -N $*_tb.spice $<
	test -s $@

build/netlist/%.spice: xschem/%.sch xschem/*.sch xschem/*.sym xschem/xschemrc
	mkdir -p build/netlist
	$(XSCHEM) -o build/netlist -N $*.spice $<
	test -s $@

# OWN TESTS
test: setup test-tcl test-python

test-tcl:
	$(MAGIC) tests/tcl/all.tcl </dev/null

test-python: layout netlist
	$(PYTHON) -m pytest -q tests/python

# SIGN-OFF
# Each configuration runs whole even when the one before it failed.
signoff: setup layout netlist
	mkdir -p runs
	status=0; \
	for pair in $(SIGNOFF_CONFIGS); do \
	  file=$${pair%%:*}; name=$${pair##*:}; \
	  env time -f '%e %U %S' -o build/signoff_$$file.time signoff run signoff/$$file.toml || status=1; \
	  $(PYTHON) scripts/runtimes.py build/signoff/$$name/report.json build/signoff_$$file.time runs/ci_times_$$file.csv || status=1; \
	done; \
	exit $$status

# CPU time of each bench, simulated once more on its own (signoff run can't split it).
# Run outside CI whenever a bench, its cell, its corners or its rows change.
bench-cpu: layout netlist
	mkdir -p runs
	$(PYTHON) scripts/bench_cpu.py runs/bench_cpu.csv $(JOBS) $(SIGNOFF_BENCHES)

clean:
	rm -rf build
