# Hoiram build and sign-off

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/hoiram.toml
JOBS ?= 6
JOBS_1K ?= 2

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlists sequencer bank-block layout march banks crossings seqflow model-sweep early-edge-sweep datasheet-plots test pytest signoff clean

all: netlists sequencer bank-block layout

# Regenerate the periphery netlists and macro decks from their scripts
netlists:
	$(PYTHON) scripts/periphery.py
	$(PYTHON) scripts/benches.py

# Logic blocks as kit-cell netlists
sequencer: build/sequencer/hoiram_sequencer.spice

build/sequencer/hoiram_sequencer.spice: rtl/hoiram_sequencer.sv scripts/synth_logic.tcl scripts/logic_spice.py
	$(PYTHON) scripts/logic_spice.py hoiram_sequencer build/sequencer

# The bank block's three parts, each a netlist of its own (rtl/hoiram1k_banks.sv only wires them)
BANK_BLOCK := hoiram1k_bank_ctrl hoiram1k_bank_iso hoiram1k_dout_mux

bank-block: $(BANK_BLOCK:%=build/bank_block/%.spice)

build/bank_block/%.spice: rtl/%.sv scripts/synth_logic.tcl scripts/logic_spice.py
	$(PYTHON) scripts/logic_spice.py $* build/bank_block

# Draw the column and the row decoder from their layout scripts
layout: build/gds/hoiram_column.gds build/gds/hoiram_rowdec.gds

build/gds/hoiram_column.gds: layout/hoiram_column.tcl layout/hoiram_bitcell.tcl layout/hoiram_column_periphery.tcl
	mkdir -p build/gds
	rm -f $@
	$(MAGIC) layout/hoiram_column.tcl
	test -s $@

build/gds/hoiram_rowdec.gds: layout/hoiram_rowdec.tcl layout/hoiram_rowdec_slice.tcl layout/hoiram_rowdec_foot.tcl
	mkdir -p build/gds
	rm -f $@
	$(MAGIC) layout/hoiram_rowdec.tcl
	test -s $@

march: all
	$(SIGNOFF) sim $(CONFIG) march --corner tt

banks: all
	$(SIGNOFF) sim signoff/hoiram1k.toml banks --corner tt

# Shortest bench of each block at the corner crossings, outside CI
crossings: all
	$(PYTHON) scripts/crossings.py

# Logic blocks through the stock ORFS flow, timed at the slow and fast corners, in build/flow/DESIGN
seqflow:
	$(PYTHON) scripts/logic_flow.py hoiram_sequencer
	$(PYTHON) scripts/logic_flow.py hoiram1k_banks

# Error model: margins with their samples and the access blocks, 1.0 to 1.32 V, outside CI
model-sweep: all
	$(PYTHON) model/model_sweep.py --jobs $(JOBS)

# Early wake edge stepped across the rise of in_ok at ss_cold and sf_cold, outside CI
early-edge-sweep: all
	$(PYTHON) scripts/early_edge_sweep.py

# Datasheet curves from the model sweep and the sign-off runs
datasheet-plots:
	$(PYTHON) scripts/datasheet_plots.py --sweep build/model_sweep --snm build/signoff/hoiram/spec/snm \
		--powerdown build/signoff/hoiram/spec/powerdown --wake-corner sf_cold --schedule benches/powerdown.json --out doc

pytest:
	$(PYTHON) -m pytest -v tests

signoff: all
	$(SIGNOFF) run signoff/column.toml -j $(JOBS)
	$(SIGNOFF) run signoff/rowdec.toml -j $(JOBS)
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)
	$(SIGNOFF) run signoff/hoiram1k.toml -j $(JOBS_1K)

test: all pytest signoff

clean:
	rm -rf build
