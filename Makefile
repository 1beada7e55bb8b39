# jarrah-loop: benches, tests and sign-off

SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss_hot ss_cold ff_cold

.PHONY: all test tcltest dcpath signoff coefficients switches pending

all:
	$(SIGNOFF) sim signoff/jarrah_loop.toml modulator --corner tt

test: tcltest dcpath signoff pending

tcltest:
	tclsh tests/all.tcl

# the AC and noise benches must stop when their DC path is lost
dcpath:
	tclsh tests/dcpath.tcl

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
