# Ribe: simulation, layout, tests and sign-off

# The Python packages go into a virtual environment of the project's own, because a
# system Python may refuse pip outside one.
SYSTEM_PYTHON ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python3
SIGNOFF ?= signoff
KLAYOUT ?= klayout
PDK_ROOT ?= /opt/pdk
IHP_KLAYOUT = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CONFIG := signoff/ribe.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: deps layout extract sim test signoff check crossings plots

deps: $(VENV)/requirements.txt

$(VENV)/requirements.txt: requirements.txt
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	cp requirements.txt $@

# the drawn blocks' GDS from the kit's PCells, in build/gds
DRAWN := ribe_core ribe_bias ribe_predrive

layout:
	for cell in $(DRAWN); do KLAYOUT_PATH=$(IHP_KLAYOUT) $(KLAYOUT) -zz -r layout/$$cell.py || exit 1; done

# Magic's netlists of the drawn blocks, fingers merged into multi-finger devices
extract: layout deps
	for cell in $(DRAWN); do \
		$(SIGNOFF) extract signoff/$$cell.toml $$cell || exit 1; \
		$(PYTHON) layout/merge_fingers.py build/extracted/$$cell.spice build/extracted/$${cell}_merged.spice || exit 1; \
	done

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

# switch on-resistance at tt, resistance-and-capacitance extraction against the schematic, outside CI
.PHONY: ron
ron: layout deps
	$(SIGNOFF) sim benches/core_ron.toml ron --corner tt --samples 0 --out build/ron/extracted
	$(SIGNOFF) sim benches/core_ron.toml ron --corner tt --samples 0 --schematic --out build/ron/schematic

# high and low at the crossing corners, outside CI
# A run that misses a row exits non-zero, so use make -k -j2 to get every run.
CROSSINGS_CONFIG := crossings/ribe_crossings.toml
CROSSING_CORNERS := ff_hot_lowrail ss_cold_bcs ss_hot_bcs ff_cold_wcs
CROSSING_RUNS := $(foreach bench,high low,$(addprefix $(bench)/,$(CROSSING_CORNERS)))

crossings: $(addprefix crossing/,$(CROSSING_RUNS))

crossing/%: extract deps
	$(SIGNOFF) sim $(CROSSINGS_CONFIG) $(word 1,$(subst /, ,$*)) --corner $(word 2,$(subst /, ,$*)) \
		--samples 0 --out build/crossings/$(subst /,_,$*)

# range changes and sleep with the whole circuit at the four corners, outside CI, into doc/modes.csv
# Each run leaves its exit status beside its folder, so a failed run still lets the
# others and the table go ahead, and the table then fails the target.
MODES_CONFIG := modes/ribe_modes.toml
MODES := build/modes
MODES_CASES := range_down_running range_up_running range_down_stopped range_up_stopped sleep_running
MODES_CORNERS := tt ss_cold ss_hot ff_cold
MODES_RUNS := $(foreach case,$(MODES_CASES),$(addprefix $(case)/,$(MODES_CORNERS)))

.PHONY: modes

modes: $(addprefix mode/,$(MODES_RUNS))
	$(PYTHON) -m ribe.modes collect $(MODES) doc/modes.csv

mode/%: extract deps
	rm -rf $(MODES)/$(subst /,_,$*) $(MODES)/$(subst /,_,$*).status
	$(SIGNOFF) sim $(MODES_CONFIG) $(word 1,$(subst /, ,$*)) --corner $(word 2,$(subst /, ,$*)) \
		--samples 0 --out $(MODES)/$(subst /,_,$*); echo $$? > $(MODES)/$(subst /,_,$*).status

# the model bench at three corners, and the model's load-pull, sweeps and transistor checks
# The model bench runs its block runs and also three transistor transients (high, low and
# pushing) to compare against, about 9 minutes a corner with the three corners side by side.
MODEL_CORNERS := tt ss_hot ff_cold
model_parameters = build/model/$(1)/spec/model/$(1)/model_parameters.json
MODEL_PARAMETERS := $(foreach corner,$(MODEL_CORNERS),$(call model_parameters,$(corner)))
MODEL_BENCH = $(SIGNOFF) sim $(CONFIG) model --corner $$corner --samples 0 --out build/model/$$corner
SWEEPS := OPENBLAS_NUM_THREADS=1 $(PYTHON) -m ribe.sweeps

.PHONY: model model-parameters loadpull sweep model-checks

