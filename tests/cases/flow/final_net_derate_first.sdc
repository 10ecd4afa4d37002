current_design omega_logic
set_timing_derate -net_delay -late 1.0300
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
