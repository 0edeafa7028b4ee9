SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

CONFIG  := signoff/tokla.toml
PYTHON  ?= python3
BENCH   ?= osc
CORNER  ?= tt
RUNS    := doc/runs
RUN     ?= build/signoff/tokla/spec

.PHONY: all test unit signoff sim behavioural plots review-runs logic logic-synth band-tables behavioural-step loop-full

# MAIN JOB
all:
	signoff sim $(CONFIG) loop --corner tt

# TESTS
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | sed '/^$$/d;s/^/  /'
	signoff run $(CONFIG)

# ONE BENCH AT ONE CORNER
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# CONTROL LOGIC
logic:
	signoff sim $(CONFIG) logic

logic-synth:
	yosys -q -p 'read_slang rtl/pll_control.sv; synth -top pll_control; select -assert-none t:$$*dlatch* t:$$_DLATCH*; stat'

behavioural:
	mkdir -p build/behavioural
	cd build/behavioural && ngspice -b ../../benches/behavioural/loop.sp > loop.log
	$(PYTHON) -m model.edges lock build/behavioural/behavioural_edges.txt --n 20 --columns 'v(ref) v(clk_div) v(lo)' --ref 'v(ref)' --start 20e-9

# REVIEW RUNS AT THE SLOW CORNER AND THE CROSSINGS
# startup, ldo, pump, divider and operating record into doc/runs.
%-slow:
	mkdir -p $(RUNS)
	signoff sim $(CONFIG) $* --corner slow | tee $(RUNS)/$*-slow.txt

%-crossings:
	mkdir -p $(RUNS)
	signoff sim $(CONFIG) $* --corner slow --at temp=-40 | tee $(RUNS)/$*-slow-cold.txt
	signoff sim $(CONFIG) $* --corner fast --at temp=125 --at vdd=1.71 | tee $(RUNS)/$*-fast-hot-low.txt

# Resistors and capacitors against the transistors, from corners that only benches/passives.toml holds
%-passives:
	mkdir -p $(RUNS)
	signoff sim benches/passives.toml $* --corner slow_passives_low | tee $(RUNS)/$*-slow-passives-low.txt
	signoff sim benches/passives.toml $* --corner fast_passives_high | tee $(RUNS)/$*-fast-passives-high.txt

review-runs: startup-slow startup-crossings ldo-slow ldo-crossings
review-runs: pump-crossings pump-passives divider-crossings divider-passives operating-crossings

# WHOLE TRANSISTOR SETTLING RUN
# About 50 CPU minutes a corner, so it is a recorded run and not a CI bench. Failures are recorded too.
loop-full:
	mkdir -p $(RUNS)
	for corner in tt slow fast; do \
	    signoff sim $(CONFIG) loop_full --corner $$corner 2>&1 | tee $(RUNS)/loop_full-$$corner.txt; \
	done

# PLOTS FROM A SIGNOFF RUN'S FOLDERS
plots:
	$(PYTHON) doc/plots/plot.py tuning $(RUN)/osc/tt/tuning.csv doc/plots/tuning_tt.png
	$(PYTHON) doc/plots/plot.py lock $(RUN)/loop/tt/settle_edges.txt $(RUN)/loop/tt/settle_vctrl.txt doc/plots/lock_tt.png \
	    --n 20 --columns 'v(clk_ref) v(clk_div)' --lo none

# BAND TABLES FOR THE LOGIC BENCH AND THE MODEL TESTS
# tests/cases/band_table_CORNER.csv are copies of the osc bench's tuning.csv, made by this target.
band-tables:
	signoff sim $(CONFIG) osc
	for corner in tt slow fast; do cp build/signoff/tokla.sim.osc/spec/osc/$$corner/tuning.csv tests/cases/band_table_$$corner.csv; done

# LOOP MODEL TEST CASE
# tests/cases/behavioural_step.txt is written by ngspice from behavioural_step.cir, which appends to it.
behavioural-step:
	mkdir -p build
	rm -f tests/cases/behavioural_step.txt
	cd tests/cases && ngspice -b behavioural_step.cir > ../../build/behavioural_step.log
