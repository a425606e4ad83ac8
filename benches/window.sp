window comparator threshold sweep
.param vcm=0.75
.param lsb={vref/256}

* SUPPLIES
VDD avdd 0 {vdd}
VREFS vref_src 0 {vref}
RREF vref_src vref 10
VPD pd 0 0

* BIAS (bench diodes until the bias cell is in)
IN avdd nbias 5u
XDN nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2
IP pbias 0 5u
XDP pbias pbias avdd avdd sky130_fd_pr__pfet_01v8 W=4 L=2

* OFFSET TAPS (bench until the divider is in)
VONP onp 0 {vref}
VONM onm 0 {vref-lsb/2}
VOPP opp 0 {lsb/2}
VOPM opm 0 0

* DAC AT THE COMMON MODE, HELD INPUT SWEPT ABOUT IT
VDAC vdac 0 {vcm}
VCM hcm 0 {vcm}
VSW vhold hcm 0

XC vdac vhold onp onm opp opm nbias pbias pd 0 lp lm rp rm avdd 0 window_core

.control
dc VSW -0.012 0.012 0.0001
* a crossing that is not found leaves a negative width
let left = 1
let right = -1
meas dc left when v(lp)=v(lm) cross=1
meas dc right when v(rp)=v(rm) cross=1
let width = 1000*(right - left)
let midpoint = 500*(right + left)
echo "width_mv = $&width"
echo "midpoint_mv = $&midpoint"

dc VSW 0.012 -0.012 -0.0001
let left = 1
let right = -1
meas dc left when v(lp)=v(lm) cross=1
meas dc right when v(rp)=v(rm) cross=1
let width = 1000*(right - left)
let midpoint = 500*(right + left)
echo "width_mv = $&width"
echo "midpoint_mv = $&midpoint"
.endc
.end
