# -----------------------------------------------------------------------------
# Makefile : every configuration's library and its unseen-point check
# -----------------------------------------------------------------------------

CONFIGS := $(wildcard configs/*.toml)
WORKERS ?= $(shell nproc)

.PHONY: libs test

# Libraries land in build/lib; copying them to lib/ is a separate, reviewed step
libs:
	@for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    vodrift run $$config --workers $(WORKERS) || exit 1; \
	    vodrift check unseen $$config --workers $(WORKERS) --report reports/unseen_$$name.md || exit 1; \
	done

test:
	python3 -m pytest -q
