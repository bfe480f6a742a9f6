XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM_HOME := $(CURDIR)/build/xschem_home

.PHONY: all netlist sizing layout layout-png test typical signoff startup-forced pump crossings clean

all: netlist sizing layout

# PYTHON
# The project's scripts and tests run in a venv of their own, made from
# requirements.txt at the first target that needs it.
VENV := build/venv
PYTHON := $(VENV)/bin/python

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# TOP LEVEL
netlist: build/ip/tayskip.spice build/ip/tayskip_metered.spice

# xschem wants a ~/.xschem folder, so it gets a home of its own inside build/.
build/ip/tayskip.spice: ip/tayskip.sch $(wildcard ip/*.sym)
	mkdir -p build/ip $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl "set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/ip" \
	  -o $(CURDIR)/build/ip $(CURDIR)/ip/tayskip.sch
	if grep -q 'IS MISSING' $@; then rm $@; exit 1; fi

# The regulation bench's top level, with a current meter in each block's supply pins
build/ip/tayskip_metered.spice: build/ip/tayskip.spice benches/metered_top.py
	python3 benches/metered_top.py $< $@

# LAYOUT
# Each cell's Magic script writes build/layout/CELL.gds, which the finishing
# script completes for the kit's DRC and LVS. Paths stay relative, because
# planted faults build in a copy of the project.
LAYOUT_CELLS := tsk_divider tsk_comparator tsk_clockgen tsk_drivers tsk_pump
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl ip/%.sp layout/finish_gds.py
	mkdir -p build/layout
	rm -f $@ build/layout/$*.magic.gds
	LAYOUT_GDS=build/layout/$*.magic.gds magic -dnull -noconsole -rcfile $(MAGICRC) $< \
	  < /dev/null > build/layout/$*.magic.log 2>&1
	test -s build/layout/$*.magic.gds || { cat build/layout/$*.magic.log; exit 1; }
	$(PYTHON_EXE) layout/finish_gds.py build/layout/$*.magic.gds $@

# The pump's GDS also gets the recognition layers of the kit's isolbox, which
# Magic does not draw.
build/layout/tsk_pump.gds: layout/tsk_pump.tcl ip/tsk_pump.sp layout/finish_gds.py layout/isolbox.py
	mkdir -p build/layout
	rm -f $@ build/layout/tsk_pump.magic.gds build/layout/tsk_pump.finished.gds
	LAYOUT_GDS=build/layout/tsk_pump.magic.gds magic -dnull -noconsole -rcfile $(MAGICRC) $< \
	  < /dev/null > build/layout/tsk_pump.magic.log 2>&1
	test -s build/layout/tsk_pump.magic.gds || { cat build/layout/tsk_pump.magic.log; exit 1; }
	$(PYTHON_EXE) layout/finish_gds.py build/layout/tsk_pump.magic.gds build/layout/tsk_pump.finished.gds
	$(PYTHON_EXE) layout/isolbox.py mark build/layout/tsk_pump.finished.gds $@

# PUMP NETLIST
# Magic's extraction of the built pump with the kit's isolbox junctions
# added, which signoff/tsk_pump.toml signs off on in place of Magic's own.
PUMP_EXTRACT := build/layout/tsk_pump_extract

layout: build/layout/tsk_pump.spice

build/layout/tsk_pump.spice: build/layout/tsk_pump.gds layout/tsk_pump_extract.tcl layout/isolbox.py ip/tsk_pump.sp
	rm -rf $(PUMP_EXTRACT) $@
	mkdir -p $(PUMP_EXTRACT)
	LAYOUT_GDS=build/layout/tsk_pump.gds EXTRACT_DIR=$(PUMP_EXTRACT) magic -dnull -noconsole -rcfile $(MAGICRC) \
	  layout/tsk_pump_extract.tcl < /dev/null > $(PUMP_EXTRACT)/magic.log 2>&1
	test -s $(PUMP_EXTRACT)/tsk_pump_flat.spice || { cat $(PUMP_EXTRACT)/magic.log; exit 1; }
	python3 layout/isolbox.py netlist --schematic ip/tsk_pump.sp --cell tsk_pump \
	  --spice $(PUMP_EXTRACT)/tsk_pump_flat.spice --ext $(PUMP_EXTRACT)/tsk_pump_flat.ext \
	  --wells $(PUMP_EXTRACT)/tsk_pump_wells.txt --out $@

# A picture of each built layout, committed in doc/
layout-png: layout
	for cell in $(LAYOUT_CELLS); do \
	  $(PYTHON_EXE) layout/render.py build/layout/$$cell.gds doc/layout_$$cell.png || exit 1; \
	done

# MODEL
sizing: $(VENV)/ready
	$(PYTHON) model/sizing.py

# CHECKS
test: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

signoff: netlist
	signoff run signoff/tayskip.toml

# TYPICAL CORNER
# The benches' scripts run under signoff with the venv's Python first on PATH.
typical: netlist layout $(VENV)/ready
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim signoff/tayskip.toml startup --corner tt --at vdd=0.5 --at iload=4u
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim signoff/tayskip.toml regulation --corner tt --at vdd=0.55 --at iload=4u

# POWER
# The regulation bench at tt and 0.55 V, with no load and at 4 uA, for the
# datasheet's power table. Not part of CI.
.PHONY: power
power: netlist layout $(VENV)/ready
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim signoff/tayskip.toml regulation --corner tt \
	  --at vdd=0.55 --at iload=0,4u -j 2 --out build/power

# FORCED START
# From vout = 0.3 V with the latch written to 'above', where a gate without
# the rail detector would park the output. Not part of CI.
startup-forced: netlist
	signoff sim signoff/tayskip.toml startup --corner slow_cold --at vdd=0.5 --at iload=4u --at start_rail=0.3
	signoff sim signoff/tayskip.toml startup --corner tt --at vdd=0.5 --at iload=4u --at start_rail=0.3

# PUMP
# The pump bench at the three main corners, one after another, each timed.
pump:
	for corner in tt slow_cold fast_hot; do \
	  /usr/bin/time -f "pump $$corner: %e s wall, %U s user" \
	    signoff sim signoff/tayskip.toml pump --corner $$corner -j 1 || exit 1; \
	done

# CROSSINGS
# Each block's shortest bench once at every crossing corner of the
# specification's ranges, with the drawn blocks extracted. Not part of CI.
# Each bench runs two corners at a time, and a failed run does not stop the
# others. The comparator, without mismatch, and the clock generator bench
# also run at the main corners as a reference.
CROSSINGS := crossings/tayskip_crossings.toml
CROSSING_CORNERS := ss_hot,ff_hot_low,ff_cold,sf_cold,sf_hot,fs_cold,fs_hot,ss_passives_fast,ff_passives_slow

crossings:
	mkdir -p build/crossings
	status=0; \
	signoff sim $(CROSSINGS) comparator --corner tt,slow_cold,fast_hot,$(CROSSING_CORNERS) --samples 0 -j 2 \
	  --out build/crossings/comparator > build/crossings/comparator.txt 2>&1 || status=1; \
	signoff sim $(CROSSINGS) divider --corner $(CROSSING_CORNERS) -j 2 \
	  --out build/crossings/divider > build/crossings/divider.txt 2>&1 || status=1; \
	signoff sim $(CROSSINGS) pump --corner $(CROSSING_CORNERS) -j 2 \
	  --out build/crossings/pump > build/crossings/pump.txt 2>&1 || status=1; \
	signoff sim $(CROSSINGS) clockgen --corner tt,slow_cold,fast_hot,$(CROSSING_CORNERS) -j 2 \
	  --out build/crossings/clockgen > build/crossings/clockgen.txt 2>&1 || status=1; \
	cat build/crossings/comparator.txt build/crossings/divider.txt build/crossings/pump.txt build/crossings/clockgen.txt; \
	exit $$status

clean:
	rm -rf build

# DATASHEET
# The curves, the twin comparison and their pictures. Not part of CI.
# datasheet-plots needs a Python with matplotlib (doc/requirements.txt).
.PHONY: curves twins datasheet-plots

SIGNOFF_RUN ?= build/signoff/tayskip
SIGNOFF_NAME ?= sign-off run in $(SIGNOFF_RUN)
CURVES_NAME ?= make curves
PLOT_PYTHON ?= python3
PLOT_OPTIONS ?=
TWIN_PATCH := benches/variants/input_twins_alone.patch

curves: netlist
	signoff sim signoff/tayskip.toml regulation --corner tt \
	  --at vdd=0.5,0.55,0.65 --at iload=0,1u,2u,3u,4u -j 3 --out build/curves

# The variant runs in a copy of the project with the output twins held off.
# The layouts are built in the copy too, since the whole-circuit benches
# simulate the extracted blocks. The variant misses rows of
# the specification, so signoff's status is ignored for its whole-circuit
# runs; doc/plots.py fails on any figure that they did not print. The
# unpatched project needs only the pump bench here, because sign-off runs the
# regulation and start-up benches at this point.
twins: netlist
	rm -rf build/twins
	mkdir -p build/twins
	rsync -a --exclude=/build --exclude=/.git ./ build/twins/
	cd build/twins && patch -p1 --forward --no-backup-if-mismatch < $(CURDIR)/$(TWIN_PATCH)
	$(MAKE) -C build/twins netlist layout
	cd build/twins && signoff sim signoff/tayskip.toml pump --corner tt --at vdd=0.5 \
	  --out build/runs/pump
	-cd build/twins && signoff sim signoff/tayskip.toml regulation startup --corner tt \
	  --at vdd=0.5 --at iload=4u -j 2 --out build/runs/whole
	signoff sim signoff/tayskip.toml pump --corner tt --at vdd=0.5 --out build/runs/twins_pump

datasheet-plots:
	$(PLOT_PYTHON) doc/plots.py $(SIGNOFF_RUN) --run-name "$(SIGNOFF_NAME)" \
	  --curves build/curves --curves-name "$(CURVES_NAME)" --twins-variant build/twins/build/runs --twins-pump build/runs/twins_pump --out doc $(PLOT_OPTIONS)
