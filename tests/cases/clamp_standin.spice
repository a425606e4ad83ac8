.param clamp_l=0.5 ; LP - LM, V
.param clamp_r=0.25 ; RP - RM, V

* NEIGHBOUR BLOCKS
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

* RESOLVED LATCHES
.subckt clamp_core VDAC VHOLD OFFN_P OFFN_M OFFP_P OFFP_M NBIAS PBIAS PD CLK LP LM RP RM AVDD AVSS
VLM LM AVSS 0.5
VLP LP LM {clamp_l}
VRM RM AVSS 0.5
VRP RP RM {clamp_r}
.ends clamp_core

* CLAMPED OUTPUT
* OUT is high while INP is above INM and PD is low, and follows through a
* conductance of (INP - INM) mS onto 1 pF, so it crosses VDD/2 at
* ln(2) ns / (INP - INM) after PD does.
.subckt output_stage INP INM PD OUT AVDD AVSS
BX X AVSS V = (v(INP) > v(INM)) * (v(PD) < v(AVDD)/2) * v(AVDD)
BG X OUT I = (v(X) - v(OUT)) * abs(v(INP) - v(INM)) * 1m
C OUT AVSS 1p
.ends output_stage
