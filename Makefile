# cacheref: netlists, benches, tests and sign-off
SHELL := /bin/bash
PYTHON ?= python3
CELLS := cr_pnp8 cr_res cr_trim cr_mirror cr_amp cr_startup cr_filter
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist schematics layout layout-plots reference test signoff plots crossings review-runs \
	datasheet-runs datasheet-plots model-records fit clean

all: netlist layout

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

# Drawn cells: a Magic script each, run from the project's root, writes build/layout/CELL.gds
LAYOUTS := cr_pnp8 cr_res
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout; rm -f $@
	$(MAGIC) $< </dev/null >build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log >&2; exit 1; }
	@test -s $@ || { echo "no layout for $*" >&2; exit 1; }

layout: $(LAYOUTS:%=build/layout/%.gds)

# Layout pictures for the datasheet (KLayout's Python module)
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
doc/%_layout.png: build/layout/%.gds scripts/plot_layout.py
	$(KLAYOUT_PYTHON) scripts/plot_layout.py $< $@

layout-plots: $(LAYOUTS:%=doc/%_layout.png)

# Tests of the project's own code and measurements
test: netlist
	@$(PYTHON) -m pytest --version >/dev/null 2>&1 || $(PYTHON) -m pip install -q --disable-pip-version-check pytest
	$(PYTHON) -m pytest -q tests

# The main job: the macro at typical, started by a supply ramp, trimmed at 27 C
reference: netlist layout
	signoff sim signoff/cacheref.toml trim --corner tt --samples 0

# Every configuration in signoff/; the drawn cells' own first, the macro last
signoff: netlist layout
	status=0; for config in $(filter-out %.limits.toml signoff/cacheref.toml,$(wildcard signoff/*.toml)) signoff/cacheref.toml; do \
	  signoff run $$config || status=1; done; exit $$status

# Datasheet curves from the logs of the last `make signoff` (needs matplotlib); REVA_TRIM, the
# folder of a `signoff sim signoff/cacheref.toml trim --corner tt --samples 0` run on d01877b
# (revision A), adds its nominal part dashed for comparison (empty: no reference curve)
TRIM_RUNS ?= build/signoff/cacheref/spec/trim
VREF_TEMP_SOURCE ?= extracted cr_pnp8 and cr_res, other blocks schematic
REVA_TRIM ?=
plots:
	$(PYTHON) scripts/plot_vref_temp.py $(TRIM_RUNS) doc/vref_temp.png "$(VREF_TEMP_SOURCE)" "$(REVA_TRIM)"

# The short benches, once and outside CI, at the crossings of the specification's ranges that
# no locked corner holds (crossings/cacheref_crossings.toml), recorded in doc/crossings.md
crossings: netlist layout
	scripts/crossings.sh

# The datasheet's curves, once and outside CI: PSRR, noise and start-up at the five corners,
# the supply current, and the trim table at tt (build/datasheet, listed in runs.md)
datasheet-runs: netlist layout
	scripts/datasheet_runs.sh

# The datasheet's plots from those runs and its figures (build/datasheet/figures.md), with the
# untrimmed spread from the trim logs of the last `make signoff` (needs matplotlib)
DATASHEET_SOURCE := schematic blocks with cr_pnp8 and cr_res extracted
datasheet-plots:
	$(PYTHON) scripts/plot_datasheet.py build/datasheet doc "$(DATASHEET_SOURCE)" $(TRIM_RUNS)

# The model's long records, once and outside CI: block mismatch sigmas at each corner, 1,000
# model samples a corner trimmed by the product procedure, and the planted model fault on a
# patched copy, in doc/model_records.md
model-records: netlist layout
	scripts/model_records.sh

# The fit of the curvature correction at tt, on the schematic blocks (cacheref/fit.py): the
# pnp's order, the first-order R4 and the model's search over R1, R4 and M5; its report
# after signoff's line of figures
fit: netlist
	signoff sim signoff/cacheref.toml fit --corner tt --schematic
	cat build/signoff/cacheref.sim.fit/spec/fit/tt/command.log

# The review's variants (no replica capacitor, no Rz), recorded in doc/review_runs.md
review-runs:
	scripts/review_runs.sh

clean:
	rm -rf build
