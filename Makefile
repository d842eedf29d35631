# saiga-biquad build

SHELL := /bin/bash
export PDK ?= ihp-sg13g2
PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CELLS := transconductor cmfb bias trim_bank
NETLISTS := $(CELLS:%=build/netlist/%.spice)
BENCHES := ac function trim cm offset hd3 power noise stability startup pd wake mismatch model
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlists layout extracted demo benches ranking crossings records plots test check clean

all: netlists layout demo

netlists: $(NETLISTS) build/netlist/transconductor_in.spice build/netlist/integrator.spice

# The input transconductors G1 and G3 are the transconductor sheet with R_s
# segments 1.0 um wide, which gives them 3% more G than G2 and GQ
build/netlist/transconductor_in.spice: build/netlist/transconductor.spice
	sed -e 's/^\.subckt transconductor /.subckt transconductor_in /' \
	    -e '/^XRS[0-9]* /s/ w=0\.97u / w=1.0u /' $< > $@
	@segments=$$(grep -c '^XRS[0-9]* ' $@); widened=$$(grep -c '^XRS[0-9]* .* w=1.0u ' $@); \
	test "$$segments" -gt 0 && test "$$widened" = "$$segments" || { echo "$$widened of $$segments R_s segments widened in $@" >&2; rm -f $@; exit 1; }

# The drawn integrator's schematic for LVS: its level and its leaf cells
# without the estimated wire loads, which the layout replaces
build/netlist/integrator.spice: spice/integrator.spice $(NETLISTS) build/netlist/transconductor_in.spice
	@mkdir -p $(@D)
	cat build/netlist/transconductor.spice build/netlist/transconductor_in.spice build/netlist/cmfb.spice \
	    build/netlist/trim_bank.spice $< | grep -v '^Cw_' > $@

# Draw the integrator in Magic and add the resistor blocking layer
layout: build/gds/integrator.gds build/gds/trim_bank.gds

build/gds/integrator.gds: layout/integrator.tcl layout/transconductor.tcl layout/cmfb.tcl layout/trim_bank.tcl layout/rows.tcl layout/extblock.py
	@mkdir -p $(@D) build/magic
	rm -f build/magic/*.mag
	cd build/magic && INTEGRATOR_GDS=$(CURDIR)/$@ magic -dnull -noconsole \
	    -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc $(CURDIR)/layout/integrator.tcl > magic.log 2>&1 \
	    < /dev/null || { tail -20 magic.log >&2; exit 1; }
	@test -s $@ || { echo "Magic wrote no $@; see build/magic/magic.log" >&2; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@

# Draw V1's bank alone, as the integrator carries V2's
build/gds/trim_bank.gds: layout/trim_bank.tcl
	@mkdir -p $(@D) build/magic_bank
	rm -f build/magic_bank/*.mag
	cd build/magic_bank && TRIM_BANK_GDS=$(CURDIR)/$@ magic -dnull -noconsole \
	    -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc $(CURDIR)/layout/trim_bank.tcl > magic.log 2>&1 \
	    < /dev/null || { tail -20 magic.log >&2; exit 1; }
	@test -s $@ || { echo "Magic wrote no $@; see build/magic_bank/magic.log" >&2; exit 1; }

# Extract the drawn integrator as signoff simulates it
extracted: build/extracted/integrator.spice

build/extracted/integrator.spice: build/gds/integrator.gds build/netlist/integrator.spice
	signoff extract signoff/integrator.toml integrator

# Netlist one leaf cell; xschem needs a .xschem folder in HOME
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit for $*" >&2; rm -f $@; exit 1; }

# Show the filter at the typical corner: its response, one trimmed die and
# the mismatch ranking
demo: netlists layout extracted
	@echo "== response at tt, nominal code"
	signoff sim signoff/biquad.toml ac --corner tt --samples 0 --out build/sim/demo_ac
	@echo "== trim of the nominal die at tt, 27 C and 1.2 V"
	signoff sim signoff/biquad.toml trim --corner tt --samples 0 --at vdd=1.2 --at temp=27 --out build/sim/demo_trim
	@cat build/sim/demo_trim/spec/trim/*/command.log
	@echo "== mismatch ranking at tt"
	$(MAKE) --no-print-directory ranking

# Run every bench once at the typical corner
# A bench that misses a row or fails a run is named at the end; the verdict
# is make check's, which fails on anything that the pending list does not hold.
benches: netlists layout
	@missed=""; \
	for bench in $(BENCHES); do \
	    echo "== $$bench at tt"; \
	    signoff sim signoff/biquad.toml $$bench --corner tt --out build/sim/$$bench || missed="$$missed $$bench"; \
	done; \
	if [ -n "$$missed" ]; then echo "benches with a missed row or a failed run:$$missed"; fi

# Rank the mismatch contributions of the whole filter at typical
ranking: netlists extracted
	tclsh mismatch/mismatch.tcl rank

test: netlists layout
	tclsh tests/all.tcl
	$(PYTHON_EXE) layout/rules.py build/gds/integrator.gds
	$(PYTHON_EXE) layout/rules.py build/gds/trim_bank.gds

# Run each block's shortest bench once at the crossings of the ranges
# These runs stay outside CI; their figures are kept in doc/crossings.md.
crossings: netlists layout
	bash benches/crossings.sh

# Characterise the model at each corner and run its long records
# These runs stay outside CI; doc/model_records.md keeps their figures.
records: netlists layout
	@for corner in tt slow fast; do \
	    echo "== model at $$corner"; \
	    signoff sim signoff/biquad.toml model --corner $$corner --out build/sim/model_$$corner || exit 1; \
	done
	tclsh model/records.tcl

# Draw the datasheet's plots from the last signoff run and the model records
plots:
	$(PYTHON_EXE) -c 'import matplotlib' 2>/dev/null || $(PYTHON_EXE) -m pip install --quiet matplotlib
	$(PYTHON_EXE) doc/plots.py $(if $(RUN_COMMIT),--commit $(RUN_COMMIT))

check: test
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
