# ============================================================================
# Makefile  build, simulate and sign off cedstore
# ============================================================================

SHELL   := /bin/bash
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/cedstore.toml

PROFILES  := benches/pump_profile.inc benches/pump_profile_core.inc benches/pump_profile_alone.inc
SPLIT     := benches/split_hold.inc benches/split_meas.inc
GENERATED := spice/cedstore_pump.spice $(PROFILES) $(SPLIT) benches/ratings_meas.inc benches/ratings_save.inc

.PHONY: all sim unit signoff test clean

# ----------------------------------------------------------------------------
# Sources generated from scripts
# ----------------------------------------------------------------------------

all: $(GENERATED)

spice/cedstore_pump.spice: scripts/gen_pump.py
	$(PYTHON) scripts/gen_pump.py $@

$(PROFILES) $(SPLIT) benches/ratings_meas.inc benches/ratings_save.inc &: scripts/gen_bench_includes.py spice/cedstore_pump.spice spice/cedstore_lim.spice
	$(PYTHON) scripts/gen_bench_includes.py spice/cedstore_pump.spice benches

# ----------------------------------------------------------------------------
# Main job: the whole circuit at the typical corner
# ----------------------------------------------------------------------------

sim: all
	$(SIGNOFF) sim $(CONFIG) steady --corner tt
	$(SIGNOFF) sim $(CONFIG) eff --corner tt

# ----------------------------------------------------------------------------
# What CI runs
# ----------------------------------------------------------------------------

unit:
	$(PYTHON) -m unittest discover -s tests -v

signoff: all
	mkdir -p build
	set -o pipefail; $(SIGNOFF) run $(CONFIG) 2>&1 | tee build/signoff.log

test: all unit signoff

clean:
	rm -rf build
