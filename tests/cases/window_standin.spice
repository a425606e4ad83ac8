.param window_left=-2m ; L trip, VHOLD - VDAC
.param window_right=4m ; R trip, VHOLD - VDAC

* NEIGHBOUR BLOCKS
* The window benches drive the core from the bias and the divider and load
* its latches with the output stages. Resistors stand in for them, so no
* transistor models are needed.
.subckt bias PD NBIAS PBIAS AVDD AVSS
RN NBIAS AVSS 100k
RP PBIAS AVSS 100k
.ends bias
.subckt offset_divider VREF PD OFFN_P OFFN_M OFFP_P OFFP_M AVDD AVSS
R1 OFFN_P AVSS 1meg
R2 OFFN_M AVSS 1meg
R3 OFFP_P AVSS 1meg
R4 OFFP_M AVSS 1meg
.ends offset_divider
.subckt output_stage INP INM PD OUT AVDD AVSS
R1 OUT AVSS 1meg
.ends output_stage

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
* T = gain / ((1 + s/pole1) (1 + s/pole2)), seen by the bench as -v(g)/v(sense)
.subckt two_pole_loop G gain=100 pole1=1meg pole2=100meg
VLOOP G SENSE 0
G1 0 N1 SENSE 0 1m
R1 N1 0 1k
C1 N1 0 {1/(6.283185307179586e3*pole1)}
G2 0 N2 N1 0 1m
R2 N2 0 1k
C2 N2 0 {1/(6.283185307179586e3*pole2)}
E1 G 0 N2 0 {-gain}
.ends two_pole_loop

* WINDOW WITH MIRROR LOOPS
* Every loop has its own second pole, so each printed margin names its loop.
.subckt window_loops VDAC VHOLD OFFN_P OFFN_M OFFP_P OFFP_M NBIAS PBIAS PD CLK LP LM RP RM AVDD AVSS
XLATCH VDAC VHOLD LP LM RP RM AVDD AVSS ideal_latches
xin1a gn1a two_pole_loop pole2=100meg
xin1b gn1b two_pole_loop pole2=20meg
xin2a gn2a two_pole_loop pole2=300meg
xin2b gn2b two_pole_loop gain=0.5 ; never reaches 0 dB
xip1a gp1a two_pole_loop pole2=200meg
xip1b gp1b two_pole_loop pole2=40meg
xip2a gp2a two_pole_loop pole2=150meg
xip2b gp2b two_pole_loop pole2=25meg
.ends window_loops
