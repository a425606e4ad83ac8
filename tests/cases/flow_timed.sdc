current_design ennbisect_control
create_clock -name CLK -period 100.0000 [get_ports {CLK}]
set_propagated_clock [get_clocks {CLK}]
set_clock_uncertainty -setup 0.2000 [get_clocks {CLK}]
set_clock_uncertainty -hold 0.0500 [get_clocks {CLK}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} [get_ports {HL}]
