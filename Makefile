# cacheref: netlists, benches, tests and sign-off
SHELL := /bin/bash
PYTHON ?= python3
CELLS := cr_pnp8 cr_res cr_trim cr_mirror cr_amp cr_startup cr_filter
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist schematics reference test signoff plots crossings clean

all: netlist

# The regular schematics are typed out by their scripts
xschem/cr_pnp8.sch: scripts/gen_pnp8.py
	$(PYTHON) $<
xschem/cr_res.sch: scripts/gen_res.py
	$(PYTHON) $<
xschem/cr_trim.sch: scripts/gen_trim.py
	$(PYTHON) $<
schematics: xschem/cr_pnp8.sch xschem/cr_res.sch xschem/cr_trim.sch

# xschem needs a ~/.xschem folder, or some runs exit 1 with no netlist
build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory' -o ../build/netlist $*.sch
	@test -s $@ || { echo "no netlist for $*" >&2; exit 1; }

netlist: $(NETLISTS)

# Tests of the project's own code and measurements
test: netlist
	@$(PYTHON) -m pytest --version >/dev/null 2>&1 || $(PYTHON) -m pip install -q --disable-pip-version-check pytest
	$(PYTHON) -m pytest -q tests

# The main job: the macro at typical, started by a supply ramp, trimmed at 27 C
reference: netlist
	signoff sim signoff/cacheref.toml trim --corner tt --samples 0

signoff: netlist
	signoff run signoff/cacheref.toml

# Datasheet curves from the logs of the last `make signoff` (needs matplotlib)
plots:
	$(PYTHON) scripts/plot_vref_temp.py build/signoff/cacheref/spec/trim docs/vref_temp.png

# The short benches, once and outside CI, at the crossings of the specification's ranges that
# no locked corner holds (crossings/cacheref_crossings.toml), recorded in doc/crossings.md
crossings: netlist
	scripts/crossings.sh

clean:
	rm -rf build
