# Ribe: simulation, layout, tests and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
KLAYOUT ?= klayout
PDK_ROOT ?= /opt/pdk
IHP_KLAYOUT = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CONFIG := signoff/ribe.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: deps layout extract sim test signoff check crossings

deps:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# ribe_core's GDS from the kit's PCells: build/gds/ribe_core.gds
layout:
	KLAYOUT_PATH=$(IHP_KLAYOUT) $(KLAYOUT) -zz -r layout/ribe_core.py

# Magic's netlist of the core, fingers merged into multi-finger devices
extract: layout
	$(SIGNOFF) extract signoff/ribe_core.toml ribe_core
	$(PYTHON) layout/merge_fingers.py build/extracted/ribe_core.spice build/extracted/ribe_core_merged.spice

# high range at the typical corner, extracted core, no mismatch samples
sim: deps extract
	$(SIGNOFF) sim $(CONFIG) high --corner tt --samples 0

test: deps
	$(PYTHON) -m pytest -q tests

# every configuration whole; the pending list is printed either way
signoff: extract
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	echo '--- signoff/pending'; cat signoff/pending; exit $$status

check: test signoff

# high and low at the crossing corners, and quiet in the low range, outside CI
# A run that misses a row exits non-zero, so use make -k -j2 to get every run.
CROSSINGS_CONFIG := crossings/ribe_crossings.toml
CROSSING_CORNERS := ff_hot_lowrail ss_cold_bcs ss_hot_bcs ff_cold_wcs
CROSSING_RUNS := $(foreach bench,high low,$(addprefix $(bench)/,$(CROSSING_CORNERS))) \
	quiet_low/tt quiet_low/ss_hot quiet_low/ff_cold

crossings: $(addprefix crossing/,$(CROSSING_RUNS))

crossing/%: extract deps
	$(SIGNOFF) sim $(CROSSINGS_CONFIG) $(word 1,$(subst /, ,$*)) --corner $(word 2,$(subst /, ,$*)) \
		--samples 0 --out build/crossings/$(subst /,_,$*)
