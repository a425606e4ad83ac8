.param block_pedestal=0.5m ; VHOLD - VIN once SAMPLE falls
.param block_dac_offset=0.3m ; VDAC at code 0 after the reset
.param block_bit3_gain=1 ; bit 3's weight over its ideal 8 LSB
.param block_wake_tau=43.43n ; output stages' supply current, 10 % band 100 ns after PD falls
.param block_silent=0 ; 1 leaves HL and HR low

* CONVERTER BLOCKS
* Ideal stand-ins for the cells that the converter level and the block runs
* instantiate, so no transistor models are needed. The bias, the divider and
* the ideal latches are the window stand-in's, and ngspice keeps a
* subcircuit's first definition, so this file goes ahead of that one.

* SAMPLER
* A 1 mS transconductor on 1 pF tracks VIN without loading it. When SAMPLE
* falls, KICK steps by twice the pedestal through a capacitor equal to the hold
* capacitor.
.subckt sample_hold VIN SAMPLE VHOLD AVDD AVSS
BON ON AVSS V = u(v(SAMPLE, AVSS) - v(AVDD, AVSS)/2)
BTRACK AVSS VHOLD I = 1m * (v(VIN, AVSS) - v(VHOLD, AVSS)) * v(ON, AVSS)
CHOLD VHOLD AVSS 1p
RHOLD VHOLD AVSS 1e12 ; DC path for the operating point
BKICK KICK AVSS V = 2 * {block_pedestal} * (1 - v(ON, AVSS))
CKICK KICK VHOLD 1p
.ends sample_hold

* DAC
* LSB_TOP and ENABLE are the nodes that the benches save and set.
.subckt cdac B7 B6 B5 B4 B3 B2 B1 B0 DAC_RST VDAC VREF AVDD AVSS
BENABLE ENABLE AVSS V = v(AVDD, AVSS) * (1 - u(v(DAC_RST, AVSS) - v(AVDD, AVSS)/2))
BCODE CODE AVSS V = 128*u(v(B7, AVSS) - v(AVDD, AVSS)/2) + 64*u(v(B6, AVSS) - v(AVDD, AVSS)/2)
+ + 32*u(v(B5, AVSS) - v(AVDD, AVSS)/2) + 16*u(v(B4, AVSS) - v(AVDD, AVSS)/2)
+ + {8*block_bit3_gain}*u(v(B3, AVSS) - v(AVDD, AVSS)/2) + 4*u(v(B2, AVSS) - v(AVDD, AVSS)/2)
+ + 2*u(v(B1, AVSS) - v(AVDD, AVSS)/2) + u(v(B0, AVSS) - v(AVDD, AVSS)/2)
BDAC TARGET AVSS V = u(v(ENABLE, AVSS) - v(AVDD, AVSS)/2) * ({block_dac_offset} + v(VREF, AVSS)/256 * v(CODE, AVSS))
RDAC TARGET VDAC 100
CDAC VDAC AVSS 1p
RLSB LSB_TOP AVSS 1meg
.ends cdac

* WINDOW COMPARATOR
.subckt window_core VDAC VHOLD OFFN_P OFFN_M OFFP_P OFFP_M NBIAS PBIAS PD CLK LP LM RP RM AVDD AVSS
XLATCH VDAC VHOLD LP LM RP RM AVDD AVSS ideal_latches
.ends window_core

* OUTPUT STAGE
* OUT follows the sign of INP - INM and is low in power-down. The supply
* current follows PD through a first-order lag of block_wake_tau.
.subckt output_stage INP INM PD OUT AVDD AVSS
BOUT DRIVE AVSS V = (1 - {block_silent}) * v(AVDD, AVSS) * u(v(INP, AVSS) - v(INM, AVSS))
+ * (1 - u(v(PD, AVSS) - v(AVDD, AVSS)/2))
ROUT DRIVE OUT 1k
COUT OUT AVSS 0.5p
BAWAKE AWAKE_DRIVE AVSS V = max(v(AVDD, AVSS) - v(PD, AVSS), 0)
RAWAKE AWAKE_DRIVE AWAKE 1k
CAWAKE AWAKE AVSS {block_wake_tau/1k}
BSUPPLY AVDD AVSS I = 10u * v(AWAKE, AVSS)
.ends output_stage
