SIGNOFF ?= signoff
PYTHON ?= python3
PYTHON_EXE ?= python3
BENCH ?= ac
CORNER ?= tt
PDK_ROOT ?= /opt/pdk
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# the corners of signoff/tracker.limits.toml
LOCKED_CORNERS := tt ss_cold ff_hot ss_hot ss_cold_rlow

.PHONY: all setup bench filter blocks cell-sweep bank-im3 mismatch-scan crossings signoff pytest test clean
.PHONY: gds extracted plot response mgtr-curves datasheet im3-levels iip3 cutoff-curve noise-curve model-curves attempt

all: test

# python packages that the benches' scripts and the tests import
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy matplotlib pytest

# one bench at one corner, while designing
bench: extracted
	$(SIGNOFF) sim signoff/tracker.toml $(BENCH) --corner $(CORNER)

# the main job: the whole filter at the typical corner
filter: extracted
	$(SIGNOFF) sim signoff/tracker.toml function --corner tt
	$(SIGNOFF) sim signoff/tracker.toml ac --corner tt

# block characterisation decks at the typical corner, run in build/blocks; the decks
# leave models, temperature and supply to signoff, so the typical ones go in after the title
TYPICAL := .lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 27\n.param vdd=1.8

blocks:
	mkdir -p build/blocks
	for deck in capbank6_char rcpole_char mgtr_gm_char; do \
		sed '1a $(TYPICAL)' benches/blocks/$$deck.sp > build/blocks/$$deck.sp; \
		(cd build/blocks && ngspice -b $$deck.sp > $$deck.log 2>&1) || exit 1; \
		grep -E '^[a-z0-9_]+ *= ' build/blocks/$$deck.log; \
	done

# one transconductor's dc transfer, static two-tone im3 and g1 and g3 of each pair,
# at every locked corner
cell-sweep: extracted
	for corner in $(LOCKED_CORNERS); do \
		$(SIGNOFF) sim signoff/tracker.toml mgtr_gm_dc --corner $$corner || exit 1; \
	done

# the node-a bank alone at node a's two-tone swing, typical and fast-hot
bank-im3: extracted
	$(SIGNOFF) sim signoff/tracker.toml capbank6_im3 --corner tt
	$(SIGNOFF) sim signoff/tracker.toml capbank6_im3 --corner ff_hot

# the filter's operating point over 60 fixed mismatch seeds and its start-up over 8, at tt;
# op_scan voids a sample whose node is more than 30 mv from vcm or whose integrator is at a rail
mismatch-scan: extracted
	$(SIGNOFF) sim signoff/tracker.toml op_scan --corner tt --samples 60
	$(SIGNOFF) sim signoff/tracker.toml startup --corner tt --samples 8

# the corner crossings that are not locked corners, run once outside CI on the extracted core
crossings: extracted
	$(SIGNOFF) run crossings/tracker_crossings.toml

# layout of the transconductor core, drawn by its script on a Python that has klayout
gds: build/gds/mgtr_gm.gds

build/gds/mgtr_gm.gds: layout/mgtr_gm.py layout/netlist.py design/mgtr_gm.spice design/cmfb_dda.spice
	$(PYTHON_EXE) layout/mgtr_gm.py $@

# the core's extracted netlist with its parallel fingers merged, which every tracker row simulates
extracted: build/extracted/mgtr_gm_merged.spice

build/extracted/mgtr_gm_merged.spice: build/gds/mgtr_gm.gds layout/merge_fingers.py design/mgtr_gm.spice design/cmfb_dda.spice
	$(SIGNOFF) extract signoff/mgtr_gm.toml mgtr_gm
	$(PYTHON) layout/merge_fingers.py build/extracted/mgtr_gm.spice $@

# picture of the layout for the documents, committed
plot: doc/mgtr_gm_layout.png

doc/mgtr_gm_layout.png: build/gds/mgtr_gm.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@ 600

# response at the codes nearest 50, 100 and 150 mhz at the three corners, outside CI;
# each sim empties its own folder, so every corner's run is copied to build/curves first
CURVES := build/signoff/curves.sim.response/spec/response

