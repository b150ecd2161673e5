# ----------------------------------------------------------------------------
# Makefile  -  build, main bench and tests of sullcvco
# ----------------------------------------------------------------------------
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# Simulations at once: the machine's cores, at most three. On an 8-core
# machine each copy of the top bench at tt took 76 CPU seconds with two
# copies side by side, 81 s with three, 87 s with four and 104 s with
# eight, as the runs share the caches and memory, and CI's CPU budget is
# set for a machine of two cores. Four at once left the CI run of commit
# 2d1de24 at 12,005 CPU seconds. Cores are counted, not hardware threads:
# two runs on the two threads of one core each take longer in CPU seconds.
JOBS ?= $(shell n=$$(lscpu -p=socket,core 2>/dev/null | grep -v '^\#' | sort -u | wc -l); \
	[ "$$n" -gt 0 ] || n=$$(nproc); echo $$(( n < 3 ? n : 3 )))

.PHONY: all venv coil layout layout_plots kit_rules extract lef crossings run plots test pytest signoff clean jobs

# Simulations at once, for CI's record of the machine
jobs:
	@echo $(JOBS)

all: coil

# ----------------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------------
$(PYTHON): requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $(PYTHON)

venv: $(PYTHON)

# ----------------------------------------------------------------------------
# Coil network, written by its generator and checked against ngspice
# ----------------------------------------------------------------------------
coil: $(PYTHON)
	$(PYTHON) -m coil --output cells/sullcvco_coil.spice

# ----------------------------------------------------------------------------
# Layout of the drawn blocks, GDS under build/gds
# ----------------------------------------------------------------------------
PYTHON_EXE ?= python3

# Leaves of the main configuration, then the cells drawn for their own
# configurations only: the TSPC stage, which the divider places, and the macro.
LEAVES := sullcvco_core sullcvco_bank sullcvco_tail sullcvco_restart sullcvco_detector \
          sullcvco_buffer sullcvco_divider sullcvco_test
DRAWN  := $(LEAVES) sullcvco_tspc sullcvco_macro
GDS    := $(DRAWN:%=build/gds/%.gds)
MERGED := $(LEAVES:%=build/merged/%.spice) build/merged/sullcvco_macro.spice

LAYOUT_SOURCES := $(filter-out layout/fingers.py layout/plot.py,$(wildcard layout/*.py))

layout:
	$(PYTHON_EXE) -m layout.draw build/gds $(DRAWN)

$(GDS) &: $(LAYOUT_SOURCES)
	$(PYTHON_EXE) -m layout.draw build/gds $(DRAWN)

# Periphery rules of the kit (licon.15, psd.5a and nsd.5a) on every drawn
# block; a break of the first two does not fail the sign-off's drc here.
# RULE_CELLS picks some blocks.
RULE_CELLS ?= $(DRAWN)

kit_rules: $(GDS)
	$(PYTHON_EXE) -m checks.kit_rules build/gds $(RULE_CELLS)

layout_plots: layout
	$(PYTHON_EXE) layout/plot.py build/gds doc

# Magic's netlist has one device a finger, which triples the simulation
# time, so the fingers are merged before the top configuration uses it.
extract: $(MERGED)

build/merged/%.spice: build/gds/%.gds cells/%.spice signoff/%.toml layout/fingers.py
	signoff extract signoff/$*.toml $*
	python3 layout/fingers.py build/extracted/$*.spice cells/$*.spice $@

# The macro's configuration signs off on this merged netlist, and signoff
# extract holds a configuration's own netlist to the layout before it
# extracts, so Magic's netlist is taken through a copy without that key.
build/merged/sullcvco_macro.spice: build/gds/sullcvco_macro.gds cells/sullcvco_macro.spice \
                                   signoff/sullcvco_macro.toml layout/fingers.py
	sed '/^\[\[cell\]\]/,/^extracted/d' signoff/sullcvco_macro.toml > build/macro_extract.toml
	signoff extract build/macro_extract.toml sullcvco_macro
	python3 layout/fingers.py build/extracted/sullcvco_macro.spice cells/sullcvco_macro.spice $@

# LEF abstract of the macro, by Magic, into build/lef
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

lef: build/lef/sullcvco_macro.lef

build/lef/sullcvco_macro.lef: build/gds/sullcvco_macro.gds layout/lef.tcl
	mkdir -p build/lef
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lef.tcl > build/lef/magic.log 2>&1
	test -s $@

# ----------------------------------------------------------------------------
# Main job: the drawn IP at typical, code 8, test mode on
# ----------------------------------------------------------------------------
run: coil extract
	signoff sim signoff/sullcvco_macro.toml top --corner tt --samples 0

# ----------------------------------------------------------------------------
# Datasheet plots, from the top bench of the last sign-off run
# ----------------------------------------------------------------------------
SPEC_RUN ?= build/signoff/sullcvco/spec

plots: $(PYTHON)
	$(PYTHON) doc/plots.py $(SPEC_RUN)

# ----------------------------------------------------------------------------
# Tests: unit tests, then sign-off of every configuration
# ----------------------------------------------------------------------------
pytest: $(PYTHON)
	$(PYTHON) -m pytest -q tests

signoff: coil extract lef
	@cat signoff/pending
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config $(JOBS:%=-j %) || exit 1; \
	done

test: pytest kit_rules signoff

# ----------------------------------------------------------------------------
# Short benches at the crossings of the ranges, outside CI
# ----------------------------------------------------------------------------
CROSSINGS := xc_ss_cold,xc_ff_hot,xc_ss_cold_low_rc,xc_ss_hot_low_rc,xc_ff_cold_high_rc,xc_ff_hot_low_rc

crossings: coil extract
	signoff sim benches/crossings.toml tuning startup pushing supply_step bank \
	    detector_levels clock_path bias_startup --corner $(CROSSINGS) --samples 0 \
	    --out build/crossings > build/crossings.log; status=$$?; cat build/crossings.log; exit $$status

# ----------------------------------------------------------------------------
# Model records, band-check logic and flow
# ----------------------------------------------------------------------------
include $(wildcard mk/*.mk)

clean:
	rm -rf build
