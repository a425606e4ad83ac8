ennbisect cdac codes with the comparator load

* SUPPLIES AND REFERENCE
VDD avdd 0 {vdd}
VREFS vref_src 0 {vref}
RREF vref_src vref 10
VPD pd 0 0

* BIAS AND OFFSET TAPS
XBIAS pd nbias pbias avdd 0 bias
XDIV vref pd onp onm opp opm avdd 0 offset_divider

* COMPARATOR INPUT
VHOLD vhold 0 0.75

* RESET AND CODES
* Reset until 100 ns, then codes 1, 127, 128, 254 and 255 every 100 ns.
VRST dac_rst 0 PWL(0 {vdd} 100n {vdd} 101n 0)
VB7 b7 0 PWL(0 0 300n 0 301n {vdd})
VB6 b6 0 PWL(0 0 200n 0 201n {vdd} 300n {vdd} 301n 0 400n 0 401n {vdd})
VB5 b5 0 PWL(0 0 200n 0 201n {vdd} 300n {vdd} 301n 0 400n 0 401n {vdd})
VB4 b4 0 PWL(0 0 200n 0 201n {vdd} 300n {vdd} 301n 0 400n 0 401n {vdd})
VB3 b3 0 PWL(0 0 200n 0 201n {vdd} 300n {vdd} 301n 0 400n 0 401n {vdd})
VB2 b2 0 PWL(0 0 200n 0 201n {vdd} 300n {vdd} 301n 0 400n 0 401n {vdd})
VB1 b1 0 PWL(0 0 200n 0 201n {vdd} 300n {vdd} 301n 0 400n 0 401n {vdd})
VB0 b0 0 PWL(0 0 100n 0 101n {vdd} 300n {vdd} 301n 0 500n 0 501n {vdd})

XDAC b7 b6 b5 b4 b3 b2 b1 b0 dac_rst vdac vref avdd 0 cdac
XWC vdac vhold onp onm opp opm nbias pbias pd 0 lp lm rp rm avdd 0 window_core
XOUTL lp lm pd hl avdd 0 output_stage
XOUTR rp rm pd hr avdd 0 output_stage

* WIRE LOADS BETWEEN BLOCKS
CWL1 lp 0 10f
CWL2 lm 0 10f
CWR1 rp 0 10f
CWR2 rm 0 10f

.control
save vdac vref_src xdac.lsb_top xdac.enable avdd
tran 0.05n 600n

* CODES
let lsb_v = v(vref_src)[0]/256
let worst = 0
let codes = vector(5)
let codes[0] = 1
let codes[1] = 127
let codes[2] = 128
let codes[3] = 254
let codes[4] = 255
let k = 0
foreach code 1 127 128 254 255
  let t_meas = 195e-9 + k*100e-9
  let vd = 1e3
  meas tran vd find v(vdac) at=$&t_meas
  let err = (vd - codes[k]*lsb_v)/lsb_v
  echo "vdac_$code = $&vd"
  echo "err_{$code}_lsb = $&err"
  if abs(err) > abs(worst)
    let worst = err
  end
  let k = k + 1
end
echo "worst_err_lsb = $&worst"

* TOP-PLATE RELEASE
* The LSB node is read when ENABLE rises, before any bottom plate moves.
let t_enable = 1
let vdd_half = v(avdd)[0]/2
meas tran t_enable when v(xdac.enable)=$&vdd_half rise=1
let delay = (t_enable - 100.5e-9)*1e9
echo "enable_delay_ns = $&delay"
let vl = 1e3
meas tran vl find v(xdac.lsb_top) at=$&t_enable
let vl_mv = vl*1e3
echo "vlsb_release_mv = $&vl_mv"

* SETTLING FROM 127 TO 128
let vfinal = 1e3
meas tran vfinal find v(vdac) at=395n
let band = 0.1*lsb_v
let settle_error = abs(v(vdac) - vfinal)
let t_settle = 1
meas tran t_settle when settle_error=$&band cross=last from=301n to=395n
let settle = (t_settle - 300.5e-9)*1e9
echo "settle_ns = $&settle"

* CODE 0 AND SINGLE BITS
* A second transient, so every figure above keeps its times. Code 0 is held
* from the reset's release and then each bit alone, 100 ns each, and VDAC is
* read 95 ns into each code as above.
let vdd_v = @vdd[dc]
alter @vb0[pwl] = [ 0 0 200n 0 201n $&vdd_v 300n $&vdd_v 301n 0 ]
alter @vb1[pwl] = [ 0 0 300n 0 301n $&vdd_v 400n $&vdd_v 401n 0 ]
alter @vb2[pwl] = [ 0 0 400n 0 401n $&vdd_v 500n $&vdd_v 501n 0 ]
alter @vb3[pwl] = [ 0 0 500n 0 501n $&vdd_v 600n $&vdd_v 601n 0 ]
alter @vb4[pwl] = [ 0 0 600n 0 601n $&vdd_v 700n $&vdd_v 701n 0 ]
alter @vb5[pwl] = [ 0 0 700n 0 701n $&vdd_v 800n $&vdd_v 801n 0 ]
alter @vb6[pwl] = [ 0 0 800n 0 801n $&vdd_v 900n $&vdd_v 901n 0 ]
alter @vb7[pwl] = [ 0 0 900n 0 901n $&vdd_v ]
tran 2n 1000n
let vd = 1e3
meas tran vd find v(vdac) at=195n
echo "vdac_zero = $&vd"
let k = 0
foreach bit 0 1 2 3 4 5 6 7
  let t_meas = 295e-9 + k*100e-9
  let vd = 1e3
  meas tran vd find v(vdac) at=$&t_meas
  echo "vdac_bit$bit = $&vd"
  let k = k + 1
end
.endc
.end
