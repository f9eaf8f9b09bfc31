# ============================================================================
# logic.mk
# Calibration logic bench, reset test and OpenROAD flow
# ============================================================================

IVERILOG      := iverilog -g2012 -Wall -Wno-timescale
PYTHON_EXE    ?= python3
# The replica model comes first, as the bench calls its threshold package.
LOGIC_SOURCES := rtl/assefil_replica.sv rtl/cal_sar.sv bench/logic_tb.sv
RESET_SOURCES := bench/reset_tb.sv rtl/cal_sar.sv
FLOW_GDS      := build/flow/results/sky130hd/cal_sar/base/6_final.gds

# Run folder of the logic bench and the reset test; signoff gives its own.
OUT ?= build/logic/run

.PHONY: logic logic-run reset reset-run flow flow-run flowplot

# ----------------------------------------------------------------------------
# Logic bench and reset test
# ----------------------------------------------------------------------------
# The -run targets compile afresh into OUT, print the figures and fail only
# where the bench could not run; the command benches call them. logic and
# reset also fail on a missed check.
logic-run:
	@mkdir -p $(OUT)
	@$(IVERILOG) -o $(OUT)/logic.vvp $(LOGIC_SOURCES) > $(OUT)/logic_compile.log 2>&1 \
	    || { cat $(OUT)/logic_compile.log; exit 1; }
	@vvp -n $(OUT)/logic.vvp > $(OUT)/logic.log 2>&1 || { cat $(OUT)/logic.log; exit 1; }
	@grep -E '^(case|miss|cases|failures)' $(OUT)/logic.log
	@grep -qE '^failures = [0-9]+$$' $(OUT)/logic.log \
	    || { echo "logic bench: no failure count, see $(OUT)/logic.log" >&2; exit 1; }

reset-run:
	@mkdir -p $(OUT)
	@$(IVERILOG) -o $(OUT)/reset.vvp $(RESET_SOURCES) > $(OUT)/reset_compile.log 2>&1 \
	    || { cat $(OUT)/reset_compile.log; exit 1; }
	@vvp -n $(OUT)/reset.vvp > $(OUT)/reset.log 2>&1 || { cat $(OUT)/reset.log; exit 1; }
	@grep -E '^(unknown|miss|checks|unknown_cmp_edges)' $(OUT)/reset.log
	@grep -qE '^unknown_outputs = [0-9]+$$' $(OUT)/reset.log \
	    || { echo "reset test: no count of unknown outputs, see $(OUT)/reset.log" >&2; exit 1; }

logic: logic-run
	@grep -qx 'failures = 0' $(OUT)/logic.log

reset: reset-run
	@grep -qx 'unknown_outputs = 0' $(OUT)/reset.log

# ----------------------------------------------------------------------------
# OpenROAD flow
# ----------------------------------------------------------------------------
# The stock flow from synthesis to the routed block in build/flow, then
# OpenSTA at each corner. flow fails on negative slack or any violation.
flow-run:
	@flow/run

flow: flow-run
	@awk -F' = ' '$$1 == "setup_slack_ns" && $$2 >= 0 { setup = 1 } \
	    $$1 == "hold_slack_ns" && $$2 >= 0 { hold = 1 } \
	    $$1 == "violations" && $$2 == 0 { clean = 1 } \
	    END { exit !(setup && hold && clean) }' build/flow/figures.txt

# Picture of the routed block for the datasheet, after make flow
flowplot:
	@test -s $(FLOW_GDS) || { echo "no $(FLOW_GDS); run make flow first" >&2; exit 1; }
	$(PYTHON_EXE) scripts/layout_plot.py $(FLOW_GDS) doc/plots/cal_sar_routed.png 600 600
