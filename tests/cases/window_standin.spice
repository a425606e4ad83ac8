.param window_left=-2m ; L trip, VHOLD - VDAC
.param window_right=4m ; R trip, VHOLD - VDAC
.param window_lag=0 ; time constant between the input and the latches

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
* The latches see the input through a first-order lag of window_lag seconds.
BDIF DIF AVSS V = v(VHOLD, AVSS) - v(VDAC, AVSS)
RDIF DIF LAG 1k
CDIF LAG AVSS {max(window_lag, 1e-18)/1k}
BL LM LP I = 10u*tanh((v(LAG, AVSS) - {window_left})/30m)
BR RM RP I = 10u*tanh((v(LAG, AVSS) - {window_right})/30m)
RLP LP MID 10k
RLM LM MID 10k
RRP RP MID 10k
RRM RM MID 10k
.ends ideal_latches

.subckt window_standin VDAC VHOLD OFFN_P OFFN_M OFFP_P OFFP_M NBIAS PBIAS PD CLK LP LM RP RM AVDD AVSS
XLATCH VDAC VHOLD LP LM RP RM AVDD AVSS ideal_latches
.ends window_standin
