# Hoiram build and sign-off

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/hoiram.toml
JOBS ?= 6

.PHONY: all netlists sequencer march test pytest signoff clean

all: netlists sequencer

# Regenerate the periphery netlists and macro decks from their scripts
netlists:
	$(PYTHON) scripts/periphery.py
	$(PYTHON) scripts/benches.py

sequencer: build/sequencer/hoiram_sequencer.spice

build/sequencer/hoiram_sequencer.spice: rtl/hoiram_sequencer.sv scripts/synth_sequencer.tcl scripts/sequencer_spice.py
	$(PYTHON) scripts/sequencer_spice.py

march: all
	$(SIGNOFF) sim $(CONFIG) march --corner tt

pytest:
	$(PYTHON) -m pytest -v tests

signoff: all
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)

test: all pytest signoff

clean:
	rm -rf build
