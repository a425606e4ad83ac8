.param window_left=-2m ; L trip, VHOLD - VDAC
.param window_right=4m ; R trip, VHOLD - VDAC

* BENCH DIODES
* The window benches bias their own diodes. Resistors stand in for them, so
* no transistor models are needed.
.subckt sky130_fd_pr__nfet_01v8 d g s b W=1 L=1
R1 d s 100k
.ends sky130_fd_pr__nfet_01v8
.subckt sky130_fd_pr__pfet_01v8 d g s b W=1 L=1
R1 d s 100k
.ends sky130_fd_pr__pfet_01v8

* IDEAL WINDOW
* Each latch pair is driven by a differential current that changes sign at
* its trip, so the bench may read either the voltage across the pair or the
* current through a short across it. The 30 mV scale keeps the curve nearly
* straight between coarse sweep points.
.subckt ideal_latches VDAC VHOLD LP LM RP RM AVDD AVSS
BMID MID AVSS V = v(AVDD, AVSS)/2
BL LM LP I = 10u*tanh((v(VHOLD, AVSS) - v(VDAC, AVSS) - {window_left})/30m)
BR RM RP I = 10u*tanh((v(VHOLD, AVSS) - v(VDAC, AVSS) - {window_right})/30m)
RLP LP MID 10k
RLM LM MID 10k
RRP RP MID 10k
RRM RM MID 10k
.ends ideal_latches

.subckt window_standin VDAC VHOLD OFFN_P OFFN_M OFFP_P OFFP_M NBIAS PBIAS PD CLK LP LM RP RM AVDD AVSS
XLATCH VDAC VHOLD LP LM RP RM AVDD AVSS ideal_latches
.ends window_standin

* LOOP GAIN
* T = gain / ((1 + s/pole1) (1 + s/pole2)), seen by the bench as -v(x)/v(sense)
.subckt two_pole_loop gain=100 pole1=1meg pole2=100meg
VLOOP X SENSE 0
G1 0 N1 SENSE 0 1m
R1 N1 0 1k
C1 N1 0 {1/(6.283185307179586e3*pole1)}
G2 0 N2 N1 0 1m
R2 N2 0 1k
C2 N2 0 {1/(6.283185307179586e3*pole2)}
E1 X 0 N2 0 {-gain}
.ends two_pole_loop

* WINDOW WITH MIRROR LOOPS
* Every loop has its own second pole, so each printed margin names its loop.
.subckt window_loops VDAC VHOLD OFFN_P OFFN_M OFFP_P OFFP_M NBIAS PBIAS PD CLK LP LM RP RM AVDD AVSS
XLATCH VDAC VHOLD LP LM RP RM AVDD AVSS ideal_latches

* LEFT TRIP
xon1a_l two_pole_loop pole2=100meg
xon1b_l two_pole_loop pole2=20meg
xon2a_l two_pole_loop pole2=300meg
xon2b_l two_pole_loop pole2=30meg
xop1a_l two_pole_loop pole2=200meg
xop1b_l two_pole_loop pole2=40meg
xop2a_l two_pole_loop pole2=150meg
xop2b_l two_pole_loop pole2=25meg
xon1a_t two_pole_loop pole2=250meg
xon1b_t two_pole_loop gain=0.5 ; never reaches 0 dB
xop1a_t two_pole_loop pole2=60meg
xop1b_t two_pole_loop pole2=400meg

* RIGHT TRIP
xon1a_r two_pole_loop pole2=50meg
xon1b_r two_pole_loop pole2=500meg
xon2a_r two_pole_loop pole2=35meg
xon2b_r two_pole_loop pole2=120meg
xop1a_r two_pole_loop pole2=45meg
xop1b_r two_pole_loop pole2=600meg
xop2a_r two_pole_loop pole2=80meg
xop2b_r two_pole_loop pole2=15meg
.ends window_loops
