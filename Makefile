# ============================================================================
# Makefile
# Builds, simulates and tests the Assefil filter IP
# ============================================================================

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG   := signoff/assefil.toml

CELL_SOURCES := $(wildcard cells/*.sch)
CELL_NETLISTS := $(patsubst cells/%.sch,build/cells/%.spice,$(CELL_SOURCES))

# The drawn cell holds its children, which are not cells of their own.
CORE_CHILDREN := buffer_s3 capbank_s3c1 capbank_s3c2

.PHONY: all cells typ cal test test-scripts signoff pending plots core model im3sweep image
all: cells cosim layout

# ----------------------------------------------------------------------------
# Leaf cells
# ----------------------------------------------------------------------------
# xschem exits 1 with no netlist where HOME has no .xschem, so make it first.
cells: $(CELL_NETLISTS) build/cells/core_q193.spice

build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells "$$HOME/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o build/cells -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $<" >&2; exit 1; }

build/cells/core_q193.spice: netlist/core_q193.spice $(patsubst %,build/cells/%.spice,$(CORE_CHILDREN))
	cat $^ > $@

# ----------------------------------------------------------------------------
# Whole circuit at one corner
# ----------------------------------------------------------------------------
# TONES=19e6,20e6 sets the two tones; CORNER and TEMP pick the corner.
typ: all
	@options=$$(python3 scripts/arguments.py typ "$(TONES)") || exit 2; \
	signoff sim $(CONFIG) twotone $$options --samples 0 | grep -E '^(twotone|row im3|row power)'

cal: all
	@options=$$(python3 scripts/arguments.py cal "$(CORNER)" "$(TEMP)") || exit 2; \
	signoff sim $(CONFIG) calibration $$options --samples 0 | \
	    grep -E '^(calibration|row cutoff,|row calibration_cycles)'

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test: all test-scripts test-sar signoff pending

test-scripts:
	python3 -m pytest -q tests

# Only SIGNOFF PASS is signed off; OPEN means every failure is pending.
# Every configuration in signoff/ runs, and a failure of any fails make.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: all
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Datasheet plots from the last signoff run; RUN picks another run folder.
# The code plot needs make codesweep first.
RUN ?= build/signoff/assefil
plots:
	python3 scripts/plot.py $(RUN) doc/plots --sweep build/codesweep

# Cutoff at every code at typical and the two slow corners, outside CI
.PHONY: codesweep
codesweep: all
	signoff sim bench/crossings.toml codesweep --corner tt,slow_cold,slow_hot \
	    -j 3 --out build/codesweep

# ----------------------------------------------------------------------------
# Crossings of the specification's ranges
# ----------------------------------------------------------------------------
# The benches run once at each crossing, outside CI. The rows' figures land
# in spec/table.md and values.csv under CROSSING_OUT. A row missed at any
# crossing makes the target fail, after the table.
#
# The grid is every process corner at 1.62 and 1.98 V, -40 and 85 C, with
# the passives low and high together. Three more points sit between the
# corners, and eight split the resistors from the capacitors.
# CROSSING_BENCHES may name fewer benches, and CROSSING_OUT another folder.

comma := ,
space := $(subst ,, )
GRID_TT := tt_low_supply_cold_low_passives tt_low_supply_cold_high_passives \
    tt_low_supply_hot_low_passives tt_low_supply_hot_high_passives \
    tt_high_supply_cold_low_passives tt_high_supply_cold_high_passives \
    tt_high_supply_hot_low_passives tt_high_supply_hot_high_passives
GRID_SS := slow_cold ss_low_supply_cold_high_passives \
    ss_low_supply_hot_low_passives slow_hot ss_high_supply_cold_low_passives \
    ss_cold_high_supply_high_passives ss_high_supply_hot_low_passives \
    ss_hot_high_supply
GRID_FF := ff_cold_low_supply ff_low_supply_cold_high_passives \
    ff_hot_low_supply_low_passives ff_hot_low_supply fast_cold \
    ff_high_supply_cold_high_passives ff_high_supply_hot_low_passives \
    ff_high_supply_hot_high_passives
GRID_SF := sf_cold sf_low_supply_cold_high_passives sf_low_supply_hot_low_passives \
    sf_hot sf_high_supply_cold_low_passives \
    sf_high_supply_cold_high_passives sf_high_supply_hot_low_passives \
    sf_high_supply_hot_high_passives
GRID_FS := fs_cold fs_low_supply_cold_high_passives fs_low_supply_hot_low_passives \
    fs_hot fs_high_supply_cold_low_passives \
    fs_high_supply_cold_high_passives fs_high_supply_hot_low_passives \
    fs_high_supply_hot_high_passives
GRID_LIST := $(GRID_TT) $(GRID_SS) $(GRID_FF) $(GRID_SF) $(GRID_FS)
BETWEEN_LIST := ss_minus20_high_supply_high_passives ss_0_high_supply_high_passives \
    ss_hot_high_supply_typical_passives
SPLIT_LIST := ss_low_supply_hot_high_resistors_low_capacitors ss_low_supply_hot_low_resistors_high_capacitors \
    ss_high_supply_hot_high_resistors_low_capacitors ss_high_supply_hot_low_resistors_high_capacitors \
    ff_low_supply_cold_high_resistors_low_capacitors ff_low_supply_cold_low_resistors_high_capacitors \
    ff_high_supply_cold_high_resistors_low_capacitors ff_high_supply_cold_low_resistors_high_capacitors

# Case 1 of the design review: the highest cutoff on record.
CASE_ONE := fs_high_supply_cold_low_passives

CROSSINGS := $(subst $(space),$(comma),$(strip $(GRID_LIST) $(BETWEEN_LIST) $(SPLIT_LIST)))
SIGNOFF_CORNERS := tt,slow_cold,slow_hot,fast_cold
CROSSING_BENCHES := section switch replica headroom calibration twotone loop
JOBS ?= 4
CROSSING_OUT ?= build/crossings

.PHONY: crossings
crossings: all
	@status=0; signoff sim bench/crossings.toml $(CROSSING_BENCHES) --corner tt,$(CROSSINGS) \
	    --samples 0 -j $(JOBS) --out $(CROSSING_OUT) || status=$$?; \
	cat $(CROSSING_OUT)/spec/table.md; exit $$status

# Calibration over eight mismatch samples at the crossings of the highest
# and the lowest cutoff, seed 11. HIGHEST and LOWEST follow the last run of
# make crossings.
HIGHEST ?= fs_low_supply_cold_high_passives
LOWEST  ?= ff_high_supply_hot_low_passives
MISMATCH_SAMPLES := 8

.PHONY: crossings-mismatch
crossings-mismatch: all
	@status=0; signoff sim bench/crossings.toml calibration --corner $(HIGHEST),$(LOWEST) \
	    --samples $(MISMATCH_SAMPLES) --seed 11 -j $(JOBS) --out build/crossings_mismatch \
	    || status=$$?; cat build/crossings_mismatch/spec/table.md; exit $$status

# ----------------------------------------------------------------------------
# Drawn section S3
# ----------------------------------------------------------------------------
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout
layout: build/layout/core_q193.gds

# Magic goes on after a script error, so the old GDS goes first.
build/layout/core_q193.gds: layout/core_q193.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/draw.log 2>&1 \
	    < /dev/null || { cat build/layout/draw.log; exit 1; }
	@test -s $@ || { cat build/layout/draw.log; echo "magic wrote no $@" >&2; exit 1; }

# Sign-off of the cell alone, then the section and two-tone benches at tt
# with its extraction in the filter, since signoff/assefil.toml gives
# core_q193 its layout. The benches run whatever the sign-off says, and make
# exits with the sign-off's status.
core: all
	@status=0; signoff run signoff/core.toml || status=$$?; \
	signoff sim $(CONFIG) section --corner tt --out build/core/section \
	    | grep -E '^(section|row)'; \
	signoff sim $(CONFIG) twotone --corner tt --samples 0 --out build/core/twotone \
	    | grep -E '^(twotone|row)'; \
	exit $$status

# ----------------------------------------------------------------------------
# Replica law
# ----------------------------------------------------------------------------
# Cutoff at every code and the replica's crossing at every corner and
# crossing, then the law and the threshold's constant that centre the
# calibrated cutoff. Rerun after any change to a section, a buffer, a bank or
# the drawn cell. The cold points at 1.62 V with passives high and at 1.98 V
# with passives low hold the supply's ends. FIT_CORNERS may name other points.
FIT_LIST := sf_cold sf_hot fs_cold fs_hot ff_hot_low_supply ff_cold_low_supply \
    ss_hot_high_supply ss_cold_high_supply_high_passives \
    ss_minus20_high_supply_high_passives ss_0_high_supply_high_passives \
    ss_hot_high_supply_typical_passives ff_hot_low_supply_low_passives \
    $(CASE_ONE) tt_high_supply_cold_low_passives ss_high_supply_cold_low_passives \
    sf_high_supply_cold_low_passives tt_low_supply_cold_high_passives \
    ss_low_supply_cold_high_passives ff_low_supply_cold_high_passives \
    sf_low_supply_cold_high_passives fs_low_supply_cold_high_passives
FIT_CORNERS ?= $(SIGNOFF_CORNERS),$(subst $(space),$(comma),$(strip $(FIT_LIST)))

.PHONY: replicafit
replicafit: all
	signoff sim bench/crossings.toml codesweep --corner $(FIT_CORNERS) \
	    -j $(JOBS) --out build/replicafit/sweep | grep -E '^codesweep'
	signoff sim bench/crossings.toml replica --samples 0 --corner $(FIT_CORNERS) \
	    -j $(JOBS) --out build/replicafit/replica | grep -E '^row replica_range'
	python3 scripts/replica_fit.py build/replicafit/sweep build/replicafit/replica

# ----------------------------------------------------------------------------
# Calibration logic
# ----------------------------------------------------------------------------
# vlnggen names the library after its first .v argument and exits 0 on
# failure, so the top is linked in as .v and the library is checked.
SAR_SOURCES := rtl/cal_sar_cosim.sv rtl/cal_sar.sv

.PHONY: cosim test-sar
cosim: build/cosim/cal_sar_cosim.so

build/cosim/cal_sar_cosim.so: $(SAR_SOURCES)
	rm -rf build/cosim
	mkdir -p build/cosim
	ln -s ../../rtl/cal_sar_cosim.sv build/cosim/cal_sar_cosim.v
	cd build/cosim && ngspice vlnggen -- --top-module cal_sar_cosim \
	    cal_sar_cosim.v ../../rtl/cal_sar.sv > vlnggen.log 2>&1 \
	    || { cat vlnggen.log; exit 1; }
	@test -s $@ || { cat build/cosim/vlnggen.log; \
	    echo "vlnggen wrote no $@" >&2; exit 1; }

# The logic bench loads cal_sar_cosim behind the bench's priming wrapper.
SAR_BENCH_LIBRARY := build/sar/library/cal_sar_bench.so

$(SAR_BENCH_LIBRARY): bench/cal_sar_bench.sv $(SAR_SOURCES)
	rm -rf build/sar/library
	mkdir -p build/sar/library
	ln -s ../../../bench/cal_sar_bench.sv build/sar/library/cal_sar_bench.v
	cd build/sar/library && ngspice vlnggen -- --top-module cal_sar_bench \
	    cal_sar_bench.v ../../../rtl/cal_sar_cosim.sv ../../../rtl/cal_sar.sv \
	    > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@test -s $@ || { cat build/sar/library/vlnggen.log; \
	    echo "vlnggen wrote no $@" >&2; exit 1; }

# The bench runs in the caller's environment and again in an empty one, as
# CI has. d_cosim has read uninitialised state that the environment moves,
# so the two runs must print the same figures as well as pass.
SAR_FIGURES := ^(target|done_cycles|code|fail:|sar_)

test-sar: $(SAR_BENCH_LIBRARY)
	@rm -rf build/sar/caller build/sar/empty
	@mkdir -p build/sar/caller build/sar/empty/home
	@ngspice -b bench/sar.sp > build/sar/caller/sar.log 2>&1 \
	    || { cat build/sar/caller/sar.log; exit 1; }
	@env -i PATH="$$PATH" HOME="$(CURDIR)/build/sar/empty/home" TERM=dumb \
	    ngspice -b bench/sar.sp > build/sar/empty/sar.log 2>&1 \
	    || { cat build/sar/empty/sar.log; exit 1; }
	@for run in caller empty; do \
	    grep -E '$(SAR_FIGURES)' build/sar/$$run/sar.log > build/sar/$$run/figures.txt; \
	done
	@cat build/sar/caller/figures.txt
	@cmp -s build/sar/caller/figures.txt build/sar/empty/figures.txt || { \
	    echo "sar: the caller's and the empty environment disagree" >&2; \
	    diff build/sar/caller/figures.txt build/sar/empty/figures.txt >&2; exit 1; }
	@grep -qx 'sar_runs = 8' build/sar/caller/figures.txt \
	    || { echo "sar: not every run reported, see build/sar/caller/sar.log" >&2; exit 1; }
	@grep -qx 'sar_failures = 0' build/sar/caller/figures.txt

# ----------------------------------------------------------------------------
# Model and logic sign-off
# ----------------------------------------------------------------------------
include mk/model.mk mk/logic.mk
