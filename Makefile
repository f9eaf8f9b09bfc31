# ============================================================================
# Makefile
# Builds, simulates and tests the Assefil filter IP
# ============================================================================

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG   := signoff/assefil.toml

CELL_SOURCES := $(wildcard cells/*.sch)
CELL_NETLISTS := $(patsubst cells/%.sch,build/cells/%.spice,$(CELL_SOURCES))

.PHONY: all cells
all: cells

# ----------------------------------------------------------------------------
# Leaf cells
# ----------------------------------------------------------------------------
# xschem exits 1 with no netlist where HOME has no .xschem, so make it first.
cells: $(CELL_NETLISTS)

build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells "$$HOME/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o build/cells -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $<" >&2; exit 1; }
