* BENCH DEVICES
* The hold and startup benches bias and probe with kit transistors of their
* own. A 100 kOhm channel stands in for each.
.subckt sky130_fd_pr__nfet_01v8 D G S B W=1 L=1 ad=0 as=0 pd=0 ps=0
RCHANNEL D S 100k
.ends sky130_fd_pr__nfet_01v8
.subckt sky130_fd_pr__pfet_01v8 D G S B W=1 L=1 ad=0 as=0 pd=0 ps=0
RCHANNEL D S 100k
.ends sky130_fd_pr__pfet_01v8