# The old parameter file is removed first, so a failed run leaves none behind for the sweeps.
model: extract deps
	status=0; for corner in $(MODEL_CORNERS); do \
		rm -f $(call model_parameters,$$corner); \
		$(MODEL_BENCH) || status=1; \
	done; exit $$status

# the model bench only at a corner without a parameter file
model-parameters: extract deps
	status=0; for corner in $(MODEL_CORNERS); do \
		test -f $(call model_parameters,$$corner) || $(MODEL_BENCH) || status=1; \
	done; exit $$status

# model load-pull at the three corners, high range, into doc/loadpull.csv and .png
loadpull: model-parameters
	$(SWEEPS) loadpull --out doc $(MODEL_PARAMETERS)

# model sweeps at the three corners into doc/sweep_*.csv and .png: drain supply, rail and
# carrier in the high range, and drain supply in the low range
sweep: model-parameters
	$(SWEEPS) sweep --out doc $(MODEL_PARAMETERS)

# 15 transistor runs at tt into doc/model_checks.csv, each in its own folder under build/checks:
# high.sp at seven sweep points, pushing.sp at the five of them on the corner's rail, and
# low.sp at three drain supplies. CHECK_JOBS of them run at once, each ngspice on one thread.
CHECK_JOBS ?= 2

model-checks: model-parameters
	$(SWEEPS) checks --out doc --jobs $(CHECK_JOBS) --userinit build/model/tt/spice $(call model_parameters,tt)

# the datasheet's plots and input capacitance, from the benches at tt
PLOTS := build/plots
PLOT_BENCHES := high pushing input

plots: extract deps
	for bench in $(PLOT_BENCHES); do \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner tt --samples 0 --out $(PLOTS)/$$bench || exit 1; \
	done
	$(PYTHON) doc/plot_waveforms.py $(PLOTS)/high/spec/high/tt/high.dat doc/waveforms_tt.png
	$(PYTHON) doc/plot_spectrum.py $(PLOTS)/high/spec/high/tt/high.dat doc/spectrum_tt.png
	$(PYTHON) doc/plot_pushing.py $(PLOTS)/pushing/spec/pushing/tt/pushing.dat doc/pushing_tt.png

# high range at ff_cold into mismatched loads, transistors and model, outside CI, into doc/ruggedness.csv
# The VSWR 3:1 runs and the 10 mV step above the lowered supply follow the phases of VSWR 2:1
# with the highest drain peak, so a second make picks them once the first runs are in. Each
# run leaves its exit status beside its folder, and the table fails the target for any run that failed.
RUGGED_CONFIG := ruggedness/ribe_ruggedness.toml
RUGGED := build/ruggedness
RUGGED_PHASES := 000 045 090 135 180 225 270 315
RUGGED_PARAMETERS := $(RUGGED)/model/spec/model/ff_cold/model_parameters.json

# VSWR 2:1 with the drain supply lowered until every phase holds under 3.4 V, and one step above,
# each also between the eight phases where the model puts the worst case
RUGGED_SUPPLY := drain083
RUGGED_STEP := drain084
RUGGED_BETWEEN := 060 070

.PHONY: ruggedness rugged-model

ruggedness: extract deps
	rm -rf $(RUGGED)
	$(MAKE) --no-print-directory rugged-model $(addprefix rugged-run/vswr2_,$(RUGGED_PHASES)) \
		$(addprefix rugged-run/$(RUGGED_SUPPLY)_,$(RUGGED_PHASES) $(RUGGED_BETWEEN)) \
		$(addprefix rugged-run/$(RUGGED_STEP)_,$(RUGGED_BETWEEN))
	worst=$$($(PYTHON) -m ribe.ruggedness worst $(RUGGED)/runs) && \
	step=$$($(PYTHON) -m ribe.ruggedness worst $(RUGGED)/runs $(RUGGED_STEP)_ 1) && \
		$(MAKE) --no-print-directory $$(for corner in $$worst $$step; do echo rugged-run/$$corner; done)
	$(PYTHON) -m ribe.ruggedness collect $(RUGGED)/runs $(RUGGED_PARAMETERS) doc/ruggedness.csv doc/ruggedness.png

rugged-model:
	$(SIGNOFF) sim $(CONFIG) model --corner ff_cold --samples 0 --out $(RUGGED)/model

rugged-run/%:
	mkdir -p $(RUGGED)/runs
	$(SIGNOFF) sim $(RUGGED_CONFIG) ruggedness --corner $* --samples 0 --out $(RUGGED)/runs/$*; \
		echo $$? > $(RUGGED)/runs/$*.status
