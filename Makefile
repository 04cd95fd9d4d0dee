PYTHON   ?= python3
IVERILOG ?= iverilog
SIGNOFF  ?= signoff

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test pytest signoff clean

all: build/encoder.vvp

# ENCODER
build/encoder.vvp: rtl/encoder.sv
	mkdir -p build
	$(IVERILOG) -g2012 -o $@ $<

# TESTS
test: all pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	@set -e; for config in $(CONFIGS); do \
	  echo "$(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config; \
	done

clean:
	rm -rf build
