.subckt window_core VDAC VHOLD OFFN_P OFFN_M OFFP_P OFFP_M NBIAS PBIAS PD CLK LP LM RP RM AVDD AVSS

* REGULATED MIRROR INPUTS
* Flipped voltage followers. XC holds the pair's drain D one Vgs from VC and
* steers the amplifier current into G, so the single input device XM carries
* the pair current plus that bias. The bias is subtracted only at the tails,
* and the latches take it as common current. RLOOP is a short metal-1 strip
* where the stability bench breaks the loop.
.subckt input_n_fast D G VC PBIAS PD AVDD AVSS
XM D SENSE AVSS AVSS sky130_fd_pr__nfet_01v8 W=6 L=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; gm/Id near 8
RLOOP G SENSE sky130_fd_pr__res_generic_m1 w=0.4 l=0.8
XC G VC D AVSS sky130_fd_pr__nfet_01v8_lvt W=6 L=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XB G PBIAS AVDD AVDD sky130_fd_pr__pfet_01v8 W=6 L=5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 3 uA, covers the slew of G
XK G PD AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends input_n_fast

.subckt input_n_slow D G VC PBIAS PD AVDD AVSS
XM D SENSE AVSS AVSS sky130_fd_pr__nfet_01v8 W=16 L=12 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; offset chain, large area
RLOOP G SENSE sky130_fd_pr__res_generic_m1 w=0.4 l=0.8
XC G VC D AVSS sky130_fd_pr__nfet_01v8_lvt W=6 L=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; replica's current density
XB G PBIAS AVDD AVDD sky130_fd_pr__pfet_01v8 W=6 L=5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 3 uA, 1 uA took 1 us to bring G up after PD
XK G PD AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends input_n_slow

.subckt input_p_fast D G VC NBIAS PDB AVDD AVSS
XM D SENSE AVDD AVDD sky130_fd_pr__pfet_01v8 W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; gm/Id near 8
RLOOP G SENSE sky130_fd_pr__res_generic_m1 w=0.4 l=0.8
XC G VC D AVDD sky130_fd_pr__pfet_01v8_lvt W=12 L=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XB G NBIAS AVSS AVSS sky130_fd_pr__nfet_01v8 W=3 L=5 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 3 uA, covers the slew of G
XK G PDB AVDD AVDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends input_p_fast

* VC is the replica's upper tap VCP2, so D sits one resistor drop below AVDD,
* where XM has its saturation voltage and the n2 pair gets the rest. At 1.62 V
* and 85 C the pair's source floats near 1.2 V at low common mode, and a pair
* in triode loads D with its channel and takes the loop's margin.
.subckt input_p_slow D G VC NBIAS PDB AVDD AVSS
XM D SENSE AVDD AVDD sky130_fd_pr__pfet_01v8 W=25 L=5 ad=7.25 as=7.25 pd=50.58 ps=50.58 ; offset chain, large area
RLOOP G SENSE sky130_fd_pr__res_generic_m1 w=0.4 l=0.8
XC G VC D AVDD sky130_fd_pr__pfet_01v8_lvt W=12 L=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; replica's current density, a wider XC lowers D
XB G NBIAS AVSS AVSS sky130_fd_pr__nfet_01v8 W=3 L=5 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 3 uA, less leaves the first decisions after PD wrong at ss_cold
XK G PDB AVDD AVDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends input_p_slow

* PD INVERTER
XIP PDB PD AVDD AVDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN PDB PD AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* FOLLOWER GATE REFERENCES
* Each is a replica of the followers' XC at their current density, standing on
* a resistor that carries the same current, so the n-type inputs hold the p-pair
* drains near 0.2 V and the p-type inputs hold the n1 drains 0.4 V below AVDD.
* The n2 inputs take VCP2, one XVPT drop above VCP, which holds the n2 drains
* one XVPR drop (about 0.26 V) below AVDD.
XVNB VCN PBIAS AVDD AVDD sky130_fd_pr__pfet_01v8 W=1.6 L=2 ad=0.464 as=0.464 pd=3.78 ps=3.78 ; 2 uA
XVND VCN VCN VNR AVSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XVNR VNR AVSS AVSS sky130_fd_pr__res_high_po_0p35 l=100 ; about 100 kOhm
XVPB VCP NBIAS AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.8 L=2 ad=0.232 as=0.232 pd=2.18 ps=2.18 ; 2 uA
XVPD VCP2 VCP2 VPR AVDD sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XVPR AVDD VPR AVSS sky130_fd_pr__res_high_po_0p35 l=130 ; about 130 kOhm, split between n2 XM at 1.4 V and the n2 pair at 0.1 V
XVPT VCP2 VCP AVSS sky130_fd_pr__res_high_po_0p35 l=70 ; with XVPR 200 kOhm for the n1 inputs

