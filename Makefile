# ------------------------------------------------------------------------------
# Makefile      build, test and sign-off of wiggle-ring
# ------------------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

export TMPDIR := /tmp

.PHONY: all test pytest signoff starts pending crossed clean

all: logic-spice logic-cosim

include logic.mk

# ------------------------------------------------------------------------------
# Tests: the edge code's own tests, then sign-off of every configuration
# ------------------------------------------------------------------------------
test: all pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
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
CROSSED_BENCHES := steady regulator_loop powerup
CROSSED_JOBS    ?= 4
comma           := ,
space           := $(subst ,, )

crossed: all
	$(SIGNOFF) sim $(CROSSED_CONFIG) $(CROSSED_BENCHES) --corner $(subst $(space),$(comma),$(CROSSED_CORNERS)) \
	    --samples 0 -j $(CROSSED_JOBS) --out build/crossed

clean:
	rm -rf build spec
