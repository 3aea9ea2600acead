current_design squelch_seq

# CLOCK
set period [expr {1.0e9 / 32768.0}]
create_clock -name clk -period $period [get_ports clk]

# ASYNCHRONOUS INPUTS
# PD, TRIM and BAND are asynchronous to CLK, so their paths are not timed. The pins reach only
# the first stage of their two-flop synchroniser. PD's release can only change the first stage of
# each synchroniser, because every other flop holds its cleared state at the next edge.
set_false_path -from [get_ports pd]
set_false_path -from [get_ports {trim_pin[*] band_pin}]

# OUTPUTS
# Every output drives kit inverters into the analog switches, which no clock samples, so the
# outputs carry a load but no output delay.
set_load 0.005 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
