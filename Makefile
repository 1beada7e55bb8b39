# jarrah-loop: benches, tests and sign-off

SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss_hot ss_cold ff_cold

.PHONY: all test tcltest dcpath ktc signoff coefficients switches pending summary

all:
	$(SIGNOFF) sim signoff/jarrah_loop.toml modulator --corner tt

test: tcltest dcpath ktc signoff pending summary

tcltest:
	@mkdir -p build
	tclsh tests/all.tcl | tee build/tcltest.log

# the AC and noise benches must stop when their DC path is lost
dcpath:
	@mkdir -p build
	tclsh tests/dcpath.tcl | tee build/dcpath.log

# the noise bench's integration against kT/C of an RC
ktc:
	@mkdir -p build
	tclsh tests/ktc.tcl | tee build/ktc.log

signoff:
	@set -e; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    $(SIGNOFF) run $$config; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

coefficients:
	tclsh tcl/coefficients.tcl

switches:
	@set -e; for corner in $(CORNERS); do \
	    $(SIGNOFF) sim signoff/jarrah_loop.toml switches --corner $$corner; \
	done

# one closing line for the project's own tests; the sign-off verdict is printed above it
summary:
	@tclsh tests/summary.tcl build/tcltest.log build/dcpath.log build/ktc.log

