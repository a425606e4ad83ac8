ennbisect control through d_cosim with an ideal window at VIN = 0.75 V

.param vref=1.5
.param lsb={vref/256}
.param vin=0.75

* STIMULUS
vclk clk 0 pulse(0 1.8 50n 1n 1n 49n 100n)
* RST_N starts high and falls at 5 ns. The co-simulator only sees an edge,
* so a RST_N held low from time zero leaves the outputs unknown until the
* first clock edge.
vrst rst_n 0 pwl(0 1.8 5n 1.8 6n 0 120n 0 121n 1.8)
vpd pd 0 0
vstart start 0 pwl(0 0 170n 0 171n 1.8 270n 1.8 271n 0)
vvin vin 0 {vin}

* IDEAL WINDOW
* The window is computed from the B code, so this deck tests the logic only.
bdac vdac 0 v = {lsb} * (128*u(v(b7)-0.9) + 64*u(v(b6)-0.9) + 32*u(v(b5)-0.9)
+ + 16*u(v(b4)-0.9) + 8*u(v(b3)-0.9) + 4*u(v(b2)-0.9) + 2*u(v(b1)-0.9) + u(v(b0)-0.9))
bhl hl 0 v = 1.8 * u(v(vin) - v(vdac) + {lsb/2})
bhr hr 0 v = 1.8 * u(v(vin) - v(vdac) - {lsb/2})

* CONTROL
ain [clk rst_n pd start hl hr] [clk_d rst_n_d pd_d start_d hl_d hr_d] to_digital
.model to_digital adc_bridge(in_low=0.9 in_high=0.9 rise_delay=100p fall_delay=100p)

actrl [clk_d rst_n_d pd_d start_d hl_d hr_d]
+ [sample_d dac_rst_d b7_d b6_d b5_d b4_d b3_d b2_d b1_d b0_d
+  d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d eoc_d busy_d] control
.model control d_cosim simulation="ivlng" sim_args=["build/cosim/ennbisect_control.vvp"]

aout [sample_d dac_rst_d b7_d b6_d b5_d b4_d b3_d b2_d b1_d b0_d
+ d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d eoc_d busy_d]
+ [sample dac_rst b7 b6 b5 b4 b3 b2 b1 b0 d7 d6 d5 d4 d3 d2 d1 d0 eoc busy] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1.8 t_rise=1n t_fall=1n)

.control
set num_threads=1
save d7 d6 d5 d4 d3 d2 d1 d0 eoc busy
tran 0.5n 1.3u

* failing figures unless the measurements succeed
let code = -1
let decisions = -1
let eoc_time = -1
let busy_time = -1

meas tran eoc_time when v(eoc)=0.9 rise=1
meas tran busy_time trig v(busy) val=0.9 rise=1 targ v(busy) val=0.9 fall=1
if eoc_time gt 0
  let last = length(time) - 1
  let code = 128*(v(d7)[last] gt 0.9) + 64*(v(d6)[last] gt 0.9) + 32*(v(d5)[last] gt 0.9)
  + + 16*(v(d4)[last] gt 0.9) + 8*(v(d3)[last] gt 0.9) + 4*(v(d2)[last] gt 0.9)
  + + 2*(v(d1)[last] gt 0.9) + (v(d0)[last] gt 0.9)
end
if busy_time gt 0
  let decisions = floor(busy_time / 100n + 0.5)
end

echo "code = $&code"
echo "decisions = $&decisions"
if code = 128
  if decisions = 8
    quit 0
  end
end
quit 1
.endc
.end
