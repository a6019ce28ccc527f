#----------------------------------------------------------------------
# Makefile: build, test and sign off every cell
#----------------------------------------------------------------------

PYTHON  ?= python3
VENV    ?= .venv
PY      := $(VENV)/bin/python
CELLS   := $(wildcard cells/*/*.yaml)
SIZES   := $(wildcard tests/cases/sizes/*.yaml)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup cells size-bench test checks signoff check characterise plots studies clean

all: cells

#----------------------------------------------------------------------
# Environment
#----------------------------------------------------------------------

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

#----------------------------------------------------------------------
# Views
#----------------------------------------------------------------------

# Size cases of the generators are built beside the cells, with their
# bench, which signoff compares with the committed benches/sizes.sp
cells: setup
	$(PY) -m embrik build $(CELLS) $(SIZES)
	$(PY) benches/sizes.py build/benches/sizes.sp

# Renews the committed size bench after a size case is added
size-bench: setup
	$(PY) benches/sizes.py benches/sizes.sp

plots: cells
	$(PY) -m embrik plot $(CELLS) $(SIZES)

#----------------------------------------------------------------------
# Tests and sign-off
#----------------------------------------------------------------------

test: cells
	$(PY) -m pytest -q tests

# Layout checks of every cell, reports beside its GDS
checks: cells
	@status=0; for description in $(CELLS) $(SIZES); do \
	    folder=$$($(PY) -m embrik folder $$description) || { status=1; continue; }; \
	    cell=$$(basename $$folder); \
	    $(PY) -m embrik.checks.dummies $$folder/$$cell.gds $$description > $$folder/dummies.txt; \
	    result=$$?; cat $$folder/dummies.txt; [ $$result -eq 0 ] || status=1; \
	    $(PY) -m embrik.checks.rings $$folder/$$cell.gds --description $$description > $$folder/rings.txt; \
	    result=$$?; cat $$folder/rings.txt; [ $$result -eq 0 ] || status=1; \
	done; exit $$status

# Every configuration runs even when one fails, and the target fails after.
signoff: cells
	@status=0; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; exit $$status

check: test checks signoff

# Full sweeps of the amux4 benches, which CI runs in a short form: every
# tenth of VDD in ac.sp and all 24 slots in qinj.sp
FULL := build/characterise/benches

characterise: cells
	rm -rf $(FULL) && mkdir -p $(FULL)
	cp benches/*.sp $(FULL)/
	sed -i 's/^set levels = ( 0 0.5 1 )$$/set levels = ( 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1 )/' $(FULL)/ac.sp
	sed -i 's/^set slots = 10$$/set slots = 24/' $(FULL)/qinj.sp
	grep -q '^set levels = ( 0 0.1 ' $(FULL)/ac.sp
	grep -q '^set slots = 24$$' $(FULL)/qinj.sp
	signoff run signoff/amux4_sky130.toml --only spec -D decks=$(FULL) --out build/characterise/amux4_sky130

# Decks behind the design review figures, run outside CI
studies:
	sh studies/review2/run.sh

clean:
	rm -rf build
