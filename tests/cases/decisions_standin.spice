.param decisions_tau_n=30n ; n taps
.param decisions_tau_p=10n
.param decisions_half_p=2.93m
.param decisions_bump=0 ; p tap lifted by this fraction from 600 to 700 ns

* TAPS
* Each LSB/2 difference rises as 1 - exp(-t/tau) from PD falling, whatever
* PD's phase, through a lag of PD itself. The n pair hangs from VREF and the
* p pair from AVSS. The bump lies across the low half before the decision
* edge at 650.5 ns, a late decision at every phase.
.subckt offset_divider VREF PD OFFN_P OFFN_M OFFP_P OFFP_M AVDD AVSS
RLOAD VREF AVSS 100k
BON ON_DRIVE AVSS V = max(v(AVDD, AVSS) - v(PD, AVSS), 0) / v(AVDD, AVSS)
RN ON_DRIVE ON_N 1k
CN ON_N AVSS {decisions_tau_n/1k}
RP ON_DRIVE ON_P 1k
CP ON_P AVSS {decisions_tau_p/1k}
BNP OFFN_P AVSS V = v(VREF, AVSS)
BNM OFFN_M AVSS V = v(VREF, AVSS) - 2.93m * v(ON_N, AVSS)
VBUMP BUMP AVSS PWL(0 0 600n 0 601n 1 700n 1 701n 0)
BPP OFFP_P AVSS V = {decisions_half_p} * v(ON_P, AVSS) * (1 + {decisions_bump} * v(BUMP, AVSS))
RPM OFFP_M AVSS 1
.ends offset_divider

* LOADS
* Resistors stand in for the bias, the comparator and the output stages.
.subckt bias PD NBIAS PBIAS AVDD AVSS
RN NBIAS AVSS 100k
RP PBIAS AVSS 100k
.ends bias
.subckt decisions_load VDAC VHOLD OFFN_P OFFN_M OFFP_P OFFP_M NBIAS PBIAS PD CLK LP LM RP RM AVDD AVSS
RLOAD AVDD AVSS 100k
RLP LP AVSS 1meg
RLM LM AVSS 1meg
RRP RP AVSS 1meg
RRM RM AVSS 1meg
.ends decisions_load
.subckt output_stage INP INM PD OUT AVDD AVSS
ROUT OUT AVSS 1meg
.ends output_stage
