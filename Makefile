# GROPA build

CARGO ?= cargo
PYTHON312 ?= /root/.pyenv/versions/3.12.1/bin/python
KPEX_VERSION := 0.6.12
MATPLOTLIB_VERSION := 3.11.2
VENV := .venv/kpex
KPEX := $(VENV)/bin/kpex
GROPA := target/release/gropa
BUILD := build
SOURCES := Cargo.toml Cargo.lock $(shell find src -name '*.rs')

PDK_ROOT ?= /opt/pdk
XSCHEM ?= xschem
KLAYOUT ?= klayout
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SCHEMATICS := $(patsubst design/%.sch,$(BUILD)/schematic/%.spice,$(wildcard design/*.sch))

.PHONY: all views schematics committed pex test lock clean sizing array-report block-report amp-report clock-report staircase-report

all: views schematics

# A recipe that fails leaves no half-written target behind
.DELETE_ON_ERROR:

$(GROPA): $(SOURCES)
	$(CARGO) build --release --locked

# Write every GDS, LEF and SPICE view of the gallery and of the ramp's cells, then merge the block's
# top cell with the files of the cells it places; the merge fails unless it equals the flat view
views: $(GROPA)
	$(GROPA) gallery --out $(BUILD)
	$(GROPA) ramp --out $(BUILD)
	$(KLAYOUT) -b -r scripts/merge_gds.py -rd top=$(BUILD)/top/ramp_gen.gds -rd cells=$(BUILD)/gds \
	  -rd flat=$(BUILD)/flat/ramp_gen.gds -rd out=$(BUILD)/gds/ramp_gen.gds

# Netlist the xschem schematics, which the ramp and its cells are held to in LVS. A netlist
# depends on every drawing, since the block's descends into the amplifier's and the bias's.
# xschem needs a writable ~/.xschem, so it runs with a home folder of its own, and it can
# exit 0 with no netlist written, so the subcircuit is looked for afterwards. The project's
# own symbols are found through design/ on the library path.
schematics: $(SCHEMATICS)

$(BUILD)/schematic/%.spice: design/%.sch $(wildcard design/*.sch design/*.sym)
	@mkdir -p $(BUILD)/schematic $(BUILD)/xschem-home/.xschem
	HOME=$(abspath $(BUILD)/xschem-home) PDK_ROOT=$(PDK_ROOT) PDK=ihp-sg13g2 $(XSCHEM) -n -s -q -x \
	  --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(abspath design)' \
	  -o $(abspath $(BUILD)/schematic) -N $*.spice $< > $(BUILD)/schematic/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "schematics: no subcircuit $* in $@"; exit 1; }

# Copy the built LEF and SPICE views over the committed ones after a generator change
committed: views
	cp $(BUILD)/lef/*.lef lef/
	cp $(BUILD)/spice/*.spice spice/

# Create the Python 3.12 environment that KLayout-PEX needs
$(KPEX):
	$(PYTHON312) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet klayout-pex==$(KPEX_VERSION)

# Extract each cell in KLayout with the 2.5D engine, from the flat GDS that the generator writes.
# MIM units stay devices, so the capacitance between their plates is the model's alone.
# A hierarchical extraction puts the coupling to a subcell's inner nets on loose nodes of the
# top cell, which float at DC, and orders a shared subcell's pins afresh for each top cell,
# so two netlists in one deck disagree; the flat netlist has neither fault. The generator's
# flat GDS keeps one order of shapes, so the devices, and with them the Monte Carlo draws
# that each device gets, come out in the same order in every run. The internal nets' numbers
# and the order of the parasitic capacitors can change from run to run, which moves a
# simulation's figures by the solver's scatter.
# PEX_CELLS narrows the run to the cells named, as a fault that changes one cell needs. The cells
# are extracted side by side, PEX_JOBS at a time, each on one thread.
PEX_CELLS ?=
PEX_JOBS ?= $(shell nproc)
pex: views $(KPEX)
	@mkdir -p $(BUILD)/pex
	@set -e; cells="$(PEX_CELLS)"; \
	if [ -z "$$cells" ]; then cells=$$(for gds in $(BUILD)/gds/*.gds; do basename $$gds .gds; done); fi; \
	for cell in $$cells; do \
	  test -f $(BUILD)/flat/$$cell.gds || { echo "pex: no layout of $$cell"; exit 1; }; \
	done; \
	printf '%s\n' $$cells | xargs -P $(PEX_JOBS) -I CELL sh -c '\
	  echo "pex: CELL"; \
	  $(KPEX) extract --pdk ihp-sg13g2 --2.5D --mode CC --threads 1 --blackbox True \
	    --gds $(BUILD)/flat/CELL.gds --schematic $(BUILD)/spice/CELL.spice \
	    --out-dir $(BUILD)/pex/run/CELL --out-netlist $(BUILD)/pex/CELL.spice \
	    > $(BUILD)/pex/CELL.log 2>&1 || { tail -20 $(BUILD)/pex/CELL.log; exit 1; }'

# Unit tests and both sign-off runs. The tests and the gallery's run go beside the ramp's run,
# which keeps every core busy for most of an hour, and their output is printed after it, each
# under its own heading.
TEST_LOGS := $(BUILD)/test-logs
test: pex schematics
	@status=0; mkdir -p $(TEST_LOGS); rm -f $(TEST_LOGS)/*; \
	( $(CARGO) test --release --locked > $(TEST_LOGS)/cargo.out 2>&1; echo $$? > $(TEST_LOGS)/cargo.status ) & \
	( signoff run signoff/primitives.toml > $(TEST_LOGS)/primitives.out 2>&1; echo $$? > $(TEST_LOGS)/primitives.status ) & \
	echo "== signoff/pending"; cat signoff/pending; \
	echo "== signoff run signoff/ramp_gen.toml"; \
	signoff run signoff/ramp_gen.toml || status=1; \
	wait; \
	for part in cargo primitives; do \
	  echo "== $$part"; cat $(TEST_LOGS)/$$part.out; \
	  test "$$(cat $(TEST_LOGS)/$$part.status 2>/dev/null)" = 0 || { echo "test: $$part failed"; status=1; }; \
	done; \
	exit $$status

# Write the sizing study of the ramp's capacitors to doc/sizing.rst at the command's default offset
# sigma, the measured figure that src/sizing.rs holds with its run, so that the page and a plain
# `gropa sizing` give the same verdict
sizing: $(GROPA)
	$(GROPA) sizing --rst doc/sizing.rst

# Name the run in a report's folder $(1): signoff's version, the commit of the tree (dirty if it
# has changes) and the UTC date of report.json. Run a report right after signoff and before you
# edit anything.
run-name = \
	version=$$(sed -n 's/^ *"version": *"\([^"]*\)".*/\1/p' $(1)/report.json | head -n 1); \
	if [ -z "$$version" ]; then echo "$@: no signoff version in $(1)/report.json"; exit 1; fi; \
	commit=$$(git rev-parse --short HEAD); \
	if [ -n "$$(git status --porcelain)" ]; then commit=$$commit-dirty; fi; \
	run="signoff $$version, commit $$commit, $$(date -u -r $(1)/report.json +%F) UTC"

# Write the extracted capacitance of the gallery arrays to doc/sizing_layout.rst from the last
# signoff run of the gallery, which must have passed
ARRAY_RUN := $(BUILD)/signoff/primitives
array-report: $(GROPA)
	@set -e; $(call run-name,$(ARRAY_RUN)); \
	$(GROPA) array-report --run-dir $(ARRAY_RUN) --out doc/sizing_layout.rst --run "$$run"

# Write the extracted block's figures to doc/ramp_gen_layout.rst from the last signoff run of the ramp
block-report: $(GROPA)
	@set -e; $(call run-name,$(RAMP_RUN)); \
	$(GROPA) block-report --run-dir $(RAMP_RUN) --out doc/ramp_gen_layout.rst --run "$$run"

# Write the amplifier's datasheet tables to doc/amplifier_figures.rst from the last signoff run
# of the ramp
RAMP_RUN := $(BUILD)/signoff/ramp_gen
amp-report: $(GROPA)
	@set -e; $(call run-name,$(RAMP_RUN)); \
	$(GROPA) amp-report --values $(RAMP_RUN)/spec/values.csv --config signoff/ramp_gen.toml \
	  --out doc/amplifier_figures.rst --run "$$run"

# Write the clock generator's tables to doc/clock_figures.rst from the same run
clock-report: $(GROPA)
	@set -e; $(call run-name,$(RAMP_RUN)); \
	$(GROPA) clock-report --values $(RAMP_RUN)/spec/values.csv --config signoff/ramp_gen.toml \
	  --out doc/clock_figures.rst --run "$$run"

# Write the staircase's tables to doc/ramp_gen_staircase.rst from the same run, with the limits of
# the locked specification, and plot the ramp at tt with its DNL and INL into doc/ramp_gen_staircase.png
# (scripts/staircase_plot.py, in a virtual environment of its own with matplotlib)
PLOT_VENV := .venv/plot
$(PLOT_VENV)/bin/python:
	$(PYTHON312) -m venv $(PLOT_VENV)
	$(PLOT_VENV)/bin/pip install --quiet matplotlib==$(MATPLOTLIB_VERSION)

staircase-report: $(GROPA) $(PLOT_VENV)/bin/python
	@set -e; $(call run-name,$(RAMP_RUN)); \
	$(GROPA) staircase-report --values $(RAMP_RUN)/spec/values.csv --config signoff/ramp_gen.limits.toml \
	  --out doc/ramp_gen_staircase.rst --run "$$run"; \
	$(PLOT_VENV)/bin/python scripts/staircase_plot.py --run-dir $(RAMP_RUN) --run "$$run" \
	  --png doc/ramp_gen_staircase.png --samples doc/ramp_gen_samples.rst

# Copy the locked specification; neither make nor make test runs this
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf $(BUILD)
