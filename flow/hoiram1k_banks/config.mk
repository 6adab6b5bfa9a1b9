# Hoiram 1-kbit bank block on sky130hd

HOIRAM_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
HOIRAM_ROOT := $(abspath $(HOIRAM_FLOW)/../..)

export DESIGN_NAME = hoiram1k_banks
export VERILOG_FILES = $(HOIRAM_ROOT)/rtl/hoiram1k_banks.sv $(HOIRAM_ROOT)/rtl/hoiram1k_bank_ctrl.sv \
	$(HOIRAM_ROOT)/rtl/hoiram1k_bank_iso.sv $(HOIRAM_ROOT)/rtl/hoiram1k_dout_mux.sv

# Floorplan
export DIE_AREA = 0 0 120 120
export CORE_AREA = 10 10 110 110

include $(HOIRAM_ROOT)/flow/common.mk
