XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM   := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1'
CELLS    := follower bias mux padsw
NETLISTS := $(CELLS:%=build/%.spice)
CONFIG   := signoff/nouba.toml
CONFIGS  := signoff/core.toml signoff/nouba.toml
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
STIMULUS := bench/settle_stimulus.inc bench/settle_windows.txt bench/top_stimulus.inc bench/top_windows.txt

.PHONY: all netlist rtl model layout png stimulus test test-tcl signoff pending crossings residual-record clean

# Whole-circuit testbench at the typical corner
all: netlist rtl model layout
	signoff sim $(CONFIG) top --corner tt

netlist: $(NETLISTS)

build/%.spice: xschem/%.sch xschem/%.sym | build
	$(XSCHEM) -o build -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

layout: build/layout/core.gds

# Magic writes the core, with each drawn group as a cell of its own, into build/layout/core.gds.
build/layout/core.gds: layout/core.tcl | build
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl > build/layout.log 2>&1 || { tail -20 build/layout.log; exit 1; }
	@grep -q '^AREA core ' build/layout.log || { tail -20 build/layout.log; exit 1; }
	@grep '^AREA ' build/layout.log

# The image is committed; this target renders it again from the GDS.
png: layout
	$(PYTHON_EXE) doc/render_layout.py

rtl: build/nouba_ctrl.vvp

model: build/buffer.osdi

build/buffer.osdi: model/buffer.va | build
	openvaf $< -o $@

build/nouba_ctrl.vvp: rtl/nouba_ctrl.sv | build
	iverilog -g2012 -s nouba_ctrl_cosim -o $@ $<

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
signoff: netlist rtl model layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: netlist rtl model layout test-tcl pending signoff

build:
	mkdir -p build $(HOME)/.xschem

clean:
	rm -rf build
