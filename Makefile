PYTHON := .venv/bin/python
CONFIG := signoff/viodemod.toml
AMP ?= 0.2
MI ?= 0.01
VDD ?= 1.6
CORNER ?= ss
TEMP ?= 0

RTL_BUILD := build/rtl
VVP := $(RTL_BUILD)/bit_recovery.vvp
GATES := $(RTL_BUILD)/bit_recovery_synth.spice

corner_name = $(if $(filter tt,$(1)),tt,$(if $(filter ss,$(1)),ss_cold,$(if $(filter ff,$(1)),ff_hot,$(error CORNER must be tt, ss or ff))))

.PHONY: all venv rtl size bench mc phase phase_table tolerance test logic flow layout model datasheet clean

all: venv rtl

# PYTHON ENVIRONMENT
venv: .venv/ready
.venv/ready: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet -r requirements.txt
	touch $@

# LOGIC
rtl: $(VVP) $(GATES)
$(VVP): rtl/bit_recovery.sv
	mkdir -p $(RTL_BUILD)
	iverilog -g2012 -Wall -s bit_recovery -o $@ $<
$(GATES): rtl/bit_recovery.sv rtl/clock_gate_map.v rtl/synth.sh viodemod/logic_current.py .venv/ready
	PYTHON=$(PYTHON) rtl/synth.sh

logic: $(VVP)
	rtl/run_logic.sh

# PLACE AND ROUTE
flow:
	flow/run.sh

# SIZING TABLES
size: venv
	$(PYTHON) size/sweep.py
	$(PYTHON) size/report.py

# WHOLE-CIRCUIT BENCHES
bench: venv rtl
	signoff sim $(CONFIG) pattern --corner tt --at amp=$(AMP) --at mi=$(MI)

mc: venv rtl
	signoff sim $(CONFIG) margin --corner $(call corner_name,$(CORNER)) --at vdd=$(VDD) --at temp=$(TEMP) --at amp=0.2 --at mi=0.03 --samples 40

# One pattern run for each data-edge lead and setting, PHASE_JOBS at a time, then errors and
# eye for each. Four decisions repeat every 5 us, so the leads span one half clock.
# phase_table prints them again from build/phase; a run that printed no figures is listed and
# fails it.
PHASES ?= $(shell seq 0 0.5 4.5)
PHASE_SETTINGS ?= tt:0.2:0.01 ss_cold:0.2:0.03 ff_hot:0.6:0.03
PHASE_JOBS ?= 8
phase: venv rtl
	rm -rf build/phase
	mkdir -p build/phase
	for setting in $(PHASE_SETTINGS); do for lead in $(PHASES); do echo $$setting $$lead; done; done | \
	    xargs -P $(PHASE_JOBS) -L 1 sh -c 'corner=$${0%%:*}; rest=$${0#*:}; amp=$${rest%%:*}; mi=$${rest#*:}; \
	        VIODEMOD_EDGE_LEAD_US=$$1 signoff sim $(CONFIG) pattern --corner $$corner --at amp=$$amp --at mi=$$mi \
	            --out build/phase/$$corner.$$amp.$$mi.lead_$$1 > build/phase/$$corner.$$amp.$$mi.lead_$$1.txt 2>&1' || true
	$(MAKE) --no-print-directory phase_table

phase_table:
	@status=0; for setting in $(PHASE_SETTINGS); do \
	    name=$$(echo $$setting | tr : .); \
	    for lead in $(PHASES); do \
	        log=build/phase/$$name.lead_$$lead.txt; \
	        errors=$$(sed -n 's/.*bit_errors *= *\([0-9][0-9]*\).*/\1/p' $$log 2>/dev/null | head -1); \
	        eye=$$(sed -n 's/.*eye_mv *= *\(-\{0,1\}[0-9][0-9.]*\).*/\1/p' $$log 2>/dev/null | head -1); \
	        kept=$$(sed -n 's/.*kept_decision_us *= *\(-\{0,1\}[0-9][0-9.]*\).*/\1/p' $$log 2>/dev/null | head -1); \
	        if [ -z "$$errors" ] || [ -z "$$eye" ]; then \
	            echo "$$setting edge lead $$lead us: no figures, see $$log"; status=1; \
	        else \
	            echo "$$setting edge lead $$lead us: bit_errors = $$errors, eye_mv = $$eye, kept_decision_us = $$kept"; \
	        fi; \
	    done; \
	done; exit $$status

# Two short margin records (samples 1 and 2, ss_cold, 3% MI, six bits, which hold a fall and a
# rise) at the benches' reltol and at a tenth of it. The tolerance holds when the kept decisions
# move by less than 1 mV.
TOLERANCE_RUN = VIODEMOD_MARGIN_BITS=6 signoff sim $(CONFIG) margin --corner ss_cold --at amp=0.2 --at mi=0.03 --samples 2 -j 2
tolerance: venv rtl
	rm -rf build/tolerance
	$(TOLERANCE_RUN) --out build/tolerance/bench
	VIODEMOD_RELTOL_SCALE=0.1 $(TOLERANCE_RUN) --out build/tolerance/tighter
	$(PYTHON) -m viodemod.tolerance build/tolerance/bench build/tolerance/tighter

# TESTS AND SIGN-OFF
test: venv rtl layout
	$(PYTHON) -m pytest -q tests
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    signoff run $$config || exit 1; \
	done

# LAYOUT
layout: venv
	$(PYTHON) layout/demodulator.py

# NOT BUILT YET
# Each is listed in signoff/pending and fails here rather than passing empty.
model datasheet:
	@echo "make $@: not built yet, see signoff/pending" >&2; exit 1

clean:
	rm -rf build
