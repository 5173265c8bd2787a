# SULCA build
SHELL := /bin/bash
export PDK := ihp-sg13g2
export TMPDIR := /tmp
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
LEAF_NETLISTS := $(patsubst %,build/xschem/%.spice,$(LEAVES))

.PHONY: all build netlists cells logic logic-cells flow layout layout-png plots plot-inputs crossings test function clean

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

# compile the logic for co-simulation, with the kit's models of the clock-gate cells
LOGIC_SOURCES := rtl/sulca_clock_gate.sv rtl/sulca_logic.sv rtl/sulca_logic_cosim.sv
KIT_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
KIT_MODELS := -l $(KIT_VERILOG)/sg13g2_stdcell.v -l $(KIT_VERILOG)/sg13g2_udp.v

logic: build/logic/sulca_logic.vvp

# Icarus does not time the kit's ifnone paths and says so for every cell; those lines are dropped.
build/logic/sulca_logic.vvp: $(LOGIC_SOURCES)
	@mkdir -p $(@D)
	set -o pipefail; iverilog -g2012 -Wall -o $@ $(LOGIC_SOURCES) $(KIT_MODELS) 2>&1 \
	    | { grep -v 'sorry: ifnone with an edge-sensitive path' || true; }

# synthesise the logic onto kit cells for the power benches
LOGIC_PINS := clk rst_n pd line_sync $(foreach bit,0 1 2 3 4 5 6 7 8 9,code$(bit)) \
	$(foreach bit,0 1 2 3 4 5 6 7 8 9 10 11 12 13 14,therm$(bit)) \
	mid0 mid1 mid2 lsb0 lsb1 lsb2 arst aen ready
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

logic-cells: build/logic/sulca_logic_cells.spice build/logic/sulca_logic_routed.spice

build/logic/sulca_logic_cells.v: flow/synth.tcl rtl/sulca_clock_gate.sv rtl/sulca_logic.sv
	@mkdir -p $(@D)
	yosys -q -c flow/synth.tcl -l build/logic/synth.log

build/logic/sulca_logic_cells.spice: build/logic/sulca_logic_cells.v flow/cells_spice.tcl
	tclsh flow/cells_spice.tcl $< $(STDCELL_SPICE) $@ sulca_logic_cells $(LOGIC_PINS)

# run each block's shortest bench at the crossed corners, outside CI
CROSSINGS := slow_cold,split_cold,fast_hot_low,fast_hot_split,slow_mos_fast_passives,fast_mos_slow_passives,sf_cold_split_low,fs_hot_split_high,fs_hot_split_low

crossings: build
	signoff sim sim/crossings/sulca.toml startup stability --corner $(CROSSINGS) -j 3 --out build/crossings/sulca
	signoff sim sim/crossings/core.toml carry --samples 0 --corner $(CROSSINGS) -j 3 --out build/crossings/core

# Logic flow
FLOW_SOURCES := flow/flow.tcl flow/reports.tcl flow/config.mk flow/constraint.sdc \
	flow/make_tracks.tcl flow/fastroute.tcl flow/corner_slack.tcl flow/code_nets.tcl

flow: build/logic/sulca_logic_routed.spice

# route the logic in the stock flow
build/flow/sulca_logic_routed.v: $(FLOW_SOURCES) rtl/sulca_clock_gate.sv rtl/sulca_logic.sv
	tclsh flow/flow.tcl build/flow

# the routed netlist with its clock tree and fill cells
build/logic/sulca_logic_routed.spice: build/flow/sulca_logic_routed.v flow/cells_spice.tcl
	@mkdir -p $(@D)
	tclsh flow/cells_spice.tcl $< $(STDCELL_SPICE) $@ sulca_logic_routed $(LOGIC_PINS)

# Model records
MODEL_RECORDS := build/model/records

.PHONY: model-records model-linearity model-tones

model-records: model-linearity model-tones

# static INL and DNL of every code and SFDR at 1 MHz, 30 mismatch samples
model-linearity: build
	signoff sim sim/model/records.toml linearity --corner typical --samples 30 -j 2 --out $(MODEL_RECORDS)/linearity
	tclsh sim/model/records.tcl linearity $(MODEL_RECORDS)/linearity build/model/linearity.txt

# SFDR against tone frequency, two mismatch samples
model-tones: build
	signoff sim sim/model/records.toml tones --corner typical --samples 2 -j 2 --out $(MODEL_RECORDS)/tones
	tclsh sim/model/records.tcl tones $(MODEL_RECORDS)/tones build/model/tones.txt

# Datasheet curves
# PLOT_RUN is the folder of a whole `signoff run signoff/sulca.toml`, and PLOT_RECORDS
# the folder of `make model-linearity` (build/model/records/linearity) for the INL curve.
PLOT_RUN ?= build/signoff/sulca
PLOT_RECORDS ?=
SCHEMATIC_PNGS := $(patsubst %,doc/schematics/%.png,$(LEAVES))

PSRR_TABLE := build/plots/psrr/spec/psrr/typical/psrr.dat

plots: plot-inputs
	tclsh sim/plots/plots.tcl $(PLOT_RUN) build/plots doc/plots $(PLOT_RECORDS)

# pictures and the AC run, which need no sign-off run
plot-inputs: $(SCHEMATIC_PNGS) doc/core_layout.png $(PSRR_TABLE)

$(PSRR_TABLE): sim/plots/psrr.spice sim/plots/sulca.toml $(wildcard sim/include/*.spice spice/*.spice) $(LEAF_NETLISTS) build/layout/core.gds
	signoff sim sim/plots/sulca.toml psrr --corner typical --out build/plots/psrr

# print a leaf schematic and cut the page to the drawing
doc/schematics/%.png: xschem/%.sch sim/plots/crop_svg.tcl
	@mkdir -p $(@D) build/schematics $(HOME)/.xschem
	xschem -x -q --rcfile $(XSCHEMRC) --tcl 'set dark_colorscheme 0; set undo_type memory' --command 'xschem zoom_full; xschem print svg $(abspath build/schematics/$*.svg); exit' $< >/dev/null
	tclsh sim/plots/crop_svg.tcl build/schematics/$*.svg build/schematics/$*.cut.svg
	rsvg-convert -w 1600 -b white build/schematics/$*.cut.svg -o $@

# run the measurement tests
test:
	tclsh tests/run.tcl

clean:
	rm -rf build
