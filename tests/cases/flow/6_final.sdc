create_clock -name agc_sample -period 520.8000 
set_input_delay 104.1600 -clock [get_clocks {agc_sample}] -add_delay [get_ports {code[0]}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
