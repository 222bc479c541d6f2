# ==============================================================================
# Makefile        Build and test the NECTAR converter
# ==============================================================================
BUILD   := build
PYTHON  := /usr/bin/python3
SIGNOFF := signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test unit signoff clean

all:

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
