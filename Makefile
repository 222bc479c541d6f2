# ==============================================================================
# Makefile        Build and test the NECTAR converter
# ==============================================================================
BUILD   := build
PYTHON  := /usr/bin/python3
SIGNOFF := signoff

.PHONY: all test clean encoder

all: encoder

# ------------------------------------------------------------------------------
# Encoder logic for d_cosim
# ------------------------------------------------------------------------------
encoder: $(BUILD)/encoder/nectar_encoder.vvp

$(BUILD)/encoder/nectar_encoder.vvp: rtl/nectar_encoder.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

test: all

clean:
	rm -rf $(BUILD)
