.subckt bias PD NBIAS PBIAS AVDD AVSS

* PD INVERTER
XIP PDB PD AVDD AVDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; L=0.5, a 0.15 pfet leaks 37 nA at ff_hot
XIN PDB PD AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* CONSTANT-GM CORE
* Low-threshold mirror pfets leave headroom for XMN1 at ss_cold, where a
* standard pfet diode at this density needs 1.37 V of the 1.62 V supply.
XSC VC PD AVDD AVDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; cuts the lvt leakage path in power-down
XMP1 PBL PBL VC AVDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2.5 uA
XMP2 NBIAS PBL VC AVDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1 PBL NBIAS NS AVSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; K = 4
XR NS AVSS AVSS sky130_fd_pr__res_high_po_0p35 l=40 ; about 40 kOhm
XMN2 NBIAS NBIAS AVSS AVSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; half of the W2/L2 5 uA diode

* START-UP
* XCK kicks SU high on the PD edge so that the core starts without waiting for
* the weak pull-up. XSW2 stays on once NBIAS is up, since its gate is still 1
* to 1.4 V below AVDD, but XSD then sinks far more than XSW2 gives and holds SU
* within a few tens of mV of AVSS, so XMS is off with VGS near -NBIAS.
XSW1 SA PD AVDD AVDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSW2 SU NBIAS SA AVDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak pull-up, weaker as NBIAS rises
XSD SU NBIAS AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak, holds SU up until NBIAS nears its final value at ss_cold
XSP SU PD AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS PBL SU NBIAS AVSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCK PDB SU sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; 50 fF, lifts SU past 1.2 V at ss_cold

* WAKE-UP KICKS
* NBIAS carries about 0.4 pF of comparator gates, and at ss_cold the core sat
* near a fifth of its current for over 100 ns while SU held PBL to NBIAS. XKN
* lifts NBIAS close to its final level on the PD edge, and XKR drops PBR, so
* the PBIAS buffer, whose tail and pull-up hang on PBR, starts at once. XKY
* turns XPD on for the first slew. Each lands high or low where its node's own
* diode or loop takes the error out quickly.
XKN PDB NBIAS sky130_fd_pr__cap_mim_m3_1 w=13 l=13 ; 340 fF
XKR PD PBR sky130_fd_pr__cap_mim_m3_1 w=12 l=12 ; 290 fF
XKY PDB Y sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; 18 fF

* WAKE-UP BOOST
* The comparator's regulating amplifiers take their bias from NBIAS and PBIAS
* and slew their mirror gates at 1 to 3 uA, which took over 500 ns at ss_cold.
* For about 15 ns after PD falls, XBN and XBP drive both lines hard, and the
* lines' own diodes and buffer take them back before the first decision.
XDR PDB PDL AVSS sky130_fd_pr__res_high_po_0p35 l=500 ; about 460 kOhm
XDC PDL AVSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; 32 fF, a longer boost overshoots at ff, 85 C with high passives
XLIP PDLB PDL AVDD AVDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XLIN PDLB PDL AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XWNA WAKEB PDB WS AVSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; NAND of PDB and PDLB
XWNB WS PDLB AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XWPA WAKEB PDB AVDD AVDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XWPB WAKEB PDLB AVDD AVDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XWIP WAKE WAKEB AVDD AVDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XWIN WAKE WAKEB AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBN NBIAS WAKEB AVDD AVDD sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; about 40 uA at ss_cold
XBP PBIAS WAKE AVSS AVSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* PBIAS REFERENCE
XRS PBR NBIAS AVSS AVSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 2.5 uA
XRD PBR PBR AVDD AVDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; half of the W4/L2 5 uA diode

* PBIAS BUFFER
* The lvt pair compares PBIAS with PBR. Y drives the pull-down XPD, and the
* resistor under XDY lets Y rise far above its quiescent level, so XPD sinks
* well over 100 uA while PBIAS slews down from AVDD after power-down.
XMT T PBR AVDD AVDD sky130_fd_pr__pfet_01v8 W=1.2 L=2 ad=0.35 as=0.35 pd=2.98 ps=2.98 ; 1.5 uA tail
XMA DA PBIAS T AVDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB DB PBR T AVDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDA DA DA AVSS AVSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDB DB DB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; keeps the pair's drains equal
XBL DA PBR AVDD AVDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; keeps DA near threshold while side A is off
XMY Y DA AVSS AVSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRF Y PBR AVDD AVDD sky130_fd_pr__pfet_01v8 W=0.84 L=2 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; half the tail plus the Y diode current
XDY Y Y YS AVSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRY YS AVSS AVSS sky130_fd_pr__res_high_po_0p35 l=250 ; about 230 kOhm
XPD PBIAS Y AVSS AVSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PBIAS slews down fast and undershoots, and XPU alone needs hundreds of ns
* to pull it back. XUP pulls it up while the pair is well off balance the
* other way. Near balance XZL outweighs XMZ, so Z stays high and XUP is off.
XMZ Z DA AVSS AVSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; half of XMY
XZL Z PBR AVDD AVDD sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; half of XRF
XUP PBIAS Z AVDD AVDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPU PBIAS PBR AVDD AVDD sky130_fd_pr__pfet_01v8 W=0.9 L=2 ad=0.26 as=0.26 pd=2.38 ps=2.38 ; 1.1 uA pull-up

* POWER-DOWN CLAMPS
XPN NBIAS PD AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPL PBL PDB AVDD AVDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPR PBR PDB AVDD AVDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPP PBIAS PDB AVDD AVDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPY Y PD AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* WIRE LOADS
CW1 PBL AVSS 5f
CW2 PBR AVSS 10f
CW3 T AVSS 5f
CW4 DA AVSS 5f
CW5 Y AVSS 5f
CW6 SU AVSS 2f
CW7 Z AVSS 2f
CW8 WAKEB AVSS 2f
CW9 PDLB AVSS 2f
.ends bias
