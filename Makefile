# Birga: build everything from source, simulate, test.
#   make            netlists of the leaf schematics (build/netlist/*.spice)
#   make sim        the typical-corner benches, with a table of their figures (build/sim/tt.md)
#   make corners    the same at every corner of the specification (build/sim/CORNER.md)
#   make test       the test command: pytest, then signoff run on each configuration, then the pending list
SHELL := bash
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
export PYTHONPATH := $(CURDIR)/src
PYTHON ?= python3
LEAVES := pair boost bias buffer
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss_hot ss_cold ff_cold

.PHONY: all netlist sim corners test pytest signoff pending clean
all: netlist
netlist: $(NETLISTS)

# xschem needs ~/.xschem, which an empty HOME lacks.
build/netlist/%.spice: design/xschem/%.sch xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory' -o $(CURDIR)/build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* into $@"; rm -f $@; exit 1; }

sim: netlist
	$(PYTHON) -m birga.sim --corner tt --out build/sim/tt.md

corners: netlist
	@status=0; for corner in $(CORNERS); do \
	  $(PYTHON) -m birga.sim --corner $$corner --out build/sim/$$corner.md || status=1; done; exit $$status

test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

# signoff builds nothing: the netlists are made first. Its last line is the verdict.
signoff: netlist
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

pending:
	@echo "--- signoff/pending: what is not met or not built yet"
	@cat signoff/pending

clean:
	rm -rf build
