regulated mirror loop gain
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

* INPUTS AT THE COMMON MODE
VDAC vdac 0 {vcm}
VH vhold 0 {vcm}

XC vdac vhold onp onm opp opm nbias pbias pd 0 lp lm rp rm avdd 0 window_core

* LATCHES AT THEIR TRIP POINT
* The shorts hold each latch where its two sides carry equal currents, as the
* equalization leaves it at the start of every decision.
VEQL lp lm 0
VEQR rp rm 0

.control
* Each loop is broken at its own VLOOP: T = -v(x)/v(sense).
foreach loop xon1a_l xon1b_l xon2a_l xon2b_l xop1a_l xop1b_l xop2a_l xop2b_l xon1a_t xon1b_t xop1a_t xop1b_t xon1a_r xon1b_r xon2a_r xon2b_r xop1a_r xop1b_r xop2a_r xop2b_r
  alter @v.xc.{$loop}.vloop[acmag] = 1
  ac dec 20 1k 10g
  let gain = -v(xc.{$loop}.x)/v(xc.{$loop}.sense)
  let gain_db = db(gain)
  let phase_deg = 180/pi*cph(gain)
  let dc_gain_db = gain_db[0]
  let margin = -1
  let unity = -1
  meas ac unity when gain_db=0 fall=1
  if unity gt 0
    meas ac phase_unity find phase_deg at=unity
    let margin = 180 + phase_unity
  end
  echo "loop $loop"
  echo "dc_gain_db = $&dc_gain_db"
  echo "phase_margin_deg = $&margin"
  alter @v.xc.{$loop}.vloop[acmag] = 0
end
.endc
.end
