SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

CONFIG  := signoff/tokla.toml
CORE    := signoff/osc_core.toml
PYTHON  ?= python3
BENCH   ?= osc
CORNER  ?= tt
RUNS    := doc/runs
RUN     ?= build/signoff/tokla/spec
CORE_RUN ?= build/signoff/osc_core/spec

.PHONY: all test unit signoff sim behavioural plots review-runs logic logic-synth flow band-tables band-drift tuning-tables behavioural-step model-runs model-crossings noise-plot loop-full layout layout-plot datasheet-plots tables

# MAIN JOB
all: layout
	signoff sim $(CONFIG) loop --corner tt

# OSCILLATOR CORE LAYOUT AND ITS EXTRACTION
# Magic exits with 0 when a script stops on an error, so the written files are what counts.
layout:
	mkdir -p build/layout
	rm -f build/layout/osc_core.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/osc_core.tcl \
		</dev/null >build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@test -s build/layout/osc_core.gds || { grep -i error build/layout/magic.log; echo "no GDS written"; exit 1; }
	rm -f build/layout/osc_core.spice
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
		../../layout/extract.tcl </dev/null >extract.log 2>&1 || { tail -20 extract.log; exit 1; }
	@grep -q '^.subckt osc_core ' build/layout/osc_core.spice || { tail -20 build/layout/extract.log; echo "no netlist extracted"; exit 1; }

layout-plot: layout
	$${PYTHON_EXE:-python3} layout/plot.py build/layout/osc_core.gds doc/plots/osc_core_layout.png

# TESTS
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

# The core's configuration runs beside the PLL's, into a log that is printed once both have ended
signoff: layout
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | sed '/^$$/d;s/^/  /'
	@signoff run $(CORE) > build/signoff_core.log 2>&1 & core=$$!; \
	echo "signoff run $(CONFIG)"; signoff run $(CONFIG); pll=$$?; \
	wait $$core; status=$$?; \
	echo; echo "signoff run $(CORE)"; cat build/signoff_core.log; \
	test $$pll -eq 0 && test $$status -eq 0

# ONE BENCH AT ONE CORNER
sim: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# CONTROL LOGIC
logic: layout
	signoff sim $(CONFIG) logic

# The stock OpenROAD flow to a routed layout, then slack at the slow and fast corners
flow: layout
	signoff sim $(CONFIG) flow

logic-synth:
	yosys -q -p 'read_slang rtl/pll_control.sv; synth -top pll_control; select -assert-none t:$$*dlatch* t:$$_DLATCH*; stat'

behavioural:
	mkdir -p build/behavioural
	cd build/behavioural && ngspice -b ../../benches/behavioural/loop.sp > loop.log
	$(PYTHON) -m model.edges lock build/behavioural/behavioural_edges.txt --n 20 --columns 'v(ref) v(clk_div) v(lo)' --ref 'v(ref)' --start 20e-9

# REVIEW RUNS AT THE SLOW CORNER AND THE CROSSINGS
# startup, ldo, pump, divider and operating record into doc/runs.
%-slow: layout
	mkdir -p $(RUNS)
	signoff sim $(CONFIG) $* --corner slow | tee $(RUNS)/$*-slow.txt

%-crossings: layout
	mkdir -p $(RUNS)
	signoff sim $(CONFIG) $* --corner slow --at temp=-40 | tee $(RUNS)/$*-slow-cold.txt
	signoff sim $(CONFIG) $* --corner fast --at temp=125 --at vdd=1.71 | tee $(RUNS)/$*-fast-hot-low.txt

# Resistors and capacitors against the transistors, from corners that only benches/passives.toml holds
%-passives: layout
	mkdir -p $(RUNS)
	signoff sim benches/passives.toml $* --corner slow_passives_low | tee $(RUNS)/$*-slow-passives-low.txt
	signoff sim benches/passives.toml $* --corner fast_passives_high | tee $(RUNS)/$*-fast-passives-high.txt

review-runs: startup-slow startup-crossings ldo-slow ldo-crossings
review-runs: pump-crossings pump-passives divider-crossings divider-passives operating-crossings
review-runs: divider_speed-slow divider_speed-crossings

# SPUR AT THE CORNERS, THE MISMATCH SAMPLES AND THE CROSSINGS
# Two simulations at a time, each call in its own folder under build/spur. The samples run at tt alone.
.PHONY: spur-runs
spur-runs: layout
	mkdir -p $(RUNS)
	signoff sim -j 2 --out build/spur/tt $(CONFIG) spur --corner tt | tee $(RUNS)/spur-tt.txt
	signoff sim -j 2 --out build/spur/corners $(CONFIG) spur --corner slow,fast --samples 0 | tee $(RUNS)/spur-slow-fast.txt
	signoff sim -j 2 --out build/spur/slow-cold $(CONFIG) spur --corner slow --at temp=-40 --samples 0 | tee $(RUNS)/spur-slow-cold.txt
	signoff sim -j 2 --out build/spur/fast-hot-low $(CONFIG) spur --corner fast --at temp=125 --at vdd=1.71 --samples 0 | tee $(RUNS)/spur-fast-hot-low.txt

