decisions held after PD rises, before the clamps reach HL and HR
.param vcm=0.75
.param half={vdd/2}

* SUPPLIES
VDD avdd 0 {vdd}
VREFS vref_src 0 {vref}
RREF vref_src vref 10
VHALF half 0 {half}

* POWER-DOWN
* PD rises 2 ns before the rising edge that takes the decision, with a
* 100 ps edge, faster than any driver of the converter's PD net, so the
* clamp delay is not lengthened by the edge.
VPD pd 0 pwl(0 0 248n 0 248.1n {vdd})

* CLOCK
* The latches open at 150 ns and have resolved long before PD rises.
VCLK clk 0 pwl(0 {vdd} 150n {vdd} 151n 0)

* BIAS AND OFFSET TAPS
XBIAS pd nbias pbias avdd 0 bias
XDIV vref pd onp onm opp opm avdd 0 offset_divider

* HELD INPUT ONE LSB ABOVE THE DAC
* LSB/2 beyond the R threshold, so both decisions are high when PD rises.
VDAC vdac 0 {vcm}
VHOLD vhold 0 {vcm + vref/256}

XC vdac vhold onp onm opp opm nbias pbias pd clk lp lm rp rm avdd 0 window_core
XOUTL lp lm pd hl avdd 0 output_stage
XOUTR rp rm pd hr avdd 0 output_stage

* CONTROL INPUTS
* One standard-cell input and its wire on each.
CHL hl 0 5f
CHR hr 0 5f

.control
save v(half) v(pd) v(hl) v(hr)
tran 10p 260n 0 50p

* HOLD TIME
* The time from PD crossing VDD/2 to the first of HL and HR falling through
* it. Both must be high just before PD rises, or the figure fails.
let threshold = v(half)[0]
let hold_ns = -1
let pd_time = -1
let hl_time = -1
let hr_time = -1
let hl_before = -1
let hr_before = -1
meas tran pd_time when v(pd)=threshold rise=1
meas tran hl_time when v(hl)=threshold fall=1 from=247n
meas tran hr_time when v(hr)=threshold fall=1 from=247n
meas tran hl_before find v(hl) at=247n
meas tran hr_before find v(hr) at=247n
let first = min(hl_time, hr_time)
let delay = first - pd_time
let high_before = min(hl_before, hr_before) - threshold
if pd_time gt 0
  if delay gt 0
    if high_before gt 0
      let hold_ns = delay*1e9
    end
  end
end
echo "hold_ns = $&hold_ns"
.endc
.end
