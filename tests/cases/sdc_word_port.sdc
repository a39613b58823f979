# word8 counted from the clk_word port
create_clock -name clk_word -period 5.0 [get_ports clk_word]
set_input_delay -clock clk_word -max 2.0 [get_ports {word8[*]}]
set_input_delay -clock clk_word -min 0.2 [get_ports {word8[*]}] ;# trailing comment
set_input_delay -clock clk -max 4.0 [get_ports {addr[*]}]
