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
* Every segment is built from one resistor unit, 34 in parallel at each end and
* 15 in series between, so the taps sit at exactly VREF/512 whatever the sheet
* resistance and the head resistance do.
* The offset pairs' gates move their tap by their own drain swing after PD
* falls, at about 0.2 uA for tens of ns at ff, 85 C. The end segments are
* 34 units wide, which keeps that error within 1 % of LSB/2 by 20 ns at a
* string current of 14.6 uA.
XRN0 OFFN_P OFFN_M AVSS sky130_fd_pr__res_high_po_0p69 l=13.2 ; 6.8 kOhm unit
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
XRN17 OFFN_P OFFN_M AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRN18 OFFN_P OFFN_M AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRN19 OFFN_P OFFN_M AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRN20 OFFN_P OFFN_M AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRN21 OFFN_P OFFN_M AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRN22 OFFN_P OFFN_M AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRN23 OFFN_P OFFN_M AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRN24 OFFN_P OFFN_M AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRN25 OFFN_P OFFN_M AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRN26 OFFN_P OFFN_M AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRN27 OFFN_P OFFN_M AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRN28 OFFN_P OFFN_M AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRN29 OFFN_P OFFN_M AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRN30 OFFN_P OFFN_M AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRN31 OFFN_P OFFN_M AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRN32 OFFN_P OFFN_M AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRN33 OFFN_P OFFN_M AVSS sky130_fd_pr__res_high_po_0p69 l=13.2

* MIDDLE OF THE STRING
XRM15 OFFN_M MID14 AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRM14 MID14 MID13 AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRM13 MID13 MID12 AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRM12 MID12 MID11 AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRM11 MID11 MID10 AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRM10 MID10 MID9 AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRM9 MID9 MID8 AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRM8 MID8 MID7 AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRM7 MID7 MID6 AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRM6 MID6 MID5 AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRM5 MID5 SWITCH_TOP AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
* The switch sits 4 units above OFFP_P, near 0.4 V, where the gate overdrive
* holds at ss_cold. Its resistance shifts LSB/2 by about 0.15 %.
XSW SWITCH_TOP ENABLE MID4 AVSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; twice the width for the shorter string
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
XRP17 OFFP_P OFFP_M AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRP18 OFFP_P OFFP_M AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRP19 OFFP_P OFFP_M AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRP20 OFFP_P OFFP_M AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRP21 OFFP_P OFFP_M AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRP22 OFFP_P OFFP_M AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRP23 OFFP_P OFFP_M AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRP24 OFFP_P OFFP_M AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRP25 OFFP_P OFFP_M AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRP26 OFFP_P OFFP_M AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRP27 OFFP_P OFFP_M AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRP28 OFFP_P OFFP_M AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRP29 OFFP_P OFFP_M AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRP30 OFFP_P OFFP_M AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRP31 OFFP_P OFFP_M AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRP32 OFFP_P OFFP_M AVSS sky130_fd_pr__res_high_po_0p69 l=13.2
XRP33 OFFP_P OFFP_M AVSS sky130_fd_pr__res_high_po_0p69 l=13.2

* WIRE LOADS
CWN OFFN_M AVSS 10f
CWP OFFP_P AVSS 10f
CWE ENABLE AVSS 3f
.ends offset_divider
