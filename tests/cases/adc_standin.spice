.param adc_shift_lsb=0 ; window shift, raises the code
.param adc_load_avdd=1e12 ; ohms
.param adc_load_vref=1e12 ; ohms

.subckt ennbisect_analog VIN VREF CLK SAMPLE DAC_RST B7 B6 B5 B4 B3 B2 B1 B0 PD HL HR AVDD AVSS

* TRACK AND HOLD
* A 1 mS transconductor on 1 pF tracks VIN without loading it.
BTRACK AVSS VHOLD I = 1m * (v(VIN, AVSS) - v(VHOLD, AVSS)) * u(v(SAMPLE, AVSS) - v(AVDD, AVSS)/2)
CHOLD VHOLD AVSS 1p
RHOLD VHOLD AVSS 1e12 ; DC path for the operating point

* DAC
BDAC VDAC AVSS V = v(VREF, AVSS)/256 * (128*u(v(B7, AVSS) - v(AVDD, AVSS)/2)
+ + 64*u(v(B6, AVSS) - v(AVDD, AVSS)/2) + 32*u(v(B5, AVSS) - v(AVDD, AVSS)/2)
+ + 16*u(v(B4, AVSS) - v(AVDD, AVSS)/2) + 8*u(v(B3, AVSS) - v(AVDD, AVSS)/2)
+ + 4*u(v(B2, AVSS) - v(AVDD, AVSS)/2) + 2*u(v(B1, AVSS) - v(AVDD, AVSS)/2)
+ + u(v(B0, AVSS) - v(AVDD, AVSS)/2))

* WINDOW
BSEEN SEEN AVSS V = v(VHOLD, AVSS) + {adc_shift_lsb} * v(VREF, AVSS)/256
BHL HL_DRIVE AVSS V = v(AVDD, AVSS) * u(v(SEEN, AVSS) - v(VDAC, AVSS) + v(VREF, AVSS)/512)
BHR HR_DRIVE AVSS V = v(AVDD, AVSS) * u(v(SEEN, AVSS) - v(VDAC, AVSS) - v(VREF, AVSS)/512)
RHL HL_DRIVE HL 1k
CHL HL AVSS 0.5p
RHR HR_DRIVE HR 1k
CHR HR AVSS 0.5p

* LOADS
RLOADA AVDD AVSS {adc_load_avdd}
RLOADR VREF AVSS {adc_load_vref}
.ends ennbisect_analog