* N INPUT PAIR
XN1A DN1A VHOLD TN1 AVSS sky130_fd_pr__nfet_01v8_lvt W=7 L=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; W/L 20, 2.5 um2 on the DAC
XN1B DN1B VDAC TN1 AVSS sky130_fd_pr__nfet_01v8_lvt W=7 L=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
XTN1 TN1 NBIAS AVSS AVSS sky130_fd_pr__nfet_01v8 W=5.2 L=2 ad=1.508 as=1.508 pd=10.98 ps=10.98 ; 13 uA

* P INPUT PAIR
XP1A DP1A VHOLD TP1 AVDD sky130_fd_pr__pfet_01v8_lvt W=24 L=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; 8.4 um2 on the DAC
XP1B DP1B VDAC TP1 AVDD sky130_fd_pr__pfet_01v8_lvt W=24 L=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
XTP1 TP1 PBIAS AVDD AVDD sky130_fd_pr__pfet_01v8 W=10.4 L=2 ad=3.016 as=3.016 pd=21.38 ps=21.38 ; 13 uA

* N OFFSET PAIR
* W/L of n1 at 650 um2, four fingers each
XN2A_1 DN2A OFFN_P TN2 AVSS sky130_fd_pr__nfet_01v8_lvt W=28.5 L=5.7 ad=8.265 as=8.265 pd=57.58 ps=57.58
XN2A_2 DN2A OFFN_P TN2 AVSS sky130_fd_pr__nfet_01v8_lvt W=28.5 L=5.7 ad=8.265 as=8.265 pd=57.58 ps=57.58
XN2A_3 DN2A OFFN_P TN2 AVSS sky130_fd_pr__nfet_01v8_lvt W=28.5 L=5.7 ad=8.265 as=8.265 pd=57.58 ps=57.58
XN2A_4 DN2A OFFN_P TN2 AVSS sky130_fd_pr__nfet_01v8_lvt W=28.5 L=5.7 ad=8.265 as=8.265 pd=57.58 ps=57.58
XN2B_1 DN2B OFFN_M TN2 AVSS sky130_fd_pr__nfet_01v8_lvt W=28.5 L=5.7 ad=8.265 as=8.265 pd=57.58 ps=57.58
XN2B_2 DN2B OFFN_M TN2 AVSS sky130_fd_pr__nfet_01v8_lvt W=28.5 L=5.7 ad=8.265 as=8.265 pd=57.58 ps=57.58
XN2B_3 DN2B OFFN_M TN2 AVSS sky130_fd_pr__nfet_01v8_lvt W=28.5 L=5.7 ad=8.265 as=8.265 pd=57.58 ps=57.58
XN2B_4 DN2B OFFN_M TN2 AVSS sky130_fd_pr__nfet_01v8_lvt W=28.5 L=5.7 ad=8.265 as=8.265 pd=57.58 ps=57.58

