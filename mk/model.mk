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
# Each record runs the bench model at the five sign-off corners with its
# distortion fits, which CI leaves out, for the model's parameters, then the
# model itself, and commits a CSV and a plot.
# signoff's own exit status is left to scripts/records.py, which fails when a
# corner's run left no parameters or figures.
RECORD_OUT     := build/records
RECORD_CORNERS := tt,slow_cold,slow_hot,fast_cold,sf_cold
RECORD_JOBS    ?= 5

define record_blocks
	@mkdir -p $(RECORD_OUT)/$(1)
	-signoff sim $(MODEL_CONFIG) model --corner $(RECORD_CORNERS) -j $(RECORD_JOBS) \
	    --samples 0 --at distortion=1 --out $(RECORD_OUT)/$(1)/blocks > $(RECORD_OUT)/$(1)/blocks.log 2>&1
	@grep -E '^row ' $(RECORD_OUT)/$(1)/blocks.log || cat $(RECORD_OUT)/$(1)/blocks.log
endef

# Two tones 1 MHz apart at three places in the band, as low:high in Hz
IM3_TONES := 19e6:20e6 40e6:41e6 55e6:56e6

im3sweep: all
	$(call record_blocks,im3sweep)
	@mkdir -p $(RECORD_OUT)/im3sweep/twotone
	-@for pair in $(IM3_TONES); do \
	    low=$${pair%:*}; high=$${pair#*:}; \
	    echo "signoff sim $(MODEL_CONFIG) twotone at $$low and $$high Hz"; \
	    signoff sim $(MODEL_CONFIG) twotone --corner $(RECORD_CORNERS) -j $(RECORD_JOBS) \
	        --samples 0 --at tone_low=$$low --at tone_high=$$high \
	        --out $(RECORD_OUT)/im3sweep/twotone/$$low > $(RECORD_OUT)/im3sweep/twotone/$$low.log 2>&1; \
	    grep -E '^row ' $(RECORD_OUT)/im3sweep/twotone/$$low.log || cat $(RECORD_OUT)/im3sweep/twotone/$$low.log; \
	done
	python3 scripts/records.py im3sweep --blocks $(RECORD_OUT)/im3sweep/blocks \
	    --twotone $(RECORD_OUT)/im3sweep/twotone --tones $(IM3_TONES) \
	    --work $(RECORD_OUT)/im3sweep/model \
	    --csv doc/records/im3sweep.csv --plot doc/plots/im3sweep.png --jobs $(RECORD_JOBS)

image: all
	$(call record_blocks,image)
	python3 scripts/records.py image --blocks $(RECORD_OUT)/image/blocks \
	    --work $(RECORD_OUT)/image/model --csv doc/records/image.csv \
	    --spectrum doc/records/image_spectrum.csv --plot doc/plots/image.png --jobs $(RECORD_JOBS)
