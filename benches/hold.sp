ennbisect sample-and-hold pedestal, acquisition and droop
.param level=0.75
.param lsb={vref/256}
.param decision={min(floor(level/lsb+0.5), 255)*lsb}
.csparam vdd_c={vdd}

* SUPPLIES AND REFERENCE
VDD avdd 0 {vdd}
VREFS vref_src 0 {vref}
RREF vref_src vref 10
VPD pd 0 0

* BENCH BIAS
* bench bias; the bias cell replaces it in the converter
INB avdd nbias 5u
XNB nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
IPB pbias 0 5u
XPB pbias pbias avdd avdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OFFSET TAPS
VOFFNM offn_m 0 {vref-lsb/2}
VOFFPP offp_p 0 {lsb/2}

* INPUT, SAMPLE CLOCK AND DAC
VIN vin_src 0 PWL(0 {level})
RIN vin_src vin 1k
VSAMPLE sample 0 PWL(0 {vdd} 100n {vdd} 101n 0)
VDAC vdac 0 PWL(0 0 105n 0 106n {decision})

XSH vin sample vhold avdd 0 sample_hold
XWC vdac vhold vref offn_m offp_p 0 nbias pbias pd 0 lp lm rp rm avdd 0 window_core

* OUTPUT-STAGE GATES
CLP lp 0 10f
CLM lm 0 10f
CRP rp 0 10f
CRM rm 0 10f

.control
save vhold vin vref_src
let vdd_v = vdd_c

* PEDESTAL AT THE DECISION STATE
* VHOLD starts settled at VIN, SAMPLE falls at 100 ns and VDAC steps from reset
* to the nearest code at 105 ns.
let worst = 0
let levels = vector(11)*0.15
let k = 0
foreach tag 0p00_lsb 0p15_lsb 0p30_lsb 0p45_lsb 0p60_lsb 0p75_lsb 0p90_lsb 1p05_lsb 1p20_lsb 1p35_lsb 1p50_lsb
  let level_now = levels[k]
  alterparam level = $&level_now
  reset
  tran 0.1n 200n
  let vh = 1e3
  meas tran vh find v(vhold) at=190n
  let lsb_v = v(vref_src)[0]/256
  let ped = (vh - level_now)/lsb_v
  echo "pedestal_$tag = $&ped"
  if abs(ped) > abs(worst)
    let worst = ped
  end
  let k = k + 1
end
echo "pedestal_worst_lsb = $&worst"

* ACQUISITION AND DROOP IN THE SWEEP
* Steps of 1.5 V to 0.75 V, 0 to 1.5 V and 0 to 0.9 V, each tracked for one
* clock, and a 900 ns hold at 0.75 V while VIN sweeps the whole range.
alterparam level = 1.5
reset
alter @vin[pwl] = [ 0 1.5 199n 1.5 200n 0.75 320n 0.75 420n 0 720n 1.5 1100n 0 1399n 0 1400n 1.5 1599n 1.5 1600n 0 1799n 0 1800n 0.9 ]
alter @vsample[pwl] = [ 0 $&vdd_v 100n $&vdd_v 101n 0 200n 0 201n $&vdd_v 300n $&vdd_v 301n 0 1200n 0 1201n $&vdd_v 1300n $&vdd_v 1301n 0 1400n 0 1401n $&vdd_v 1500n $&vdd_v 1501n 0 1600n 0 1601n $&vdd_v 1700n $&vdd_v 1701n 0 1800n 0 1801n $&vdd_v 1900n $&vdd_v 1901n 0 ]
alter @vdac[pwl] = [ 0 0 305n 0 306n 0.75 1200n 0.75 1201n 0 ]
tran 0.1n 1900n
let lsb_v = v(vref_src)[0]/256
let va = 1e3
meas tran va find v(vhold) at=300n
let acquire = (va - 0.75)/lsb_v
echo "acquire_lsb = $&acquire"
let vhi = 1e3
let vlo = -1e3
meas tran vhi max v(vhold) from=320n to=1200n
meas tran vlo min v(vhold) from=320n to=1200n
let sweep_droop = (vhi - vlo)/lsb_v
echo "sweep_droop_lsb = $&sweep_droop"
let vr = 1e3
meas tran vr find v(vhold) at=1500n
let acquire_rise = (vr - 1.5)/lsb_v
echo "acquire_rise_lsb = $&acquire_rise"
let vm = 1e3
meas tran vm find v(vhold) at=1900n
let acquire_mid = (vm - 0.9)/lsb_v
echo "acquire_0p9_lsb = $&acquire_mid"

* DROOP AT FULL SCALE
* 1.5 V is held from 100 ns and VIN returns to 0 V at 150 ns, the worst case
* for the pfet switch, whose gate is then only AVDD - 1.5 V beyond its source.
* The droop is taken over 800 ns from 10 ns after the step, so the switch's
* feedthrough of the step itself is left out. The held error at the end counts
* the pedestal, the kickback and the feedthrough too. The two readings default
* to opposite extremes, so a failed measure prints a failing figure.
reset
alter @vin[pwl] = [ 0 1.5 150n 1.5 151n 0 ]
alter @vsample[pwl] = [ 0 $&vdd_v 100n $&vdd_v 101n 0 ]
alter @vdac[pwl] = [ 0 0 105n 0 106n 1.5 ]
tran 0.1n 1000n
let lsb_v = v(vref_src)[0]/256
let vstart = 1e3
let vend = -1e3
meas tran vstart find v(vhold) at=161n
meas tran vend find v(vhold) at=961n
let droop = (vend - vstart)/lsb_v
echo "droop_lsb = $&droop"
let held = (vend - 1.5)/lsb_v
echo "held_error_lsb = $&held"
.endc
.end
