current_design squelch_seq
create_clock -name clk -period 30517.5781 [get_ports {clk}]
set_timing_derate -early 0.9200
set_timing_derate -late -cell_delay 1.0300
set_timing_derate -late -net_delay 1.0800
