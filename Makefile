SIGNOFF ?= signoff
PYTHON ?= python3
PYTHON_EXE ?= python3
BENCH ?= ac
CORNER ?= tt
PDK_ROOT ?= /opt/pdk
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup bench filter blocks cell-sweep bank-im3 crossings signoff pytest test clean
.PHONY: gds extracted plot

all: test

# python packages that the benches' scripts and the tests import
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest

# one bench at one corner, while designing
bench:
	$(SIGNOFF) sim signoff/tracker.toml $(BENCH) --corner $(CORNER)

# the main job: the whole filter at the typical corner
filter:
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

# one transconductor's dc transfer and static two-tone im3 at the three corners
cell-sweep:
	for corner in tt ss_cold ff_hot; do \
		$(SIGNOFF) sim signoff/tracker.toml mgtr_gm_dc --corner $$corner || exit 1; \
	done

# the node-a bank alone at node a's two-tone swing, typical and fast-hot
bank-im3:
	$(SIGNOFF) sim signoff/tracker.toml capbank6_im3 --corner tt
	$(SIGNOFF) sim signoff/tracker.toml capbank6_im3 --corner ff_hot

# the corner crossings, run once outside CI
crossings:
	$(SIGNOFF) run crossings/tracker_crossings.toml

# layout of the transconductor core, drawn by its script on a Python that has klayout
gds: build/gds/mgtr_gm.gds

build/gds/mgtr_gm.gds: layout/mgtr_gm.py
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

# every configuration, whole; SIGNOFF FAIL exits non-zero
signoff: gds extracted
	@for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || { echo "sign-off of $$config failed"; exit 1; }; \
	done
	@echo "== still pending (signoff/pending)"
	@cat signoff/pending

pytest:
	$(PYTHON) -m pytest -q tests

test: signoff pytest

clean:
	rm -rf build
