# Hoiram logic synthesis
yosys -import

foreach name {LOGIC_TOP LOGIC_OUT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "synth_logic: $name is not set"
    }
}
set top $::env(LOGIC_TOP)
set out $::env(LOGIC_OUT)
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
file mkdir $out

# The stock ORFS flow for sky130hd keeps synthesis off the probe and lpflow
# cells (DONT_USE_CELLS in its platform config.mk), so the mapping here does too.
set dont_use {-dont_use sky130_fd_sc_hd__probe* -dont_use sky130_fd_sc_hd__lpflow_*}

# read the cells as black boxes, then the design
read_liberty -lib $liberty
read_slang rtl/$top.sv --top $top
hierarchy -check -top $top
synth -top $top -flatten

# map flops, then logic, to the kit cells
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_clean

# check and write
check -assert
stat -liberty $liberty
write_verilog -noattr $out/$top.v
write_json $out/$top.json

# Take the declared port order from the Verilog frontend, because read_slang
# moves some ports ahead of the others (a, clk and gclk of hoiram1k_banks).
# This runs last, so the names that synthesis numbers are not shifted.
design -reset
read_verilog -sv rtl/$top.sv
tee -q -o $out/$top.ports portlist $top
