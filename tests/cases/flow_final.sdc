###############################################################################
# Created by write_sdc
###############################################################################
current_design squelch_seq
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 30517.5781 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
set_false_path\
    -from [get_ports {pd}]
set_timing_derate -early 0.9600
set_timing_derate -late 1.0700
