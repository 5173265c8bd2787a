# SULCA build
SHELL := /bin/bash
export PDK := ihp-sg13g2
export TMPDIR := /tmp
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
LEAF_NETLISTS := $(patsubst %,build/xschem/%.spice,$(LEAVES))

.PHONY: all build netlists cells logic logic-cells layout layout-png crossings test function clean

all: build function

build: netlists cells logic logic-cells layout

netlists: $(LEAF_NETLISTS)

# netlist one xschem leaf as a subcircuit
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(@D)) $< >/dev/null
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "netlist of $* has missing symbols"; rm -f $@; exit 1; }

# gather the core and its leaves into one cell file
CORE_LEAVES := $(filter build/xschem/core_%.spice,$(LEAF_NETLISTS))

cells: build/cells/core.spice

build/cells/core.spice: spice/core.spice $(CORE_LEAVES)
	@mkdir -p $(@D)
	cat $^ > $@

# draw the core in Magic
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

layout: build/layout/core.gds

# Magic keeps going after a script error, so the rule checks for a fresh GDS.
build/layout/core.gds: layout/core.tcl layout/core_cells.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

# picture of the core layout
layout-png: doc/core_layout.png

doc/core_layout.png: build/layout/core.gds flow/core_layout_png.py
	$(PYTHON_EXE) flow/core_layout_png.py $< $@ 800

# run the whole circuit at the typical corner
function: build
	signoff sim signoff/sulca.toml function --corner typical

# compile the logic for co-simulation
LOGIC_SOURCES := rtl/sulca_clock_gate.sv rtl/sulca_logic.sv rtl/sulca_logic_cosim.sv

logic: build/logic/sulca_logic.vvp

build/logic/sulca_logic.vvp: $(LOGIC_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $(LOGIC_SOURCES)

# synthesise the logic onto kit cells for the power benches
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

logic-cells: build/logic/sulca_logic_cells.spice

build/logic/sulca_logic_cells.v: flow/synth.tcl rtl/sulca_clock_gate.sv rtl/sulca_logic.sv
	@mkdir -p $(@D)
	yosys -q -c flow/synth.tcl -l build/logic/synth.log

build/logic/sulca_logic_cells.spice: build/logic/sulca_logic_cells.v flow/cells_spice.tcl
	tclsh flow/cells_spice.tcl $< $(STDCELL_SPICE) $@

# run each block's shortest bench at the crossed corners, outside CI
CROSSINGS := slow_cold,split_cold,fast_hot_low,fast_hot_split,slow_mos_fast_passives,fast_mos_slow_passives,sf_cold_split_low,fs_hot_split_high,fs_hot_split_low

crossings: build
	signoff sim sim/crossings/sulca.toml startup stability --corner $(CROSSINGS) -j 3 --out build/crossings/sulca
	signoff sim sim/crossings/core.toml carry --samples 0 --corner $(CROSSINGS) -j 3 --out build/crossings/core

# run the measurement tests
test:
	tclsh tests/run.tcl

clean:
	rm -rf build