# MODEL BENCH AT THE THREE CORNERS
model-runs: layout
	mkdir -p $(RUNS)
	for corner in tt slow fast; do \
		signoff sim $(CONFIG) model --corner $$corner --out build/signoff/model-$$corner | tee $(RUNS)/model-$$corner.txt; \
	done

# MODEL BENCH AT THE CROSSINGS
# A crossing that misses a row is recorded, and the next one still runs.
model-crossings: layout
	mkdir -p $(RUNS)
	-signoff sim $(CONFIG) model --corner slow --at temp=-40 --out build/signoff/model-slow-cold \
		| tee $(RUNS)/model-slow-cold.txt
	-signoff sim $(CONFIG) model --corner fast --at temp=125 --at vdd=1.71 --out build/signoff/model-fast-hot-low \
		| tee $(RUNS)/model-fast-hot-low.txt
	-signoff sim benches/passives.toml model --corner slow_passives_low --out build/signoff/model-slow-passives-low \
		| tee $(RUNS)/model-slow-passives-low.txt
	-signoff sim benches/passives.toml model --corner fast_passives_high --out build/signoff/model-fast-passives-high \
		| tee $(RUNS)/model-fast-passives-high.txt

# STEP RESPONSE OVER 40 TRANSISTOR CYCLES
# The loop bench with 45 transistor cycles, one corner after another. The record names the commit and each
# corner's netlist, and holds every figure and the cycle table, since signoff sim prints the first 30 figures
# alone. Failures are recorded too. The netlist has no checksum because Magic writes the extracted capacitors in
# a different order at every extraction.
STEP_CORNERS ?= tt slow fast
STEP_RUN     := build/loop_step

.PHONY: loop-step
loop-step: layout
	mkdir -p $(RUNS)
	@{ status=0; \
	  echo "loop_step at commit $$(git rev-parse --short=7 HEAD)$$(test -z "$$(git status --porcelain -- . ':!$(RUNS)')" || echo ', with uncommitted changes')"; \
	  for corner in $(STEP_CORNERS); do \
	    rm -rf $(STEP_RUN)/$$corner; \
	    folder=$(STEP_RUN)/$$corner/spec/loop_step/$$corner; \
	    signoff sim $(CONFIG) loop_step --corner $$corner --out $(STEP_RUN)/$$corner || status=1; \
	    drawn=$$(sed -n 's/^\* \(.*\), extracted by the project$$/\1/p' $$folder/cells.spice | paste -sd' ') || status=1; \
	    echo "netlist $$folder/cells.spice ($${drawn:-no cell} extracted, the other cells schematics)"; \
	    echo "figures: $$(sed -n 's/^\([a-z_0-9]*\) = /\1=/p' $$folder/command.log | paste -sd' ')"; \
	    cat $$folder/model_step.csv || status=1; \
	    echo; \
	  done; \
	  exit $$status; } 2>&1 | tee $(RUNS)/loop_step.txt

# WHOLE TRANSISTOR SETTLING RUN
# About 50 CPU minutes a corner, so it is a recorded run and not a CI bench. Failures are recorded too.
loop-full: layout
	mkdir -p $(RUNS)
	signoff sim -j 3 --out build/loop_full $(CONFIG) loop_full --corner tt,slow,fast 2>&1 | tee $(RUNS)/loop_full.txt

# TUNING TABLES OF ALL FIVE LEVELS AT THE THREE CORNERS
# The osc bench counts only the ends of each band, so the tables come from the tuning design bench.
TUNING := build/tuning
TUNING_RUN := $(TUNING)/spec/tuning

tuning-tables: layout
	signoff sim -j 1 --out $(TUNING) $(CONFIG) tuning --corner tt,slow,fast

# PLOTS FROM A SIGNOFF RUN'S FOLDERS AND THE TUNING TABLES
plots: tuning-tables
	$(PYTHON) doc/plots/plot.py tuning $(TUNING_RUN)/tt/tuning.csv doc/plots/tuning_tt.png
	$(PYTHON) doc/plots/plot.py lock $(RUN)/loop/tt/settle_edges.txt $(RUN)/loop/tt/settle_vctrl.txt doc/plots/lock_tt.png \
	    --n 20 --columns 'v(clk_ref) v(clk_div)' --lo none

# PHASE NOISE BY SOURCE AT THE SLOW CORNER
# From a signoff run, or from `make sim BENCH=noise CORNER=slow` with RUN=build/signoff/tokla.sim.noise/spec.
noise-plot:
	$(PYTHON) doc/plots/phase_noise.py doc/plots/phase_noise_slow.png \
		"800 MHz, slow=$(RUN)/noise/slow/spectrum16.csv" "1000 MHz, slow=$(RUN)/noise/slow/spectrum20.csv"

