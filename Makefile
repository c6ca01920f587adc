export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
VENV := .venv
PYTHON := $(VENV)/bin/python
# The guard-ring rule only needs klayout.db: the project's venv has it, and so has the kit's Python.
KLAYOUT_PYTHON = $(firstword $(wildcard $(VENV)/bin/python) $(PYTHON_EXE) python3)

# DESIGN may also come from the environment. A change of it remakes the views.
DESIGN ?= design/lcvco16.toml
CELLS := lcvco16_stage lcvco16
LAID_OUT := lcvco16_stage
NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS := $(LAID_OUT:%=build/gds/%.gds)

.PHONY: FORCE all venv size check-size parasitics tables test-table bench-tables model netlist benches layout extract bench-stage check-guard signoff test test-ring study-inductor clean

all: tables netlist layout extract

# PYTHON ENVIRONMENT
venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

# DEVICE TABLES
tables: venv
	$(VENV)/bin/valphi tables --config design/tables.toml --cache build/tables

# The small table set of the tests is committed; this remakes it after a change of its grid.
test-table: venv
	rm -rf tests/cases/tables
	$(VENV)/bin/valphi tables --config tests/cases/tables.toml --cache tests/cases/tables

# Builds the whole set from nothing and prints its time and the share spent inside ngspice.
bench-tables: venv
	rm -rf build/bench/tables build/bench/sweeps
	$(VENV)/bin/valphi tables --config design/tables.toml --cache build/bench/tables --runs build/bench/sweeps $(if $(JOBS),--jobs $(JOBS))

# SCHEMATICS
netlist: $(NETLISTS)

build/design/source: FORCE
	@mkdir -p $(@D)
	@echo '$(DESIGN)' | cmp -s - $@ || echo '$(DESIGN)' > $@

build/design/lcvco16.tcl: $(DESIGN) xschem/design_tcl.py build/design/source
	@mkdir -p $(@D)
	python3 xschem/design_tcl.py $< $@

# xschem wants a folder of its own in HOME, and runs started together must keep their undo buffer in memory.
# The ring's netlist holds the stage's subcircuit, so it follows the stage's schematic too.
build/netlist/lcvco16.spice: xschem/lcvco16_stage.sch xschem/lcvco16_stage.sym

build/netlist/%.spice: xschem/%.sch build/design/lcvco16.tcl
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x \
		--tcl 'set undo_type memory; set top_is_subckt 1; source build/design/lcvco16.tcl; append XSCHEM_LIBRARY_PATH :[file normalize xschem]' \
		-o $(@D) -N $(@F) $< > build/netlist/$*.xschem.log 2>&1
	@python3 xschem/check_netlist.py $@ '^.subckt $* '

# TESTBENCHES
# A testbench finds the cells' symbols in xschem/, and keeps the values of its code block as drawn.
benches: build/benches/lcvco16_stage_tank.spice build/benches/lcvco16_ring_tb.spice build/benches/lcvco16_start_tb.spice \
	build/benches/lcvco16_stress_tb.spice

build/benches/%.spice: xschem/%.sch xschem/lcvco16_stage.sym xschem/lcvco16.sym build/design/lcvco16.tcl
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x \
		--tcl 'set undo_type memory; source build/design/lcvco16.tcl; append XSCHEM_LIBRARY_PATH :[file normalize xschem]' \
		-o $(@D) -N $(@F) $< > build/benches/$*.xschem.log 2>&1
	@python3 xschem/check_netlist.py $@ '^x1 '

# The stage's tank on the extracted stage at tt, band 3, mid tuning.
bench-stage: build/benches/lcvco16_stage_tank.spice build/extracted/lcvco16_stage.spice | venv
	$(PYTHON) benches/stage_tank.py

# LAYOUT
layout: $(LAYOUTS)

build/gds/%.gds: layout/%.py $(DESIGN) build/design/source
	@mkdir -p $(@D)
	rm -f $@
	DESIGN=$(DESIGN) OUTPUT=$@ klayout -zz -r $< > build/gds/$*.log 2>&1 || { cat build/gds/$*.log; exit 1; }
	@test -s $@ || { cat build/gds/$*.log; echo "no layout written for $*"; exit 1; }

# EXTRACTION
# Magic cannot extract the kit's inductor, so our own extraction runs Magic without it and puts in its model.
extract: build/extracted/lcvco16_stage.spice

build/extracted/%.spice: build/gds/%.gds build/netlist/%.spice layout/extract.py | venv
	$(PYTHON) layout/extract.py $< build/netlist/$*.spice $@ --cell $*

check-guard: build/gds/lcvco16_stage.gds
	$(KLAYOUT_PYTHON) layout/guard_ring.py $<

# SIGN-OFF
signoff: tables netlist layout extract
	signoff run signoff/lcvco16.toml

# SIZING
# The design point from the specification, the tables and the wiring of the stage as last extracted. After a
# change of the stage's layout, make parasitics takes its new wiring and make size sizes again.
size: tables
	$(VENV)/bin/valphi size

# CI's proof that the committed design point is the one that valphi size writes.
check-size: tables
	$(VENV)/bin/valphi size --check $(DESIGN)

parasitics: extract
	$(VENV)/bin/valphi parasitics --design $(DESIGN)

# TANK INDUCTOR MODEL
model: venv
	$(PYTHON) -m valphi.inductor --output models/inductor3.spice

# TESTS
# The tests read the tables, the netlists and the extracted stage with its bench, which are made first. pytest
# runs a worker on each core that taskset leaves to the run, as nproc counts them (-n auto counts every core).
# An idle worker steals queued tests from a busy one, because a few behavioural runs take ten seconds each.
test: venv tables $(NETLISTS) build/extracted/lcvco16_stage.spice build/benches/lcvco16_stage_tank.spice
	$(PYTHON) -m pytest -q -n $$(nproc) --dist worksteal

# The ring model's tests alone, which the ring_phase_360 fault runs on a patched copy.
test-ring: venv
	$(PYTHON) -m pytest -q -n $$(nproc) --dist worksteal tests/test_ring.py

# The study behind doc/inductor_lvs.md takes about 6 minutes on one thread.
study-inductor:
	tests/cases/inductor_lvs/run.sh

clean:
	rm -rf build
