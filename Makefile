export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

MOLD := bin/mold
SIGNOFF_CONFIG := signoff/sram6t.toml
PYTHON := $(or $(PYTHON_EXE),/opt/eda/bin/python3)

LEAVES := sram6t_bitcell sram6t_edge sram6t_strap sram6t_edge_row
ARRAYS := sram6t_col16 sram6t_array8 sram6t_array16

# Every file that mold leaf and mold tile write is a target of its own, so
# that any -j order builds the leaves first and a second make does nothing.
MOLD_SOURCES := $(MOLD) $(wildcard mold/*.tcl mold/magic/*.tcl)
LEAF_FILES := $(foreach cell,$(LEAVES),build/mag/$(cell).mag build/gds/$(cell).gds build/cells/$(cell).spice)
array_files = build/gds/$(1).gds build/cells/$(1).spice build/lef/$(1).lef build/verilog/$(1).v
ARRAY_FILES := $(foreach cell,$(ARRAYS),$(call array_files,$(cell)))

.PHONY: all leaf schematic8t tile views slices area area-row corners array64 rules rules-figures supply-currents sweep select sweep8t select8t sweep-timing mc mc-long mc-timing plots column-hand pattern-model pattern-solver test unit signoff signoff8t datasheet pending clean

all: leaf tile schematic8t

leaf: $(LEAF_FILES)

$(LEAF_FILES) &: $(MOLD_SOURCES) sizing/sram6t.tcl
	$(MOLD) leaf

# The 8T has no leaves yet, and mold leaf writes its bitcell schematic alone.
schematic8t: build/cells/sram8t_bitcell.spice

build/cells/sram8t_bitcell.spice: $(MOLD_SOURCES) sizing/sram8t.tcl
	$(MOLD) leaf -cell sram8t

# The arrays that signoff checks, from the leaves that mold leaf drew.
tile: $(ARRAY_FILES)

$(call array_files,sram6t_col16) &: $(LEAF_FILES)
	$(MOLD) tile -rows 16 -cols 1

$(call array_files,sram6t_array8) &: $(LEAF_FILES)
	$(MOLD) tile -rows 8 -cols 8

$(call array_files,sram6t_array16) &: $(LEAF_FILES)
	$(MOLD) tile -rows 16 -cols 16

# Copy the generated views over the committed ones, after a change of
# sizing or of the tiling; signoff's rebuilt check compares the two.
views: leaf tile schematic8t
	for cell in $(LEAVES) $(ARRAYS) sram8t_bitcell; do cp build/cells/$$cell.spice cells/$$cell.spice; done
	for cell in $(ARRAYS); do cp build/lef/$$cell.lef lef/ && cp build/verilog/$$cell.v verilog/; done

# The slice table of the bitcell at beta 2 and 3, from the drawing code.
slices:
	tclsh doc/bitcell_slices.tcl doc/bitcell_slices.md

# The bitcell's drawn area over beta and PG width, each sizing drawn by
# mold leaf.
area:
	tclsh doc/area_table.tcl doc/area_table.md

# The area table's row of the chosen sizing against signoff's report.
area-row: signoff
	tclsh rules/area_row.tcl doc/area_table.md build/signoff/sram6t/report.json sizing/sram6t.tcl

# The two far corners of the leaf's range, each drawn, tiled into an 8x8
# array and run through signoff on a configuration of their own. Not in CI.
corners:
	$(MOLD) leaf -beta 1 -pu 1 -wpg 0.15um -l 0.13um -build build/corners/least
	$(MOLD) tile -rows 8 -cols 8 -build build/corners/least
	$(MOLD) leaf -beta 3 -pu 2 -wpg 0.40um -l 0.20um -build build/corners/most
	$(MOLD) tile -rows 8 -cols 8 -build build/corners/most
	signoff run signoff/leaf_corners.toml -D corner=least --only drc,lvs
	signoff run signoff/leaf_corners.toml -D corner=most --only drc,lvs

# A 64x64 array tiled at the strap pitch that the supply drop sets, and
# judged in DRC and LVS on a configuration of its own. It is built in a
# folder of its own, so that signoff's rebuilt check of the specification's
# arrays does not meet its views. Not in CI.
array64:
	$(MOLD) leaf -build build/array64
	$(MOLD) tile -rows 64 -cols 64 -build build/array64
	signoff run signoff/array64.toml --only drc,lvs

# The own rule scripts: latch-up reach and wide-metal spacing on every leaf
# and array, and on every array also the edge ring, the LEF's size and
# origin against the GDS, and the nets of the flat extraction that reach no
# device and no pin.
rules: leaf tile
	for cell in $(LEAVES); do \
		$(PYTHON) rules/latchup.py build/gds/$$cell.gds $$cell && \
		$(PYTHON) rules/wide_metal.py build/gds/$$cell.gds $$cell || exit 1; \
	done
	for cell in $(ARRAYS); do \
		$(PYTHON) rules/latchup.py build/gds/$$cell.gds $$cell && \
		$(PYTHON) rules/wide_metal.py build/gds/$$cell.gds $$cell && \
		$(PYTHON) rules/edge_ring.py build/gds/$$cell.gds && \
		$(PYTHON) rules/lef_match.py build/lef/$$cell.lef build/gds/$$cell.gds && \
		tclsh rules/floating_nets.tcl build/lef/$$cell.lef build/gds/$$cell.gds || exit 1; \
	done

# The figures of the latch-up and wide-metal scripts on every leaf and
# array, for doc/rules.md.
rules-figures: leaf tile
	tclsh doc/rules.tcl doc/rules.md

sweep:
	$(MOLD) sweep

select: sweep
	$(MOLD) select -choose

# The 8T sweep of the selection: beta 1.5 to 3 and wread 0.2 to 0.4 um at
# every corner and temperature at 1.08 V, then the area-first pick.
sweep8t:
	$(MOLD) sweep -cell sram8t -beta "1.5 2 2.5 3" -wread "0.2um 0.3um 0.4um" -vdd 1.08

select8t: sweep8t
	$(MOLD) select -cell sram8t -choose

# Both runs of the default sweep, one ngspice at a time and one per core.
sweep-timing:
	@start=$$(date +%s); $(MOLD) sweep -jobs 1 -build build/timing/serial > /dev/null; \
	middle=$$(date +%s); $(MOLD) sweep -build build/timing/parallel > /dev/null; \
	end=$$(date +%s); \
	echo "jobs 1: $$((middle - start)) s, jobs $$(nproc): $$((end - middle)) s"

# Monte Carlo at the chosen sizing
mc:
	$(MOLD) mc

mc-long:
	$(MOLD) mc -runs 400

# Both runs of 400 samples, one ngspice at a time and one per core.
mc-timing:
	@start=$$(date +%s); $(MOLD) mc -runs 400 -jobs 1 -build build/timing/serial > /dev/null; \
	middle=$$(date +%s); $(MOLD) mc -runs 400 -build build/timing/parallel > /dev/null; \
	end=$$(date +%s); \
	echo "jobs 1: $$((middle - start)) s, jobs $$(nproc): $$((end - middle)) s"

# The plots of the datasheet with gnuplot, from a signoff run, a sweep at
# 1.08 V and a Monte Carlo run. PLOTS_RUN names the run in every caption.
PLOTS_SIGNOFF ?= build/signoff/sram6t
PLOTS_SWEEP ?= build/sweep/results.csv
PLOTS_MC ?= build/mc/results.csv
PLOTS_RUN ?= $(PLOTS_SIGNOFF), $(PLOTS_SWEEP) and $(PLOTS_MC) at commit $(shell git rev-parse --short HEAD)

plots:
	tclsh doc/plots.tcl -signoff $(PLOTS_SIGNOFF) -sweep $(PLOTS_SWEEP) -mc $(PLOTS_MC) -run '$(PLOTS_RUN)'

# The column bench at its corner against the hand figures from the
# extracted column and an operating point of the bitcell.
column-hand: leaf tile
	signoff extract $(SIGNOFF_CONFIG) sram6t_col16
	signoff sim $(SIGNOFF_CONFIG) column --corner ss_1v08_hot
	tclsh doc/column_hand.tcl build/extracted/sram6t_col16.spice build/signoff/sram6t.sim.column/spec/column/ss_1v08_hot

# The Verilog model through the sequence of the pattern bench, against the
# words that the transistor-level run of signoff read at the typical corner.
pattern-model: signoff
	tclsh benches/pattern_model.tcl build/signoff/sram6t/spec/pattern/typical/pattern_reads.txt

# The deck of a typical pattern run again with the default solver and with
# a 1 ps step, for doc/performance.md.
pattern-solver: leaf tile
	signoff sim $(SIGNOFF_CONFIG) pattern --corner typical --out build/pattern_solver/signoff
	tclsh doc/pattern_solver.tcl build/pattern_solver/signoff/spec/pattern/typical build/pattern_solver

# The currents of the supply reckoning against the benches' figures of the
# signoff run.
supply-currents: signoff
	tclsh rules/supply_currents.tcl build/signoff/sram6t

test: unit rules signoff signoff8t pattern-model area-row supply-currents

unit:
	tclsh tests/all.tcl

signoff: leaf tile
	signoff run $(SIGNOFF_CONFIG)

# The 8T on its schematic, until its leaves are drawn.
signoff8t: schematic8t
	signoff run signoff/sram8t.toml

# One run for the datasheet and its plots: mold signoff writes
# doc/datasheet.md from its report, then the sweep at 1.08 V and 400 Monte
# Carlo samples run in a folder of their own, and the plots are drawn from
# all three, each naming this run.
DATASHEET_BUILD := build/datasheet
DATASHEET_RUN = make datasheet at commit $(shell git rev-parse --short HEAD)

datasheet: leaf tile
	$(MOLD) signoff -config $(SIGNOFF_CONFIG) -out doc/datasheet.md
	$(MOLD) sweep -vdd 1.08 -build $(DATASHEET_BUILD)
	$(MOLD) mc -runs 400 -build $(DATASHEET_BUILD)
	$(MAKE) plots PLOTS_SWEEP=$(DATASHEET_BUILD)/sweep/results.csv PLOTS_MC=$(DATASHEET_BUILD)/mc/results.csv PLOTS_RUN='$(DATASHEET_RUN)'

pending:
	@cat signoff/pending

clean:
	rm -rf build
