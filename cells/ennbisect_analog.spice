.subckt ennbisect_analog VIN VREF CLK SAMPLE DAC_RST B7 B6 B5 B4 B3 B2 B1 B0 PD HL HR AVDD AVSS

* SAMPLER AND DAC
XSH VIN SAMPLE VHOLD AVDD AVSS sample_hold
XDAC B7 B6 B5 B4 B3 B2 B1 B0 DAC_RST VDAC VREF AVDD AVSS cdac

* OFFSET TAPS AND BIAS
XDIV VREF PD OFFN_P OFFN_M OFFP_P OFFP_M AVDD AVSS offset_divider
XBIAS PD NBIAS PBIAS AVDD AVSS bias

* WINDOW COMPARATOR
XCORE VDAC VHOLD OFFN_P OFFN_M OFFP_P OFFP_M NBIAS PBIAS PD CLK LP LM RP RM AVDD AVSS window_core
XOUTL LP LM PD HL AVDD AVSS output_stage
XOUTR RP RM PD HR AVDD AVSS output_stage

* WIRE LOADS BETWEEN BLOCKS
* The VDAC wire is in the cdac, whose bridge is trimmed for it.
CWH VHOLD AVSS 15f
CWNB NBIAS AVSS 30f
CWPB PBIAS AVSS 30f
CWO1 OFFN_P AVSS 10f
CWO2 OFFN_M AVSS 10f
CWO3 OFFP_P AVSS 10f
CWO4 OFFP_M AVSS 10f
CWL1 LP AVSS 10f
CWL2 LM AVSS 10f
CWR1 RP AVSS 10f
CWR2 RM AVSS 10f
.ends ennbisect_analog
