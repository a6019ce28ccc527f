#----------------------------------------------------------------------
# Makefile: build, test and sign off every cell
#----------------------------------------------------------------------

PYTHON  ?= python3
VENV    ?= .venv
PY      := $(VENV)/bin/python
CELLS   := $(wildcard cells/*/*.yaml)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup cells test checks signoff check plots studies clean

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

cells: setup
	$(PY) -m embrik build $(CELLS)

plots: cells
	$(PY) -m embrik plot $(CELLS)

#----------------------------------------------------------------------
# Tests and sign-off
#----------------------------------------------------------------------

test: cells
	$(PY) -m pytest -q tests

# Layout checks of every cell, reports beside its GDS
checks: cells
	@status=0; for description in $(CELLS); do \
	    kit=$$(basename $$(dirname $$description)); cell=$$(basename $$description .yaml); \
	    folder=build/$$kit/$$cell; \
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

# Decks behind the design review figures, run outside CI
studies:
	sh studies/review2/run.sh

clean:
	rm -rf build
