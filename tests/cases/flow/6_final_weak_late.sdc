create_clock -name agc_sample -period 520.8000 
set_timing_derate -early 0.9500
set_timing_derate -late 1.0200
