# ----------------------------------------------------------------------------
# Makefile  RFD2 divider: simulation, tests and sign-off
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
JOBS    ?= $(shell nproc)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

FIN ?= 40e9
PIN ?= -10

.PHONY: all sim test check pending signoff lock-copy clean

all: sim

# ----------------------------------------------------------------------------
# The divider at typical
# ----------------------------------------------------------------------------
sim:
	$(SIGNOFF) sim signoff/divider.toml lock --corner tt --at fin=$(FIN) --at pin=$(PIN) --samples 0 -j 1

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

signoff:
	@set -e; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config -j $(JOBS); \
	done

check: test pending signoff

lock-copy:
	rsync -rl --exclude pending ../shared/lock/ .

# ----------------------------------------------------------------------------
# Margins and crossings, outside CI
# ----------------------------------------------------------------------------
.PHONY: margins crossings

margins:
	$(PYTHON) scripts/margins.py $(if $(CORNER),--corner $(CORNER))

crossings:
	$(PYTHON) scripts/crossings.py $(if $(CORNER),--corner $(CORNER))

clean:
	rm -rf build
