# CLOCK
create_clock -name clk -period 50 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# create_clock leaves the clock ideal, so a read after the tree is built propagates it again.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# DERATES
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# PORT DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs] ;# switch driver gates and the route to the core

# ASYNCHRONOUS INPUTS
# RST_N, EN, MODE and SETTLE can change at any time and each enters a two-flop synchroniser, so
# their hold checks are false. The 5 ns bound only keeps the route to the first stage short.
set asynchronous_inputs [get_ports {rst_n en mode settle_pin}]
set_input_delay 0 -clock clk $asynchronous_inputs
set_max_delay 5 -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# OUTPUTS
# The switch drivers take these levels without a clock. Every edge must arrive within 10 ns of CLK,
# which keeps at least 40 ns between hold opening and inject closing.
set_output_delay -max 40 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# EN GATING
# EN also reaches settle, settle_out and fast through one gate, so that the holds close as soon as
# the bias turns off. That path has no relation to CLK. It overrides the 5 ns bound from EN, and
# OpenSTA takes the 40 ns output delay off a max delay to an output port, so 50 ns leaves the
# same 10 ns that the clocked edges get.
set_max_delay 50 -ignore_clock_latency -from [get_ports en] -to [get_ports {settle settle_out fast}]
