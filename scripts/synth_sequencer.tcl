# Hoiram sequencer synthesis
yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/sequencer
file mkdir $out

# read the cells as black boxes, then the design
read_liberty -lib $liberty
read_slang rtl/hoiram_sequencer.sv --top hoiram_sequencer
hierarchy -check -top hoiram_sequencer
synth -top hoiram_sequencer -flatten

# map flops, then logic, to the kit cells
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean

# check and write
check -assert
stat -liberty $liberty
write_verilog -noattr $out/hoiram_sequencer.v
write_json $out/hoiram_sequencer.json
