# ==============================================================================
# Makefile                apareg build, typical run and checks
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
MAGIC   ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := function load_step loops quiescent wakeup

.PHONY: all gmid layout wiring typical test check signoff pending crossings clean

# ------------------------------------------------------------------------------
# Default: the whole regulator at typical
# ------------------------------------------------------------------------------

all: typical

typical: layout
	@for bench in $(TYPICAL); do \
	  $(SIGNOFF) sim signoff/apareg.toml $$bench --corner tt --out build/typical/$$bench || exit 1; \
	done

gmid:
	$(PYTHON) tools/gmid.py --out build/gmid

# ------------------------------------------------------------------------------
# Drawn core
# ------------------------------------------------------------------------------

layout: build/layout/apareg_core.gds

build/layout/apareg_core.gds: layout/apareg_core.tcl layout/part_pass.tcl layout/part_rows.tcl layout/part_divider.tcl
	@mkdir -p build/layout && rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/apareg_core.tcl > build/layout/magic.log 2>&1 \
	  || { tail -20 build/layout/magic.log; exit 1; }
	@grep -E "^(core_|load path|load_path)" build/layout/magic.log
	@test -s $@

wiring: layout
	$(SIGNOFF) extract signoff/apareg_core.toml apareg_core
	$(PYTHON) tools/wiring.py build/extracted/apareg_core.spice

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

check: test layout signoff pending

# ------------------------------------------------------------------------------
# Crossings outside CI (slow with low passives, fast and hot at low supply)
# ------------------------------------------------------------------------------

crossings:
	$(PYTHON) tools/crossings.py --out build/crossings

clean:
	rm -rf build
