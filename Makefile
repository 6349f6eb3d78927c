export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

MOLD := bin/mold
SIGNOFF_CONFIG := signoff/sram6t.toml

.PHONY: all leaf views test unit signoff pending clean

all: leaf

leaf:
	$(MOLD) leaf

# Copy the generated schematics over the committed ones, after a change of
# sizing; signoff's rebuilt check compares the two.
views: leaf
	cp build/cells/sram6t_bitcell.spice cells/sram6t_bitcell.spice

test: unit signoff

unit:
	tclsh tests/all.tcl

signoff: leaf
	signoff run $(SIGNOFF_CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
