SHELL := /bin/bash

CONFIG  := signoff/gimclamp.toml
BENCHES := sparam noise tran clampcap esd_pos esd_neg ramp
BUILD   := build

export PDK_ROOT ?= /opt/pdk

.PHONY: all typical test tcltest clamps-check signoff pending runs r1 crossings plots clean

# FRONT END AT TYPICAL
all: typical

typical:
	@for bench in $(BENCHES); do \
	    signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done
	@for bench in $(BENCHES); do cat $(BUILD)/signoff/gimclamp.sim.$$bench/spec/table.md; done

# CI
test: tcltest clamps-check signoff pending

tcltest:
	tclsh tests/all.tcl

# The committed clamp netlists must be what the generator writes now.
clamps-check:
	@rm -rf $(BUILD)/clamps && mkdir -p $(BUILD)/clamps
	tclsh tcl/gen_clamps.tcl -out $(BUILD)/clamps
	@for file in gimclamp_clamp_n gimclamp_clamp_p gimclamp_clamp_n_stripe; do \
	    diff -u spice/$$file.spice $(BUILD)/clamps/$$file.spice || { echo "$$file.spice is stale: run tclsh tcl/gen_clamps.tcl"; exit 1; }; \
	done

signoff:
	@mkdir -p $(BUILD)
	signoff run $(CONFIG) 2>&1 | tee $(BUILD)/signoff.log; status=$${PIPESTATUS[0]}; \
	last=$$(tail -n 1 $(BUILD)/signoff.log); \
	case "$$last" in *"SIGNOFF FAIL"*|*"SIGNOFF ERROR"*) exit 1;; esac; \
	exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# RECORDED RUNS OUTSIDE CI
runs: r1 crossings

r1:
	tclsh scripts/r1_split.tcl

crossings:
	tclsh scripts/crossings.tcl

# needs a whole signoff run first
plots:
	scripts/plots.sh

clean:
	rm -rf $(BUILD)
