# Hoiram 1-kbit bank block constraints

# Clock, 10 MHz with a 50 ns high phase
create_clock -name clk -period 100 -waveform {0 50} [get_ports clk]

# Bank clocks, one at each gclk pin, so that every bank's inputs are timed to
# the edge that reaches that bank
foreach bank {0 1 2 3} {
    create_generated_clock -name gclk$bank -source [get_ports clk] -divide_by 1 [get_ports "gclk\[$bank\]"]
}

set_clock_uncertainty 0.1 [all_clocks]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Pin environment: 1 kOhm sources with 200 ps edges, 20 fF loads
set_drive 1.0 [all_inputs]
set_input_transition 0.2 [all_inputs]
set_load 0.020 [all_outputs]

# Recovery 10 ns and removal 5 ns, to the CLK rise at the pin
set_input_delay -clock clk -max 90 [get_ports rst_n]
set_input_delay -clock clk -min 5 [get_ports rst_n]

# Setup 20 ns and hold 10 ns, to the CLK rise at the pin. These inputs pass
# the bank enables and the isolation gates on their way to the banks, so the
# pins need the banks' own 10 ns and 5 ns plus the spread between that path
# and the clock gate's insertion delay. The benches give 50 ns either side.
set_input_delay -clock clk -max 80 [get_ports {en we a[*] be[*] din[*] sleep[*]}]
set_input_delay -clock clk -min 10 [get_ports {en we a[*] be[*] din[*] sleep[*]}]

# Bank inputs valid 10 ns before and held 5 ns after the rise of the bank's clock
foreach bank {0 1 2 3} {
    set bank_pins [get_ports [list "en_bank\[$bank\]" "we_bank\[$bank\]" "a_bank$bank\[*\]" "be_bank$bank\[*\]" "din_bank$bank\[*\]"]]
    set_output_delay -clock gclk$bank -max 10 $bank_pins
    set_output_delay -clock gclk$bank -min -5 $bank_pins
}

# The gclk pins are timed through the generated clocks above and the clock
# gates' own checks. This output delay only marks them as constrained for
# check_setup, because OpenSTA times no clock path to a port against it.
set_output_delay -clock clk 0 [get_ports {gclk[*]}]

# READY of a bank changes only after that bank's gated edge, within 10 ns of
# it, or while RST_N is low, and in_ok rises when a bank's rail becomes good,
# without regard to the clock. Bound both to 5 ns into the clock gates and
# registers, so that a change settles long before the falling edge opens the
# gate latches, and drop their hold checks. A READY change comes through the
# gate and the bank's own register, so it can't race the edge that caused it,
# and an in_ok rise that misses an edge is taken at the next one. The zero
# input delay only gives the ports a start point for the bound.
set_input_delay -clock clk 0 [get_ports {ready[*] in_ok[*]}]
set_max_delay 5 -ignore_clock_latency -from [get_ports {ready[*] in_ok[*]}]
set_false_path -hold -from [get_ports {ready[*] in_ok[*]}]

# The read-bank register moves at the edge of a read. DOUT is valid on that
# path 10 ns after the CLK rise, less than a bank's own access at ss_cold,
# where the read access limit applies.
set_output_delay -clock clk -max 90 [get_ports {dout[*]}]
set_output_delay -clock clk -min 0 [get_ports {dout[*]}]

# A bank's word reaches DOUT through the output multiplexer without a
# register and adds to the read access, so bound it to 4 ns with no hold
# check. The port's 90 ns output delay counts against a max delay that ends
# there, so it is added back. The zero input delay only gives the ports a
# start point for the bound.
set_input_delay -clock clk 0 [get_ports {dout_bank0[*] dout_bank1[*] dout_bank2[*] dout_bank3[*]}]
set_max_delay [expr {90 + 4}] -from [get_ports {dout_bank0[*] dout_bank1[*] dout_bank2[*] dout_bank3[*]}] -to [get_ports {dout[*]}]
set_false_path -hold -from [get_ports {dout_bank0[*] dout_bank1[*] dout_bank2[*] dout_bank3[*]}]

# Derate cells and nets by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05
