ennbisect offset divider taps, wake-up and reference current

* SUPPLIES AND REFERENCE
VDD avdd 0 {vdd}
VREFS vref_src 0 {vref}
RREF vref_src vref 10

* BENCH BIAS
* bench bias; the bias cell replaces it in the converter
INB avdd nbias 5u
XNB nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
IPB pbias 0 5u
XPB pbias pbias avdd avdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* COMPARATOR INPUTS AND POWER-DOWN
* PD falls at 200 ns. The core stays biased throughout, so only the divider wakes.
VHOLD vhold 0 0.75
VDAC vdac 0 0.75
VPD pd 0 PWL(0 {vdd} 200n {vdd} 201n 0)
VCPD core_pd 0 0

XDIV vref pd offn_p offn_m offp_p offp_m avdd 0 offset_divider
XWC vdac vhold offn_p offn_m offp_p offp_m nbias pbias core_pd 0 lp lm rp rm avdd 0 window_core

* OUTPUT-STAGE GATES
CLP lp 0 10f
CLM lm 0 10f
CRP rp 0 10f
CRM rm 0 10f

.control
save offn_p offn_m offp_p offp_m i(vrefs)
tran 0.02n 400n

* TAPS

let half_n = v(offn_p) - v(offn_m)
let half_p = v(offp_p) - v(offp_m)
let final_n = 1
let final_p = 1
meas tran final_n avg half_n from=350n to=400n
meas tran final_p avg half_p from=350n to=400n
let n_mv = final_n*1e3
let p_mv = final_p*1e3
echo "lsb_half_n_mv = $&n_mv"
echo "lsb_half_p_mv = $&p_mv"

* WAKE-UP TO 99 % OF LSB/2
let level_n = 0.99*final_n
let level_p = 0.99*final_p
let t_n = 1
let t_p = 1
meas tran t_n when half_n=$&level_n cross=last from=200n to=400n
meas tran t_p when half_p=$&level_p cross=last from=200n to=400n
let wake = (max(t_n, t_p) - 200.5e-9)*1e9
echo "wake_ns = $&wake"

* REFERENCE CURRENT
let i_on = 1
let i_off = 1
meas tran i_on avg i(vrefs) from=350n to=400n
meas tran i_off avg i(vrefs) from=100n to=200n
let ion_ua = -i_on*1e6
let ioff_na = -i_off*1e9
echo "ivref_ua = $&ion_ua"
echo "ivref_pd_na = $&ioff_na"
.endc
.end
