SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

CONFIG  := signoff/tokla.toml
PYTHON  ?= python3
BENCH   ?= osc
CORNER  ?= tt
RUNS    := doc/runs
RUN     ?= build/signoff/tokla/spec

.PHONY: all test unit signoff sim behavioural plots review-runs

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

# PLOTS FROM A SIGNOFF RUN'S FOLDERS
plots:
	$(PYTHON) doc/plots/plot.py tuning $(RUN)/osc/tt/tuning.csv doc/plots/tuning_tt.png
	$(PYTHON) doc/plots/plot.py lock $(RUN)/loop/tt/loop_edges.txt $(RUN)/loop/tt/loop_vctrl.txt doc/plots/lock_tt.png --n 20