# DATASHEET PLOTS
# From a signoff run's folders, the tuning tables, the model's hop at tt and the ldo bench's rejection, which is
# run here at the three corners because no sign-off bench runs it.
datasheet-plots: plots noise-plot
	$(PYTHON) doc/plots/datasheet.py tuning $(TUNING_RUN) doc/plots/tuning_corners.png
	$(PYTHON) doc/plots/datasheet.py hop $(RUN)/model/tt/figures.json doc/plots/hop_tt.png --from 18 --to 19
	for corner in tt slow fast; do \
		signoff sim $(CONFIG) ldo --corner $$corner --out build/sheet/ldo-$$corner || exit 1; \
	done
	$(PYTHON) doc/plots/datasheet.py rejection doc/plots/rejection.png \
		$(foreach corner,tt slow fast,$(corner)=build/sheet/ldo-$(corner)/spec/ldo/$(corner)/rejection.txt)

# RESULTS TABLES OF THE README AND THE DATASHEET
# From the two configurations' run folders. RUN_NAME says which run they hold, e.g. "CI run of 62da6d6".
tables:
	$(PYTHON) doc/tables.py $(RUN) $(CORE_RUN) --run-name "$(RUN_NAME)"

# BAND TABLES FOR THE LOGIC BENCH AND THE MODEL
# The slow corner is at 125 C and the fast one at -40 C, so each is one end of its corner's temperature hop.
# Both budgets are printed before make reports a negative one.
BAND_RUN := build/signoff/tokla.sim.tuning/spec/tuning
BAND_JOBS ?= 2

band-tables: layout
	signoff sim -j $(BAND_JOBS) $(CONFIG) tuning --corner slow --at temp=-40
	cp $(BAND_RUN)/slow_temp_-40.0/tuning.csv tests/cases/band_table_slow_cold.csv
	signoff sim -j $(BAND_JOBS) $(CONFIG) tuning --corner slow
	cp $(BAND_RUN)/slow/tuning.csv tests/cases/band_table_slow.csv
	cp $(BAND_RUN)/slow/tuning.csv tests/cases/band_table_slow_hot.csv
	signoff sim -j $(BAND_JOBS) $(CONFIG) tuning --corner tt
	cp $(BAND_RUN)/tt/tuning.csv tests/cases/band_table_tt.csv
	signoff sim -j $(BAND_JOBS) $(CONFIG) tuning --corner fast
	cp $(BAND_RUN)/fast/tuning.csv tests/cases/band_table_fast.csv
	signoff sim -j $(BAND_JOBS) $(CONFIG) tuning --corner fast --at temp=125
	cp $(BAND_RUN)/fast_temp_125.0/tuning.csv tests/cases/band_table_fast_hot.csv
	@status=0; \
	echo "slow corner"; $(PYTHON) -m model.band_drift tests/cases/band_table_slow_cold.csv tests/cases/band_table_slow_hot.csv || status=1; \
	echo "fast corner"; $(PYTHON) -m model.band_drift tests/cases/band_table_fast.csv tests/cases/band_table_fast_hot.csv || status=1; \
	exit $$status

# BAND DRIFT OF THE EXTRACTED AND THE SCHEMATIC CORE
# Tables at both temperature ends of the slow and fast corners, for the core as drawn and for its schematic, from
# a copy of the configuration without the core's layout keys. About 25 CPU minutes, two runs at a time.
DRIFT_RUN := build/band_drift

band-drift: layout
	mkdir -p $(DRIFT_RUN)
	grep -v '^layout = "build/layout/osc_core.gds"$$\|^extracted = "build/layout/osc_core.spice"$$' $(CONFIG) \
		> $(DRIFT_RUN)/schematic.toml
	@test $$(grep -c '^layout = \|^extracted = ' $(CONFIG)) -eq 2 || { echo "expected the core's two layout keys alone"; exit 1; }
	@status=0; \
	for core in extracted schematic; do \
	  config=$(CONFIG); test $$core = extracted || config=$(DRIFT_RUN)/schematic.toml; \
	  for corner in slow fast; do \
	    folder=$(DRIFT_RUN)/$$core-$$corner; \
	    signoff sim -j 1 --out $$folder/cold $$config tuning --corner $$corner --at temp=-40 >/dev/null & cold=$$!; \
	    signoff sim -j 1 --out $$folder/hot $$config tuning --corner $$corner --at temp=125 >/dev/null || status=1; \
	    wait $$cold || status=1; \
	    echo "$$core core, $$corner corner"; \
	    $(PYTHON) -m model.band_drift $$folder/cold/spec/tuning/$${corner}_temp_-40.0/tuning.csv \
	      $$folder/hot/spec/tuning/$${corner}_temp_125.0/tuning.csv || status=1; \
	  done; \
	done; \
	exit $$status

# LOOP MODEL TEST CASE
# tests/cases/behavioural_step.txt is written by ngspice from behavioural_step.cir, which appends to it.
behavioural-step:
	mkdir -p build
	rm -f tests/cases/behavioural_step.txt
	cd tests/cases && ngspice -b behavioural_step.cir > ../../build/behavioural_step.log
