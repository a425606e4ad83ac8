* Branch table at tt, VDAC = VHOLD = 0.75 V, both pairs on (IREF = 5 uA from bias)
*   branch                                   count   each     total
*   n1 tail, p1 tail                         2       12 uA    24 uA
*   n2 tail, p2 tail (copies of n1, p1)      2       12 uA    24 uA
*   tail turnaround diodes                   2       12 uA    24 uA
*   mirror input floors                      8       1.25 uA  10 uA
*   turnaround floor removal                 2       2.5 uA   (inside the turnaround branches)
*   latch-copy outputs, p type (n-pair)      8       6 uA     48 uA (sourced into the latches)
*   latch-copy outputs, n type (p-pair)      8       6 uA     (sunk from the latch floors)
*   tail-copy outputs                        4       6 uA     (inside the turnaround branches)
*   latch floors                             4       20 uA    80 uA
*   regulated-cascode amplifiers             20      1 uA     21 uA
*   total from AVDD, sum of the rows                          231 uA
*   total from AVDD, window bench at tt (schematic)           221 uA
* The p-pair currents are subtracted at the latch nodes over the latch floors
* instead of being turned around, which saves eight mirror copies.

.subckt window_core VDAC VHOLD OFFN_P OFFN_M OFFP_P OFFP_M NBIAS PBIAS PD CLK LP LM RP RM AVDD AVSS

* REGULATED OUTPUTS
* The cascode gate G3 is held by a one-transistor amplifier (M4) that keeps the
* copy's drain X near the input diode's voltage. The MOS capacitor on G3 sets
* the loop's dominant pole so that the margin holds at the floor current.
.subckt mirror_out_p OUT G AVDD AVSS NBIAS
XM2 X G AVDD AVDD sky130_fd_pr__pfet_01v8_lvt W=64 L=1 ad=18.56 as=18.56 pd=128.6 ps=128.6 ; copy, equal to the input diode
XM3 OUT G3 X AVDD sky130_fd_pr__pfet_01v8_lvt W=24 L=0.5 ad=6.96 as=6.96 pd=48.6 ps=48.6 ; cascode, low threshold so G3 stays above M5's Vdsat at ss_cold
VLOOP X SENSE 0 ; loop-break point for the stability bench, a wire otherwise
XM4 G3 SENSE AVDD AVDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 ; amplifier, Vgs near the diode's
XM5 G3 NBIAS AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; 1 uA amplifier load
XCC AVDD G3 AVDD AVDD sky130_fd_pr__pfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.6 ps=16.6 ; compensation, gate on G3, about 260 fF
CW1 X AVSS 5f ; wiring
.ends mirror_out_p

.subckt mirror_out_n OUT G AVDD AVSS PBIAS
XM2 X G AVSS AVSS sky130_fd_pr__nfet_01v8_lvt W=32 L=2 ad=9.28 as=9.28 pd=64.6 ps=64.6 ; copy, equal to the input diode
XM3 OUT G3 X AVSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6 ; cascode, low Vdsat
VLOOP X SENSE 0 ; loop-break point for the stability bench, a wire otherwise
XM4 G3 SENSE AVSS AVSS sky130_fd_pr__nfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.6 ps=4.6 ; amplifier, Vgs near the diode's
XM5 G3 PBIAS AVDD AVDD sky130_fd_pr__pfet_01v8 W=0.84 L=2 ad=0.24 as=0.24 pd=2.3 ps=2.3 ; 1 uA amplifier load
XCC AVSS G3 AVSS AVSS sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.6 ps=16.6 ; compensation, gate on G3, about 260 fF, the n loops have 17 dB more gain
CW1 X AVSS 5f ; wiring
.ends mirror_out_n

* P-MIRROR SUPPLY SWITCH
* Every low-threshold p device of the mirrors sits on AVDDP, so in power-down
* one standard-threshold switch cuts all their leakage paths.
XHDR AVDDP PD AVDD AVDD sky130_fd_pr__pfet_01v8 W=40 L=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6 ; L of 0.5 for low leakage, about 5 mV drop
CWH AVDDP AVSS 50f

* N INPUT PAIR
XN1A DN1A VHOLD TN1 AVSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6 ; few um2, keeps the DAC load low
XN1B DN1B VDAC TN1 AVSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
XTN1 TN1 NBIAS AVSS AVSS sky130_fd_pr__nfet_01v8 W=4.8 L=2 ad=1.39 as=1.39 pd=10.2 ps=10.2 ; 12 uA tail

* P INPUT PAIR
XP1A DP1A VHOLD TP1 AVDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.6 ps=8.6 ; well at AVDD, body effect lifts the source
XP1B DP1B VDAC TP1 AVDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.6 ps=8.6
XTP1 TP1 PBIAS AVDD AVDD sky130_fd_pr__pfet_01v8 W=9.6 L=2 ad=2.78 as=2.78 pd=19.8 ps=19.8 ; 12 uA tail

