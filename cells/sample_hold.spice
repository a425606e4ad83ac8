.subckt sample_hold VIN SAMPLE VHOLD AVDD AVSS

* GATE DRIVERS
* L of 0.5 throughout: at L = 0.15 the off devices leak about 190 nA at ff_hot.
* One chain, so that in hold the nfet switch turns off first, then the pfet
* switch, then the pfet dummy and last the nfet dummy. Each device acts alone,
* which keeps the pedestal flat over level and supply. With both switches
* turning off together the pedestal rose to 0.25 LSB at 1 V on ff_hot.
* XI2N is narrow on purpose. The slow fall of GATE_N lets more of the nfet
* channel charge leave through the source, which narrows the spread of the
* pedestal over level, process and temperature by about a fifth.
XI1P SAMPLE_N SAMPLE AVDD AVDD sky130_fd_pr__pfet_01v8 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XI1N SAMPLE_N SAMPLE AVSS AVSS sky130_fd_pr__nfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XI2P GATE_N SAMPLE_N AVDD AVDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XI2N GATE_N SAMPLE_N AVSS AVSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; slow turn-off edge
XI3P SAMPLE_B GATE_N AVDD AVDD sky130_fd_pr__pfet_01v8 W=12 L=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XI3N SAMPLE_B GATE_N AVSS AVSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XI4P DUMMY_P SAMPLE_B AVDD AVDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XI4N DUMMY_P SAMPLE_B AVSS AVSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI5P DUMMY_N DUMMY_P AVDD AVDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XI5N DUMMY_N DUMMY_P AVSS AVSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SWITCH
* Low-threshold devices, because standard ones leave a dead band from 0.8 to
* 1.05 V at ss_cold (1.62 V). In hold the pfet's gate is only 0.12 V above a
* held 1.5 V at 1.62 V. At L of 0.35 it leaked 78 nA there at ff, 85 C, so it
* has L of 0.7 (1.9 nA at W = 18). The longer pfet is weak near 0.9 V at
* ss_cold, where the nfet carries much of the acquisition.
XSN VIN GATE_N VHOLD AVSS sky130_fd_pr__nfet_01v8_lvt W=9 L=0.35 ad=2.61 as=2.61 pd=18.58 ps=18.58 ; pedestal against acquisition
XSP VIN SAMPLE_B VHOLD AVDD sky130_fd_pr__pfet_01v8_lvt W=18 L=0.7 ad=5.22 as=5.22 pd=36.58 ps=36.58

* DUMMIES
* The nfet dummy is 0.79 of its switch and the pfet dummy 0.715, because the
* hold side takes more than half of the channel charge with the 1 kOhm source.
XDN VHOLD DUMMY_N VHOLD AVSS sky130_fd_pr__nfet_01v8_lvt W=7.11 L=0.35 ad=2.06 as=2.06 pd=14.8 ps=14.8
XDP VHOLD DUMMY_P VHOLD AVDD sky130_fd_pr__pfet_01v8_lvt W=12.87 L=0.7 ad=3.73 as=3.73 pd=26.32 ps=26.32

* PEDESTAL TRIM
* The drawn comparator kicks the held input up by 0.1 to 0.2 LSB when the DAC
* steps before a decision. DUMMY_P falls after both switches are off, and these
* two finger capacitors (about 0.8 fF each) take 0.12 LSB back at every level.
XCT1 VHOLD DUMMY_P AVSS sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
XCT2 VHOLD DUMMY_P AVSS sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield

* HOLD CAPACITOR
XCH VHOLD AVSS sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6 ; 4.0 pF

* WIRE LOADS
CW1 VHOLD AVSS 10f
CW2 VIN AVSS 10f
CW3 GATE_N AVSS 5f
CW4 SAMPLE_B AVSS 5f
CW5 DUMMY_N AVSS 3f
CW6 DUMMY_P AVSS 3f
CW7 SAMPLE_N AVSS 3f
.ends sample_hold
