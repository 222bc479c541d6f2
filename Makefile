# ==============================================================================
# Makefile        Build and test the NECTAR converter
# ==============================================================================
BUILD   := build
PYTHON  := /usr/bin/python3
SIGNOFF := signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test unit signoff clean encoder flow crossings layout plots

all: encoder layout

# ------------------------------------------------------------------------------
# Encoder logic for d_cosim
# ------------------------------------------------------------------------------
encoder: $(BUILD)/encoder/nectar_encoder.vvp

$(BUILD)/encoder/nectar_encoder.vvp: rtl/nectar_encoder.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# ------------------------------------------------------------------------------
# Fine array layout
# ------------------------------------------------------------------------------
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

layout: $(BUILD)/layout/fine_array.gds

# The script also writes circuits/fine_array.spice, the drawn columns joined
# through the spine's resistance.
$(BUILD)/layout/fine_array.gds: layout/fine_array.py
	mkdir -p $(dir $@)
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -rd output=$@ -r layout/fine_array.py

# ------------------------------------------------------------------------------
# Datasheet plots
# ------------------------------------------------------------------------------
# RUN is the folder of one signoff run, with spec/BENCH/CORNER below it.
# MODEL_SINE draws the model's spectrum from another record than the run's.
# PLOTS is where the pictures go, doc/ for the committed ones.
RUN        := $(BUILD)/signoff/nectar
MODEL_SINE :=
PLOTS      := doc

plots: $(BUILD)/layout/fine_array.gds
	mkdir -p $(PLOTS)
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -rd gds=$< -rd output=$(PLOTS)/fine_array_layout.png \
		-r layout/fine_array_png.py
	$(PYTHON) scripts/plots.py --run $(RUN) --out $(PLOTS) $(if $(MODEL_SINE),--model-sine $(MODEL_SINE))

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

# Run the configurations side by side, each into its own log, and print the
# logs whole once both have ended.
signoff: all
	@mkdir -p $(BUILD)
	@status=0; pids=""; \
	for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config > $(BUILD)/$$(basename $$config .toml).signoff.log 2>&1 & \
		pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		cat $(BUILD)/$$(basename $$config .toml).signoff.log; \
	done; \
	exit $$status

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
		$(SIGNOFF) sim $(CROSSING_CONFIG) $* --corner $$corner --samples 0 >> $(BUILD)/crossings/$*.log 2>&1 \
			|| echo "== $* $$corner failed" >> $(BUILD)/crossings/$*.log; \
	done

clean:
	rm -rf $(BUILD)
