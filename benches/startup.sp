bias and output stage start-up from a slow supply ramp and from PD falling
.param lsb={vref/256}
.param ramp=10u
.param pdrise=13u
.param pdfall=15u
.param tstop=17u

* Trapezoidal integration leaves a slow, false drift of a few uA in the
* supply currents after each step, so gear is used.
.option method=gear

* SUPPLIES
* Each block has its own AVDD source so that its current can be read alone.
* All four follow the same ramp.
VDDB avddb 0 pwl(0 0 {ramp} {vdd})
VDDO avddo 0 pwl(0 0 {ramp} {vdd})
VDDW avddw 0 pwl(0 0 {ramp} {vdd})
VDDR avddr 0 pwl(0 0 {ramp} {vdd})
VPD pd 0 pwl(0 0 {pdrise} 0 {pdrise+1n} {vdd} {pdfall} {vdd} {pdfall+1n} 0)

* BIAS
XB pd nbias pbias avddb 0 bias

* BIAS PROBES
* Copies of the 5 uA reference devices read NBIAS and PBIAS as currents.
XRN rnd nbias 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
VRN avddr rnd 0
XRP 0 pbias rps avddr sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
VRP avddr rps 0

* COMPARATOR LOAD
* CLK is held low, so the latches are never equalized. VHOLD sits 50 mV above
* VDAC and both latches resolve high at once. With the input inside the window
* each latch had only LSB/2 of drive, and at ss_cold its low side was still
* falling 1 us after PD, which moved the output stages' current with it.
VDAC vdac 0 0.75
VHOLD vhold 0 0.8
VONP onp 0 {vref}
VONM onm 0 {vref-lsb/2}
VOPP opp 0 {lsb/2}
VOPM opm 0 0
XW vdac vhold onp onm opp opm nbias pbias pd 0 lp lm rp rm avddw 0 window_core

* OUTPUT STAGES
XOL lp lm pd hl avddo 0 output_stage
XOR rp rm pd hr avddo 0 output_stage
CHL hl 0 5f ; logic input and wiring
CHR hr 0 5f

.control
save i(vddb) i(vddo) i(vrn) i(vrp)
save @m.xb.xms.msky130_fd_pr__nfet_01v8[id] @m.xb.xsd.msky130_fd_pr__nfet_01v8[id]
tran 1n 17u 0 2n

let ramp = 10u
let pdfall = 15u
let settled = 12.5u
let tstop = 17u
let window = 0.1u

let ibias = -i(vddb)
let iout = -i(vddo)
let inb = i(vrn)
let ipb = i(vrp)

* SETTLED CURRENTS
let ibias_ramp = 0
let iout_ramp = 0
let inb_ramp = 0
let ipb_ramp = 0
let ibias_wake = 0
let iout_wake = 0
let inb_wake = 0
let ipb_wake = 0
meas tran ibias_ramp avg ibias from=$&settled to=13u
meas tran iout_ramp avg iout from=$&settled to=13u
meas tran inb_ramp avg inb from=$&settled to=13u
meas tran ipb_ramp avg ipb from=$&settled to=13u
meas tran ibias_wake avg ibias from=16.5u to=$&tstop
meas tran iout_wake avg iout from=16.5u to=$&tstop
meas tran inb_wake avg inb from=16.5u to=$&tstop
meas tran ipb_wake avg ipb from=16.5u to=$&tstop

* START-UP LEG
* XMS must be off once the bias is up, because any current it injects from
* PBL into NBIAS moves the bias. The leg's current is read in XSD, which sinks
* the pull-up of SU. A probe that is missing leaves the failing 1e6 nA.
let start_ramp = 1e-3
let start_wake = 1e-3
let leg_ramp = 1e-3
let leg_wake = 1e-3
let istart = @m.xb.xms.msky130_fd_pr__nfet_01v8[id]
let ileg = @m.xb.xsd.msky130_fd_pr__nfet_01v8[id]
meas tran start_ramp avg istart from=$&settled to=13u
meas tran start_wake avg istart from=16.5u to=$&tstop
meas tran leg_ramp avg ileg from=$&settled to=13u
meas tran leg_wake avg ileg from=16.5u to=$&tstop

* SETTLING TIMES
* A current has settled once it stays within 10 % of its final value. The
* last sample outside that band gives the time, counted from the end of the
* ramp or from PD falling. A current still outside the band at the end of its
* interval has not settled and reads 1e6 ns. Vector arithmetic is used in
* place of meas so that a missing crossing prints no error.
let late = time gt (13u - window)
let off = abs(ibias - ibias_ramp) gt 0.1 * abs(ibias_ramp)
let off = off or (abs(inb - inb_ramp) gt 0.1 * abs(inb_ramp))
let off = off or (abs(ipb - ipb_ramp) gt 0.1 * abs(ipb_ramp))
let off = off and (time gt 1u) and (time lt 13u)
let last = vecmax(off * time)
let bias_ramp_ns = 0
if last gt ramp
  let bias_ramp_ns = 1e9 * (last - ramp)
end
if vecmax(off * late) gt 0
  let bias_ramp_ns = 1e6
end

let late = time gt (tstop - window)
let off = abs(ibias - ibias_wake) gt 0.1 * abs(ibias_wake)
let off = off or (abs(inb - inb_wake) gt 0.1 * abs(inb_wake))
let off = off or (abs(ipb - ipb_wake) gt 0.1 * abs(ipb_wake))
let off = off and (time gt pdfall)
let last = vecmax(off * time)
let bias_wake_ns = 0
if last gt pdfall
  let bias_wake_ns = 1e9 * (last - pdfall)
end
if vecmax(off * late) gt 0
  let bias_wake_ns = 1e6
end

let late = time gt (13u - window)
let off = abs(iout - iout_ramp) gt 0.1 * abs(iout_ramp)
let off = off and (time gt 1u) and (time lt 13u)
let last = vecmax(off * time)
let out_ramp_ns = 0
if last gt ramp
  let out_ramp_ns = 1e9 * (last - ramp)
end
if vecmax(off * late) gt 0
  let out_ramp_ns = 1e6
end

let late = time gt (tstop - window)
let off = abs(iout - iout_wake) gt 0.1 * abs(iout_wake)
let off = off and (time gt pdfall)
let last = vecmax(off * time)
let out_wake_ns = 0
if last gt pdfall
  let out_wake_ns = 1e9 * (last - pdfall)
end
if vecmax(off * late) gt 0
  let out_wake_ns = 1e6
end

* FIGURES
* Order: bias after the ramp, bias after PD, output stages after the ramp,
* output stages after PD.
echo "time_ns = $&bias_ramp_ns"
echo "time_ns = $&bias_wake_ns"
echo "time_ns = $&out_ramp_ns"
echo "time_ns = $&out_wake_ns"
let ibias_ua = 1e6 * ibias_wake
let iavdd_ua = 1e6 * (ibias_wake + iout_wake)
let inbias_ua = 1e6 * inb_wake
let ipbias_ua = 1e6 * ipb_wake
echo "ibias_ua = $&ibias_ua"
echo "iavdd_ua = $&iavdd_ua"
echo "inbias_ua = $&inbias_ua"
echo "ipbias_ua = $&ipbias_ua"
* Order: after the ramp, after PD.
let start_na = 1e9 * start_ramp
echo "start_na = $&start_na"
let start_na = 1e9 * start_wake
echo "start_na = $&start_na"
let leg_na = 1e9 * leg_ramp
echo "leg_na = $&leg_na"
let leg_na = 1e9 * leg_wake
echo "leg_na = $&leg_na"
.endc
.end
