XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM   := XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/xschem xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1'
CELLS    := follower bias follower_low bias_low mux_channel mux padsw
NETLISTS := $(CELLS:%=build/%.spice)
CONFIG   := signoff/nouba.toml
CONFIGS  := signoff/core.toml signoff/nouba.toml
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
STIMULUS := bench/settle_stimulus.inc bench/settle_windows.txt bench/settle_low_stimulus.inc \
            bench/settle_low_windows.txt bench/top_stimulus.inc bench/top_windows.txt
FLOW_WORK := $(CURDIR)/build/flow
FLOW_ODB  := $(FLOW_WORK)/results/sky130hd/nouba_ctrl/base/6_final.odb

.PHONY: all netlist rtl model layout flow png datasheet datasheet-check stimulus test test-tcl signoff pending crossings residual-record clean

# Whole-circuit testbench at the typical corner
all: netlist rtl model layout
	signoff sim $(CONFIG) top --corner tt

netlist: $(NETLISTS)

build/mux.spice: xschem/mux_channel.sch xschem/mux_channel.sym

build/%.spice: xschem/%.sch xschem/%.sym | build
	$(XSCHEM) -o build -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

layout: build/layout/core.gds

# Magic writes the core, with each drawn group as a cell of its own, into build/layout/core.gds.
build/layout/core.gds: layout/core.tcl | build
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl > build/layout.log 2>&1 || { tail -20 build/layout.log; exit 1; }
	@grep -q '^AREA core ' build/layout.log || { tail -20 build/layout.log; exit 1; }
	@grep '^AREA ' build/layout.log

# The images are committed; this target renders them again from the GDS files.
png: layout flow
	$(PYTHON_EXE) doc/render_layout.py

rtl: build/nouba_ctrl.vvp

flow: $(FLOW_ODB)

# The stock flow runs in build/flow and keeps its results, reports and logs there. The
# tools are named because the flow otherwise looks for its own builds beside FLOW_HOME.
$(FLOW_ODB): rtl/nouba_ctrl.sv flow/config.mk flow/nouba_ctrl.sdc
	rm -rf $(FLOW_WORK)
	mkdir -p $(FLOW_WORK)
	cd $(FLOW_WORK) && $(MAKE) -f $(FLOW_HOME)/Makefile \
		DESIGN_CONFIG=$(CURDIR)/flow/config.mk NOUBA_ROOT=$(CURDIR) WORK_HOME=$(FLOW_WORK) NUM_CORES=1 \
		OPENROAD_EXE=$$(command -v openroad) OPENSTA_EXE=$$(command -v sta) YOSYS_EXE=$$(command -v yosys) \
		finish drc > $(FLOW_WORK)/flow.log 2>&1 || { tail -30 $(FLOW_WORK)/flow.log; rm -f $@; exit 1; }

model: build/buffer.osdi

build/buffer.osdi: model/buffer.va | build
	openvaf $< -o $@

build/nouba_ctrl.vvp: rtl/nouba_ctrl.sv | build
	iverilog -g2012 -s nouba_ctrl_cosim -o $@ $<

# The datasheet and its curves are committed; this target writes them again from the last signoff run.
datasheet:
	tclsh tcl/datasheet.tcl

# CI writes the datasheet from its own run into build/, so the generator is exercised without touching doc/.
datasheet-check:
	tclsh tcl/datasheet.tcl -output build/datasheet/check

# The stimulus files are committed; this target types them out again.
stimulus:
	tclsh bench/stimulus.tcl

# Crossing runs outside CI, written to doc/crossings.rst whether met or not
crossings: netlist rtl model layout
	tclsh tcl/crossings.tcl doc/crossings.rst

# Residual after the two-point correction over model dies, outside CI, written to doc/residual_record.csv
residual-record: netlist model layout
	tclsh tcl/residual_record.tcl doc/residual_record.csv

test-tcl:
	tclsh tests/all.tcl

pending:
	@echo "PENDING (signoff/pending)"
	@cat signoff/pending

# Every configuration runs, and the target fails if any of them does.
signoff: netlist rtl model layout flow
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: netlist rtl model layout flow test-tcl pending signoff datasheet-check

build:
	mkdir -p build $(HOME)/.xschem

clean:
	rm -rf build
