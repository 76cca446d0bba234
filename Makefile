# -----------------------------------------------------------------------------
# Makefile : every configuration's library and its unseen-point check
# -----------------------------------------------------------------------------

CONFIGS := $(wildcard configs/*.toml)
WORKERS ?= $(shell nproc)

.PHONY: libs test

# Writes lib/ and reports/ in the working tree; committing them is left to git
libs:
	@for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    vodrift run $$config --workers $(WORKERS) --lib-dir lib || exit 1; \
	    vodrift check unseen $$config --workers $(WORKERS) --lib-dir lib \
	        --report reports/unseen_$$name.md || exit 1; \
	done

test:
	python3 -m pytest -q
