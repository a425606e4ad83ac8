.subckt output_stage INP INM PD OUT AVDD AVSS

* A Bazes stage puts its n and p pairs in series, so its current is set by the
* weaker pair, and the n pair barely conducts at the 0.45 V end of the latch
* range. Each pair here has its own tail and diode loads instead, and four
* mirror outputs are summed at B, so B swings rail to rail over 0.45 to 0.85 V.
* The tails are long devices driven straight from PD and PDB, which sets their
* current without a bias input and makes them the power-down switches.

* PD INVERTER
XIP PDB PD AVDD AVDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; L=0.5, a 0.15 pfet leaks tens of nA at ff_hot
XIN PDB PD AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.42 L=3 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; L=3 holds OUT for 1.5 ns after PD rises at ff, -40 C, so the control blocks its decision first

* P INPUT PAIR
XTP TP PD AVDD AVDD sky130_fd_pr__pfet_01v8 W=0.42 L=3.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; about 3 uA at tt, sets the speed at ss_cold
XP1 DA INP TP AVDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; a few fF of input load
XP2 DB INM TP AVDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* N INPUT PAIR
XTN TN PDB AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; about 1.5 uA, longer fails the ss model check
XN1 DC INP TN AVSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN2 DD INM TN AVSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* DIODE LOADS
XDA DA DA AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; short, for low node capacitance
XDB DB DB AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDC DC DC AVDD AVDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XDD DD DD AVDD AVDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26

* TURNAROUNDS
XMB DE DB AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDE DE DE AVDD AVDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMD DF DD AVDD AVDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XDF DF DF AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SUMMING NODE
XM1 B DA AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM4 B DF AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM2 B DC AVDD AVDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM3 B DE AVDD AVDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26

* POWER-DOWN CLAMPS
* These hold every mirror that could bridge AVDD and AVSS off. B is left
* floating, and the NAND below keeps OUT low whatever its level.
XKA DA PD AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKB DB PD AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKF DF PD AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKD DD PDB AVDD AVDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* OUTPUT GATES
XGP1 C B AVDD AVDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGP2 C PDB AVDD AVDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGN1 C B GS AVSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGN2 GS PDB AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XOP OUT C AVDD AVDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; off in power-down, L=0.35 for leakage
XON OUT C AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* WIRE LOADS
CW1 DA AVSS 2f
CW2 DB AVSS 2f
CW3 DC AVSS 2f
CW4 DD AVSS 2f
CW5 DE AVSS 2f
CW6 DF AVSS 2f
CW7 B AVSS 2f
CW8 C AVSS 1f
CW9 TP AVSS 1f
CW10 TN AVSS 1f
.ends output_stage
