# ==============================================================================
# Makefile                apareg build, typical run and checks
# ==============================================================================

VENV    := build/venv
PYTHON  := $(VENV)/bin/python
SIGNOFF ?= signoff
MAGIC   ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := function load_step loops quiescent wakeup
JOBS    ?=

# the benches of TYPICAL at tt, configuration $(1) into folder $(2)
# JOBS sets the -j of signoff sim, which otherwise runs a job a core. A bench
# that misses a row or fails does not stop the later ones, so that every
# figure is printed, and the target still fails at the end.
typical_run = status=0; for bench in $(TYPICAL); do \
	  $(SIGNOFF) sim $(1) $$bench --corner tt $(if $(JOBS),-j $(JOBS)) --out $(2)/$$bench || status=1; \
	done; exit $$status

.PHONY: all venv gmid layout wiring typical typical30 test check signoff pending crossings datasheet cload mismatch plots clean

# ------------------------------------------------------------------------------
# Default: the whole regulator at typical
# ------------------------------------------------------------------------------

all: typical

typical: layout
	@$(call typical_run,signoff/apareg.toml,build/typical)

# apareg30's core is still a schematic, so it needs no layout
typical30:
	@$(call typical_run,signoff/apareg30.toml,build/typical30)

gmid: venv
	$(PYTHON) tools/gmid.py --out build/gmid

# ------------------------------------------------------------------------------
# Python packages that the scripts and tests import
# ------------------------------------------------------------------------------
# The system Python 3 makes the virtual environment, so a fresh machine needs
# only python3-venv and the package registry.

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	@rm -rf $(VENV)
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	@touch $@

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

wiring: layout venv
	$(SIGNOFF) extract signoff/apareg_core.toml apareg_core
	$(PYTHON) tools/wiring.py build/extracted/apareg_core.spice

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

test: venv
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
# both variants, each into its own folder under build/crossings

crossings: layout venv
	$(PYTHON) tools/crossings.py --out build/crossings

# ------------------------------------------------------------------------------
# Datasheet figures outside CI
# ------------------------------------------------------------------------------
# line: line and load regulation and supply steps; psrr: supply rejection
# curves; model: the model and its block runs, with the offset and trim
# budget, at the three corners; noise: output noise at 0, 1 and 10 mA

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
	$(SIGNOFF) sim datasheet/apareg_datasheet.toml noise --corner tt,ss_cold,ff_hot -j 2 --out build/datasheet/noise

# the whole loop swept in load capacitance at 0 and 0.1 mA, codes 0, 8 and
# 15; a point past the range misses its row, so only exit status 1 is taken,
# and tools/cload_range.py fails on any run that left no return ratio
cload: layout venv
	@mkdir -p build/datasheet
	@$(SIGNOFF) sim datasheet/apareg_datasheet.toml cload --corner tt,ss_cold,ff_hot -j 4 \
	  --out build/datasheet/cload > build/datasheet/cload.log 2>&1; status=$$?; \
	  if [ $$status -ne 0 ] && [ $$status -ne 1 ]; then tail -20 build/datasheet/cload.log; exit $$status; fi
	$(PYTHON) tools/cload_range.py build/datasheet/cload

# load step and the three loop margins over 10 fixed-seed mismatch samples at
# each corner; signoff sim prints the range of every figure over the samples
mismatch: layout
	@mkdir -p build
	$(SIGNOFF) sim datasheet/apareg_datasheet.toml load_step loops --corner tt,ss_cold,ff_hot \
	  --samples 10 -j 4 --out build/mismatch > build/mismatch.log 2>&1 \
	  || { tail -20 build/mismatch.log; exit 1; }
	@grep " mismatch:" build/mismatch.log

plots: layout venv
	$(PYTHON) tools/plots.py --out build/plots
	$(PYTHON) tools/layout_plot.py

clean:
	rm -rf build
