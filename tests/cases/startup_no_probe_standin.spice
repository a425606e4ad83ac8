* BIAS WITHOUT PROBES
* The bias has neither XMS nor XSD, so the startup bench must print its
* failing currents.
.subckt bias PD NBIAS PBIAS AVDD AVSS
RN NBIAS AVSS 100k
RP PBIAS AVSS 100k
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
