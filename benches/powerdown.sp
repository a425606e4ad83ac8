analog supply and VREF current in power-down
.param vin=0.75
.param half={vdd/2}

* SUPPLIES
VDD avdd 0 {vdd}
VREFS vref_src 0 {vref}
RREF vref_src vref 10

* INPUT
VINS vin_src 0 {vin}
RIN vin_src vin 1k

* CLOCK AND CONTROLS
* PD stays high. START is raised too, and must be ignored.
* CLK starts high, so the latches are equalized at the operating point.
VCLK clk 0 pulse({vdd} 0 0 1n 1n 49n 100n)
VRST rst_n 0 pwl(0 {vdd} 5n {vdd} 6n 0 20n 0 21n {vdd})
VPD pd 0 {vdd}
VSTART start 0 pwl(0 0 200n 0 201n {vdd})

* CONTROL LOGIC
ain [clk rst_n pd start hl hr] [clk_d rst_n_d pd_d start_d hl_d hr_d] to_digital
actrl [clk_d rst_n_d pd_d start_d hl_d hr_d]
+ [sample_d dac_rst_d b7_d b6_d b5_d b4_d b3_d b2_d b1_d b0_d
+  d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d eoc_d busy_d] control
aout [sample_d dac_rst_d b7_d b6_d b5_d b4_d b3_d b2_d b1_d b0_d
+ d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d eoc_d busy_d]
+ [sample dac_rst b7 b6 b5 b4 b3 b2 b1 b0 d7 d6 d5 d4 d3 d2 d1 d0 eoc busy] to_analog
.model to_digital adc_bridge(in_low={half} in_high={half} rise_delay=100p fall_delay=100p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/ennbisect_control.vvp"]

* CONVERTER
.include cells/ennbisect_analog.spice
XADC vin vref clk sample dac_rst b7 b6 b5 b4 b3 b2 b1 b0 pd hl hr avdd 0 ennbisect_analog

* INITIAL STATE
* The co-simulated control drives its outputs low until RST_N acts, so at time
* zero the sampler holds and both DAC top plates float, and the operating point
* fails. These nodes start where the reset state puts them.
.ic v(xadc.vhold)={vin} v(xadc.vdac)=0 v(xadc.xdac.lsb_top)=0

.control
save i(VDD) i(VREFS)
tran 1n 3u

* The first microsecond lets the nodes settle from the transient start.
let current_na = 1e6
meas tran iavdd avg i(VDD) from=2u to=3u
meas tran ivref avg i(VREFS) from=2u to=3u
let current_na = -(iavdd + ivref)*1e9
echo "current_na = $&current_na"
.endc
.end
