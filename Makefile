PYTHON   ?= python3
IVERILOG ?= iverilog
SIGNOFF  ?= signoff
PYTHON_EXE ?= python3

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test pytest signoff rotate linearity plot datasheet-plots clean

all: build/encoder.vvp build/replay.vvp build/encoder/encoder_cells.sp build/layout/core.gds build/layout/comparator.gds

# ENCODER
build/encoder.vvp: rtl/encoder.sv
	mkdir -p build
	$(IVERILOG) -g2012 -o $@ $<

# The routed netlist on the kit's cells, whose supply current the rotate bench adds to the turn's.
build/encoder/encoder_cells.sp: rtl/encoder.sv flow/encoder/config.mk flow/encoder/constraint.sdc flow/encoder/netlist.sh flow/encoder/netlist.py
	sh flow/encoder/netlist.sh

# Replays the comparator events of a linearity turn through the encoder.
build/replay.vvp: rtl/encoder.sv benches/replay.sv
	mkdir -p build
	$(IVERILOG) -g2012 -o $@ $^

# LAYOUT
# The kit's PCells run only in KLayout's Python, so they are made apart and read back by gdstk.
build/layout/pcells.gds: layout/pcells.py ip/ladder.sp ip/comparator.sp
	mkdir -p build/layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON_EXE) layout/pcells.py . $@

build/layout/core.gds: layout/core.py layout/comparator.py build/layout/pcells.gds ip/ladder.sp ip/comparator.sp
	$(PYTHON) layout/core.py build/layout

build/layout/comparator.gds: layout/comparator.py build/layout/pcells.gds ip/comparator.sp
	$(PYTHON) layout/comparator.py build/layout

plot: build/layout/core.gds build/layout/comparator.gds
	$(PYTHON) layout/plot.py build/layout/core.gds doc/core_layout.png
	$(PYTHON) layout/plot.py build/layout/comparator.gds doc/comparator_layout.png

# TESTS
test: all pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration runs, so that one failure hides no other verdict.
signoff: all
	@failed=""; for config in $(CONFIGS); do \
	  echo "$(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || failed="$$failed $$config"; \
	done; \
	if [ -n "$$failed" ]; then echo "failed:$$failed"; exit 1; fi

# ONE TURN AT TYPICAL
# signoff sim judges every row of the bench at fast mode here, so the low-power current row
# reads a miss and its exit status is ignored. The report fails when the turn left no code record.
rotate: all
	-$(SIGNOFF) sim signoff/roctan.toml rotate --corner tt --at fast=1 --at rotation_hz=100000 --at bridge_mv=20
	$(PYTHON) -m roctan_meas.turn_report build/signoff/roctan.sim.rotate/spec/rotate/tt_*fast_1* build/rotate.png

# LINEARITY AT TYPICAL
# Four mismatch samples of the 1 kHz turn in each mode, the typical corner of the linearity rows.
linearity: all
	$(SIGNOFF) sim signoff/roctan.toml linearity --corner tt --at fast=0,1 --at rotation_hz=1000 --at bridge_mv=20

# DATASHEET PLOTS
# RUNS holds the --out folders of signoff run or signoff sim, or single run folders.
RUNS ?= build/signoff/roctan

datasheet-plots: build/replay.vvp
	$(PYTHON) doc/plots.py $(RUNS)

clean:
	rm -rf build
