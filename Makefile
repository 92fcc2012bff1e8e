# ------------------------------------------------------------------------------
# Makefile      build, test and sign-off of wiggle-ring
# ------------------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

export TMPDIR := /tmp

.PHONY: all test pytest signoff starts pending clean layout picture

all: logic-spice logic-cosim layout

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

clean:
	rm -rf build spec
