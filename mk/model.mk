# ============================================================================
# model.mk
# Real-number model of the filter and its records
# ============================================================================

MODEL_CONFIG ?= signoff/assefil.toml
MODEL_OUT    := build/model/make
MODEL_LOG    := build/model/make.log

.PHONY: model im3sweep image

# ----------------------------------------------------------------------------
# Model against the transistors
# ----------------------------------------------------------------------------
# CORNER picks one sign-off corner. The bench simulates the blocks, runs the
# model's calibration and cutoff, then the transistor calibration, and make
# fails where the bench failed or the row is not met.
model: all
	@options=$$(python3 scripts/arguments.py model "$(CORNER)") || exit 2; \
	mkdir -p build/model; \
	status=0; signoff sim $(MODEL_CONFIG) model $$options --samples 0 --out $(MODEL_OUT) \
	    > $(MODEL_LOG) 2>&1 || status=$$?; \
	grep -E '^(model|row model_agreement)' $(MODEL_LOG); \
	test $$status -eq 0 || { cat $(MODEL_LOG); exit 1; }; \
	grep -q '^row model_agreement, met' $(MODEL_LOG)

# ----------------------------------------------------------------------------
# Long records on the model
# ----------------------------------------------------------------------------
im3sweep image:
	@echo "make $@: not built yet; see signoff/pending" >&2
	@exit 1
