current_design converter_logic
create_clock -name clock -period 2.0000 [get_ports {clock}]
set_input_delay 1.0000 -clock [get_clocks {clock}] -max -add_delay [get_ports {decision[0]}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
set_max_fanout 8.0000 [current_design]
