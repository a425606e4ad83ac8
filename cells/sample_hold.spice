.subckt sample_hold VIN SAMPLE VHOLD AVDD AVSS

* GATE DRIVERS
* DUMMY_N comes from a third inverter so that the dummies turn on only after
* the switch is off, which is when they must take up its channel charge.
XI1P SAMPLE_B SAMPLE AVDD AVDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI1N SAMPLE_B SAMPLE AVSS AVSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2P GATE_N SAMPLE_B AVDD AVDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; drives XSN and XDP
XI2N GATE_N SAMPLE_B AVSS AVSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI3P DUMMY_N GATE_N AVDD AVDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI3N DUMMY_N GATE_N AVSS AVSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SWITCH
* Note that at ss_cold (1.62 V) neither device conducts well between about 0.8
* and 1.05 V, so inputs there are not acquired in one clock.
XSN VIN GATE_N VHOLD AVSS sky130_fd_pr__nfet_01v8 W=7 L=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; largest that keeps the ff_hot pedestal in budget
XSP VIN SAMPLE_B VHOLD AVDD sky130_fd_pr__pfet_01v8 W=14 L=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 ; twice XSN for the weaker pfet

* DUMMIES
* The dummies are 0.7 of the switch instead of half, because the hold side takes
* more than half of the channel charge with the 1 kOhm source.
XDN VHOLD DUMMY_N VHOLD AVSS sky130_fd_pr__nfet_01v8 W=4.9 L=0.15 ad=1.421 as=1.421 pd=10.38 ps=10.38
XDP VHOLD GATE_N VHOLD AVDD sky130_fd_pr__pfet_01v8 W=9.8 L=0.15 ad=2.842 as=2.842 pd=20.18 ps=20.18

* HOLD CAPACITOR
XCH VHOLD AVSS sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6 ; 4.0 pF

* WIRE LOADS
CW1 VHOLD AVSS 10f
CW2 VIN AVSS 10f
CW3 GATE_N AVSS 5f
CW4 SAMPLE_B AVSS 5f
CW5 DUMMY_N AVSS 3f
.ends sample_hold
