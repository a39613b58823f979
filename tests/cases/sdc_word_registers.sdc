# word8 counted from the registers' mean clock arrival, as the constraint stood before
source /opt/signoff/sdc.tcl
create_clock -name clk_word -period 5.0 [get_ports clk_word]
set word_clock [at_mean_arrival clk_word]
set_input_delay {*}$word_clock -max 2.0 [get_ports {word8[*]}]
set_input_delay {*}$word_clock -min 0.3 [get_ports {word8[*]}]
