# ==============================================================================
# Makefile        Build and test the NECTAR converter
# ==============================================================================
BUILD   := build
PYTHON  := /usr/bin/python3
SIGNOFF := signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test unit signoff clean encoder flow crossings

all: encoder

# ------------------------------------------------------------------------------
# Encoder logic for d_cosim
# ------------------------------------------------------------------------------
encoder: $(BUILD)/encoder/nectar_encoder.vvp

$(BUILD)/encoder/nectar_encoder.vvp: rtl/nectar_encoder.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# ------------------------------------------------------------------------------
# Encoder place and route
# ------------------------------------------------------------------------------
flow:
	bash scripts/encoder_flow.sh

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------
test: all unit signoff

unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

signoff: all
	@for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

# ------------------------------------------------------------------------------
# Crossed corners, outside CI
# ------------------------------------------------------------------------------
# Each block's shortest bench at the crossings of the specification's ranges.
# The corners of one bench share a run folder, so they run one after another.
CROSSING_CONFIG  := crossings/nectar_crossings.toml
CROSSING_CORNERS := slow_cold fast_hot_low fast_passive_slow slow_passive_fast
CROSSING_BENCHES := ref_start ref_loop hysteresis averaging capture aperture static

crossings: all $(addprefix crossing-,$(CROSSING_BENCHES))
	@cat $(addprefix $(BUILD)/crossings/,$(addsuffix .log,$(CROSSING_BENCHES))) | grep -E '^(row|==)'

crossing-%:
	@mkdir -p $(BUILD)/crossings
	@: > $(BUILD)/crossings/$*.log
	@for corner in $(CROSSING_CORNERS); do \
		echo "== $* $$corner" >> $(BUILD)/crossings/$*.log; \
		$(SIGNOFF) sim $(CROSSING_CONFIG) $* --corner $$corner >> $(BUILD)/crossings/$*.log 2>&1 \
			|| echo "== $* $$corner failed" >> $(BUILD)/crossings/$*.log; \
	done

clean:
	rm -rf $(BUILD)
