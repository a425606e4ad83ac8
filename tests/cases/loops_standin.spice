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

.subckt two_pole_loop G AVDD gain=100 pole1=1meg pole2=100meg
RLOOP G SENSE 0.25
XBODY G SENSE AVDD loop_body gain={gain} pole1={pole1} pole2={pole2}
.ends two_pole_loop

.subckt shared_pole_loop G AVDD gain=100 pole1=1meg pole2=100meg
RLOOP G SENSE 0.25
XBODY G SENSE AVDD shared_loop_body gain={gain} pole1={pole1} pole2={pole2}
.ends shared_pole_loop

* CORE WITH MIRROR LOOPS
* Every loop has its own second pole, so each printed margin names its loop.
* Neighbours alternate between high and low margins so that a value carried
* over from the previous loop shows. The n1a and p1b loops have equal
* capacitance on both sides of the strip.
.subckt window_core VDAC VHOLD OFFN_P OFFN_M OFFP_P OFFP_M NBIAS PBIAS PD CLK LP LM RP RM AVDD AVSS
XLATCH VDAC VHOLD LP LM RP RM AVDD AVSS ideal_latches
xin1a gn1a AVDD shared_pole_loop pole2=100meg
xin1b gn1b AVDD two_pole_loop pole2=20meg
xin2a gn2a AVDD two_pole_loop pole2=300meg
xin2b gn2b AVDD two_pole_loop gain=0.5 ; never reaches 0 dB
xip1a gp1a AVDD two_pole_loop pole2=200meg
xip1b gp1b AVDD shared_pole_loop pole2=40meg
xip2a gp2a AVDD two_pole_loop pole2=150meg
xip2b gp2b AVDD two_pole_loop pole2=25meg
.ends window_core
