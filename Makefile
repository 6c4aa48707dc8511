# outpace-clock

SIGNOFF ?= signoff
CONFIG := signoff/outpace_clock.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
YOSYS ?= yosys
TCLSH ?= tclsh

.PHONY: all build sim test test-measure signoff clean

all: build

build: build/wake_seq.spice

build/wake_seq.spice: rtl/wake_seq.sv scripts/synth_wake_seq.tcl
	mkdir -p build
	TMPDIR=/tmp $(YOSYS) -q -c scripts/synth_wake_seq.tcl

sim: build
	$(SIGNOFF) sim $(CONFIG) divide --corner tt --samples 0

test-measure:
	$(TCLSH) tests/measure.test

# Every configuration runs, and the target fails if any of them fails.
signoff: build
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

test: build test-measure signoff

clean:
	rm -rf build spec
