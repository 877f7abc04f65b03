SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c

CORNER ?= typical
N ?= 29
BLOCK ?= ring
RUN ?= build/run/$(BLOCK)-$(CORNER)
PYTHON ?= python3

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist layout extract plot bench loop model budget logic flow crossings test signoff datasheet clean

all: netlist

# NETLISTS
# xschem comments out the top subcircuit lines; they are restored so that the
# leaf cells can be included as subcircuits.
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist/tmp-$* $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlist/tmp-$* $<
	@test -s build/netlist/tmp-$*/$*.spice || { echo "xschem wrote no netlist for $*"; exit 1; }
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
		build/netlist/tmp-$*/$*.spice > $@
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }
	@rm -rf build/netlist/tmp-$*

# LAYOUT
# The kit's PCells are written to one GDS, which Magic reads as read-only cells, so the
# devices keep the kit's own layers.
KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

DRAWN := ring v2i cmlbuf bias ldo div23_cml

layout: $(DRAWN:%=build/layout/%.mag) $(DRAWN:%=build/layout/%.spice)

# The schematic's estimated wire loads (cparasitic) have no drawn counterpart; the layout is
# matched against the schematic without them, and its extraction replaces them.
build/layout/%.spice: build/netlist/%.spice
	@mkdir -p build/layout
	grep -v ' cparasitic ' $< > $@

# The resistor cells of the v2i, the bias cell and the divider cell take their lengths from
# their netlists, and devices_CELL.tcl gives each script its segments.
FOLDED := v2i bias div23_cml

build/layout/devices.gds: layout/devices.py $(FOLDED:%=build/layout/%.spice)
	@mkdir -p build/layout
	KLAYOUT_PATH=$(KLAYOUT_TECH) PYTHONPYCACHEPREFIX=$(CURDIR)/build/pycache klayout -zz -rd out=$@ \
		-rd netlists="$(FOLDED:%=build/layout/%.spice)" -r $<

# Magic's load takes a cell from disk when it is there, so each block's own cells are removed
# before its script draws them again.
build/layout/%.mag: layout/%.tcl layout/draw.tcl build/layout/devices.gds build/layout/%.spice
	rm -f $@ $(if $(filter ring,$*),build/layout/ring_stage.mag)
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl > $*.log 2>&1
	@test -s $@ || { echo "magic wrote no $*.mag (build/layout/$*.log)"; exit 1; }

# OWN EXTRACTION
# Magic's extraction as signoff writes it (flat, with the schematic's port order and net
# names) goes to build/extracted-own/magic. Every finger and unit that Magic keeps apart is
# then merged with its parallel twins, and floating nets are folded into the couplings
# between their neighbours. The own extraction is switched off for this step, because
# signoff refuses a configuration whose extracted netlist is not there yet.
# BLOCK on the command line picks one block; without it every drawn block is extracted.
EXTRACT := $(if $(filter command line,$(origin BLOCK)),$(BLOCK),$(DRAWN))

extract: $(EXTRACT:%=build/extracted-own/%.spice)

build/extracted-own/%.spice: build/layout/%.mag build/layout/%.spice tools/merge_parallel.tcl
	@mkdir -p build/extracted-own/magic
	signoff extract -D extracted= --out build/extracted-own/log/$* --to build/extracted-own/magic \
		signoff/ring.toml $*
	tclsh tools/merge_parallel.tcl build/extracted-own/magic/$*.spice $@

# LAYOUT PLOT
# The ring as Magic writes it to GDS for extraction, in the kit's layer colours
plot: doc/ring_layout.png

doc/ring_layout.png: build/extracted-own/ring.spice tools/layout_plot.py
	KLAYOUT_PATH=$(KLAYOUT_TECH) PYTHONPYCACHEPREFIX=$(CURDIR)/build/pycache klayout -zz \
		-rd gds=build/extracted-own/magic/ring.gds -rd lyp=$(KLAYOUT_TECH)/sg13g2.lyp -rd out=$@ \
		-r tools/layout_plot.py

# BENCHES
bench: netlist
	tclsh tools/bench.tcl $(BLOCK) $(CORNER) $(RUN)

