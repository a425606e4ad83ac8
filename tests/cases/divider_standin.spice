.param divider_tau_n=10n ; n taps, 1 % band at 4.6 tau after PD
.param divider_tau_p=20n
.param divider_half_p=2.93m
.param divider_bump=0 ; p tap lifted by this fraction from 500 to 600 ns

* TAPS
* Each LSB/2 difference rises from zero as 1 - exp(-t/tau) from PD crossing
* VDD/2 at 200.5 ns. The n pair hangs from VREF and the p pair from AVSS.
.subckt offset_divider VREF PD OFFN_P OFFN_M OFFP_P OFFP_M AVDD AVSS
RLOAD VREF AVSS 100k
BNP OFFN_P AVSS V = v(VREF, AVSS)
BNM OFFN_M AVSS V = v(VREF, AVSS) - 2.93m * (1 - exp(-max(time - 200.5n, 0) / {divider_tau_n}))
VBUMP BUMP AVSS PWL(0 0 500n 0 501n 1 600n 1 601n 0)
BPP OFFP_P AVSS V = {divider_half_p} * (1 - exp(-max(time - 200.5n, 0) / {divider_tau_p}))
+ * (1 + {divider_bump} * v(BUMP, AVSS))
RPM OFFP_M AVSS 1
.ends offset_divider

* LOADS
* Resistors stand in for the bias and the comparator.
.subckt bias PD NBIAS PBIAS AVDD AVSS
RN NBIAS AVSS 100k
RP PBIAS AVSS 100k
.ends bias
.subckt divider_load VDAC VHOLD OFFN_P OFFN_M OFFP_P OFFP_M NBIAS PBIAS PD CLK LP LM RP RM AVDD AVSS
RLOAD AVDD AVSS 100k
RLP LP AVSS 1meg
RLM LM AVSS 1meg
RRP RP AVSS 1meg
RRM RM AVSS 1meg
.ends divider_load