* P OFFSET PAIR
* W/L of p1 at 2600 um2, eight fingers each
XP2A_1 DP2A OFFP_P TP2 AVDD sky130_fd_pr__pfet_01v8_lvt W=52.8 L=6.16 ad=15.31 as=15.31 pd=106.2 ps=106.2
XP2A_2 DP2A OFFP_P TP2 AVDD sky130_fd_pr__pfet_01v8_lvt W=52.8 L=6.16 ad=15.31 as=15.31 pd=106.2 ps=106.2
XP2A_3 DP2A OFFP_P TP2 AVDD sky130_fd_pr__pfet_01v8_lvt W=52.8 L=6.16 ad=15.31 as=15.31 pd=106.2 ps=106.2
XP2A_4 DP2A OFFP_P TP2 AVDD sky130_fd_pr__pfet_01v8_lvt W=52.8 L=6.16 ad=15.31 as=15.31 pd=106.2 ps=106.2
XP2A_5 DP2A OFFP_P TP2 AVDD sky130_fd_pr__pfet_01v8_lvt W=52.8 L=6.16 ad=15.31 as=15.31 pd=106.2 ps=106.2
XP2A_6 DP2A OFFP_P TP2 AVDD sky130_fd_pr__pfet_01v8_lvt W=52.8 L=6.16 ad=15.31 as=15.31 pd=106.2 ps=106.2
XP2A_7 DP2A OFFP_P TP2 AVDD sky130_fd_pr__pfet_01v8_lvt W=52.8 L=6.16 ad=15.31 as=15.31 pd=106.2 ps=106.2
XP2A_8 DP2A OFFP_P TP2 AVDD sky130_fd_pr__pfet_01v8_lvt W=52.8 L=6.16 ad=15.31 as=15.31 pd=106.2 ps=106.2
XP2B_1 DP2B OFFP_M TP2 AVDD sky130_fd_pr__pfet_01v8_lvt W=52.8 L=6.16 ad=15.31 as=15.31 pd=106.2 ps=106.2
XP2B_2 DP2B OFFP_M TP2 AVDD sky130_fd_pr__pfet_01v8_lvt W=52.8 L=6.16 ad=15.31 as=15.31 pd=106.2 ps=106.2
XP2B_3 DP2B OFFP_M TP2 AVDD sky130_fd_pr__pfet_01v8_lvt W=52.8 L=6.16 ad=15.31 as=15.31 pd=106.2 ps=106.2
XP2B_4 DP2B OFFP_M TP2 AVDD sky130_fd_pr__pfet_01v8_lvt W=52.8 L=6.16 ad=15.31 as=15.31 pd=106.2 ps=106.2
XP2B_5 DP2B OFFP_M TP2 AVDD sky130_fd_pr__pfet_01v8_lvt W=52.8 L=6.16 ad=15.31 as=15.31 pd=106.2 ps=106.2
XP2B_6 DP2B OFFP_M TP2 AVDD sky130_fd_pr__pfet_01v8_lvt W=52.8 L=6.16 ad=15.31 as=15.31 pd=106.2 ps=106.2
XP2B_7 DP2B OFFP_M TP2 AVDD sky130_fd_pr__pfet_01v8_lvt W=52.8 L=6.16 ad=15.31 as=15.31 pd=106.2 ps=106.2
XP2B_8 DP2B OFFP_M TP2 AVDD sky130_fd_pr__pfet_01v8_lvt W=52.8 L=6.16 ad=15.31 as=15.31 pd=106.2 ps=106.2

* INPUTS OF THE N-PAIR CURRENTS
XIN1A DN1A GN1A VCP NBIAS PDB AVDD AVSS input_p_fast
XIN1B DN1B GN1B VCP NBIAS PDB AVDD AVSS input_p_fast
XIN2A DN2A GN2A VCP2 NBIAS PDB AVDD AVSS input_p_slow
XIN2B DN2B GN2B VCP2 NBIAS PDB AVDD AVSS input_p_slow

* INPUTS OF THE P-PAIR CURRENTS
XIP1A DP1A GP1A VCN PBIAS PD AVDD AVSS input_n_fast
XIP1B DP1B GP1B VCN PBIAS PD AVDD AVSS input_n_fast
XIP2A DP2A GP2A VCN PBIAS PD AVDD AVSS input_n_slow
XIP2B DP2B GP2B VCN PBIAS PD AVDD AVSS input_n_slow

