# Hoiram sequencer on sky130hd

HOIRAM_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
HOIRAM_ROOT := $(abspath $(HOIRAM_FLOW)/../..)

export DESIGN_NAME = hoiram_sequencer
export VERILOG_FILES = $(HOIRAM_ROOT)/rtl/hoiram_sequencer.sv

# Floorplan. A 30 um core is too short for the grid's met5 strap pair (PDN-0185).
export DIE_AREA = 0 0 60 60
export CORE_AREA = 10 10 50 50

include $(HOIRAM_ROOT)/flow/common.mk
