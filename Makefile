SHELL := /bin/bash

CONFIG  := signoff/gimclamp.toml
BUILD   := build
JOBS    ?= $(shell nproc)
export PYTHON_EXE ?= /opt/eda/bin/python3

export PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIGS  = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all typical test tcltest layout model signoff pending runs r1 crossings x2 x3 x8 z3 two_tone p1db powerup z1_crossings plots clean

# FRONT END AT TYPICAL
# Every bench of the configuration at tt and the mismatch rows at their own corner. Each table
# is printed whatever its rows read; only a bench that can't run fails.
all: typical

typical: layout model
	tclsh scripts/main_job.tcl -config $(CONFIG) -jobs $(JOBS)

# CI
test: tcltest model layout signoff pending

tcltest:
	tclsh tests/all.tcl

# DRAWN CORE
layout:
	@rm -rf $(BUILD)/gds $(BUILD)/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/gimclamp_core.tcl </dev/null
	klayout -b -r scripts/gds_extblock.py -rd gds_dir=$(BUILD)/gds

# VERILOG-A MODEL
model:
	@mkdir -p $(BUILD)/model
	openvaf model/gimclamp_front_end.va -o $(BUILD)/model/gimclamp_front_end.osdi

# Every configuration runs whole. The main one goes last, after the drawn blocks.
signoff:
	@mkdir -p $(BUILD)
	@status=0; for config in $(filter-out $(CONFIG),$(CONFIGS)) $(CONFIG); do \
	    log=$(BUILD)/$$(basename $$config .toml).log; \
	    signoff run $$config 2>&1 | tee $$log; code=$${PIPESTATUS[0]}; \
	    last=$$(tail -n 1 $$log); \
	    case "$$last" in *"SIGNOFF PASS"*|*"SIGNOFF OPEN"*) ;; *) status=1;; esac; \
	    [ $$code -eq 0 ] || status=1; \
	done; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# RECORDED RUNS OUTSIDE CI
runs: r1 crossings

r1:
	tclsh scripts/r1_split.tcl

crossings:
	tclsh scripts/crossings.tcl

# Pad peaks with the drawn zap paths at the kit's high-end values; needs make layout.
x2:
	PYTHON_EXE=$(PYTHON_EXE) tclsh scripts/x2_max_resistance.tcl

# Package sweep to 3 nH at tt and fast; needs make layout.
x3:
	tclsh scripts/x3_package.tcl

x8:
	tclsh scripts/x8_waffle_saving.tcl

# The +2 kV zap at 85 C, mild and harsh edge, with the pad wiring and both buses at 0.1, 0.25
# and 0.5 ohm; needs make layout.
z3:
	tclsh scripts/z3_bus_budget.tcl

# Two tones and the input P1dB of the front end on transistors at tt; each needs make layout
# and takes about half an hour.
two_tone:
	signoff sim scripts/recorded_runs.toml two_tone --corner tt --samples 0 -j 1

p1db:
	signoff sim scripts/recorded_runs.toml p1db --corner tt --samples 0 -j 1

# Power-up of the whole front end from a switched supply with no bulk capacitor, every ramp and
# source of the rail clamp's own bench at tt, slow and fast; needs make layout and takes one to
# two hours of CPU.
powerup:
	signoff sim scripts/recorded_runs.toml powerup_grid --corner tt,slow,fast --at grid=1 --samples 0 -j 2

# The power-up benches with fast transistors on wcs passives (1.32 and 1.0 V) and slow ones on
# bcs passives; needs make layout.
z1_crossings:
	tclsh scripts/z1_crossings.tcl

# PLOTS
# The plots run their own benches on the extracted core, so make layout comes first.

plots:
	PYTHON_EXE=$(PYTHON_EXE) scripts/plots.sh

clean:
	rm -rf $(BUILD)
