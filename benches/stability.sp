regulated mirror loop gain
.param vcm=0.75

* SUPPLIES
VDD avdd 0 {vdd}
VREFS vref_src 0 {vref}
RREF vref_src vref 10
VPD pd 0 0

* BIAS AND OFFSET TAPS
XBIAS pd nbias pbias avdd 0 bias
XDIV vref pd onp onm opp opm avdd 0 offset_divider

* INPUTS AT THE COMMON MODE
VDAC vdac 0 {vcm}
VH vhold 0 {vcm}

XC vdac vhold onp onm opp opm nbias pbias pd 0 lp lm rp rm avdd 0 window_core

* LATCH LOADS
XOUTL lp lm pd hl avdd 0 output_stage
XOUTR rp rm pd hr avdd 0 output_stage

* LATCHES AT THEIR TRIP POINT
* The shorts hold each latch where its two sides carry equal currents, as the
* equalization leaves it at the start of every decision.
VEQL lp lm 0
VEQR rp rm 0

.control
* Each loop is broken at its own VLOOP, between the amplifier's output g
* (input xiNAME drives gNAME) and the input device's gate: T = -v(g)/v(sense).
foreach loop n1a n1b n2a n2b p1a p1b p2a p2b
  save v(xc.g{$loop}) v(xc.xi{$loop}.sense)
  alter @v.xc.xi{$loop}.vloop[acmag] = 1
  ac dec 20 1k 10g
  let gain = -v(xc.g{$loop})/v(xc.xi{$loop}.sense)
  let gain_db = db(gain)
  let phase_deg = 180/pi*cph(gain)
  let dc_gain_db = gain_db[0]
  let margin = -1
  let unity = -1
  meas ac unity when gain_db=0 fall=1
  if unity gt 0
    meas ac phase_unity find phase_deg at=unity
    * At 0.1 V the n1 loops idle on the follower bias and their phase gains a
    * whole turn below 1 MHz, so the phase at unity is taken as a lag of 0 to
    * 360 degrees. A lag past 180 still prints a negative margin.
    let turn = 360*ceil(phase_unity/360)
    let margin = 180 + phase_unity - turn
  end
  echo "loop xi$loop"
  echo "dc_gain_db = $&dc_gain_db"
  echo "phase_margin_deg = $&margin"
  alter @v.xc.xi{$loop}.vloop[acmag] = 0
end
.endc
.end
