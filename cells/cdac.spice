.subckt cdac B7 B6 B5 B4 B3 B2 B1 B0 DAC_RST VDAC VREF AVDD AVSS

* ENABLE DELAY
* The bottom plates wait for ENABLE, three long inverters behind DAC_RST, so
* that both top plates are released before any plate moves. The delay is about
* 4.0 ns at tt and 6.1 ns at ss_cold.
XD1P DELAY1 DAC_RST AVDD AVDD sky130_fd_pr__pfet_01v8 W=0.84 L=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD1N DELAY1 DAC_RST AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; L=1 sets about 1 ns a stage
XD2P DELAY2 DELAY1 AVDD AVDD sky130_fd_pr__pfet_01v8 W=0.84 L=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD2N DELAY2 DELAY1 AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD3P ENABLE DELAY2 AVDD AVDD sky130_fd_pr__pfet_01v8 W=0.84 L=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD3N ENABLE DELAY2 AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; drives 16 gate inputs

* TOP-PLATE RESET
XRM VDAC DAC_RST AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRL LSB_TOP DAC_RST AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, keeps Cp_L and injection small

* BOTTOM-PLATE DRIVERS
* Each plate follows Bi AND ENABLE, switching between VREF and AVSS.
* The plate pfets see VREF at their source with the gate only 0.12 V above it
* at 1.62 V, so they have L of 0.25. At L of 0.15 they drew 80 nA from VREF in
* power-down at ff, 85 C and 1.62 V, and 1.5 times the width keeps the settling.
* At code 128 the falling bits 6 to 0 push plate 7 about 0.6 V below AVSS, and
* its pfet slews it up from there, so XP7 is a third wider than the scaling.
XG7PA GATE7 B7 AVDD AVDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XG7PB GATE7 ENABLE AVDD AVDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XG7NA GATE7 B7 STACK7 AVSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XG7NB STACK7 ENABLE AVSS AVSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP7 PLATE7 GATE7 VREF AVDD sky130_fd_pr__pfet_01v8 W=64 L=0.25 ad=18.56 as=18.56 pd=128.58 ps=128.58 ; 0.1 LSB in 10 ns at ss_cold
XN7 PLATE7 GATE7 AVSS AVSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XG6PA GATE6 B6 AVDD AVDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG6PB GATE6 ENABLE AVDD AVDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG6NA GATE6 B6 STACK6 AVSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG6NB STACK6 ENABLE AVSS AVSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP6 PLATE6 GATE6 VREF AVDD sky130_fd_pr__pfet_01v8 W=24 L=0.25 ad=6.96 as=6.96 pd=48.58 ps=48.58
XN6 PLATE6 GATE6 AVSS AVSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XG5PA GATE5 B5 AVDD AVDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG5PB GATE5 ENABLE AVDD AVDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG5NA GATE5 B5 STACK5 AVSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG5NB STACK5 ENABLE AVSS AVSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP5 PLATE5 GATE5 VREF AVDD sky130_fd_pr__pfet_01v8 W=12 L=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58
XN5 PLATE5 GATE5 AVSS AVSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XG4PA GATE4 B4 AVDD AVDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG4PB GATE4 ENABLE AVDD AVDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG4NA GATE4 B4 STACK4 AVSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG4NB STACK4 ENABLE AVSS AVSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP4 PLATE4 GATE4 VREF AVDD sky130_fd_pr__pfet_01v8 W=6 L=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
XN4 PLATE4 GATE4 AVSS AVSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG3PA GATE3 B3 AVDD AVDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG3PB GATE3 ENABLE AVDD AVDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG3NA GATE3 B3 STACK3 AVSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG3NB STACK3 ENABLE AVSS AVSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP3 PLATE3 GATE3 VREF AVDD sky130_fd_pr__pfet_01v8 W=12 L=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; LSB half, weight divided by 16
XN3 PLATE3 GATE3 AVSS AVSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XG2PA GATE2 B2 AVDD AVDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG2PB GATE2 ENABLE AVDD AVDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG2NA GATE2 B2 STACK2 AVSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG2NB STACK2 ENABLE AVSS AVSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2 PLATE2 GATE2 VREF AVDD sky130_fd_pr__pfet_01v8 W=6 L=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
XN2 PLATE2 GATE2 AVSS AVSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG1PA GATE1 B1 AVDD AVDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG1PB GATE1 ENABLE AVDD AVDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG1NA GATE1 B1 STACK1 AVSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG1NB STACK1 ENABLE AVSS AVSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1 PLATE1 GATE1 VREF AVDD sky130_fd_pr__pfet_01v8 W=3 L=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
XN1 PLATE1 GATE1 AVSS AVSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG0PA GATE0 B0 AVDD AVDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG0PB GATE0 ENABLE AVDD AVDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG0NA GATE0 B0 STACK0 AVSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG0NB STACK0 ENABLE AVSS AVSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP0 PLATE0 GATE0 VREF AVDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN0 PLATE0 GATE0 AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* MSB ARRAY
* The repeated unit rows of both arrays were first typed out by a short script,
* which is not kept, and are maintained by hand.
* The unit is 810 fF because the bridge and the termination can absorb at most
* Cu/16 of load on VDAC, and the comparator with its wiring puts 31 to 48 fF
* there. The MIM density also moves by about 12 % between the corners while the
* comparator's gates do not, so the unit must leave room for both spreads.
XC7_0 VDAC PLATE7 sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; unit Cu, 810 fF
XC7_1 VDAC PLATE7 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC7_2 VDAC PLATE7 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC7_3 VDAC PLATE7 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC7_4 VDAC PLATE7 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC7_5 VDAC PLATE7 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC7_6 VDAC PLATE7 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC7_7 VDAC PLATE7 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC6_0 VDAC PLATE6 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC6_1 VDAC PLATE6 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC6_2 VDAC PLATE6 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC6_3 VDAC PLATE6 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC5_0 VDAC PLATE5 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC5_1 VDAC PLATE5 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC4_0 VDAC PLATE4 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* LSB ARRAY
XC3_0 LSB_TOP PLATE3 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC3_1 LSB_TOP PLATE3 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC3_2 LSB_TOP PLATE3 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC3_3 LSB_TOP PLATE3 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC3_4 LSB_TOP PLATE3 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC3_5 LSB_TOP PLATE3 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC3_6 LSB_TOP PLATE3 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC3_7 LSB_TOP PLATE3 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC2_0 LSB_TOP PLATE2 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC2_1 LSB_TOP PLATE2 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC2_2 LSB_TOP PLATE2 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC2_3 LSB_TOP PLATE2 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC1_0 LSB_TOP PLATE1 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC1_1 LSB_TOP PLATE1 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC0_0 LSB_TOP PLATE0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* BRIDGE AND TERMINATION
* Exact weights need a bridge of (16/15)(Cu - Cp) and an LSB termination of
* Cu - 16 Cp - Cp_L, where Cp is the load on VDAC. They are trimmed for a Cp of
* 43 fF, which centres the full-scale error between the comparator schematic
* (about 31 fF with CWM) at the high MIM corner and the drawn comparator (about
* 48 fF) at the low one. Every fF away from 43 fF costs about 0.02 LSB.
XCB VDAC LSB_TOP sky130_fd_pr__cap_mim_m3_1 w=20.11 l=20.11 ; 822 fF
XCT LSB_TOP AVSS sky130_fd_pr__cap_mim_m3_1 w=7.26 l=7.26 ; 110 fF

* WIRE LOADS
* Top-plate wires scale with the unit's side and plate wires with its area.
CWM VDAC AVSS 9f
CWL LSB_TOP AVSS 11f
CWB LSB_TOP AVSS 10f ; bridge bottom plate
CWP0 PLATE0 AVSS 14f
CWP1 PLATE1 AVSS 28f
CWP2 PLATE2 AVSS 57f
CWP3 PLATE3 AVSS 114f
CWP4 PLATE4 AVSS 14f
CWP5 PLATE5 AVSS 28f
CWP6 PLATE6 AVSS 57f
CWP7 PLATE7 AVSS 114f
CWE ENABLE AVSS 20f
.ends cdac
