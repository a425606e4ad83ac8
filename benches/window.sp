window comparator threshold sweep
.param vcm=0.75

* SUPPLIES
VDD avdd 0 {vdd}
VREFS vref_src 0 {vref}
RREF vref_src vref 10
VPD pd 0 0

* BIAS AND OFFSET TAPS
XBIAS pd nbias pbias avdd 0 bias
XDIV vref pd onp onm opp opm avdd 0 offset_divider

* DAC AT THE COMMON MODE, HELD INPUT SWEPT ABOUT IT
VDAC vdac 0 {vcm}
VCM hcm 0 {vcm}
* A triangle, up over 2 us and back over 2 us (see the sweep below).
VSW vhold hcm pwl(0 -0.06 2u 0.06 4u -0.06)

XC vdac vhold onp onm opp opm nbias pbias pd 0 lp lm rp rm avdd 0 window_core

* LATCH LOADS
XOUTL lp lm pd hl avdd 0 output_stage
XOUTR rp rm pd hr avdd 0 output_stage

* LATCHES HELD AT BALANCE
* Each decision starts from an equalized latch and follows the sign of the
* current imbalance there, so a threshold is the zero of the current through
* these shorts. This also keeps the sweep free of the latch's bistable fold.
VEQL lp lm 0
VEQR rp rm 0

.control
save i(VEQL) i(VEQR)
* SWEEP
* The held input pair's offset moves both thresholds by up to tens of mV, so the
* sweep is wide. A threshold is the zero of the current through a short, read
* on a slow triangle of VHOLD - VDAC from -60 to 60 mV and back. The mirrors
* lag the input by a delay d, so the rising ramp crosses at T(v + 60m)/120m + d
* and the falling one at T + T(60m - v)/120m + d, and their difference gives
*   v = 60m (t_up - t_down)/T + 60m
* with d gone. With T = 2 us the lag moves each crossing by about 1 mV at
* ss_cold. Against a DC sweep of the same devices (5 mV steps, interpolated)
* the two-way figure came within 4 uV in width and 6 uV in midpoint, over the
* three corners at 0.1, 0.75 and 1.4 V, nominal and three mismatch samples
* each, on the extracted core. The DC sweep cost five times as much: in the
* HSPICE compatibility mode that the sign-off sets, each of its points failed
* Newton from the point before and needed gmin stepping.
tran 1n 4u 0 10n

* A crossing that is not found leaves its vector at -1, and the threshold
* then takes a value that gives a negative width.
let up_l = -1
let down_l = -1
let up_r = -1
let down_r = -1
meas tran up_l when i(VEQL)=0 cross=1
meas tran down_l when i(VEQL)=0 cross=1 td=2u
meas tran up_r when i(VEQR)=0 cross=1
meas tran down_r when i(VEQR)=0 cross=1 td=2u
let left = 1
let right = -1
if up_l gt 0
  if down_l gt 2u
    let left = 60m*(up_l - down_l)/2u + 60m
  end
end
if up_r gt 0
  if down_r gt 2u
    let right = 60m*(up_r - down_r)/2u + 60m
  end
end
let width = 1000*(right - left)
let midpoint = 500*(right + left)
echo "width_mv = $&width"
echo "midpoint_mv = $&midpoint"
.endc
.end
