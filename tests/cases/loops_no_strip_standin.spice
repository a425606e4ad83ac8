* LOOP BODY
* T = gain / ((1 + s/pole1) (1 + s/pole2)) from SENSE to G. AVDD disturbs G,
* and 1 pF on SENSE stands for the input device's gate, so the bench sees the
* loop only through the strip that it opens.
.subckt loop_body G SENSE AVDD gain=100 pole1=1meg pole2=100meg
CG SENSE 0 1p
G1 0 N1 SENSE 0 1m
R1 N1 0 1k
C1 N1 0 {1/(6.283185307179586e3*pole1)}
G2 0 N2 N1 0 1m
R2 N2 0 1k
C2 N2 0 {1/(6.283185307179586e3*pole2)}
E1 G DIST N2 0 {-gain}
E2 DIST 0 AVDD 0 0.1
.ends loop_body

* LOOP BODY WITH A LOADED OUTPUT
* The same loop as the regulated mirrors make it: the amplifier drives G
* through ROUT, and G carries as much capacitance as the gate on SENSE. With
* the strip closed both capacitors load ROUT, so the second pole is
* 1/(2 pi ROUT (CG + CS)) and T is again gain/((1 + s/pole1) (1 + s/pole2)).
* A series source alone at the strip reads this loop 19 to 22 degrees high.
.subckt shared_loop_body G SENSE AVDD gain=100 pole1=1meg pole2=100meg
CS SENSE 0 1p
G1 0 N1 SENSE 0 1m
R1 N1 0 1k
C1 N1 0 {1/(6.283185307179586e3*pole1)}
GOUT G 0 N1 0 {gain*6.283185307179586*pole2*2e-12}
ROUT G 0 {1/(6.283185307179586*pole2*2e-12)}
CG G 0 1p
.ends shared_loop_body

* FLAT CORE
* As an extracted netlist gives it: one subcircuit, devices renumbered, the
* strips found only by their nets, one of them written the other way round. The
* strip of the p2a loop is missing.
.subckt window_core VDAC VHOLD OFFN_P OFFN_M OFFP_P OFFP_M NBIAS PBIAS PD CLK LP LM RP RM AVDD AVSS
XLATCH VDAC VHOLD LP LM RP RM AVDD AVSS ideal_latches
R7 gn1a xin1a_sense 0.25
R3 gn1b xin1b_sense 0.25
R12 xin2a_sense gn2a 0.25
R0 gn2b xin2b_sense 0.25
R9 gp1a xip1a_sense 0.25
R21 gp1b xip1b_sense 0.25
R14 gp2b xip2b_sense 0.25
X1 gn1a xin1a_sense AVDD shared_loop_body pole2=100meg
X2 gn1b xin1b_sense AVDD loop_body pole2=20meg
X3 gn2a xin2a_sense AVDD loop_body pole2=300meg
X4 gn2b xin2b_sense AVDD loop_body gain=0.5
X5 gp1a xip1a_sense AVDD loop_body pole2=200meg
X6 gp1b xip1b_sense AVDD shared_loop_body pole2=40meg
X7 gp2a gp2a AVDD loop_body pole2=150meg
X8 gp2b xip2b_sense AVDD loop_body pole2=25meg
.ends window_core
