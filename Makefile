XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM_HOME := $(CURDIR)/build/xschem_home

.PHONY: all netlist sizing test typical signoff startup-forced clean

all: netlist sizing

# TOP LEVEL
netlist: build/ip/tayskip.spice

# xschem wants a ~/.xschem folder, so it gets a home of its own inside build/.
build/ip/tayskip.spice: ip/tayskip.sch $(wildcard ip/*.sym)
	mkdir -p build/ip $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl "set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/ip" \
	  -o $(CURDIR)/build/ip $(CURDIR)/ip/tayskip.sch
	if grep -q 'IS MISSING' $@; then rm $@; exit 1; fi

# MODEL
sizing:
	python3 model/sizing.py

# CHECKS
test:
	python3 -m pytest -q tests

signoff: netlist
	signoff run signoff/tayskip.toml

# TYPICAL CORNER
typical: netlist
	signoff sim signoff/tayskip.toml startup --corner tt --at vdd=0.5 --at iload=4u
	signoff sim signoff/tayskip.toml regulation --corner tt --at vdd=0.55 --at iload=4u

# FORCED START
# From vout = 0.3 V with the latch written to 'above', where a gate without
# the rail detector would park the output. Not part of CI.
startup-forced: netlist
	signoff sim signoff/tayskip.toml startup --corner slow_cold --at vdd=0.5 --at iload=4u --at start_rail=0.3
	signoff sim signoff/tayskip.toml startup --corner tt --at vdd=0.5 --at iload=4u --at start_rail=0.3

clean:
	rm -rf build
