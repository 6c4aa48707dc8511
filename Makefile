# outpace-clock

SIGNOFF ?= signoff
CONFIG := signoff/outpace_clock.toml
CONFIGS := $(filter-out %.limits.toml signoff/crossings.toml,$(wildcard signoff/*.toml))
YOSYS ?= yosys
TCLSH ?= tclsh

.PHONY: all build sim test test-measure signoff crossings clean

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

# Outside CI: each block's shortest bench at the crossings of signoff/crossings.toml
crossings: build
	SIGNOFF=$(SIGNOFF) $(TCLSH) scripts/crossings.tcl

# Core layout, drawn by the Magic script from the kit's device generators
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout
layout: build/layout/ring_core.gds

build/layout/ring_core.gds: layout/ring_core.tcl
	mkdir -p build/layout
	$(MAGIC) -rcfile $(MAGICRC) -noconsole -dnull layout/ring_core.tcl </dev/null >build/layout/magic.log 2>&1
	@test -s $@ || { tail -20 build/layout/magic.log; exit 1; }

build: layout

clean:
	rm -rf build spec
