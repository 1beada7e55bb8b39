# jarrah-loop: benches, tests and sign-off

SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss_hot ss_cold ff_cold
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all test tcltest dcpath ktc layout extracted png signoff coefficients switches logic flow crossings datasheet tables pending summary

all: extracted
	$(SIGNOFF) sim signoff/jarrah_loop.toml modulator --corner tt

test: tcltest layout dcpath ktc signoff pending summary

tcltest:
	@mkdir -p build
	tclsh tests/all.tcl | tee build/tcltest.log

# the AC and noise benches must stop when their DC path is lost
dcpath: extracted
	@mkdir -p build
	tclsh tests/dcpath.tcl | tee build/dcpath.log

# the noise bench's integration against kT/C of an RC
ktc:
	@mkdir -p build
	tclsh tests/ktc.tcl | tee build/ktc.log

layout:
	@mkdir -p build/layout
	$(MAGIC) layout/integrator1.tcl </dev/null > build/layout/integrator1.log 2>&1 || \
	    { tail -20 build/layout/integrator1.log; exit 1; }
	@grep '^integrator1:' build/layout/integrator1.log

# Magic's flat extraction of integrator1 with its parallel fingers and MIM units merged,
# the netlist that every bench of signoff/jarrah_loop.toml simulates
extracted: layout
	@mkdir -p build/merged
	$(SIGNOFF) extract signoff/integrator1.toml integrator1 -D merged=
	tclsh layout/merge_fingers.tcl build/extracted/integrator1.spice build/merged/integrator1.spice

png: layout
	$(PYTHON_EXE) layout/png.py build/layout/integrator1.gds doc/integrator1_layout.png

# The configurations run side by side, each with its own log, printed in turn
signoff: extracted
	@mkdir -p build
	@pids=""; for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    cat build/$$(basename $$config .toml).signoff.log; \
	done; \
	exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

coefficients:
	tclsh tcl/coefficients.tcl

switches: extracted
	@set -e; for corner in $(CORNERS); do \
	    $(SIGNOFF) sim signoff/jarrah_loop.toml switches --corner $$corner; \
	done

logic:
	$(SIGNOFF) sim signoff/jarrah_loop.toml logic --corner tt

flow:
	$(SIGNOFF) sim signoff/jarrah_loop.toml flow --corner tt

# each block's shortest bench at the crossings of the specification's ranges, outside CI
CROSSING_CORNERS := ss_cold,ff_hot_low,ss_passives_low,ff_passives_high
CROSSING_BENCHES := ota1_loop ota2_loop cm_loop settle noise switches modulator
crossings: extracted
	@mkdir -p build
	$(SIGNOFF) sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) -j 3 \
	    --out build/crossings/sim | tee build/crossings.log

# Datasheet plots and the results tables of README.md and doc/datasheet.rst from a
# recorded sign-off run, outside make test. The model curves take the run's tt
# parameters, and each plot and table names the run by RUN_LABEL.
RUN ?= build/signoff/jarrah_loop
RUN_LABEL ?= run in $(RUN)
build/venv/installed:
	python3 -m venv build/venv
	build/venv/bin/pip install matplotlib numpy
	touch $@

tables:
	python3 datasheet/tables.py $(RUN) "$(RUN_LABEL)"

datasheet: build/venv/installed tables
	tclsh datasheet/model_runs.tcl $(RUN) build/datasheet
	build/venv/bin/python datasheet/plots.py $(RUN) build/datasheet "$(RUN_LABEL)"

# one closing line for the project's own tests; the sign-off verdict is printed above it
summary:
	@tclsh tests/summary.tcl build/tcltest.log build/dcpath.log build/ktc.log

