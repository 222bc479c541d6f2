# ==============================================================================
# Makefile        Build and test the NECTAR converter
# ==============================================================================
BUILD   := build
PYTHON  := /usr/bin/python3
SIGNOFF := signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test unit signoff clean encoder flow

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

clean:
	rm -rf $(BUILD)
