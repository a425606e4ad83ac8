.subckt ennbisect_analog VIN VREF CLK SAMPLE DAC_RST B7 B6 B5 B4 B3 B2 B1 B0 PD HL HR AVDD AVSS

* DECISIONS LEFT UNDRIVEN
RHL HL AVSS 1g
RHR HR AVSS 1g
.ends ennbisect_analog