* N OFFSET PAIR
* Same W/L as n1 at 288 um2 for matching; its tail copies the current that flows in n1.
XN2A DN2A OFFN_P TN2 AVSS sky130_fd_pr__nfet_01v8_lvt W=24 L=12 ad=6.96 as=6.96 pd=48.6 ps=48.6
XN2B DN2B OFFN_M TN2 AVSS sky130_fd_pr__nfet_01v8_lvt W=24 L=12 ad=6.96 as=6.96 pd=48.6 ps=48.6
XTN2 TN2 GTN2 AVSS AVSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.6 ps=8.6
XDTN2 GTN2 GTN2 AVSS AVSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.6 ps=8.6 ; turnaround of the n1 copies
XFTN2 GTN2 NBIAS AVSS AVSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.6 ps=2.6 ; removes the two input floors

* P OFFSET PAIR
XP2A DP2A OFFP_P TP2 AVDD sky130_fd_pr__pfet_01v8_lvt W=80 L=7 ad=23.2 as=23.2 pd=160.6 ps=160.6 ; same W/L as p1, 560 um2
XP2B DP2B OFFP_M TP2 AVDD sky130_fd_pr__pfet_01v8_lvt W=80 L=7 ad=23.2 as=23.2 pd=160.6 ps=160.6
XTP2 TP2 GTP2 AVDDP AVDDP sky130_fd_pr__pfet_01v8_lvt W=32 L=2 ad=9.28 as=9.28 pd=64.6 ps=64.6
XDTP2 GTP2 GTP2 AVDDP AVDDP sky130_fd_pr__pfet_01v8_lvt W=32 L=2 ad=9.28 as=9.28 pd=64.6 ps=64.6 ; turnaround of the p1 copies, low threshold so GTP2 stays above the cascodes at ss_cold
XFTP2 GTP2 PBIAS AVDD AVDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.6 ps=4.6 ; removes the two input floors

* P-TYPE MIRROR INPUTS, N-PAIR CURRENTS
* Low-threshold diodes keep the n pairs saturated with their gates at VREF.
XIN1A DN1A DN1A AVDDP AVDDP sky130_fd_pr__pfet_01v8_lvt W=64 L=1 ad=18.56 as=18.56 pd=128.6 ps=128.6
XIN1B DN1B DN1B AVDDP AVDDP sky130_fd_pr__pfet_01v8_lvt W=64 L=1 ad=18.56 as=18.56 pd=128.6 ps=128.6
XIN2A DN2A DN2A AVDDP AVDDP sky130_fd_pr__pfet_01v8_lvt W=64 L=1 ad=18.56 as=18.56 pd=128.6 ps=128.6
XIN2B DN2B DN2B AVDDP AVDDP sky130_fd_pr__pfet_01v8_lvt W=64 L=1 ad=18.56 as=18.56 pd=128.6 ps=128.6
XFN1A DN1A NBIAS AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.5 L=2 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; 1.25 uA floor
XFN1B DN1B NBIAS AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.5 L=2 ad=0.15 as=0.15 pd=1.6 ps=1.6
XFN2A DN2A NBIAS AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.5 L=2 ad=0.15 as=0.15 pd=1.6 ps=1.6
XFN2B DN2B NBIAS AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.5 L=2 ad=0.15 as=0.15 pd=1.6 ps=1.6

* N-TYPE MIRROR INPUTS, P-PAIR CURRENTS
XIP1A DP1A DP1A AVSS AVSS sky130_fd_pr__nfet_01v8_lvt W=32 L=2 ad=9.28 as=9.28 pd=64.6 ps=64.6
XIP1B DP1B DP1B AVSS AVSS sky130_fd_pr__nfet_01v8_lvt W=32 L=2 ad=9.28 as=9.28 pd=64.6 ps=64.6
XIP2A DP2A DP2A AVSS AVSS sky130_fd_pr__nfet_01v8_lvt W=32 L=2 ad=9.28 as=9.28 pd=64.6 ps=64.6
XIP2B DP2B DP2B AVSS AVSS sky130_fd_pr__nfet_01v8_lvt W=32 L=2 ad=9.28 as=9.28 pd=64.6 ps=64.6
XFP1A DP1A PBIAS AVDD AVDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.6 ps=2.6 ; 1.25 uA floor
XFP1B DP1B PBIAS AVDD AVDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.6 ps=2.6
XFP2A DP2A PBIAS AVDD AVDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.6 ps=2.6
XFP2B DP2B PBIAS AVDD AVDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.6 ps=2.6

