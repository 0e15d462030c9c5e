current_design code_decoder

# VIRTUAL CLOCK
# The receiver's AGC writes the gain code at most once per NB-IoT sample (1.92 MS/s), so the
# code to sel paths are timed against a virtual clock of one sample period, 520.8 ns.
set clk_period 520.8
create_clock -name agc_sample -period $clk_period

# PORT BUDGETS
# The AGC's register and its wiring to the code pins are given the first 20 % of the sample.
# sel must be settled by the middle of the sample so that the ladder starts its slew from one
# clean code, so the outputs take 50 %. The decoder is left 30 % (156 ns).
set_input_delay [expr {0.2 * $clk_period}] -clock agc_sample [get_ports {code[*]}]
set_output_delay [expr {0.5 * $clk_period}] -clock agc_sample [get_ports {sel[*]}]

# DRIVE AND LOAD
# Each sel line drives one tap driver pair in steer_ladder (PMOS 1/0.13 um, NMOS 0.15/2 um),
# about 7 fF of gate. The load is rounded up to 20 fF for the wire.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {code[*]}]
set_load 0.02 [get_ports {sel[*]}]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
