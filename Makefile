# Ribe: simulation, layout, tests and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
KLAYOUT ?= klayout
PDK_ROOT ?= /opt/pdk
IHP_KLAYOUT = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CONFIG := signoff/ribe.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: deps layout extract sim test signoff check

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
