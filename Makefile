SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

CONFIG  := signoff/tokla.toml
PYTHON  ?= python3
BENCH   ?= osc
CORNER  ?= tt
RUNS    := doc/runs

.PHONY: all test unit signoff sim behavioural plots startup-slow startup-crossings ldo-slow ldo-crossings review-runs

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
startup-slow:
	mkdir -p $(RUNS)
	signoff sim $(CONFIG) startup --corner slow | tee $(RUNS)/startup-slow.txt

startup-crossings:
	mkdir -p $(RUNS)
	signoff sim $(CONFIG) startup --corner slow --at temp=-40 | tee $(RUNS)/startup-slow-cold.txt
	signoff sim $(CONFIG) startup --corner fast --at temp=125 --at vdd=1.71 | tee $(RUNS)/startup-fast-hot-low.txt

ldo-slow:
	mkdir -p $(RUNS)
	signoff sim $(CONFIG) ldo --corner slow | tee $(RUNS)/ldo-slow.txt

ldo-crossings:
	mkdir -p $(RUNS)
	signoff sim $(CONFIG) ldo --corner slow --at temp=-40 | tee $(RUNS)/ldo-slow-cold.txt
	signoff sim $(CONFIG) ldo --corner fast --at temp=125 --at vdd=1.71 | tee $(RUNS)/ldo-fast-hot-low.txt

review-runs: startup-slow startup-crossings ldo-slow ldo-crossings

plots:
	$(PYTHON) doc/plots/plot.py
