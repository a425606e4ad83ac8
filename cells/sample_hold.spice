.subckt sample_hold VIN SAMPLE VHOLD AVDD AVSS

* GATE DRIVERS
* L of 0.5 throughout: at L = 0.15 the off devices leak about 190 nA at ff_hot.
* DUMMY_N comes from a third inverter so that the dummies turn on only after
* the switch is off, which is when they must take up its channel charge.
XI1P SAMPLE_B SAMPLE AVDD AVDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI1N SAMPLE_B SAMPLE AVSS AVSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2P GATE_N SAMPLE_B AVDD AVDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; drives XSN and XDP
XI2N GATE_N SAMPLE_B AVSS AVSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI3P DUMMY_N GATE_N AVDD AVDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI3N DUMMY_N GATE_N AVSS AVSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SWITCH
* Low-threshold devices, because standard ones leave a dead band from 0.8 to
* 1.05 V at ss_cold (1.62 V). L of 0.35 keeps their off leakage in hold low.
XSN VIN GATE_N VHOLD AVSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; pedestal against acquisition
XSP VIN SAMPLE_B VHOLD AVDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; twice XSN for the weaker pfet

* DUMMIES
* The dummies are 0.7 of the switch instead of half, because the hold side takes
* more than half of the channel charge with the 1 kOhm source.
XDN VHOLD DUMMY_N VHOLD AVSS sky130_fd_pr__nfet_01v8_lvt W=2.8 L=0.35 ad=0.81 as=0.81 pd=6.18 ps=6.18
XDP VHOLD GATE_N VHOLD AVDD sky130_fd_pr__pfet_01v8_lvt W=5.6 L=0.35 ad=1.62 as=1.62 pd=11.78 ps=11.78

* HOLD CAPACITOR
XCH VHOLD AVSS sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6 ; 4.0 pF

* WIRE LOADS
CW1 VHOLD AVSS 10f
CW2 VIN AVSS 10f
CW3 GATE_N AVSS 5f
CW4 SAMPLE_B AVSS 5f
CW5 DUMMY_N AVSS 3f
.ends sample_hold
