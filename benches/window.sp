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
VSW vhold hcm 0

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
* The held input pair's offset moves both thresholds by up to tens of mV, so the
* sweep is wide. The currents are smooth in VSW, and 5 mV steps interpolate to
* a few uV. With the latches held, both sweep directions give the same zeros,
* so one sweep serves both edges.
dc VSW -0.06 0.06 0.005

* a crossing that is not found leaves a negative width
let left = 1
let right = -1
meas dc left when i(VEQL)=0 cross=1
meas dc right when i(VEQR)=0 cross=1
let width = 1000*(right - left)
let midpoint = 500*(right + left)
echo "width_mv = $&width"
echo "midpoint_mv = $&midpoint"
.endc
.end
