# kitref2t: make sim runs the benches at typical; make test is CI's command.
SHELL := /bin/bash
CONFIG := signoff/kitref2t.toml
BENCHES := func startup psrr line stab trim
PYTHON ?= python3

.PHONY: all layout sim test pytest signoff pending tables psrr-plain psrr-split crossings clean

all: layout sim

# the drawn core: build/gds/kr_core.gds and its plot doc/kr_core_layout.png
layout:
	$(PYTHON) layout/kr_core.py

# every bench at the typical corner, one at a time; prints what each bench prints
sim:
	@for b in $(BENCHES); do signoff sim $(CONFIG) $$b --corner tt || exit 1; done

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole; the pending list is printed after
signoff: layout
	@rc=0; for c in signoff/*.toml; do \
	  case $$c in *.limits.toml) continue;; esac; \
	  signoff run $$c || rc=1; \
	done; exit $$rc

pending:
	@echo "== signoff/pending (open items) =="; cat signoff/pending

# CI's command: pytest, then signoff on every configuration; the pending list
# is printed whatever the outcome, and the first failure sets the exit code
test:
	@rc=0; \
	$(PYTHON) -m pytest -q tests || rc=1; \
	$(MAKE) --no-print-directory signoff || rc=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$rc

# sizing tables of the core's device pairs (generated CSVs and PNGs in doc/tables/)
tables:
	$(PYTHON) -m kitref2t.tables

# the PSRR deck with kr_core's vcas and vch ports on VDD (bench wiring, not a product switch):
# the cascode's worth, and the size of the planted PSRR fault
psrr-plain:
	signoff sim $(CONFIG) psrr_plain --corner tt --at temp=0,70

# the PSRR deck split by block (the bias blocks or the core on a quiet rail):
# each part's share of the ripple at VREF, vcas, vch and vcl at 100 Hz
psrr-split:
	signoff sim $(CONFIG) psrr_split --corner ss_cold --at temp=0

# shortest benches at the range crossings, outside CI: process against supply and
# temperature, and the wire-load and tub estimates x0.5 and x2 (build/crossings/)
crossings:
	$(PYTHON) -m kitref2t.crossings

clean:
	rm -rf build
