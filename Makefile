# ------------------------------------------------------------------------------
# Makefile      build, test and sign-off of wiggle-ring
# ------------------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

export TMPDIR := /tmp

.PHONY: all test pytest signoff starts pending clean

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

clean:
	rm -rf build spec