response: doc/response.png

doc/response.png: benches/response.sp doc/tools/curves.toml doc/tools/response.py build/extracted/mgtr_gm_merged.spice
	mkdir -p build/curves
	for corner in tt ss_cold ff_hot; do \
		$(SIGNOFF) sim doc/tools/curves.toml response --corner $$corner || exit 1; \
		rm -rf build/curves/$$corner; \
		cp -r $(CURVES)/$$corner build/curves/$$corner; \
	done
	$(PYTHON) doc/tools/response.py build/curves $@

# g1 and g3 of the cell and of each pair alone against differential input, from the cell's
# dc sweep at tt on the extracted core, committed
MGTR_DC := build/signoff/tracker.sim.mgtr_gm_dc/spec/mgtr_gm_dc/tt

mgtr-curves: doc/mgtr_gm_curves.png

doc/mgtr_gm_curves.png: benches/blocks/mgtr_gm_dc.sp doc/tools/mgtr_curves.py build/extracted/mgtr_gm_merged.spice
	$(SIGNOFF) sim signoff/tracker.toml mgtr_gm_dc --corner tt
	PYTHONPATH=. $(PYTHON) doc/tools/mgtr_curves.py $(MGTR_DC) $@

# the datasheet's generated tables, from the last make signoff
datasheet:
	$(PYTHON) doc/tools/tables.py update doc/datasheet.md

# the behavioural model's curves, from the parameters that the model bench wrote at each
# corner in the last make signoff; the transistor points rerun the twotone bench at tt
MODEL_RUNS ?= build/signoff/tracker/spec/model
MODEL_PARAMETERS := $(foreach corner,tt ss_cold ff_hot,--parameters $(MODEL_RUNS)/$(corner)/model_parameters.json)
LEVELS := -24 -18 -15 -12 -9 -6

im3-levels:
	mkdir -p build/model
	$(PYTHON) -m model.levels --run $(MODEL_RUNS)/tt $(foreach level,$(LEVELS),--level $(level)) --output build/model/levels_tt.csv

iip3:
	$(PYTHON) -m model.curves im3 --parameters $(MODEL_RUNS)/tt/model_parameters.json --points build/model/levels_tt.csv --output doc/model_im3.png

cutoff-curve:
	$(PYTHON) -m model.curves cutoff $(MODEL_PARAMETERS) --output doc/model_cutoff.png

noise-curve:
	$(PYTHON) -m model.curves noise $(MODEL_PARAMETERS) --output doc/model_noise.png

model-curves: iip3 cutoff-curve noise-curve

# every configuration, whole; SIGNOFF FAIL exits non-zero
signoff: gds extracted
	@for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || { echo "sign-off of $$config failed"; exit 1; }; \
	done
	@echo "== still pending (signoff/pending)"
	@cat signoff/pending

# one design attempt of the design notes: the tree of the commit named on the patch's
# "Base:" line (the tracked files when it names none) copied to build/attempt, the
# patch applied there, the core redrawn and one bench run at CORNERS
ATTEMPT ?=
CORNERS ?= tt
SAMPLES ?= 0

attempt:
	@test -f "$(ATTEMPT)" || { echo "give ATTEMPT=a patch, for example doc/attempts/tail_on_servo.patch"; exit 1; }
	rm -rf build/attempt
	mkdir -p build/attempt
	base=$$(sed -n 's/^Base: *//p' $(ATTEMPT) | head -n 1); \
	if [ -n "$$base" ]; then git archive "$$base" | tar -xf - -C build/attempt; \
	else git ls-files -z | xargs -0 tar -cf - | tar -xf - -C build/attempt; fi
	patch -p1 --forward --batch -d build/attempt < $(ATTEMPT)
	$(MAKE) -C build/attempt gds extracted
	cd build/attempt && $(SIGNOFF) sim signoff/tracker.toml $(BENCH) --corner $(CORNERS) --samples $(SAMPLES)

pytest:
	$(PYTHON) -m pytest -q tests

test: signoff pytest

clean:
	rm -rf build
