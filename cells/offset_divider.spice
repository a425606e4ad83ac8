.subckt offset_divider VREF PD OFFN_P OFFN_M OFFP_P OFFP_M AVDD AVSS

* SWITCH DRIVE
XIP ENABLE PD AVDD AVDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; L of 0.5, off in power-down
XIN ENABLE PD AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* TAP WIRES
RWN VREF OFFN_P sky130_fd_pr__res_generic_m1 w=1 l=10
RWP OFFP_M AVSS sky130_fd_pr__res_generic_m1 w=1 l=10

* TOP END SEGMENT
* The repeated unit rows of the string were first typed out by a short script,
* which is not kept, and are maintained by hand.
* Every segment is built from one resistor unit, 17 in parallel at each end and
* 30 in series between, so the taps sit at exactly VREF/512 whatever the sheet
* resistance and the head resistance do.
XRN0 OFFN_P OFFN_M AVSS sky130_fd_pr__res_high_po_0p69 l=13.2 ; 6.8 kOhm unit, 7.4 uA in the string
XRN1 OFFN_P OFFN_M AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRN2 OFFN_P OFFN_M AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRN3 OFFN_P OFFN_M AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRN4 OFFN_P OFFN_M AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRN5 OFFN_P OFFN_M AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRN6 OFFN_P OFFN_M AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRN7 OFFN_P OFFN_M AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRN8 OFFN_P OFFN_M AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRN9 OFFN_P OFFN_M AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRN10 OFFN_P OFFN_M AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRN11 OFFN_P OFFN_M AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRN12 OFFN_P OFFN_M AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRN13 OFFN_P OFFN_M AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRN14 OFFN_P OFFN_M AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRN15 OFFN_P OFFN_M AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRN16 OFFN_P OFFN_M AVSS sky130_fd_pr__res_high_po_0p69 l=13.2

* MIDDLE OF THE STRING
XRM30 OFFN_M MID29 AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRM29 MID29 MID28 AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRM28 MID28 MID27 AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRM27 MID27 MID26 AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRM26 MID26 MID25 AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRM25 MID25 MID24 AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRM24 MID24 MID23 AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRM23 MID23 MID22 AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRM22 MID22 MID21 AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRM21 MID21 MID20 AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRM20 MID20 MID19 AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRM19 MID19 MID18 AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRM18 MID18 MID17 AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRM17 MID17 MID16 AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRM16 MID16 MID15 AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRM15 MID15 MID14 AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRM14 MID14 MID13 AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRM13 MID13 MID12 AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRM12 MID12 MID11 AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRM11 MID11 MID10 AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRM10 MID10 MID9 AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRM9 MID9 SWITCH_TOP AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
* The switch sits 8 units above OFFP_P, near 0.4 V, where the gate overdrive
* holds at ss_cold. Its resistance shifts LSB/2 by about 0.15 %.
XSW SWITCH_TOP ENABLE MID8 AVSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; small drain, fast wake-up
XRM8 MID8 MID7 AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRM7 MID7 MID6 AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRM6 MID6 MID5 AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRM5 MID5 MID4 AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRM4 MID4 MID3 AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRM3 MID3 MID2 AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRM2 MID2 MID1 AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRM1 MID1 OFFP_P AVSS sky130_fd_pr__res_high_po_0p69 l=13.2

* BOTTOM END SEGMENT
XRP0 OFFP_P OFFP_M AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRP1 OFFP_P OFFP_M AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRP2 OFFP_P OFFP_M AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRP3 OFFP_P OFFP_M AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRP4 OFFP_P OFFP_M AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRP5 OFFP_P OFFP_M AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRP6 OFFP_P OFFP_M AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRP7 OFFP_P OFFP_M AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRP8 OFFP_P OFFP_M AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRP9 OFFP_P OFFP_M AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRP10 OFFP_P OFFP_M AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRP11 OFFP_P OFFP_M AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRP12 OFFP_P OFFP_M AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRP13 OFFP_P OFFP_M AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRP14 OFFP_P OFFP_M AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRP15 OFFP_P OFFP_M AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRP16 OFFP_P OFFP_M AVSS sky130_fd_pr__res_high_po_0p69 l=13.2

* WIRE LOADS
CWN OFFN_M AVSS 10f
CWP OFFP_P AVSS 10f
CWE ENABLE AVSS 3f
.ends offset_divider