* N2 TAIL, A COPY OF THE N1 CURRENT
* The half copies bring the followers' bias along, and XDT1S takes it out
* again. It is a few percent larger, so with n1 off the tail stays off.
XCN1A_T DT1 GN1A AVDD AVDD sky130_fd_pr__pfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; half of XM, n1a and n1b add to half the n1 tail
XCN1B_T DT1 GN1B AVDD AVDD sky130_fd_pr__pfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDT1S DT1 NBIAS AVSS AVSS sky130_fd_pr__nfet_01v8 W=3.15 L=5 ad=0.9135 as=0.9135 pd=6.88 ps=6.88 ; 3.15 uA
XDT1 DT1 DT1 AVSS AVSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTN2_1 TN2 DT1 AVSS AVSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; two units of XDT1, so n2 runs the whole n1 current
XTN2_2 TN2 DT1 AVSS AVSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* P2 TAIL, A COPY OF THE P1 CURRENT
XCP1A_T DT2 GP1A AVSS AVSS sky130_fd_pr__nfet_01v8 W=3 L=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; half of XM, as in the n1 tail copy
XCP1B_T DT2 GP1B AVSS AVSS sky130_fd_pr__nfet_01v8 W=3 L=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDT2S DT2 PBIAS AVDD AVDD sky130_fd_pr__pfet_01v8 W=6.3 L=5 ad=1.827 as=1.827 pd=13.18 ps=13.18 ; 3.15 uA
XDT2 DT2 DT2 AVDD AVDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP2_1 TP2 DT2 AVDD AVDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; two units of XDT2, so p2 runs the whole p1 current
XTP2_2 TP2 DT2 AVDD AVDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* P1 TURNAROUND
* Shared by both latches, so its mismatch moves only the midpoint.
XCP1A DTP1A GP1A AVSS AVSS sky130_fd_pr__nfet_01v8 W=6 L=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 1:1 with XM, the whole p1a current
XCP1B DTP1B GP1B AVSS AVSS sky130_fd_pr__nfet_01v8 W=6 L=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
XTP1A DTP1A DTP1A AVDD AVDD sky130_fd_pr__pfet_01v8 W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XTP1B DTP1B DTP1B AVDD AVDD sky130_fd_pr__pfet_01v8 W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* P2 TURNAROUND
* Split before the turnaround, so these devices belong to one latch each and
* count once in the width, not twice.
XCP2A_L DTP2A_L GP2A AVSS AVSS sky130_fd_pr__nfet_01v8 W=8 L=12 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; half of XM for each latch
XCP2A_R DTP2A_R GP2A AVSS AVSS sky130_fd_pr__nfet_01v8 W=8 L=12 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCP2B_L DTP2B_L GP2B AVSS AVSS sky130_fd_pr__nfet_01v8 W=8 L=12 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCP2B_R DTP2B_R GP2B AVSS AVSS sky130_fd_pr__nfet_01v8 W=8 L=12 ad=2.32 as=2.32 pd=16.58 ps=16.58
XTP2A_L DTP2A_L DTP2A_L AVDD AVDD sky130_fd_pr__pfet_01v8 W=20 L=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTP2A_R DTP2A_R DTP2A_R AVDD AVDD sky130_fd_pr__pfet_01v8 W=20 L=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTP2B_L DTP2B_L DTP2B_L AVDD AVDD sky130_fd_pr__pfet_01v8 W=20 L=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTP2B_R DTP2B_R DTP2B_R AVDD AVDD sky130_fd_pr__pfet_01v8 W=20 L=10 ad=5.8 as=5.8 pd=40.58 ps=40.58

* LATCH COPIES
* Every latch input is a sourced copy. L+ = n1a + n2a + p1b + p2b,
* L- = n1b + n2b + p1a + p2a, R+ = n1a + n2b + p1b + p2a, R- = n1b + n2a + p1a + p2b.
XCN1A_L LP GN1A AVDD AVDD sky130_fd_pr__pfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; half of XM, L and R share the n1a current
XCN1A_R RP GN1A AVDD AVDD sky130_fd_pr__pfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCN1B_L LM GN1B AVDD AVDD sky130_fd_pr__pfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCN1B_R RM GN1B AVDD AVDD sky130_fd_pr__pfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCN2A_L LP GN2A AVDD AVDD sky130_fd_pr__pfet_01v8 W=12.5 L=5 ad=3.625 as=3.625 pd=25.58 ps=25.58 ; half of XM, large for the width
XCN2A_R RM GN2A AVDD AVDD sky130_fd_pr__pfet_01v8 W=12.5 L=5 ad=3.625 as=3.625 pd=25.58 ps=25.58
XCN2B_L LM GN2B AVDD AVDD sky130_fd_pr__pfet_01v8 W=12.5 L=5 ad=3.625 as=3.625 pd=25.58 ps=25.58
XCN2B_R RP GN2B AVDD AVDD sky130_fd_pr__pfet_01v8 W=12.5 L=5 ad=3.625 as=3.625 pd=25.58 ps=25.58
XCP1A_L LM DTP1A AVDD AVDD sky130_fd_pr__pfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; half of the turnaround diode
XCP1A_R RM DTP1A AVDD AVDD sky130_fd_pr__pfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCP1B_L LP DTP1B AVDD AVDD sky130_fd_pr__pfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCP1B_R RP DTP1B AVDD AVDD sky130_fd_pr__pfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCP2A_LC LM DTP2A_L AVDD AVDD sky130_fd_pr__pfet_01v8 W=20 L=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 1:1 with its own diode
XCP2A_RC RP DTP2A_R AVDD AVDD sky130_fd_pr__pfet_01v8 W=20 L=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCP2B_LC LP DTP2B_L AVDD AVDD sky130_fd_pr__pfet_01v8 W=20 L=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCP2B_RC RM DTP2B_R AVDD AVDD sky130_fd_pr__pfet_01v8 W=20 L=10 ad=5.8 as=5.8 pd=40.58 ps=40.58

