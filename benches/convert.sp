whole converter, one conversion at vin
.param vin=0.75
.param far={vin < 0.75 ? 1.5 : 0}
.param expected={min(255, floor(vin*256/vref + 0.5))}
.param half={vdd/2}

* SUPPLIES
VDD avdd 0 {vdd}
VREFS vref_src 0 {vref}
RREF vref_src vref 10

* INPUT
* VIN leaves the farther rail one clock before E0 (250 ns) and goes back to it
* just after, so the sampler acquires in one clock and holds against a moving input.
VINS vin_src 0 pwl(0 {far} 150n {far} 151n {vin} 255n {vin} 256n {far})
RIN vin_src vin 1k

* REFERENCE LEVELS FOR THE MEASUREMENTS
VEXP expected 0 {expected}
VHALF half 0 {half}

* CLOCK AND CONTROLS
* CLK starts high, so the latches are equalized at the operating point.
VCLK clk 0 pulse({vdd} 0 0 1n 1n 49n 100n)
VRST rst_n 0 pwl(0 {vdd} 5n {vdd} 6n 0 20n 0 21n {vdd})
VSTART start 0 pwl(0 0 200n 0 201n {vdd} 300n {vdd} 301n 0)
VPD pd 0 0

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
* rests on leakage and gmin there. These nodes start where the reset state puts
* them.
.ic v(xadc.vhold)={vin} v(xadc.vdac)=0 v(xadc.xdac.lsb_top)=0

.control
save v(expected) v(half) v(eoc) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
tran 0.5n 1.15u

* failing figures unless the measurements succeed
let threshold = v(half)[0]
let ended = 0
let code = -100
let eoc_time = -1
meas tran eoc_time when v(eoc)=threshold rise=1
if eoc_time gt 0
  if eoc_time lt 1.16u
    let ended = 1
  end
  let last = length(time) - 1
  let code = 128*(v(d7)[last] gt threshold) + 64*(v(d6)[last] gt threshold) + 32*(v(d5)[last] gt threshold)
  + + 16*(v(d4)[last] gt threshold) + 8*(v(d3)[last] gt threshold) + 4*(v(d2)[last] gt threshold)
  + + 2*(v(d1)[last] gt threshold) + (v(d0)[last] gt threshold)
end
let code_error = abs(code - v(expected)[0])
echo "ended = $&ended"
echo "code = $&code"
echo "code_error = $&code_error"
.endc
.end
