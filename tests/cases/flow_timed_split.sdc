current_design ennbisect_control
create_clock -name CLK -period 100.0000 [get_ports {CLK}]
set_timing_derate -cell_delay -early 0.9500
set_timing_derate -cell_delay -late 1.0500
set_timing_derate -net_delay -early 0.9750
set_timing_derate -net_delay -late 1.0250
