# dq_logic constraints, read by the flow and by flow/run.py's timing
source /opt/signoff/sdc.tcl

# clocks from the deserialiser's divider, rising together
create_clock -name clk_word -period 5.0 [get_ports clk_word]
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# deserialiser word
# word8 and clk_word leave the deserialiser on the same edge, so word8 counts from the clk_word
# port and not from the clock tree behind it. The lane at ff saw the words change 0.279 ns
# after the port at the earliest (CI run of commit 6b1ff68), and its word_hold_margin row
# holds them to this 0.2 ns.
set_input_delay -clock clk_word -max 2.0 [get_ports {word8[*]}]
set_input_delay -clock clk_word -min 0.2 [get_ports {word8[*]}]

# register bus and slice controls
set logic_clock [at_mean_arrival clk]
set bus_inputs [get_ports {addr[*] wdata[*] we re}]
set_input_delay {*}$logic_clock -max 4.0 $bus_inputs
set_input_delay {*}$logic_clock -min 0.3 $bus_inputs
set_output_delay {*}$logic_clock -max 4.0 [all_outputs]
set_output_delay {*}$logic_clock -min 0.0 [all_outputs]

# rst_n is asynchronous and reaches only the two reset synchronisers. Bound it from the port
# (an input delay of zero) and drop its hold check, since the release is synchronised.
set_input_delay {*}$logic_clock 0.0 [get_ports rst_n]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
