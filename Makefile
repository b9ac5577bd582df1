# ============================================================================
# Makefile  build, simulate and sign off cedstore
# ============================================================================

SHELL   := /bin/bash
PYTHON  ?= python3
SIGNOFF ?= signoff
MAGIC   ?= magic
KLAYOUT ?= klayout
CONFIG  := signoff/cedstore.toml
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

PROFILES  := benches/pump_profile.inc benches/pump_profile_core.inc benches/pump_profile_alone.inc
SPLIT     := benches/split_hold.inc benches/split_meas.inc
GENERATED := spice/cedstore_pump.spice $(PROFILES) $(SPLIT) benches/ratings_meas.inc benches/ratings_save.inc

.PHONY: all layout flow ctrl-spice sim crossings sweeps sweep-rail sweep-eff sweep-eff-step startup-run \
        plots plot-model datasheet unit signoff signoff-core test clean

# ----------------------------------------------------------------------------
# Sources generated from scripts
# ----------------------------------------------------------------------------

all: $(GENERATED)

spice/cedstore_pump.spice: scripts/gen_pump.py
	$(PYTHON) scripts/gen_pump.py $@

$(PROFILES) $(SPLIT) benches/ratings_meas.inc benches/ratings_save.inc &: scripts/gen_bench_includes.py spice/cedstore_pump.spice spice/cedstore_lim.spice
	$(PYTHON) scripts/gen_bench_includes.py spice/cedstore_pump.spice benches

# ----------------------------------------------------------------------------
# Drawn core
# ----------------------------------------------------------------------------

layout: build/layout/cedstore_core.gds

# Magic writes its GDS only when the whole script has run. Neither DRC deck
# checks the kit's capm.10, so the MIMs are checked here and a failing GDS is
# removed.
build/layout/cedstore_core.gds: layout/cedstore_core.tcl layout/mim_clear.drc
	mkdir -p build/layout
	rm -f $@
	cd build/layout && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../layout/cedstore_core.tcl \
		</dev/null >magic.log 2>&1
	@test -s $@ || { grep -A8 "cedstore_core.tcl:" build/layout/magic.log; echo "layout: no GDS written" >&2; exit 1; }
	$(KLAYOUT) -b -r layout/mim_clear.drc -rd input=$@ || { rm -f $@; exit 1; }

# ----------------------------------------------------------------------------
# Control logic through the stock flow
# ----------------------------------------------------------------------------

# The flow reuses whatever is up to date under build/flow and prints its
# slack and violations.
flow:
	flow/run_flow.sh

# the transistor netlist of the logic, from the flow just run
ctrl-spice: flow
	cp build/flow/cedstore_ctrl.spice spice/cedstore_ctrl.spice

# ----------------------------------------------------------------------------
# Main job: the whole circuit at the typical corner
# ----------------------------------------------------------------------------

sim: all layout
	$(SIGNOFF) sim $(CONFIG) steady --corner tt
	$(SIGNOFF) sim $(CONFIG) eff --corner tt

# ----------------------------------------------------------------------------
# Crossings of the specification's ranges, run outside CI
# ----------------------------------------------------------------------------

CROSS_BENCHES := osc drv cmp det lim leak overhead
CROSS_CORNERS := ss_cold_high_rail ff_hot_low_rail ff_hot_high_passives ss_cold_low_passives
CROSS_JOBS    ?= 2
CROSS_FLAGS   ?=

crossings: $(CROSS_BENCHES:%=build/crossings/%.log)

build/crossings/%.log: all layout
	mkdir -p build/crossings
	set -o pipefail; { status=0; for corner in $(CROSS_CORNERS); do \
		$(SIGNOFF) sim -j $(CROSS_JOBS) $(CROSS_FLAGS) sweeps/crossings.toml $* --corner $$corner || status=1; \
	done; exit $$status; } 2>&1 | tee $@

# ----------------------------------------------------------------------------
# Sweeps for the datasheet, run outside CI and recorded in doc/sweeps
# ----------------------------------------------------------------------------

SWEEP_JOBS   ?= 2
SWEEP_RAILS  := 1.4,1.5,1.6,1.7,1.8,1.85
SWEEP_STORES := 3,4,5,6,7,8,9
SWEEP_LOADS  := 2,4,10,20,40,60,100
SIM_RUNS     := build/signoff/cedstore.sim

RAIL_SWEEP  := $(SIGNOFF) sim -j $(SWEEP_JOBS) --samples 0 $(CONFIG) steady --corner tt --at vdd=$(SWEEP_RAILS)
STORE_SWEEP := $(SIGNOFF) sim -j $(SWEEP_JOBS) --samples 0 $(CONFIG) eff --corner tt --at vst=$(SWEEP_STORES)
STEP_CHECK  := $(SIGNOFF) sim -j $(SWEEP_JOBS) --samples 0 $(CONFIG) eff --corner tt --at vst=8,9 \
               --at max_step=0.25u,0.125u

