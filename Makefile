# ==============================================================================
# Makefile                apareg build, typical run and checks
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
MAGIC   ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := function load_step loops quiescent wakeup

.PHONY: all gmid layout wiring typical test check signoff pending crossings datasheet mismatch plots clean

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

# ------------------------------------------------------------------------------
# Datasheet figures outside CI
# ------------------------------------------------------------------------------
# line: line and load regulation and supply steps; psrr: supply rejection
# curves; model: the model and its block runs, with the offset and trim
# budget, at the three corners

datasheet: layout
	$(SIGNOFF) sim datasheet/apareg_datasheet.toml line --corner tt,ss_cold,ff_hot -j 2 --out build/datasheet/line
	@mkdir -p build/datasheet
	@# psrr_worst is pending (signoff/pending), so its miss alone is accepted;
	@# any other miss, an unmeasured row or another exit status stops here
	@$(SIGNOFF) sim datasheet/apareg_datasheet.toml psrr --corner tt,ss_cold,ff_hot -j 2 \
	  --out build/datasheet/psrr > build/datasheet/psrr.log 2>&1; status=$$?; \
	  grep "^row" build/datasheet/psrr.log; \
	  if [ $$status -eq 1 ] && ! grep "^row" build/datasheet/psrr.log | grep -v "^row psrr_worst, missed" \
	     | grep -q "missed\|not measured"; then status=0; fi; exit $$status
	$(SIGNOFF) sim datasheet/apareg_datasheet.toml model --corner tt,ss_cold,ff_hot -j 2 --out build/datasheet/model

# load step and the three loop margins over 10 fixed-seed mismatch samples at
# each corner; signoff sim prints the range of every figure over the samples
mismatch: layout
	@mkdir -p build
	$(SIGNOFF) sim datasheet/apareg_datasheet.toml load_step loops --corner tt,ss_cold,ff_hot \
	  --samples 10 -j 4 --out build/mismatch > build/mismatch.log 2>&1 \
	  || { tail -20 build/mismatch.log; exit 1; }
	@grep " mismatch:" build/mismatch.log

plots: layout
	$(PYTHON) tools/plots.py --out build/plots

clean:
	rm -rf build
