SIGNOFF ?= signoff
PYTHON ?= python3
BENCH ?= ac
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup bench filter blocks signoff pytest test clean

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

# block characterisation decks at the typical corner, run in build/blocks
blocks:
	mkdir -p build/blocks
	for deck in capbank6_char rcpole_char mgtr_gm_char; do \
		(cd build/blocks && ngspice -b ../../benches/blocks/$$deck.sp > $$deck.log 2>&1) || exit 1; \
		grep -E '^[a-z0-9_]+ *= ' build/blocks/$$deck.log; \
	done

# every configuration, whole; SIGNOFF FAIL exits non-zero
signoff:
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
