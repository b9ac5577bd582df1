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

.PHONY: all layout flow ctrl-spice sim crossings unit signoff signoff-core test clean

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
