# -----------------------------------------------------------------------------
# Makefile : every configuration's library and its unseen-point check
# -----------------------------------------------------------------------------

CONFIGS := $(wildcard configs/*.toml)
WORKERS ?= $(shell nproc)

# Search cost of the CI sample under step 1 settings against today's, both
# built in one go with the same workers, and the unseen check that make libs
# ran on the whole typical library
SPEED_OLD     := configs/speed/sky130A_tt_025C_1v80_sample_step1.toml
SPEED_NEW     := configs/sky130A_tt_025C_1v80_sample.toml
SPEED_LIBRARY := configs/sky130A_tt_025C_1v80.toml

# The CI sample against itself at other option sets
REGRESSION_BASE := configs/sky130A_tt_025C_1v80_sample.toml
REGRESSIONS     := $(wildcard configs/regression/*.toml)

.PHONY: libs speed regression test

# Writes lib/ and reports/unseen/ in the working tree; committing them is left to git.
# Only cells whose block is missing from lib/KIT/CONFIG.run or whose decks or
# inputs changed are simulated, and only their unseen reports are written again
libs:
	@for config in $(CONFIGS); do \
	    vodrift update $$config --workers $(WORKERS) --lib-dir lib --report-dir reports/unseen || exit 1; \
	done

# Both runs start from empty run folders, since read-back decks would cost nothing
speed:
	@for config in $(SPEED_OLD) $(SPEED_NEW); do \
	    rm -rf build/runs/$$(basename $$config .toml); \
	    vodrift run $$config --workers $(WORKERS) --lib-dir build/speed || exit 1; \
	    vodrift check unseen $$config --workers $(WORKERS) --lib-dir build/speed || exit 1; \
	done
	vodrift speed $(SPEED_OLD) $(SPEED_NEW) --library $(SPEED_LIBRARY) --lib-dir build/speed \
	    --report reports/speed_sky130.md --where "$(WHERE)"

# vodrift diff exits 1 when anything moved, which is what the reports are for
regression:
	@for config in $(REGRESSION_BASE) $(REGRESSIONS); do \
	    vodrift run $$config --workers $(WORKERS) --lib-dir build/regression || exit 1; \
	done
	@base=$$(basename $(REGRESSION_BASE) .toml); \
	for config in $(REGRESSIONS); do \
	    name=$$(basename $$config .toml); \
	    vodrift diff build/runs/$$base build/runs/$$name --report reports/regression_$$name.md \
	        --note "$(WHERE)"; test $$? -le 1 || exit 1; \
	done

test:
	python3 -m pytest -q