sweeps: sweep-rail sweep-eff sweep-eff-step

# A failed point is recorded too, and the target then fails.
sweep-rail: all layout
	mkdir -p build/sweeps doc/sweeps
	set -o pipefail; $(RAIL_SWEEP) 2>&1 | tee build/sweeps/rail.log; \
	status=$$?; \
	$(PYTHON) scripts/record_sweep.py rail $(SIM_RUNS).steady/spec/steady doc/sweeps/rail.csv \
		--command "$(RAIL_SWEEP)" --printed build/sweeps/rail.log --table doc/sweeps/rail.inc && exit $$status

sweep-eff: all layout
	mkdir -p build/sweeps doc/sweeps
	set -o pipefail; $(STORE_SWEEP) 2>&1 | tee build/sweeps/eff.log; \
	status=$$?; \
	$(PYTHON) scripts/record_sweep.py store $(SIM_RUNS).eff/spec/eff doc/sweeps/eff_store.csv \
		--command "$(STORE_SWEEP)" --printed build/sweeps/eff.log --table doc/sweeps/eff_store.inc && \
	$(PYTHON) scripts/record_sweep.py load $(SIM_RUNS).eff/spec/eff doc/sweeps/eff_load.csv \
		--command "$(STORE_SWEEP)" --loads $(SWEEP_LOADS) --table doc/sweeps/eff_load.inc && exit $$status

# the top of the store sweep again at a half and a quarter of the testbench's step
sweep-eff-step: all layout
	mkdir -p build/sweeps doc/sweeps
	set -o pipefail; $(STEP_CHECK) 2>&1 | tee build/sweeps/eff_step.log; \
	status=$$?; \
	$(PYTHON) scripts/record_sweep.py step $(SIM_RUNS).eff/spec/eff doc/sweeps/eff_step.csv \
		--command "$(STEP_CHECK)" --printed build/sweeps/eff_step.log --table doc/sweeps/eff_step.inc && exit $$status

# ----------------------------------------------------------------------------
# Datasheet: results table and curves from recorded runs
# ----------------------------------------------------------------------------

# SIGNOFF_RUN holds cedstore/ and core/ of a whole sign-off run (make test).
SIGNOFF_RUN   ?= build/signoff
RESULTS_LABEL ?=
STARTUP_RUN   ?= $(SIM_RUNS).startup/spec/startup/tt_t_stop_12m
MODEL_RUN     ?= $(SIM_RUNS).model/spec/model/tt_vdd_1.6

datasheet:
	$(PYTHON) scripts/datasheet_results.py $(SIGNOFF_RUN) doc/datasheet_results.inc \
		$(if $(RESULTS_LABEL),--label "$(RESULTS_LABEL)")

startup-run: all layout
	$(SIGNOFF) sim -j 2 --samples 0 $(CONFIG) startup --corner tt --at t_stop=12m

# The plots need matplotlib and numpy.
plots:
	$(PYTHON) scripts/datasheet_plots.py startup $(STARTUP_RUN) doc/plot_startup.png \
		--source "startup testbench at tt, extracted core, 100 ns step (make startup-run)"
	$(PYTHON) scripts/datasheet_plots.py efficiency doc/sweeps/eff_store.csv doc/sweeps/eff_load.csv \
		doc/plot_efficiency.png --step doc/sweeps/eff_step_ends.csv --step doc/sweeps/eff_step.csv
	$(PYTHON) scripts/datasheet_plots.py thresholds $(SIGNOFF_RUN)/cedstore/spec/values.csv \
		doc/plot_thresholds.png --source "det and lim testbenches, schematic, sign-off run (make test)"

plot-model:
	$(PYTHON) scripts/datasheet_plots.py model $(MODEL_RUN)/model_charge.csv doc/plot_model_charge.png \
		--source "model testbench at tt, real-number model in Icarus, 1 nF store"

# ----------------------------------------------------------------------------
# What CI runs
# ----------------------------------------------------------------------------

unit:
	$(PYTHON) -m unittest discover -s tests -v

signoff: all layout
	mkdir -p build
	set -o pipefail; $(SIGNOFF) run $(CONFIG) 2>&1 | tee build/signoff.log

signoff-core: all layout
	mkdir -p build
	set -o pipefail; $(SIGNOFF) run signoff/core.toml 2>&1 | tee build/signoff-core.log

test: all unit flow signoff-core signoff

clean:
	rm -rf build
