.param headroom_dn2a=1.3 ; n2 fingers at 100 mV of margin
.param headroom_dn2b=1.25 ; 50 mV
.param headroom_dp2a=0.2 ; p2 fingers at 100 mV
.param headroom_dp2b=0.2

* KIT DEVICES
* Level-1 models under the kit's names, so that the bench reads the same
* instance paths as in the kit. With no body effect and no channel-length
* modulation the saturation voltage is Vgs - Vto.
.model standin_nlvt nmos level=1 vto=0.3 kp=100u
.model standin_plvt pmos level=1 vto=-0.3 kp=50u
.model standin_n nmos level=1 vto=0.5 kp=100u
.model standin_p pmos level=1 vto=-0.5 kp=50u
.subckt sky130_fd_pr__nfet_01v8_lvt d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
msky130_fd_pr__nfet_01v8_lvt d g s b standin_nlvt w={w*1u} l={l*1u}
.ends sky130_fd_pr__nfet_01v8_lvt
.subckt sky130_fd_pr__pfet_01v8_lvt d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
msky130_fd_pr__pfet_01v8_lvt d g s b standin_plvt w={w*1u} l={l*1u}
.ends sky130_fd_pr__pfet_01v8_lvt
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
msky130_fd_pr__nfet_01v8 d g s b standin_n w={w*1u} l={l*1u}
.ends sky130_fd_pr__nfet_01v8
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
msky130_fd_pr__pfet_01v8 d g s b standin_p w={w*1u} l={l*1u}
.ends sky130_fd_pr__pfet_01v8

* FLAT CORE
* As an extracted netlist gives it: devices renumbered, one n2 side drawn
* drain and source the other way round, and a dummy on the rail. Every node
* is held by a source, so each margin is known: n1 and p1 at 150 mV with the
* inputs at 0.75 V, the n2 inputs at 200 mV and the p2 inputs 200 mV into
* triode.
.subckt window_core VDAC VHOLD OFFN_P OFFN_M OFFP_P OFFP_M NBIAS PBIAS PD CLK LP LM RP RM AVDD AVSS
X0 AVSS AVSS AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1
X7 dn2a OFFN_P tn2 AVSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=1 as=1 pd=1 ps=1
X3 dn2a OFFN_P tn2 AVSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1
X12 tn2 OFFN_M dn2b AVSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1
X5 dp2a OFFP_P tp2 AVDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1
X9 dp2b OFFP_M tp2 AVDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1
X2 dn1a VHOLD tn1 AVSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1
X8 dn1b VDAC tn1 AVSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1
X4 dp1a VHOLD tp1 AVDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1
X11 tp1 VDAC dp1b AVDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1
X1 dn2a xin2a_sense AVDD AVDD sky130_fd_pr__pfet_01v8 w=10 l=1
X6 AVDD xin2b_sense dn2b AVDD sky130_fd_pr__pfet_01v8 w=10 l=1
X10 dp2a xip2a_sense AVSS AVSS sky130_fd_pr__nfet_01v8 w=10 l=1
X13 dp2b xip2b_sense AVSS AVSS sky130_fd_pr__nfet_01v8 w=10 l=1
VTN2 tn2 AVSS 1.0
VTP2 tp2 AVSS 0.5
VTN1 tn1 AVSS 0.3
VTP1 tp1 AVSS 1.2
VNP OFFN_P AVSS 1.5
VNM OFFN_M AVSS 1.5
VPP OFFP_P AVSS 0
VPM OFFP_M AVSS 0
VDN2A dn2a AVSS {headroom_dn2a}
VDN2B dn2b AVSS {headroom_dn2b}
VDP2A dp2a AVSS {headroom_dp2a}
VDP2B dp2b AVSS {headroom_dp2b}
VDN1A dn1a AVSS 0.6
VDN1B dn1b AVSS 0.6
VDP1A dp1a AVSS 0.9
VDP1B dp1b AVSS 0.9
VSN2A xin2a_sense AVSS 1.0
VSN2B xin2b_sense AVSS 1.0
VSP2A xip2a_sense AVSS 0.9
VSP2B xip2b_sense AVSS 0.9
RLP LP AVSS 1meg
RLM LM AVSS 1meg
RRP RP AVSS 1meg
RRM RM AVSS 1meg
.ends window_core
