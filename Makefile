# saiga-biquad build

SHELL := /bin/bash
export PDK ?= ihp-sg13g2
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CELLS := transconductor cmfb bias trim_bank
NETLISTS := $(CELLS:%=build/netlist/%.spice)
BENCHES := ac function trim cm offset hd3 power noise stability startup mismatch
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlists benches ranking test check clean

all: netlists benches ranking

netlists: $(NETLISTS)

# Netlist one leaf cell; xschem needs a .xschem folder in HOME
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit for $*" >&2; rm -f $@; exit 1; }

# Run every bench once at the typical corner
# A bench that misses a row or fails a run is named at the end; the verdict
# is make check's, which fails on anything that the pending list does not hold.
benches: netlists
	@missed=""; \
	for bench in $(BENCHES); do \
	    echo "== $$bench at tt"; \
	    signoff sim signoff/biquad.toml $$bench --corner tt --out build/sim/$$bench || missed="$$missed $$bench"; \
	done; \
	if [ -n "$$missed" ]; then echo "benches with a missed row or a failed run:$$missed"; fi

# Rank the mismatch contributions of the whole filter at typical
ranking: netlists
	tclsh mismatch/mismatch.tcl rank

test: netlists
	tclsh tests/all.tcl

check: test
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
