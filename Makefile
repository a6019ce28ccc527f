#----------------------------------------------------------------------
# Makefile: build, test and sign off every cell
#----------------------------------------------------------------------

PYTHON  ?= python3
VENV    ?= .venv
PY      := $(VENV)/bin/python
CELLS   := $(wildcard cells/*/*.yaml)
SIZES   := $(wildcard tests/cases/sizes/*.yaml)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup cells size-bench test checks signoff check characterise plots studies study-benches study-channel study-lines clean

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

# Layout checks of every drawn cell, reports beside its GDS. A cell with
# a schematic only is named on stderr and has no layout to check.
checks: cells
	@status=0; for description in $(CELLS) $(SIZES); do \
	    folder=$$($(PY) -m embrik folder --drawn $$description) || { status=1; continue; }; \
	    [ -n "$$folder" ] || continue; \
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
	    start=$$(date +%s); \
	    signoff run $$config || status=1; \
	    echo "== signoff run $$config took $$(( $$(date +%s) - start )) s"; \
	done; exit $$status

check: test checks signoff

# Full sweeps of the amux4 benches, which CI runs in a short form: every
# tenth of VDD in ac.sp and all 27 slots in qinj.sp
FULL := build/characterise/benches

characterise: cells
	rm -rf $(FULL) && mkdir -p $(FULL)
	cp benches/*.sp $(FULL)/
	sed -i 's/^set levels = ( 0 0.5 1 )$$/set levels = ( 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1 )/' $(FULL)/ac.sp
	sed -i 's/^set slots = 10$$/set slots = 27/' $(FULL)/qinj.sp
	grep -q '^set levels = ( 0 0.1 ' $(FULL)/ac.sp
	grep -q '^set slots = 27$$' $(FULL)/qinj.sp
	signoff run signoff/amux4_sky130.toml --only spec -D decks=$(FULL) --out build/characterise/amux4_sky130

# Decks behind the design review figures, run outside CI
studies:
	sh studies/review2/run.sh

# Channel sizing study on the candidates' schematics, outside CI. The
# switched-body sequencer adds four body lines a channel and takes
# microseconds to open and close, so qinj reads 40 lines in 8 us slots.
empty :=
space := $(empty) $(empty)
STUDY     := build/studies/channel_sizing
CANDIDATE ?= a3_feasibility
CORNERS   ?= tt,ss_cold,ss_hot,ff_hot,ff_cold,sf,fs
BENCHES   ?= ron seq leak supply qinj ac ronmm
SLOTS     ?= 10
SLOT_US   ?= 8
DURING    ?= 1.5u
PULSE     ?= 2u
LEVELS    ?= 0 50 100
JOBS      ?= 2
TAG       ?= all
AT        ?=
# A candidate with a split TG2 has TG2a's two lines as well
SPLIT     := $(if $(shell grep -s '^  tg2a_n:' studies/channel_sizing/candidates/$(CANDIDATE).yaml),split,single)
STAGE_LINES := sh shb t1 t1b $(if $(filter split,$(SPLIT)),t2a t2ab) t2 t2b brb br bc bcb
LINES     := $(foreach channel,0 1 2 3,$(foreach line,$(STAGE_LINES),$(line)_$(channel)))

# Source stepping fails on the switched-body schematic only after
# minutes, so qinj tries gmin stepping first. The sizing form reads ron
# and ac on channel 0 alone, because the four channels of a schematic
# are one netlist repeated.
FORM      ?= full

# METHOD=gear with MAXSTEP=2n integrates qinj's whole-schematic runs,
# whose trapezoidal steps of 10 ns can land a series resistor on the
# kit's negative body after a rejected step.
METHOD    ?= trap
MAXSTEP   ?= 10n
DECKS     := $(STUDY)/benches-$(SPLIT)-$(FORM)-$(SLOTS)-$(SLOT_US)us-$(DURING)-$(PULSE)-$(subst $(space),_,$(LEVELS))-$(METHOD)-$(MAXSTEP)
FRESH     := $(DECKS).$(shell mktemp -u XXXXXXXX | tr -dc A-Za-z0-9)

study-benches:
	rm -rf $(FRESH) && mkdir -p $(FRESH)
	cp benches/*.sp studies/channel_sizing/benches/stages.sp $(FRESH)/
	sed -i 's/^set lines = ( sh_0 .* )$$/set lines = ( $(LINES) )/' $(FRESH)/qinj.sp $(FRESH)/qinj_edge.sp
	grep -q '^set lines = ( $(LINES) )$$' $(FRESH)/qinj_edge.sp
	sed -i 's/^set slots = 10$$/set slots = $(SLOTS)/' $(FRESH)/qinj.sp
	sed -i 's/^\.param slot = 1\.25u$$/.param slot = $(SLOT_US)u/; s/^set slot = 1\.25e-6$$/set slot = $(SLOT_US)e-6/' $(FRESH)/qinj.sp
	grep -q '^set lines = ( $(LINES) )$$' $(FRESH)/qinj.sp
	grep -q '^set slots = $(SLOTS)$$' $(FRESH)/qinj.sp
	grep -q '^\.param slot = $(SLOT_US)u$$' $(FRESH)/qinj.sp
	grep -q '^set slot = $(SLOT_US)e-6$$' $(FRESH)/qinj.sp
	sed -i 's/^\.param during = 14n$$/.param during = $(DURING)/; s/^\.param pulse  = 10n$$/.param pulse  = $(PULSE)/' $(FRESH)/qinj.sp
	sed -i 's/^foreach percent 0 50 100$$/foreach percent $(LEVELS)/' $(FRESH)/qinj.sp
	grep -q '^\.param during = $(DURING)$$' $(FRESH)/qinj.sp
	grep -q '^\.param pulse  = $(PULSE)$$' $(FRESH)/qinj.sp
	grep -q '^foreach percent $(LEVELS)$$' $(FRESH)/qinj.sp
	sed -i 's/^    foreach solver 1 2 3 4$$/    foreach solver 3 1 2 4/' $(FRESH)/qinj.sp
	grep -q '^    foreach solver 3 1 2 4$$' $(FRESH)/qinj.sp
	sed -i 's/^                tran 1n \$$stop 0 10n$$/                tran 1n $$stop 0 $(MAXSTEP)/' $(FRESH)/qinj.sp
	grep -q '^                tran 1n \$$stop 0 $(MAXSTEP)$$' $(FRESH)/qinj.sp
	sed -i 's/^set worst = 0$$/option method=$(METHOD)\nset worst = 0/' $(FRESH)/qinj.sp
	grep -q '^option method=$(METHOD)$$' $(FRESH)/qinj.sp
	if [ "$(FORM)" = sizing ]; then \
	    sed -i 's/^foreach channel 0 1 2 3$$/foreach channel 0/' $(FRESH)/ron.sp $(FRESH)/ac.sp; \
	    grep -q '^foreach channel 0$$' $(FRESH)/ron.sp && grep -q '^foreach channel 0$$' $(FRESH)/ac.sp; \
	else [ "$(FORM)" = full ]; fi
	# runs of other candidates may be reading the decks, so an unchanged
	# folder is left in place
	if diff -rq $(FRESH) $(DECKS) > /dev/null 2>&1; then rm -rf $(FRESH); \
	else rm -rf $(DECKS) && mv $(FRESH) $(DECKS); fi

# The parallel fingers of each device are simulated as one instance with
# m and mult, which loads the whole schematic six times faster in 40 %
# of the memory. Charge at the corners moved by at most 0.4 fC with it.
# The kit divides a device's mismatch by the square root of mult, so a
# mismatch run draws one sample for the fingers together.
# MERGE=no simulates the netlist as built.
MERGE     ?= yes
SIMULATED := $(CANDIDATE)$(if $(filter yes,$(MERGE)),-merged)

# Every deck of a candidate's run carries limiters across the bodies of
# its res_xhigh_po resistors (embrik limiters), which carry nothing below
# 3 V and keep the solvers off the bodies' negative branch.
LIMITED   := $(STUDY)/$(SIMULATED)/decks-$(TAG)

study-channel: setup study-benches
	$(PY) -m embrik build --out $(STUDY)/$(CANDIDATE) studies/channel_sizing/candidates/$(CANDIDATE).yaml
	if [ "$(MERGE)" = yes ]; then \
	    $(PY) -m embrik merge --kit sky130 $(STUDY)/$(CANDIDATE)/sky130/amux4/amux4.spice $(STUDY)/$(SIMULATED)/sky130/amux4/amux4.spice; \
	else [ "$(MERGE)" = no ]; fi
	$(PY) -m embrik limiters $(STUDY)/$(SIMULATED)/sky130/amux4/amux4.spice $(STUDY)/$(SIMULATED)/limiters.sp
	rm -rf $(LIMITED) && cp -r $(DECKS) $(LIMITED)
	for deck in $(LIMITED)/*.sp; do \
	    sed -i "/^\.control$$/e cat $(STUDY)/$(SIMULATED)/limiters.sp" $$deck; \
	    grep -q '^Blimit0 ' $$deck; \
	done
	signoff sim studies/channel_sizing/channel_sky130.toml $(BENCHES) --schematic --corner $(CORNERS) -j $(JOBS) $(if $(AT),--at $(AT)) \
	    -D candidate=$(SIMULATED) -D decks=$(LIMITED) --out $(STUDY)/runs/$(CANDIDATE)-$(TAG)

# One switched channel with attempt 4's lines, on a channel's schematic
# with the dummies' gates moved to ports T2D and T2BD. CHANNEL names the
# channel's description, and each TAG has its own folder. SET takes
# parameter changes of the decks as NAME=VALUE pairs, and COMP puts a
# MIM capacitor of that side (um) from OUT to T2 in lines_fixed.sp.
CHANNEL      ?= cells/sky130/channel_switched.yaml
COMP         ?=
LINES_DIR    := $(STUDY)/lines-$(TAG)
LINE_BENCHES ?= lines_fixed lines_paired
SET          ?=

study-lines: setup
	rm -rf $(LINES_DIR) && mkdir -p $(LINES_DIR)/channel_switched $(LINES_DIR)/benches
	$(PY) -m embrik build --out $(LINES_DIR)/built $(CHANNEL)
	sed -e 's/^\(\.subckt channel_switched\(_tswitch\)\{0,1\} .*\) VDD VSS$$/\1 T2D T2BD VDD VSS/' \
	    -e '/^Xdummy_n_f/s/ T2B / T2BD /' -e '/^Xdummy_p_f/s/ T2 / T2D /' \
	    -e 's/^\(Xts .*\) VDD VSS channel_switched_tswitch$$/\1 T2D T2BD VDD VSS channel_switched_tswitch/' \
	    $(LINES_DIR)/built/sky130/channel_switched/channel_switched.spice > $(LINES_DIR)/channel_switched/channel_switched.spice
	grep -q '^Xts .* T2D T2BD VDD VSS channel_switched_tswitch$$' $(LINES_DIR)/channel_switched/channel_switched.spice
	cp studies/channel_sizing/benches/lines_*.sp $(LINES_DIR)/benches/
	if [ -n "$(COMP)" ]; then \
	    sed -i 's/^\(Xc2b .*\)$$/\1\nXcomp  out  t2   sky130_fd_pr__cap_mim_m3_1 w=$(COMP) l=$(COMP)/' $(LINES_DIR)/benches/lines_fixed.sp; \
	    grep -q '^Xcomp  out  t2   sky130_fd_pr__cap_mim_m3_1 w=$(COMP) l=$(COMP)$$' $(LINES_DIR)/benches/lines_fixed.sp; \
	fi
	for pair in $(SET); do \
	    name=$${pair%%=*}; value=$${pair#*=}; \
	    sed -i "s/^\.param $$name \( *\)= .*/.param $$name \1= $$value/" $(LINES_DIR)/benches/lines_*.sp; \
	    grep -q "^\.param $$name *= $$value$$" $(LINES_DIR)/benches/lines_fixed.sp; \
	done
	signoff sim studies/channel_sizing/lines_sky130.toml $(LINE_BENCHES) --schematic --corner $(CORNERS) -j $(JOBS) \
	    -D lines=$(LINES_DIR) --out $(STUDY)/runs/lines-$(TAG)

clean:
	rm -rf build
