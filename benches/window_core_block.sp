window core alone, static thresholds at mid-scale
.param vcm=0.75

* The neighbours are simulated from their schematics.
.include cells/bias.spice
.include cells/offset_divider.spice
.include cells/output_stage.spice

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
* A threshold is the zero of the current through the short that equalization
* leaves across each latch.
VEQL lp lm 0
VEQR rp rm 0

.control
save i(VEQL) i(VEQR)
dc VSW -0.06 0.06 0.005

* a crossing that is not found leaves a negative width
let left = 1
let right = -1
meas dc left when i(VEQL)=0 cross=1
meas dc right when i(VEQR)=0 cross=1
let width = 1000*(right - left)
echo "width_mv = $&width"
.endc
.end
