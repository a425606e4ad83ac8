first conversion after power-down
.param vin=0.744141
.param phase_ns=2
.param expected={min(255, floor(vin*256/vref + 0.5))}
.param half={vdd/2}
.param phase={phase_ns}
.param wake={450n + phase*1n}

* SUPPLIES
VDD avdd 0 {vdd}
VREFS vref_src 0 {vref}
RREF vref_src vref 10

* INPUT
VINS vin_src 0 {vin}
RIN vin_src vin 1k

* REFERENCE LEVELS FOR THE MEASUREMENTS
VEXP expected 0 {expected}
VHALF half 0 {half}
VWAKE wake 0 {wake}

* CLOCK AND CONTROLS
* PD falls and START rises together, phase_ns after the rising edge at 450 ns.
* START falls after E0, so there is one conversion and D holds its code.
* CLK starts high, so the latches are equalized at the operating point.
VCLK clk 0 pulse({vdd} 0 0 1n 1n 49n 100n)
VRST rst_n 0 pwl(0 {vdd} 5n {vdd} 6n 0 20n 0 21n {vdd})
VPD pd 0 pwl(0 {vdd} {wake} {vdd} {wake+1n} 0)
VSTART start 0 pwl(0 0 {wake} 0 {wake+1n} {vdd} {wake+150n} {vdd} {wake+151n} 0)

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
save v(expected) v(half) v(wake) v(eoc) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
tran 0.5n 1.65u

* failing figures unless the measurements succeed
let threshold = v(half)[0]
let time_ns = 1e6
let code = -100
let eoc_time = -1
meas tran eoc_time when v(eoc)=threshold rise=1
if eoc_time gt 0
  let time_ns = (eoc_time - v(wake)[0])*1e9
  let last = length(time) - 1
  let code = 128*(v(d7)[last] gt threshold) + 64*(v(d6)[last] gt threshold) + 32*(v(d5)[last] gt threshold)
  + + 16*(v(d4)[last] gt threshold) + 8*(v(d3)[last] gt threshold) + 4*(v(d2)[last] gt threshold)
  + + 2*(v(d1)[last] gt threshold) + (v(d0)[last] gt threshold)
end
let code_error = abs(code - v(expected)[0])
echo "time_ns = $&time_ns"
echo "code = $&code"
echo "code_error = $&code_error"
.endc
.end
