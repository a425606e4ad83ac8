clocked window thresholds after a DAC step
.param lsb={vref/256}
.param code=191
.param code_first=127

* SUPPLIES
VDD avdd 0 {vdd}
VREFS vref_src 0 {vref}
RREF vref_src vref 10
VPD pd 0 0

* INPUT
VINS vin_src 0 {code*lsb}
RIN vin_src vin 1k

* CLOCK AND CONTROLS
* CLK starts high, so the latches are equalized at the operating point. E0 is
* at 100 ns (hold, DAC released at code_first), E1 at 200 ns (the step to the
* code under test), and its decision is read just before 300 ns. CLK then stays
* high for 300 ns, and at 600 ns the equalized latches give the static
* imbalance of the same devices at the same input.
VCLK clk 0 pwl(0 {vdd} 49.5n {vdd} 50.5n 0 99.5n 0 100.5n {vdd} 149.5n {vdd} 150.5n 0
+ 199.5n 0 200.5n {vdd} 249.5n {vdd} 250.5n 0 299.5n 0 300.5n {vdd})
VSAMPLE sample 0 pwl(0 {vdd} 101n {vdd} 102n 0)
VRESET dac_rst 0 pwl(0 {vdd} 101n {vdd} 102n 0)
VB7 b7 0 pwl(0 0 101n 0 102n {vdd*(code_first>127)} 201n {vdd*(code_first>127)} 202n {vdd*(code>127)})
VB6 b6 0 pwl(0 0 101n 0 102n {vdd*(code_first%128>63)} 201n {vdd*(code_first%128>63)} 202n {vdd*(code%128>63)})
VB5 b5 0 pwl(0 0 101n 0 102n {vdd*(code_first%64>31)} 201n {vdd*(code_first%64>31)} 202n {vdd*(code%64>31)})
VB4 b4 0 pwl(0 0 101n 0 102n {vdd*(code_first%32>15)} 201n {vdd*(code_first%32>15)} 202n {vdd*(code%32>15)})
VB3 b3 0 pwl(0 0 101n 0 102n {vdd*(code_first%16>7)} 201n {vdd*(code_first%16>7)} 202n {vdd*(code%16>7)})
VB2 b2 0 pwl(0 0 101n 0 102n {vdd*(code_first%8>3)} 201n {vdd*(code_first%8>3)} 202n {vdd*(code%8>3)})
VB1 b1 0 pwl(0 0 101n 0 102n {vdd*(code_first%4>1)} 201n {vdd*(code_first%4>1)} 202n {vdd*(code%4>1)})
VB0 b0 0 pwl(0 0 101n 0 102n {vdd*(code_first%2>0)} 201n {vdd*(code_first%2>0)} 202n {vdd*(code%2>0)})

* SAMPLER, DAC, BIAS AND OFFSET TAPS
XSH vin sample vhold avdd 0 sample_hold
XDAC b7 b6 b5 b4 b3 b2 b1 b0 dac_rst vdac vref avdd 0 cdac
XDIV vref pd onp onm opp opm avdd 0 offset_divider
XBIAS pd nbias pbias avdd 0 bias

* COMPARATOR
XC vdac vhold onp onm opp opm nbias pbias pd clk lp lm rp rm avdd 0 window_core
XOUTL lp lm pd hl avdd 0 output_stage
XOUTR rp rm pd hr avdd 0 output_stage

* WIRE LOADS BETWEEN BLOCKS
CWH vhold 0 15f
CWL1 lp 0 10f
CWL2 lm 0 10f
CWR1 rp 0 10f
CWR2 rm 0 10f

.control
save v(vhold) v(vdac) v(hl) v(hr) v(lp) v(lm) v(rp) v(rm) v(avdd) v(vref_src)
set failed = 0

* First run at the code's nominal level: the DAC's own error and the held
* input's pedestal are read here, and each search is centred on them.
let start = @vins[dc]
set start = "$&start"
tran 0.5n 600n 0 0.5n
meas tran vhold_first find v(vhold) at=249n
meas tran vdac_first find v(vdac) at=249n
let offset_first = vhold_first - vdac_first
let half_supply = v(avdd)[0]/2
let lsb_half = v(vref_src)[0]/512
set offset = "$&offset_first"
set half_supply = "$&half_supply"
set lsb_half = "$&lsb_half"

* BISECTIONS
* Each threshold is searched on VIN over 32 mV about its nominal place in ten
* runs (0.03 mV), because mismatch moves both thresholds by up to 10 mV. Every run also gives the equalized imbalance at
* 600 ns, which is linear in the input near a threshold, so the line through
* the two runs nearest balance gives the static threshold of the same devices.
* Side -1 is the L latch, side 1 the R latch.
foreach side -1 1
  let low = $start - $offset + $side*$lsb_half - 16m
  let high = low + 32m
  set low_start = "$&low"
  set high_start = "$&high"
  set low = "$&low"
  set high = "$&high"
  set x_low = 0
  set x_high = 0
  set near_x = 0
  set near_y = 1
  set next_x = 0
  set next_y = 1
  repeat 10
    let middle = ($low + $high)/2
    set middle = "$&middle"
    alter vins dc = $middle
    tran 0.5n 600n 0 0.5n
    meas tran vhold_at find v(vhold) at=249n
    meas tran vdac_at find v(vdac) at=249n
    meas tran vhold_end find v(vhold) at=599n
    meas tran vdac_end find v(vdac) at=599n
    if $side lt 0
      meas tran decision find v(hl) at=299n
      meas tran plus find v(lp) at=599n
      meas tran minus find v(lm) at=599n
    else
      meas tran decision find v(hr) at=299n
      meas tran plus find v(rp) at=599n
      meas tran minus find v(rm) at=599n
    end
    let x_clocked = vhold_at - vdac_at
    let x_static = vhold_end - vdac_end
    let y_static = plus - minus
    if decision gt $half_supply
      set high = $middle
      set x_high = "$&x_clocked"
    else
      set low = $middle
      set x_low = "$&x_clocked"
    end
    if abs(y_static) lt abs($near_y)
      set next_x = $near_x
      set next_y = $near_y
      set near_x = "$&x_static"
      set near_y = "$&y_static"
    else
      if abs(y_static) lt abs($next_y)
        set next_x = "$&x_static"
        set next_y = "$&y_static"
      end
    end
  end

  * A search that never left one end of its range found no threshold, and
  * fewer than two distinct imbalances give no static one. Both fail the figure.
  let clocked = 1
  if ($low ne $low_start) & ($high ne $high_start)
    let clocked = ($x_low + $x_high)/2
  else
    set failed = 1
  end
  let static = 1
  if ($next_y lt 1) & ($near_y ne $next_y)
    let static = $near_x - $near_y*($next_x - $near_x)/($next_y - $near_y)
  else
    set failed = 1
  end
  let clocked_mv = 1000*clocked
  let static_mv = 1000*static
  let difference_mv = abs(clocked_mv - static_mv)
  if $side lt 0
    echo "clocked_left_mv = $&clocked_mv"
    echo "static_left_mv = $&static_mv"
    set difference_left = "$&difference_mv"
  else
    echo "clocked_right_mv = $&clocked_mv"
    echo "static_right_mv = $&static_mv"
    set difference_right = "$&difference_mv"
  end
end

let clocked_diff = $difference_left
if $difference_right gt $difference_left
  let clocked_diff = $difference_right
end
if $failed ne 0
  let clocked_diff = 1000
end
echo "clocked_diff_mv = $&clocked_diff"
.endc
.end
