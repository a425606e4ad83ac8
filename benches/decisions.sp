offset taps and comparator decisions after PD falls, CLK running
.param phase_ns=2
.param overdrive={vref/256}
.param vcm=0.75
.param awake=0
.param pdfall={50.5n + phase_ns*1n}

* SUPPLIES
VDD avdd 0 {vdd}
VREFS vref_src 0 {vref}
RREF vref_src vref 10

* COMPARATOR INPUTS
* VHOLD sits overdrive above VDAC, one LSB by default, so that both latches
* decide high at the nominal thresholds.
VDAC vdac 0 {vcm}
VHOLD vhold 0 {vcm + overdrive}

* CLOCK AND POWER-DOWN
* CLK at 10 MHz with 1 ns edges, rising at 50.5 ns and every 100 ns after, as
* in the converter. CLK starts high, so the latches are equalized at the
* operating point. PD falls phase_ns after the rising edge at 50.5 ns and
* wakes the bias, the divider, the core and the output stages together. With
* awake=1 PD is low from time zero.
VCLK clk 0 pulse({vdd} 0 0 1n 1n 49n 100n)
VPD pd 0 pwl(0 {vdd*(1 - awake)} {pdfall - 0.5n} {vdd*(1 - awake)} {pdfall + 0.5n} 0)

XB pd nbias pbias avdd 0 bias
XDIV vref pd offn_p offn_m offp_p offp_m avdd 0 offset_divider
XWC vdac vhold offn_p offn_m offp_p offp_m nbias pbias pd clk lp lm rp rm avdd 0 window_core
XOL lp lm pd hl avdd 0 output_stage
XOR rp rm pd hr avdd 0 output_stage

* WIRE LOADS AND LOGIC INPUTS
CWO1 offn_p 0 10f
CWO2 offn_m 0 10f
CWO3 offp_p 0 10f
CWO4 offp_m 0 10f
CWL1 lp 0 10f
CWL2 lm 0 10f
CWR1 rp 0 10f
CWR2 rm 0 10f
CHL hl 0 5f
CHR hr 0 5f

.control
save offn_p offn_m offp_p offp_m hl hr

* SETTLED TAPS
* PD low from time zero, and the taps averaged over the fourth clock period,
* which takes in the clock's own kicks.
alterparam awake = 1
reset
tran 0.1n 400.5n 0 0.5n
let half_n = v(offn_p) - v(offn_m)
let half_p = v(offp_p) - v(offp_m)
let final_n = -1
let final_p = -1
meas tran final_n avg half_n from=300.5n to=400.5n
meas tran final_p avg half_p from=300.5n to=400.5n
set final_n = "$&final_n"
set final_p = "$&final_p"

* TAPS AT THE DECISIONS
* The control clears its power-down hold at the first falling edge that sees
* PD low and takes START at the rising edge after it (E0), so the decisions
* E1 to E8 are read at the eight rising edges after E0. Each latch regenerates
* in the low half before its edge, and a tap error at any time in that half
* can tip a decision near a threshold, so the worst error within each low half
* is taken, from 1 ns after CLK falls (past its 1 ns edge) to the rising
* edge. A failed average of the settled taps prints 1e3 %.
set worst = 0
alterparam awake = 0
foreach phase 2 49 98
  alterparam phase_ns = $phase
  reset
  set first = 250.5n
  if $phase gt 50
    set first = 350.5n
  end
  let stop = $first + 700.5n
  tran 0.1n $&stop 0 0.5n
  let error_n = abs(v(offn_p) - v(offn_m) - $final_n)/$final_n
  let error_p = abs(v(offp_p) - v(offp_m) - $final_p)/$final_p
  let error = error_n*(error_n ge error_p) + error_p*(error_p gt error_n)
  let index = 0
  while index lt 8
    let edge = $first + index*100n
    let in_half = (time ge edge - 49n) and (time le edge)
    let phase_worst = 100*vecmax(error*in_half)
    if phase_worst gt $worst
      set worst = "$&phase_worst"
    end
    let index = index + 1
  end
end
let worst = $worst
if ($final_n le 0) or ($final_p le 0)
  let worst = 1e3
end
echo "tap_error_pct = $&worst"
.endc
.end