# Every one of the 40 periods on transistors: about two hours a corner on one thread.
# CI runs the loop bench as two runs instead (LOOP_RUNS=two, the default).
loop: netlist
	N=$(N) LOOP_RUNS=transistor CYCLES=40 tclsh tools/bench.tcl loop $(CORNER) build/run/loop-$(CORNER)-N$(N)

# Model bench (fitted per-period loop) at one corner, outside the sign-off command
model: netlist
	tclsh tools/bench.tcl model $(CORNER) build/run/model-$(CORNER)

# Noise budget: the model bench at slow, which runs the budget there, and its plot in the run
# folder. doc/phase_noise.png is written by make datasheet from the CI run's own budget.
budget: netlist
	BUDGET_PLOT=$(CURDIR)/build/run/model-slow/phase_noise.png tclsh tools/bench.tcl model slow build/run/model-slow

# Every block bench at the four crossings of tools/crossing_table.tcl, one run at a time, outside
# the sign-off command; doc/crossings.md is written from the runs.
crossings: netlist
	tclsh tests/tools/crossings_test.tcl
	tclsh tools/crossings.tcl run
	tclsh tools/crossings.tcl report doc/crossings.md

# LOGIC
rtl/gain_table.svh: models/gain_table.csv tools/gain_rom.tcl
	tclsh tools/gain_rom.tcl models/gain_table.csv $@

benches/logic_bands.tcl: tests/cases/ring_figures.txt tools/logic_bands.tcl
	tclsh tools/logic_bands.tcl tests/cases/ring_figures.txt $@

# Generator tests, lint and a generic synthesis first; the logic bench runs the reset test
# before its cases.
logic: netlist rtl/gain_table.svh benches/logic_bands.tcl
	tclsh tests/logic/gain_rom_test.tcl
	tclsh tests/logic/logic_bands_test.tcl
	verilator --lint-only -Wall -Irtl rtl/ctrl.sv
	TMPDIR=/tmp yosys -q -p "read_slang -I rtl rtl/ctrl.sv; synth -top ctrl"
	tclsh benches/logic.tcl

# LOGIC FLOW
# The kit's OpenROAD flow under FLOW_HOME on copies in build/flow, then the bench's own timing
# session. The flow's make lvs fails as installed on this kit and is not run.
flow: netlist rtl/gain_table.svh
	tclsh tests/flow/flow_figures_test.tcl
	tclsh benches/flow.tcl

# TESTS AND SIGN-OFF
# The Tcl tests of the generators, the band rule, the crossing runner, the flow's report reader,
# the operating points of the divider and of ring_top in shuffled device orders, the datasheet
# generator and the merge of parallel devices in an extraction, then pytest
test:
	tclsh tests/logic/gain_rom_test.tcl
	tclsh tests/logic/logic_bands_test.tcl
	tclsh tests/logic/band_rule_test.tcl
	tclsh tests/tools/crossings_test.tcl
	tclsh tests/flow/flow_figures_test.tcl
	tclsh tests/loop/divider_order_test.tcl
	tclsh tests/loop/ring_top_order_test.tcl
	tclsh tests/tools/datasheet_test.tcl
	tclsh tests/tools/merge_parallel_test.tcl
	tclsh tests/tools/gain_table_test.tcl
	PYTHONPATH=python $(PYTHON) -m pytest -q tests

signoff: netlist layout extract
	signoff run signoff/pll.toml
	signoff run signoff/ring.toml
	signoff run signoff/product.toml

# README.md's results table, the generated parts of doc/datasheet.md and three of its plots,
# all from one CI run: the sign-off reports and bench logs in $(BUILD)/signoff and the run
# record $(BUILD)/ci/run.txt that .ci/run leaves. The lock plot runs that run's model lock
# deck again with its waveforms written.
BUILD ?= build

datasheet:
	tclsh tools/datasheet.tcl -build $(BUILD)
	PYTHON=$(PYTHON) tclsh tools/datasheet_plots.tcl -build $(BUILD)

clean:
	rm -rf build
