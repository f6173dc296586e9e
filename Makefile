# ==========================================================================
# Makefile
# Netlists, counter build, tests and signoff
# ==========================================================================

SHELL       := bash
.SHELLFLAGS := -euo pipefail -c
.DELETE_ON_ERROR:

PYTHON      ?= python3
XSCHEMRC     = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM_TCL   = set top_is_subckt 1; set undo_type memory
CELL_NETS   := $(patsubst cells/%.sch,build/cells/%.spice,$(wildcard cells/*.sch))
COUNTER     := build/rtl/selftest_counter.vvp
COUNTER_SO  := build/rtl/selftest_counter.so
CONFIG      := signoff/drowsefe.toml
CONFIGS     := $(CONFIG) signoff/mi_ta.toml
JOBS        ?= $(shell nproc)
MAGICRC      = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT      := build/layout/mi_ta.gds

need = command -v $(1) >/dev/null || { echo "make: $(1) is not installed" >&2; exit 1; }

.PHONY: all cells rtl layout layout-png wake-steps test signoff proof mismatch crossings wake-crossings clean

all: cells rtl layout

# ---------------------------------------------------------------- leaf cells

cells: $(CELL_NETS)

# xschem can exit 0 without writing a netlist, so the output is checked
build/cells/%.spice: cells/%.sch
	@$(call need,xschem)
	@test -n "$${PDK_ROOT:-}" || { echo "make: PDK_ROOT is not set" >&2; exit 1; }
	@test -f "$(XSCHEMRC)" || { echo "make: $(XSCHEMRC) is missing" >&2; exit 1; }
	mkdir -p "$$HOME/.xschem" $(@D)
	rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl '$(XSCHEM_TCL)' \
	    -o $(@D) -N $(@F) $<
	@grep -qi '^\.subckt $* ' $@ || { echo "make: $@ has no .subckt $*" >&2; rm -f $@; exit 1; }
	@grep -qi '^\.ends' $@ || { echo "make: $@ has no .ends" >&2; rm -f $@; exit 1; }

# ---------------------------------------------------------------- counter

rtl: $(COUNTER) $(COUNTER_SO)

$(COUNTER): rtl/selftest_counter.sv rtl/selftest_counter_cosim.sv
	@$(call need,iverilog)
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# The self-test deck runs the counter through Verilator, whose model can be
# built again for a second analysis. vlnggen names its library after the
# first .v source, so the sources are copied under that extension.
$(COUNTER_SO): rtl/selftest_counter_cosim.sv rtl/selftest_counter.sv
	@$(call need,ngspice)
	@$(call need,verilator)
	rm -rf $(@D)/verilator
	mkdir -p $(@D)/verilator
	cp rtl/selftest_counter_cosim.sv $(@D)/verilator/selftest_counter_cosim.v
	cp rtl/selftest_counter.sv $(@D)/verilator/selftest_counter.v
	cd $(@D)/verilator && ngspice vlnggen -- -sv --top-module selftest_counter_cosim \
	    selftest_counter_cosim.v selftest_counter.v
	mv $(@D)/verilator/selftest_counter_cosim.so $@

# ---------------------------------------------------------------- layout

layout: $(LAYOUT)

# Magic exits 0 after most script errors, so the GDS is checked
$(LAYOUT): layout/mi_ta.tcl
	@$(call need,magic)
	@test -f "$(MAGICRC)" || { echo "make: $(MAGICRC) is missing" >&2; exit 1; }
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	@test -s $@ || { echo "make: $@ was not written" >&2; exit 1; }
	@test -s $(@D)/mi_ta_joints.spice || { echo "make: $(@D)/mi_ta_joints.spice was not written" >&2; exit 1; }

# Generates the committed picture doc/figures/mi_ta_layout.png
layout-png: $(LAYOUT)
	@$(call need,klayout)
	klayout -zz -r layout/mi_ta_png.py

# Generates the committed benches/wake_steps.spice
wake-steps:
	$(PYTHON) scripts/wake_steps.py

# ---------------------------------------------------------------- checks

test:
	$(PYTHON) -m pytest -q tests

# Every configuration is run, even after one fails
signoff: all
	@$(call need,signoff)
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# ---------------------------------------------------------------- records outside CI

# 100 fixed-seed samples at tt. Every result, failures too, stays in the log.
MISMATCH_BENCHES := thd wake selftest
MISMATCH_SAMPLES := 100

mismatch: all
	@$(call need,signoff)
	mkdir -p build
	signoff sim $(CONFIG) $(MISMATCH_BENCHES) --corner tt \
	    --samples $(MISMATCH_SAMPLES) -j $(JOBS) --out build/mismatch 2>&1 | tee build/mismatch.log

# Temperature against process and passives, at both ends of the supply.
# Each entry is a locked corner and the temperature that crosses it.
CROSSINGS         := slow:70 slow_lowrc:70 fast:0 fast_highrc:0 tt:0 tt:70
CROSSING_BENCHES  := mita ddcc bias ac selftest

crossings: all
	@$(call need,signoff)
	mkdir -p build
	for crossing in $(CROSSINGS); do \
	    corner=$${crossing%%:*}; temp=$${crossing#*:}; \
	    signoff sim $(CONFIG) $(CROSSING_BENCHES) --corner $$corner \
	        --at temp=$$temp --at vdd=0.55,0.65 --samples 0 -j $(JOBS) \
	        --out build/crossings/$$corner-$${temp}C \
	        || echo "crossings: $$corner at $$temp C did not finish"; \
	done 2>&1 | tee build/crossings.log

# The wake bench at the crossings of 0.55 and 0.65 V with 0 and 70 C for
# typical, slow and fast devices, each with its locked corner's passives.
WAKE_CORNERS := tt,slow,fast

wake-crossings: all
	@$(call need,signoff)
	mkdir -p build
	signoff sim $(CONFIG) wake --corner $(WAKE_CORNERS) \
	    --at temp=0,70 --at vdd=0.55,0.65 --samples 0 -j $(JOBS) \
	    --out build/wake-crossings 2>&1 | tee build/wake-crossings.log

# ---------------------------------------------------------------- proof figures

proof: all
	@$(call need,signoff)
	$(PYTHON) scripts/proof.py

clean:
	rm -rf build .pytest_cache
