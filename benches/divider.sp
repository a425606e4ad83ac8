ennbisect offset divider taps, wake-up and reference current

* SUPPLIES AND REFERENCE
VDD avdd 0 {vdd}
VREFS vref_src 0 {vref}
RREF vref_src vref 10

* COMPARATOR INPUTS AND POWER-DOWN
* PD falls at 200 ns and wakes the bias, the core and the divider together, as
* in the converter, so the offset pairs' tails come up with the bias and
* their gate charge kicks the taps.
VHOLD vhold 0 0.75
VDAC vdac 0 0.75
VPD pd 0 PWL(0 {vdd} 200n {vdd} 201n 0)

XB pd nbias pbias avdd 0 bias
XDIV vref pd offn_p offn_m offp_p offp_m avdd 0 offset_divider
XWC vdac vhold offn_p offn_m offp_p offp_m nbias pbias pd 0 lp lm rp rm avdd 0 window_core

* OUTPUT-STAGE GATES
CLP lp 0 10f
CLM lm 0 10f
CRP rp 0 10f
CRM rm 0 10f

.control
save offn_p offn_m offp_p offp_m i(vrefs)
tran 0.1n 2u

* TAPS
* The offset pairs' tails settle long after PD falls, so the final taps are
* taken near the end of a 2 us run.
let half_n = v(offn_p) - v(offn_m)
let half_p = v(offp_p) - v(offp_m)
let final_n = 1
let final_p = 1
meas tran final_n avg half_n from=1.8u to=2u
meas tran final_p avg half_p from=1.8u to=2u
let n_mv = final_n*1e3
let p_mv = final_p*1e3
echo "lsb_half_n_mv = $&n_mv"
echo "lsb_half_p_mv = $&p_mv"

* WAKE-UP
* Both taps must stay within 1 % of their final LSB/2, on either side. The last
* sample outside that band gives the time from PD crossing VDD/2. A tap that
* is still outside in the final 0.2 us, or whose LSB/2 is not positive, has
* not woken and reads 1e6 ns.
let pd_edge = 200.5n
let off = abs(half_n - final_n) gt 0.01*abs(final_n)
let off = off or (abs(half_p - final_p) gt 0.01*abs(final_p))
let off = off and (time gt pd_edge)
let last = vecmax(off*time)
let wake = 0
if last gt pd_edge
  let wake = (last - pd_edge)*1e9
end
if vecmax(off*(time gt 1.8u)) gt 0
  let wake = 1e6
end
if (final_n le 0) or (final_p le 0)
  let wake = 1e6
end
echo "wake_ns = $&wake"

* REFERENCE CURRENT
let i_on = 1
let i_off = 1
meas tran i_on avg i(vrefs) from=1.8u to=2u
meas tran i_off avg i(vrefs) from=100n to=200n
let ion_ua = -i_on*1e6
let ioff_na = -i_off*1e9
echo "ivref_ua = $&ion_ua"
echo "ivref_pd_na = $&ioff_na"
.endc
.end
