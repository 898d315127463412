# ==============================================================================
# Makefile                apareg build, typical run and checks
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := function load_step loops quiescent wakeup

.PHONY: all gmid typical test check signoff pending crossings clean

# ------------------------------------------------------------------------------
# Default: the whole regulator at typical
# ------------------------------------------------------------------------------

all: typical

typical:
	@for bench in $(TYPICAL); do \
	  $(SIGNOFF) sim signoff/apareg.toml $$bench --corner tt --out build/typical/$$bench || exit 1; \
	done

gmid:
	$(PYTHON) tools/gmid.py --out build/gmid

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending (figures and parts not yet met)"
	@cat signoff/pending

check: test signoff pending

# ------------------------------------------------------------------------------
# Crossings outside CI (slow with low passives, fast and hot at low supply)
# ------------------------------------------------------------------------------

crossings:
	$(PYTHON) tools/crossings.py --out build/crossings

clean:
	rm -rf build
