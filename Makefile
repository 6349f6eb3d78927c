export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

MOLD := bin/mold
SIGNOFF_CONFIG := signoff/sram6t.toml

.PHONY: all leaf views sweep select sweep-timing mc mc-long mc-timing mc-figure test unit signoff pending clean

all: leaf

leaf:
	$(MOLD) leaf

# Copy the generated schematics over the committed ones, after a change of
# sizing; signoff's rebuilt check compares the two.
views: leaf
	cp build/cells/sram6t_bitcell.spice cells/sram6t_bitcell.spice

sweep:
	$(MOLD) sweep

select: sweep
	$(MOLD) select -choose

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

mc-figure:
	tclsh doc/mc_histogram.tcl build/mc/results.csv doc/mc_read_snm.svg

# Both runs of 400 samples, one ngspice at a time and one per core.
mc-timing:
	@start=$$(date +%s); $(MOLD) mc -runs 400 -jobs 1 -build build/timing/serial > /dev/null; \
	middle=$$(date +%s); $(MOLD) mc -runs 400 -build build/timing/parallel > /dev/null; \
	end=$$(date +%s); \
	echo "jobs 1: $$((middle - start)) s, jobs $$(nproc): $$((end - middle)) s"

test: unit signoff

unit:
	tclsh tests/all.tcl

signoff: leaf
	signoff run $(SIGNOFF_CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
