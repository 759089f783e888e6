# ------------------------------------------------------------------------------
# Makefile  Layout, benches, signoff and sizing tables of kitref2t
# ------------------------------------------------------------------------------
SHELL   := /bin/bash
CONFIG  := signoff/kitref2t.toml
BENCHES := func startup psrr line stab trim model
PYTHON  ?= python3
OSDI    := build/kitref2t.osdi

.PHONY: all layout model model-sweep sim test pytest signoff pending tables plots noise psrr-plain psrr-split crossings clean

all: layout model sim

# ---- layout and benches ------------------------------------------------------
# drawn core, build/gds/kr_core.gds and its plot doc/kr_core_layout.png
layout:
	$(PYTHON) layout/kr_core.py

# Verilog-A model, compiled for ngspice's OSDI
model: $(OSDI)

$(OSDI): model/kitref2t.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# every bench at tt, one at a time, and a summary of the rows missed there;
# it fails only where a bench did not run or printed no figures
sim: layout model
	$(PYTHON) -m kitref2t.sim $(BENCHES)

pytest:
	$(PYTHON) -m pytest -q tests

# ---- signoff and CI ----------------------------------------------------------
# every configuration in signoff/, whole
signoff: layout model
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
# model fitted at each corner and run over every code, 0 to 70 C:
# build/model_sweep/CORNER.csv and the code table build/model_sweep/codes/CORNER.csv
model-sweep: layout model
	signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out build/model_sweep/runs
	$(PYTHON) -m kitref2t.model collect build/model_sweep/runs/spec/model build/model_sweep

# sizing tables of the core's device pairs, written to doc/tables/
tables:
	$(PYTHON) -m kitref2t.tables

# datasheet plots in doc/, from signoff sim runs in build/plots/ and the
# model's sweep in build/model_sweep/
plots: layout model-sweep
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
