* START-UP PROBES
* The startup bench reads XMS and XSD inside the bias by their kit device
* names. Level-1 transistors in saturation stand in for them, with gates that
* step between the bench's two settled windows, so their currents are known
* from kp/2 (VGS - vto)^2 at W = L: XMS 500 nA after the ramp and 2 uA after
* PD, XSD 125 nA and 1.125 uA.
.model startup_standin_nmos nmos level=1 vto=0.5 kp=100u lambda=0

.subckt startup_probe_n D G S B
msky130_fd_pr__nfet_01v8 D G S B startup_standin_nmos w=1u l=1u
.ends startup_probe_n

.subckt bias PD NBIAS PBIAS AVDD AVSS
RN NBIAS AVSS 100k
RP PBIAS AVSS 100k
BGS GS AVSS V = 0.6 + 0.1*u(time - 14u)
BGD GD AVSS V = 0.55 + 0.1*u(time - 14u)
XMS AVDD GS AVSS AVSS startup_probe_n
XSD AVDD GD AVSS AVSS startup_probe_n
.ends bias

* LOADS
* Resistors stand in for the comparator, the output stages and the bench's
* own probe devices.
.subckt startup_load VDAC VHOLD OFFN_P OFFN_M OFFP_P OFFP_M NBIAS PBIAS PD CLK LP LM RP RM AVDD AVSS
RLOAD AVDD AVSS 100k
.ends startup_load
.subckt output_stage INP INM PD OUT AVDD AVSS
ROUT OUT AVSS 1meg
RSUPPLY AVDD AVSS 100k
.ends output_stage
.subckt sky130_fd_pr__nfet_01v8 D G S B W=1 L=1 ad=0 as=0 pd=0 ps=0
RCHANNEL D S 100k
.ends sky130_fd_pr__nfet_01v8
.subckt sky130_fd_pr__pfet_01v8 D G S B W=1 L=1 ad=0 as=0 pd=0 ps=0
RCHANNEL D S 100k
.ends sky130_fd_pr__pfet_01v8
