# Hoiram sequencer constraints

# Clock, 10 MHz with a 50 ns high phase
create_clock -name clk -period 100 -waveform {0 50} [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# Pin environment: 1 kOhm sources with 200 ps edges, 20 fF loads
set_drive 1.0 [all_inputs]
set_input_transition 0.2 [all_inputs]
set_load 0.020 [all_outputs]

# Setup and recovery 10 ns, hold and removal 5 ns, to the CLK rise at the pin
set_input_delay -clock clk -max 90 [get_ports {sleep rst_n}]
set_input_delay -clock clk -min 5 [get_ports {sleep rst_n}]

# READY and iso valid 10 ns after the CLK rise
set_output_delay -clock clk -max 90 [get_ports {ready iso}]
set_output_delay -clock clk -min 0 [get_ports {ready iso}]

# hdr_off settles 5 ns before the CLK rise. Its latest change is the header
# turning on when SLEEP falls, which passes one gate and no clock.
set_output_delay -clock clk -max 5 [get_ports hdr_off]
set_output_delay -clock clk -min 0 [get_ports hdr_off]

# rail_good is the macro's input release and rises asynchronously to CLK.
# Bound its delay to the register and drop the hold check: a rise that misses
# an edge is taken one cycle later, and one that comes with the edge has the
# rest of the 100 ns cycle to resolve. The zero input delay only gives the
# port a start point for the bound.
set_input_delay -clock clk 0 [get_ports rail_good]
set_max_delay 5 -ignore_clock_latency -from [get_ports rail_good]
set_false_path -hold -from [get_ports rail_good]

# The falling-edge register loads sleep_sampled, which reset holds at 0 until
# the first rising edge after the release, so the release can't race its
# capture. Recovery and removal are timed to the rising edge only.
set_false_path -from [get_ports rst_n] -fall_to [get_clocks clk]

# Derate cells and nets by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05
