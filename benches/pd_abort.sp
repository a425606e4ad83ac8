short power-down pulse in the middle of a conversion, then one more conversion
.param vin=0.75
.param vin_after={vref*127/256}
.param expected={min(255, floor(vin_after*256/vref + 0.5))}
.param half={vdd/2}
.param pd_level={vdd}

* SUPPLIES
VDD avdd 0 {vdd}
VREFS vref_src 0 {vref}
RREF vref_src vref 10

* INPUT
* The level moves to code 127 after the latest end that the first conversion
* could have without the abort, so the second conversion takes one decision.
VINS vin_src 0 pwl(0 {vin} 960n {vin} 961n {vin_after})
RIN vin_src vin 1k

* REFERENCE LEVELS FOR THE MEASUREMENTS
VEXP expected 0 {expected}
VHALF half 0 {half}

* CLOCK AND CONTROLS
* CLK falls at 0.5 ns and rises at 50.5 ns of every period, so the first
* conversion starts at E0 = 150.5 ns and takes its fourth decision at E4 =
* 550.5 ns. PD is high from 515 to 535 ns, wholly inside the low half before
* E4, where no rising edge sees it. The second START comes after the latest
* end that the first conversion could have without the abort (E8 = 950.5 ns).
VCLK clk 0 pulse({vdd} 0 0 1n 1n 49n 100n)
VRST rst_n 0 pwl(0 {vdd} 5n {vdd} 6n 0 20n 0 21n {vdd})
VSTART start 0 pwl(0 0 100n 0 101n {vdd} 190n {vdd} 191n 0 1000n 0 1001n {vdd} 1090n {vdd} 1091n 0)
VPD pd 0 pwl(0 0 515n 0 516n {pd_level} 535n {pd_level} 536n 0)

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
* The co-simulated control drives its outputs low until RST_N acts, so these
* nodes start where the reset state puts them.
.ic v(xadc.vhold)={vin} v(xadc.vdac)=0 v(xadc.xdac.lsb_top)=0

.control
save v(expected) v(half) v(eoc) v(busy) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
tran 0.5n 1.2u

* failing figures unless the measurements succeed
let threshold = v(half)[0]
let last = length(time) - 1

* ABORT
* The figure is 1 when EOC rose after the pulse and before the second START,
* and also when no conversion was running at the pulse, so that a run which
* never tested the abort cannot pass.
let before = (time gt 505n) and (time lt 515n)
let busy_at_pulse = vecmin(before * (v(busy) gt threshold) + (1 - before)) gt 0
let eoc_at_pulse = vecmax(before * (v(eoc) gt threshold))
let after = (time gt 515n) and (time lt 1000n)
let eoc_after_pulse = vecmax(after * (v(eoc) gt threshold))
if (busy_at_pulse eq 0) or (eoc_at_pulse gt 0)
  let eoc_after_pulse = 1
end

* SECOND CONVERSION
* Its E0 clears EOC, which must be high again at the end of the run.
let code = -100
let cleared = (time gt 1090n) and (time lt 1110n)
if (vecmax(cleared * (v(eoc) gt threshold)) eq 0) and (v(eoc)[last] gt threshold)
  let code = 128*(v(d7)[last] gt threshold) + 64*(v(d6)[last] gt threshold) + 32*(v(d5)[last] gt threshold)
  + + 16*(v(d4)[last] gt threshold) + 8*(v(d3)[last] gt threshold) + 4*(v(d2)[last] gt threshold)
  + + 2*(v(d1)[last] gt threshold) + (v(d0)[last] gt threshold)
end
let code_error = abs(code - v(expected)[0])
echo "busy_at_pulse = $&busy_at_pulse"
echo "eoc_after_pulse = $&eoc_after_pulse"
echo "code = $&code"
echo "code_error = $&code_error"
.endc
.end
