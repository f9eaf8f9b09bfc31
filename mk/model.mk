# ============================================================================
# model.mk
# Real-number model of the filter and its records
# ============================================================================

.PHONY: model im3sweep image
model im3sweep image:
	@echo "make $@: not built yet; see signoff/pending" >&2
	@exit 1
