# -----------------------------------------------------------------------------
# Makefile : every configuration's library and its unseen-point check
# -----------------------------------------------------------------------------

CONFIGS := $(wildcard configs/*.toml)
WORKERS ?= $(shell nproc)

# Search cost of step 1 against today's, both built in one go with the same workers
SPEED_OLD := configs/speed/sky130A_tt_025C_1v80_step1.toml
SPEED_NEW := configs/sky130A_tt_025C_1v80.toml

# The CI sample at two option sets, diffed
REGRESSION_OLD := configs/sky130A_tt_025C_1v80_sample.toml
REGRESSION_NEW := configs/regression/sky130A_tt_025C_1v80_sample_reltol_1e-3.toml

.PHONY: libs speed regression test

# Writes lib/ and reports/ in the working tree; committing them is left to git
libs:
	@for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    vodrift run $$config --workers $(WORKERS) --lib-dir lib || exit 1; \
	    vodrift check unseen $$config --workers $(WORKERS) --lib-dir lib \
	        --report reports/unseen_$$name.md || exit 1; \
	done

speed:
	@for config in $(SPEED_OLD) $(SPEED_NEW); do \
	    vodrift run $$config --workers $(WORKERS) --lib-dir build/speed || exit 1; \
	    vodrift check unseen $$config --workers $(WORKERS) --lib-dir build/speed || exit 1; \
	done
	vodrift speed $(SPEED_OLD) $(SPEED_NEW) --lib-dir build/speed --report reports/speed_sky130.md \
	    --where "$(WHERE)"

# vodrift diff exits 1 when anything moved, which is what the report is for
regression:
	@for config in $(REGRESSION_OLD) $(REGRESSION_NEW); do \
	    vodrift run $$config --workers $(WORKERS) --lib-dir build/regression || exit 1; \
	done
	vodrift diff build/runs/$(basename $(notdir $(REGRESSION_OLD))) build/runs/$(basename $(notdir $(REGRESSION_NEW))) \
	    --report reports/regression_sky130.md --note "$(WHERE)"; test $$? -le 1

test:
	python3 -m pytest -q
