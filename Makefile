# Birga: build everything from source, simulate, test.
#   make            netlists of the leaf schematics (build/netlist/*.spice)
#   make sim        every bench at tt side by side, ending with each row's figure, limit and margin (build/sim/tt.md)
#   make corners    the same at every corner of the specification (build/sim/CORNER.md)
#   make layout     the core's layout (build/layout/core.gds); make extract its extracted netlist;
#                   make wireloads the core schematic's wire loads from it (design/spice/core_wires.spice)
#   make crossings  the benches at the crossings outside the corners (doc/crossings.md)
#   make sweep      the model at every code over 10 MHz to 10 GHz at every corner, beside the
#                   transistors at tt (doc/sweep.md)
#   make datasheet  the datasheet's curves (doc/figures/*.png) and the technique study (doc/technique.md)
#   make wakecurve  the wake-up detector's wake time against port power (doc/figures/wake.png, leaves)
#   make test       the test command: pytest, make sim at tt (every bench must run and print its figures),
#                   then signoff run on each configuration, then the pending list
SHELL := bash
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
export PYTHONPATH := $(CURDIR)/src
# The project's own Python: a virtual environment under build/ with the pinned packages of
# requirements.txt, so that the commands below work on a fresh machine with an empty HOME.
VENV := build/venv
PYTHON := $(VENV)/bin/python
BASE_PYTHON ?= python3
# Every schematic is a leaf of the macro (src/birga/kit.py reads the same list from signoff/birga.toml and
# design/spice/core.spice for the drivers; tests/test_kit.py checks that the two agree).
LEAVES := $(basename $(notdir $(wildcard design/xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/netlist/%.spice) build/netlist/core.spice
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss_hot ss_cold ff_cold ff_hot

.PHONY: all netlist venv sim sim-runs corners test pytest signoff pending clean wakecurve
all: netlist
netlist: $(NETLISTS)

venv: $(VENV)/installed
$(VENV)/installed: requirements.txt
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements.txt
	@touch $@

# xschem needs ~/.xschem, which an empty HOME lacks.
build/netlist/%.spice: design/xschem/%.sch xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory' -o $(CURDIR)/build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* into $@"; rm -f $@; exit 1; }

# The core's schematic as drawn (pair and boost under core), for its layout's LVS and sign-off.
build/netlist/core.spice: design/spice/core.spice build/netlist/pair.spice build/netlist/boost.spice
	cat $^ > $@

# The core's layout: Magic draws it from the kit's generators (design/layout/core.tcl, in
# build/layout), then design/layout/extblock.py adds EXTBlock over the rppd resistors, with the
# klayout package of the project's venv (requirements.txt). layout-png draws
# doc/core-layout.png from it.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
.PHONY: layout layout-png
layout: venv build/layout/core.gds

build/layout/core.gds: design/layout/core.tcl design/layout/extblock.py | $(VENV)/installed
	@mkdir -p $(@D)
	@rm -f $(@D)/core_magic.gds $(@D)/core.mag
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/design/layout/core.tcl > magic.log 2>&1 < /dev/null
	@grep -q '^CORE_BBOX' $(@D)/magic.log && test -s $(@D)/core_magic.gds || { tail -20 $(@D)/magic.log; echo "Magic did not finish core (build/layout/magic.log)"; exit 1; }
	@! grep -E '^Error|invalid command|expected .* but got' $(@D)/magic.log || { echo "Magic reported errors (build/layout/magic.log)"; exit 1; }
	$(PYTHON) design/layout/extblock.py $(@D)/core_magic.gds $@

layout-png: layout design/layout/png.py
	$(PYTHON) design/layout/png.py build/layout/core.gds doc/core-layout.png

# The core's extracted netlist (build/extracted/core.spice), as signoff simulates it, for runs by hand.
.PHONY: extract crossings sweep datasheet
extract: netlist layout
	signoff extract signoff/core.toml core

# The core's wire loads for its schematic (design/spice/core_wires.spice, committed): the extraction's
# wiring capacitance on the schematic's nets (design/layout/wireloads.py). The benches that simulate
# the core's schematic in place of its extraction (iip3, the model's third-order runs) place it inside
# core and refuse it once it was made from another extraction: rerun this after the layout changes.
.PHONY: wireloads
wireloads: extract venv
	$(PYTHON) design/layout/wireloads.py build/extracted/core.spice build/netlist/core.spice --out design/spice/core_wires.spice

# The whole-circuit benches at the crossings outside the five corners, on the extracted core
# (doc/crossings.md, failures too). Not part of make test: minutes, not a gate.
crossings: extract venv
	$(PYTHON) -m birga.crossings --view extracted --out doc/crossings.md

# The model (design/model/birga.va, parameters from the model bench at each corner, on the extracted
# core) at all 16 codes from 10 MHz to 10 GHz, and the transistors at tt at three codes beside it.
# Its record, failures too, is doc/sweep.md; its data build/sweep/*.csv. Not part of make test.
sweep: extract venv
	$(PYTHON) -m birga.sweep --out doc/sweep.md

# The datasheet's curves, drawn from runs made here: S11 and NF against frequency (extracted core),
# output and IM3 against input power and the start-up (schematic core), gain against frequency at
# every code (the model, from make sweep, with the transistors' points); and the technique study.
datasheet: extract venv
	$(PYTHON) -m birga.curves --out build/datasheet
	@test -f build/sweep/model_tt.csv || $(MAKE) sweep
	$(PYTHON) -m birga.plots --data build/datasheet --sweep build/sweep --out doc/figures
	$(PYTHON) -m birga.technique --out doc/technique.md

# The wake-up detector's wake time against port power at tt, ss_hot and ff_hot, from the leaf deck
# benches/blocks/wake_detect.sp scaled in amplitude (schematic leaves). Not part of make test.
wakecurve: netlist venv
	$(PYTHON) -m birga.wakecurve --out doc/figures/wake.png

sim: netlist venv
	$(PYTHON) -m birga.sim --corner tt --out build/sim/tt.md $(SIM_FLAGS)

# make sim as the test command runs it: every bench must run and print its figures (R36); the rows are
# signoff's to judge, so an unmet row (on the pending list) is shown in build/sim/tt.md, not gated here.
sim-runs:
	$(MAKE) sim SIM_FLAGS=--runs-only

corners: netlist venv
	@status=0; for corner in $(CORNERS); do \
	  $(PYTHON) -m birga.sim --corner $$corner --out build/sim/$$corner.md || status=1; done; exit $$status

test: pytest sim-runs signoff pending

pytest: venv netlist
	$(PYTHON) -m pytest -q tests

# signoff builds nothing: the netlists and the core's layout are made first. The configurations run
# one after another, each spreading its benches over the cores: side by side they put two ngspice
# runs on each core and the slowest benches ran past their time-outs (doc/design-notes.md 84). Each
# log is printed whole as its run ends, its last line the verdict; every configuration runs.
signoff: netlist venv layout
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@mkdir -p build/logs; status=0; \
	for config in $(CONFIGS); do name=$$(basename $$config .toml); \
	  echo "signoff run $$config (log build/logs/signoff-$$name.log), from $$(date -u +%H:%M:%S) UTC"; \
	  signoff run $$config > build/logs/signoff-$$name.log 2>&1 || status=1; \
	  echo "=== signoff run $$config, to $$(date -u +%H:%M:%S) UTC"; cat build/logs/signoff-$$name.log; done; exit $$status

pending:
	@echo "--- signoff/pending: what is not met or not built yet"
	@cat signoff/pending

clean:
	rm -rf build
