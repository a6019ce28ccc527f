#----------------------------------------------------------------------
# Makefile: build, test and sign off every cell
#----------------------------------------------------------------------

PYTHON  ?= python3
VENV    ?= .venv
PY      := $(VENV)/bin/python
CELLS   := $(wildcard cells/*/*.yaml)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup cells test signoff check plots studies clean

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

# Every configuration runs even when one fails, and the target fails after.
signoff: cells
	@status=0; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; exit $$status

check: test signoff

# Decks behind the design review figures, run outside CI
studies:
	sh studies/review2/run.sh

clean:
	rm -rf build