* COPIES OF THE N-PAIR CURRENTS
XON1A_L LP DN1A AVDDP AVSS NBIAS mirror_out_p
XON1A_R RP DN1A AVDDP AVSS NBIAS mirror_out_p
XON1A_T GTN2 DN1A AVDDP AVSS NBIAS mirror_out_p
XON1B_L LM DN1B AVDDP AVSS NBIAS mirror_out_p
XON1B_R RM DN1B AVDDP AVSS NBIAS mirror_out_p
XON1B_T GTN2 DN1B AVDDP AVSS NBIAS mirror_out_p
XON2A_L LP DN2A AVDDP AVSS NBIAS mirror_out_p
XON2A_R RM DN2A AVDDP AVSS NBIAS mirror_out_p
XON2B_L LM DN2B AVDDP AVSS NBIAS mirror_out_p
XON2B_R RP DN2B AVDDP AVSS NBIAS mirror_out_p

* COPIES OF THE P-PAIR CURRENTS
XOP1A_L LP DP1A AVDD AVSS PBIAS mirror_out_n
XOP1A_R RP DP1A AVDD AVSS PBIAS mirror_out_n
XOP1A_T GTP2 DP1A AVDD AVSS PBIAS mirror_out_n
XOP1B_L LM DP1B AVDD AVSS PBIAS mirror_out_n
XOP1B_R RM DP1B AVDD AVSS PBIAS mirror_out_n
XOP1B_T GTP2 DP1B AVDD AVSS PBIAS mirror_out_n
XOP2A_L LP DP2A AVDD AVSS PBIAS mirror_out_n
XOP2A_R RM DP2A AVDD AVSS PBIAS mirror_out_n
XOP2B_L LM DP2B AVDD AVSS PBIAS mirror_out_n
XOP2B_R RP DP2B AVDD AVSS PBIAS mirror_out_n

* LATCH FLOORS
* Each latch node sinks up to 18 uA of p-pair current, so every node gets a 20 uA floor.
XFLP LP PBIAS AVDD AVDD sky130_fd_pr__pfet_01v8 W=32 L=4 ad=9.28 as=9.28 pd=64.6 ps=64.6
XFLM LM PBIAS AVDD AVDD sky130_fd_pr__pfet_01v8 W=32 L=4 ad=9.28 as=9.28 pd=64.6 ps=64.6
XFRP RP PBIAS AVDD AVDD sky130_fd_pr__pfet_01v8 W=32 L=4 ad=9.28 as=9.28 pd=64.6 ps=64.6
XFRM RM PBIAS AVDD AVDD sky130_fd_pr__pfet_01v8 W=32 L=4 ad=9.28 as=9.28 pd=64.6 ps=64.6

* CURRENT LATCHES
* Diodes and cross-coupled devices are equal, so the loop gain is one at the trip point.
XLL1 LP LP AVSS AVSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
XLL3 LM LP AVSS AVSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
XLL2 LM LM AVSS AVSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
XLL4 LP LM AVSS AVSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
XLR1 RP RP AVSS AVSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
XLR3 RM RP AVSS AVSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
XLR2 RM RM AVSS AVSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
XLR4 RP RM AVSS AVSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.6 ps=8.6

* LATCH EQUALIZATION
* A resolved latch swings about 0.7 V, and a decision near threshold moves it
* by only a few mV/ns, so the latches are shorted while CLK is high. In that
* half the DAC and the mirrors settle, and each decision starts from balance
* and has the low half to resolve. A short pulse after the edge let the latch
* integrate the DAC's own settling and failed at mid-scale. Both gates take PD,
* so the running clock draws nothing in power-down.
XEI1P CLKS CLK AVDD AVDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94 ; NOR of CLK and PD
XEI2P CLKB PD CLKS AVDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
XEI1N CLKB CLK AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XEI2N CLKB PD AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XEN1P EQS CLKB AVDD AVDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94 ; NOR of CLKB and PD
XEN2P EQ PD EQS AVDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
XEN1N EQ CLKB AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XEN2N EQ PD AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XEQL LP EQ LM AVSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 2 kOhm, shorts 200 fF in under 1 ns
XEQR RP EQ RM AVSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* POWER-DOWN CLAMPS
XPD1 LP PD AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPD2 LM PD AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPD3 RP PD AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPD4 RM PD AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* WIRE LOADS
CWN1 TN1 AVSS 5f
CWP1 TP1 AVSS 5f
CWN2 TN2 AVSS 20f
CWP2 TP2 AVSS 20f
CWD1 DN1A AVSS 10f
CWD2 DN1B AVSS 10f
CWD3 DN2A AVSS 10f
CWD4 DN2B AVSS 10f
CWD5 DP1A AVSS 10f
CWD6 DP1B AVSS 10f
CWD7 DP2A AVSS 10f
CWD8 DP2B AVSS 10f
CWL1 LP AVSS 10f
CWL2 LM AVSS 10f
CWL3 RP AVSS 10f
CWL4 RM AVSS 10f
CWT1 GTN2 AVSS 5f
CWT2 GTP2 AVSS 5f
CWE1 EQ AVSS 5f
.ends window_core
