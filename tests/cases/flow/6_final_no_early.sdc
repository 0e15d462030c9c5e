create_clock -name agc_sample -period 520.8000 
set_timing_derate -late 1.0500
