source /opt/signoff/sdc.tcl

current_design ennbisect_control

# CLOCK
set clk_period 100.0
create_clock -name CLK -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks CLK]
}

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# OCV DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT DELAYS
set outside [at_mean_arrival CLK]

# The comparator decides in the low half of CLK and equalizes its latches
# once CLK rises, so HL and HR may change soon after either edge.
set_input_delay {*}$outside -max 80.0 [get_ports {HL HR}]
set_input_delay {*}$outside -min 1.0 [get_ports {HL HR}]

# START and RST_N come from registers on the same clock.
set_input_delay {*}$outside -max 30.0 [get_ports {START RST_N}]
set_input_delay {*}$outside -min 1.0 [get_ports {START RST_N}]

# PD may change at any time. It sets pd_hold asynchronously and blocks the
# decision logic directly, and either outcome at an edge close to it is an
# abort or the right code, so no path from it is timed. The release of
# pd_hold at a falling edge and its reset of the conversion registers stay
# timed as recovery and removal checks.
set_false_path -from [get_ports PD]

# The DAC and the sampler settle while CLK is high.
set_output_delay {*}$outside -max 90.0 [get_ports {SAMPLE DAC_RST B[*]}]
set_output_delay {*}$outside -min 0.0 [get_ports {SAMPLE DAC_RST B[*]}]

set_output_delay {*}$outside -max 50.0 [get_ports {D[*] EOC BUSY}]
set_output_delay {*}$outside -min 0.0 [get_ports {D[*] EOC BUSY}]
