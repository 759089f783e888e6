# ------------------------------------------------------------------------------
# Makefile  Layout, benches, signoff and sizing tables of kitref2t
# ------------------------------------------------------------------------------
SHELL   := /bin/bash
CONFIG  := signoff/kitref2t.toml
BENCHES := func startup psrr line stab trim
PYTHON  ?= python3

.PHONY: all layout sim test pytest signoff pending tables plots noise psrr-plain psrr-split crossings clean

all: layout sim

# ---- layout and benches ------------------------------------------------------
# drawn core, build/gds/kr_core.gds and its plot doc/kr_core_layout.png
layout:
	$(PYTHON) layout/kr_core.py

# every bench at tt, one at a time
sim:
	@for b in $(BENCHES); do signoff sim $(CONFIG) $$b --corner tt || exit 1; done

pytest:
	$(PYTHON) -m pytest -q tests

# ---- signoff and CI ----------------------------------------------------------
# every configuration in signoff/, whole
signoff: layout
	@rc=0; for c in signoff/*.toml; do \
	  case $$c in *.limits.toml) continue;; esac; \
	  signoff run $$c || rc=1; \
	done; exit $$rc

# open items
pending:
	@echo "== signoff/pending (open items) =="; cat signoff/pending

# CI's command. The pending list is printed whatever the outcome, and any
# failure sets the exit code.
test:
	@rc=0; \
	$(PYTHON) -m pytest -q tests || rc=1; \
	$(MAKE) --no-print-directory signoff || rc=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$rc

# ---- studies outside CI ------------------------------------------------------
# sizing tables of the core's device pairs, written to doc/tables/
tables:
	$(PYTHON) -m kitref2t.tables

# Datasheet plots in doc/ from signoff sim runs in build/plots/. The model's
# curves in vref_temp.png come from build/model_sweep/, and without them the
# target fails after drawing the other plots.
plots: layout
	$(PYTHON) -m kitref2t.plots

# output noise at VREF from .noise, typical
noise: layout
	signoff sim $(CONFIG) noise --corner tt --out build/noise

# PSRR with kr_core's vcas and vch ports on VDD, for the cascodes' worth.
# This is bench wiring, not a product switch.
psrr-plain:
	signoff sim $(CONFIG) psrr_plain --corner tt --at temp=0,70

# PSRR split by block, each part's share of the 100 Hz ripple at VREF, vcas,
# vch and vcl
psrr-split:
	signoff sim $(CONFIG) psrr_split --corner ss_cold --at temp=0

# shortest benches at the range crossings and at scaled estimates (build/crossings/)
crossings:
	$(PYTHON) -m kitref2t.crossings

clean:
	rm -rf build
