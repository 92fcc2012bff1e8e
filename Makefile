# ------------------------------------------------------------------------------
# Makefile      build, test and sign-off of wiggle-ring
# ------------------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

export TMPDIR := /tmp

.PHONY: all test pytest signoff starts pending crossed clean layout picture plots model

all: logic-spice logic-cosim layout model

include logic.mk

# ------------------------------------------------------------------------------
# Drawn core: Magic's device generators, sizes read from the schematic
# ------------------------------------------------------------------------------
MAGIC   ?= magic
KLAYOUT ?= klayout
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/gds/wr_core.gds

build/gds/wr_core.gds: layout/wr_core.tcl cells/wr_core.spice
	@mkdir -p build/gds
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/wr_core.tcl < /dev/null > build/gds/wr_core.log 2>&1
	@grep -q "^DRC count: 0$$" build/gds/wr_core.log || \
	  { grep -A1 "^DRC count" build/gds/wr_core.log; tail -5 build/gds/wr_core.log; rm -f $@; exit 1; }

picture: doc/wr_core.png

doc/wr_core.png: build/gds/wr_core.gds layout/wr_core_png.py
	$(KLAYOUT) -zz -rd gds=$< -rd png=$@ -r layout/wr_core_png.py

# ------------------------------------------------------------------------------
# Phase model: Verilog-A compiled by OpenVAF for ngspice
# ------------------------------------------------------------------------------
OPENVAF ?= openvaf

model: build/osdi/wr_phase_ring.osdi

build/osdi/wr_phase_ring.osdi: veriloga/wr_phase_ring.va
	@mkdir -p build/osdi
	$(OPENVAF) $< -o $@

# ------------------------------------------------------------------------------
# Datasheet curves, drawn from the raw files of a sign-off run
# ------------------------------------------------------------------------------
PLOT_RUN ?= build/signoff/wiggle_ring/spec

plots:
	$(PYTHON) -m pip install -q --disable-pip-version-check matplotlib
	$(PYTHON) doc/plots.py $(PLOT_RUN) doc

# ------------------------------------------------------------------------------
# Tests: the edge code's own tests, then sign-off of every configuration
# ------------------------------------------------------------------------------
test: all pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
	  echo "=== signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

pending:
	@echo "=== signoff/pending"; cat signoff/pending

# ------------------------------------------------------------------------------
# Generated bench inputs
# ------------------------------------------------------------------------------
starts:
	$(PYTHON) -m edgetiming.starts benches/starts

# ------------------------------------------------------------------------------
# Crossed corners, outside CI (runs/crossed_corners.md records the results)
# ------------------------------------------------------------------------------
CROSSED_CONFIG  := sweeps/crossed_corners.toml
CROSSED_CORNERS := ff_hot_low ff_res_high ss_res_low sf_cold sf_hot fs_cold fs_hot
CROSSED_BENCHES := steady regulator_loop
CROSSED_JOBS    ?= 4
comma           := ,
space           := $(subst ,, )

crossed: all layout
	$(SIGNOFF) sim $(CROSSED_CONFIG) $(CROSSED_BENCHES) --corner $(subst $(space),$(comma),$(CROSSED_CORNERS)) \
	    --samples 0 -j $(CROSSED_JOBS) --out build/crossed

clean:
	rm -rf build spec