* CURRENT LATCHES
* The cross-coupled devices are 1.5 times the diodes, so each latch is
* bistable once the equalizing short opens. Longer devices lift the latch
* nodes past the output stages' input range at ss_cold.
XLLA LP LP AVSS AVSS sky130_fd_pr__nfet_01v8 W=3 L=7.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; gm/Id near 6
XLLB LM LM AVSS AVSS sky130_fd_pr__nfet_01v8 W=3 L=7.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLXA LM LP AVSS AVSS sky130_fd_pr__nfet_01v8 W=4.5 L=7.5 ad=1.305 as=1.305 pd=9.58 ps=9.58
XLXB LP LM AVSS AVSS sky130_fd_pr__nfet_01v8 W=4.5 L=7.5 ad=1.305 as=1.305 pd=9.58 ps=9.58
XRLA RP RP AVSS AVSS sky130_fd_pr__nfet_01v8 W=3 L=7.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRLB RM RM AVSS AVSS sky130_fd_pr__nfet_01v8 W=3 L=7.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRXA RM RP AVSS AVSS sky130_fd_pr__nfet_01v8 W=4.5 L=7.5 ad=1.305 as=1.305 pd=9.58 ps=9.58
XRXB RP RM AVSS AVSS sky130_fd_pr__nfet_01v8 W=4.5 L=7.5 ad=1.305 as=1.305 pd=9.58 ps=9.58

* LATCH EQUALIZATION
* The latches are shorted while CLK is high, when the DAC and the mirrors
* settle, so each decision starts from balance and has the low half to
* resolve. Both gates take PD, so the running clock draws nothing in power-down.
XEI1P CLKS CLK AVDD AVDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; NOR of CLK and PD
XEI2P CLKB PD CLKS AVDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XEI1N CLKB CLK AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEI2N CLKB PD AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEN1P EQS CLKB AVDD AVDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; NOR of CLKB and PD
XEN2P EQ PD EQS AVDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XEN1N EQ CLKB AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEN2N EQ PD AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The latch nodes sit near 0.9 V at ss_cold, where body effect leaves a
* standard nfet switch nearly off and the regenerating latch would hold its
* last state, so each short is a low-threshold CMOS pair. Its pfet takes CLKB,
* which is low in power-down too, when both nodes are clamped anyway.
XEQL LP EQ LM AVSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XEQLP LP CLKB LM AVDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XEQR RP EQ RM AVSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XEQRP RP CLKB RM AVDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* WAKE-UP PULL-DOWN OF THE P2 TURNAROUND
* With no current in power-down the p2 turnaround diodes rest about 0.6 V
* above their working level at ss_cold (0.92 V against 0.30 V), and a slew of
* their 3.4 pF behind the rising p2 gates would carry an a-b error to the
* third decision. For 22 to 36 ns after PD falls,
* until PDL has charged through XWR, the XWS switches pull the four nodes to
* AVSS, and each diode brings its node back up on its own current before the
* p2 gates arrive. In power-down the XWS join the four nodes on WN, and XWT
* is off, so no current flows there.
XWR PDB PDL AVSS sky130_fd_pr__res_high_po_0p35 l=60 ; about 60 kOhm, with XWC a pulse of 22 ns (ff_hot) to 36 ns (ss_cold)
XWC AVSS PDL AVSS AVSS sky130_fd_pr__nfet_01v8 W=4 L=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; gate as the delay capacitor, about 0.4 pF
XWIP PDLB PDL AVDD AVDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as XLIP of the bias's one-shot: a pfet of L 0.15 leaks 37 nA at ff_hot
XWIN PDLB PDL AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as XLIN of the bias's one-shot
XWSAL DTP2A_L PDLB WN AVSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; takes its node to 0.05 to 0.11 V within the pulse
XWSAR DTP2A_R PDLB WN AVSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XWSBL DTP2B_L PDLB WN AVSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XWSBR DTP2B_R PDLB WN AVSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XWT WN PDB AVSS AVSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; carries the four switches' current

* POWER-DOWN CLAMPS
* The offset pairs' tails are held at the rail beyond their gates, so the
* pairs are off with no channel. A floating TP2 rose to 1.5 V at ss_cold, and
* the charge of the inverted p2 channel (5200 um2) held the p2 drains out of
* regulation for about 1 us after PD.
XPT2 TP2 PD AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum switch, the node is undriven in PD
XPN2 TN2 PDB AVDD AVDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum switch, L 0.5 as the other pfet clamps (XK)
XPD1 LP PD AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD2 LM PD AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD3 RP PD AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD4 RM PD AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends window_core
