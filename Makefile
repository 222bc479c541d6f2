# ==============================================================================
# Makefile        Build and test the NECTAR converter
# ==============================================================================
BUILD   := build
PYTHON  := /usr/bin/python3
SIGNOFF := signoff

.PHONY: all test clean

all:

test: all

clean:
	rm -rf $(BUILD)
