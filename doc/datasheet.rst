ennbisect datasheet
===================

ennbisect is an 8-bit interval-bisection ADC with a 1.5 V full scale for
sky130A. A CMOS sampler holds the input on a 4 pF MIM capacitor, a split
capacitor DAC of two 4-bit halves forms the midpoint of the current interval,
and one window comparator decides whether the held input lies within half an
LSB of it. The control logic moves the interval's left or right end to the
midpoint until the window claims the input, or for at most eight decisions.

The comparator core (window_core) is drawn and every bench simulates its
extracted netlist. The other analog blocks are still schematics. A
real-number SystemVerilog model of the analog level, with parameters from
block runs at the same corner, serves the full-ramp linearity and the logic
testbench. The figures below are from the CI run named above the results
table, worst case over tt, ss_cold and ff_hot unless a corner is named.

.. image:: window_core_layout.png
   :alt: window_core layout, 429 by 121 um

The drawn core is 51789 um2 (``signoff run signoff/window_core.toml`` in the
CI run of commit 191a40d). The input and offset pairs are common-centroid
with dummies at the row ends, the
copies that feed the two latches are interleaved, and each matched group of
nets runs on neighbouring tracks of one length.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VIN
     - in
     - 0 to 1.5 V, from a source of up to 1 kOhm
   * - VREF
     - in
     - 1.5 V reference, the DAC's full scale
   * - CLK
     - in
     - 10 MHz
   * - START
     - in
     - synchronous, sampled on the rising edge
   * - PD
     - in
     - power-down, high cuts the bias, the divider, the comparator and the
       output stages
   * - RST_N
     - in
     - asynchronous reset, active low, clears every register
   * - D[7:0], EOC, BUSY
     - out
     - registered on the rising edge
   * - AVDD, AVSS, DVDD, DVSS
     - supply
     - 1.62 to 1.98 V

Blocks
------

Each analog block is one SPICE subcircuit in ``cells/``, and
``cells/ennbisect_analog.spice`` joins them. Supplies are AVDD and AVSS for
every block. Currents are the plan's budgets at tt, and the window_core and
divider figures are measured (window_core notes, and the divider bench at tt
on the schematic divider).

.. list-table::
   :header-rows: 1
   :widths: 14 46 14 26

   * - Block
     - Ports
     - Current at tt
     - Rows that judge it
   * - sample_hold
     - VIN (in, 0 to 1.5 V through 1 kOhm), SAMPLE (in, logic, high tracks),
       VHOLD (out, held input on the hold capacitor)
     - switching only
     - hold_pedestal, hold_fullscale, hold_acquire and their low-supply rows,
       the code rows
   * - cdac
     - B7 to B0 and DAC_RST (in, logic), VREF (in, 1.5 V), VDAC (out, code
       times VREF/256)
     - 25 uA budget with the divider, from VREF while switching
     - dac_error, the code rows, model_agreement
   * - offset_divider
     - VREF (in), PD (in, logic), OFFN_P and OFFN_M (out, VREF and
       VREF - LSB/2), OFFP_P and OFFP_M (out, LSB/2 and AVSS)
     - 14.8 uA from VREF (measured)
     - divider_taps, divider_wake, divider_decisions and their low-supply
       rows, window_width
   * - bias
     - PD (in, logic), NBIAS and PBIAS (out, gate lines of 5 uA reference
       devices)
     - 12 uA budget
     - startup, the wake-up rows, powerdown_current
   * - window_core
     - VDAC and VHOLD (in, 0 to 1.5 V), OFFN_P to OFFP_M (in, taps), NBIAS
       and PBIAS (in), PD and CLK (in, logic, latches shorted while CLK is
       high), LP, LM, RP, RM (out, latch nodes near 0.45 to 0.9 V)
     - about 220 uA (window_core notes), 260 uA budget
     - window_width, window_rails, window_clocked, mirror_stability,
       pair_headroom_low_supply, pair_headroom_cold, the code rows,
       active_power
   * - output_stage
     - INP and INM (in, a latch pair), PD (in, logic), OUT (out, logic, HL or
       HR)
     - 16 uA budget for both
     - output_clamp, output_clamp_cold, the code and wake-up rows,
       powerdown_current

Operation
---------

While idle the sampler tracks VIN, also through power-down. The first rising
edge with START high and PD low (E0) opens the sampler, releases the DAC's
top plates and puts code 127 on the DAC. The DAC moves its bottom plates a few
ns after the top plates are released, so the first decision has a whole
clock. The comparator's latches are equalized while CLK is high, when the DAC
and the mirrors settle, and decide in the low half. Each decision is
registered at the next rising edge (E1 to E8).

A START is taken only if a falling edge of CLK has seen PD low since PD was
last high, so when PD falls late in a clock period the conversion starts one
clock later. A one-shot of about 15 ns in the bias drives the comparator's bias
lines right after PD falls. In power-down the comparator clamps its offset
pairs' tails beyond their gates, so those pairs hold no channel charge when
PD falls. A one-shot of its own, 22 to 36 ns, then pulls the p2 turnaround's
diode nodes to AVSS, and each diode brings its node up to its working level
on its own current, ahead of the p2 mirror gates.

.. list-table::
   :header-rows: 1

   * - HL
     - HR
     - Action
   * - high
     - low
     - end, D is the midpoint
   * - high
     - high
     - L moves to the midpoint; a midpoint of 254 ends with D = 255
   * - low
     - either
     - R moves to the midpoint

After the eighth decision without an end, the last midpoint is returned. At
the end D and EOC rise, BUSY falls and the sampler tracks again, so a START
held high gives back-to-back conversions with one clock of tracking each. PD
high during a conversion, for any time however short, aborts it at once.
PD sets a flop asynchronously, so BUSY falls as PD rises, EOC stays low and D
keeps its last code, and the flop holds the conversion registers reset until
a falling edge sees PD low again. START during a conversion is ignored.

PD also blocks a decision directly, ahead of the output stages' clamp of HL
and HR. When PD rises within a few ns of a rising edge, that edge either takes
the decision that the comparator made or none, never a decision clamped on one
side only. This holds while PD reaches the result flops less than 1 ns after
HL and HR do (flow_pd_lag, from the routed control) and the output stages
hold HL and HR for at least 1.5 ns after PD rises (output_clamp, on the
schematic output stages and the extracted core). The macro's PD net must keep
its skew between the control and the output stages below the difference.

Performance
-----------

The table is written by ``doc/results.py`` from the sign-off report of the CI
run named in its first line. A row's status reads "met" when every block of
its bench was simulated from a layout and "met on the schematic" when at least
one was a schematic, which holds for every converter row while only the
comparator core is drawn. Where gives the corner, point and sample of the
worst figure. active_power is measured at VIN = 0.45 V. Conversions that end
after fewer decisions draw more.

.. results: begin

Generated by doc/results.py from the sign-off run of commit 191a40d on 2026-12-26 (signoff 1.6c): ennbisect SIGNOFF OPEN, window_core SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Status
   * - typ_ends: every conversion ends: EOC rises within nine clocks of the accepted START (extracted comparator)
     - at least 1
     - 1
     - -
     - tt vin=0.0
     - met on the schematic
   * - typ_code: code against min(255, round(VIN*256/VREF)) at 24 levels (extracted comparator)
     - at most 1
     - 1
     - LSB
     - tt vin=0.087891
     - met on the schematic
   * - code: the same 24 levels at every corner
     - at most 1
     - 1
     - LSB
     - tt vin=0.087891
     - met on the schematic
   * - window_width: L-to-R window width before any trim, VDAC at the common mode (extracted transistors)
     - at least 1.76, at most 9.96
     - 13.068
     - mV
     - ss_cold vcm=1.4 sample 11
     - missed on the schematic
   * - wakeup_time: PD falling, with START rising, to EOC; phase_ns is the time from the last rising CLK edge to PD falling
     - at most 1000
     - 904.35
     - ns
     - tt phase_ns=98 vin=0.0
     - met on the schematic
   * - wakeup_code: the first code after wake-up
     - at most 1
     - 1
     - LSB
     - ff_hot phase_ns=2 vin=0.744141
     - met on the schematic
   * - powerdown_current: analog supply and VREF current with PD high, taken from a transient
     - at most 200
     - 11.64
     - nA
     - ff_hot
     - met on the schematic
   * - active_power: analog supply and VREF power over back-to-back conversions
     - at most 0.65
     - 0.4366
     - mW
     - tt
     - met on the schematic
   * - mirror_stability: phase margin of every feedback-regulated mirror loop, each printed
     - at least 45
     - 63.702
     - deg
     - ff_hot vcm=0.75
     - met on the schematic
   * - startup: each self-biased block reaches 90% of its final current, from PD falling and from a slow supply ramp, each printed
     - at most 500
     - 375.95
     - ns
     - ss_cold
     - met on the schematic
   * - model_agreement: real-number model against the transistor conversion of the same run, model parameters from block runs at the same corner
     - at most 1
     - 1
     - LSB
     - tt vin=0.087891
     - met on the schematic
   * - dnl: 256-code ramp on the model
     - at most 0.5
     - 0.032
     - LSB
     - ss_cold
     - met on the schematic (stretch)
   * - inl: 256-code ramp on the model
     - at most 1
     - 0.032
     - LSB
     - ff_hot
     - met on the schematic (stretch)
   * - logic_bench: self-checking bench of the control RTL around the model
     - at most 0
     - 0
     - -
     - tt
     - met
   * - logic_reset: Icarus reset test: outputs that are unknown after reset
     - at most 0
     - 0
     - -
     - tt
     - met
   * - flow_violations: routed control logic on sky130_fd_sc_hd: detailed-route violations
     - at most 0
     - 0
     - -
     - tt
     - met
   * - flow_setup: setup slack at the slow and fast corners with a 5% derate, each printed
     - at least 0
     - 8.0283
     - ns
     - tt
     - met
   * - flow_hold: hold slack at the slow and fast corners with a 5% derate, each printed
     - at least 0
     - 0.235
     - ns
     - tt
     - met
   * - flow_derate: on-chip variation derate applied in the flow's timing
     - at least 5
     - 5
     - %
     - tt
     - met
   * - code_mid: codes 120 to 126 at their centres, the first decision recovering from the DAC reset
     - at most 1
     - 0
     - LSB
     - tt vin=0.703125
     - met on the schematic
   * - wakeup_mid: the first code after wake-up at codes 120 to 126
     - at most 1
     - 0
     - LSB
     - tt phase_ns=2 vin=0.703125
     - met on the schematic
   * - wakeup_phase: the first code after wake-up, PD falling at five points of the clock period
     - at most 1
     - 1
     - LSB
     - tt phase_ns=25 vin=0.744141
     - met on the schematic
   * - wakeup_phase_time: PD falling to EOC at five points of the clock period
     - at most 1000
     - 952.29
     - ns
     - ff_hot phase_ns=50 vin=0.744141
     - met on the schematic
   * - wakeup_low: the first code after wake-up at codes 8 to 48, PD falling 2 ns either side of a falling CLK edge
     - at most 1
     - 1
     - LSB
     - ss_cold phase_ns=48 vin=0.046875
     - met on the schematic
   * - window_rails: window width at 0, 0.05, 1.45 and 1.5 V common mode, positive and below 2 LSB
     - at least 0.5, at most 11.72
     - 5.0811
     - mV
     - ss_cold vcm=0.0
     - met on the schematic
   * - mirror_stability_low_supply: phase margin of every regulated mirror loop at ff, 85 C, 1.62 V, each printed
     - at least 45
     - 63.732
     - deg
     - ff_hot vcm=0.75 vdd=1.62
     - met on the schematic
   * - pair_headroom_low_supply: \|Vds\| - \|Vdsat\| of every n2 and p2 finger at ff, 85 C, 1.62 V, worst finger
     - at least 25
     - 45.9
     - mV
     - ff_hot vcm=0.1 vdd=1.62
     - met on the schematic
   * - pair_headroom_cold: \|Vds\| - \|Vdsat\| of every n2 and p2 finger at ss, -40 C, 1.62 V, worst finger
     - at least 25
     - 209.5
     - mV
     - ss_cold vcm=0.1
     - met on the schematic
   * - dac_error: VDAC at codes 1, 127, 128, 254 and 255 with the comparator load, against code*VREF/256
     - at least -0.4, at most 0.4
     - -0.24757
     - LSB
     - ff_hot
     - met on the schematic
   * - hold_pedestal: held input at the decision state minus VIN, worst of eleven levels
     - at least -0.15, at most 0.15
     - -0.11215
     - LSB
     - ss_cold
     - met on the schematic
   * - hold_fullscale: held 1.5 V after 800 ns with VIN back at 0 V: pedestal, kickback, feedthrough and droop
     - at least -0.15, at most 0.15
     - 0.092331
     - LSB
     - tt
     - met on the schematic
   * - hold_acquire: one clock of tracking after a step from 1.5 to 0.75 V through 1 kOhm
     - at least -0.25, at most 0.25
     - 0.0015872
     - LSB
     - ss_cold
     - met on the schematic
   * - divider_taps: LSB/2 tap difference of the n offset pair, within 0.5 %
     - at least 2.915, at most 2.944
     - 2.9248
     - mV
     - ss_cold
     - met on the schematic
   * - divider_wake: taps within 1 % of LSB/2 after PD falls
     - at most 20
     - 339.55
     - ns
     - ff_hot
     - missed on the schematic
   * - code_top_low_supply: top codes at ff, 85 C, 1.62 V
     - at most 1
     - 0
     - LSB
     - ff_hot vdd=1.62 vin=1.488281
     - met on the schematic
   * - hold_fullscale_low_supply: held 1.5 V after 800 ns with VIN back at 0 V, at ff, 85 C, 1.62 V
     - at least -0.15, at most 0.15
     - -0.004096
     - LSB
     - ff_hot vdd=1.62
     - met on the schematic
   * - hold_pedestal_low_supply: worst pedestal of eleven levels at ff, 85 C, 1.62 V
     - at least -0.15, at most 0.15
     - 0.1125
     - LSB
     - ff_hot vdd=1.62
     - met on the schematic
   * - powerdown_low_supply: power-down current at ff, 85 C, 1.62 V
     - at most 200
     - 10.218
     - nA
     - ff_hot vdd=1.62
     - met on the schematic
   * - divider_wake_low_supply: taps within 1 % of LSB/2 after PD falls, at ff, 85 C, 1.62 V
     - at most 20
     - 369.15
     - ns
     - ff_hot vdd=1.62
     - missed on the schematic
   * - divider_decisions: worst error of either LSB/2 tap pair within the low half before each decision of the first conversion after PD, PD at 2, 49 and 98 ns past a rising edge, in percent of the settled value
     - at most 5
     - 142.8
     - %
     - ff_hot
     - missed on the schematic
   * - divider_decisions_low_supply: taps at the decisions after PD as divider_decisions, at ff, 85 C, 1.62 V
     - at most 5
     - 71.865
     - %
     - ff_hot vdd=1.62
     - missed on the schematic
   * - startup_off: settled current of the start-up device XMS into NBIAS after the supply ramp and after PD falls, within 1 % of the 2.5 uA bias branch, which moves the bias current by at most 1 %
     - at least -25, at most 25
     - 1.6594e-12
     - nA
     - ff_hot
     - met on the schematic
   * - model_wakeup: real-number model against the transistors in the first conversion after PD falls, model parameters and wake_ns from block runs at the same corner
     - at most 1
     - 1
     - LSB
     - ff_hot phase_ns=2 vin=0.744141
     - met on the schematic
   * - window_clocked: clocked thresholds after a step from code 127 against the static thresholds of the same devices
     - at most 0.5
     - 6.4857
     - mV
     - ss_cold code=63
     - missed on the schematic
   * - flow_routed_logic: control and reset testbenches on the routed netlist with the kit's cell models, each count printed
     - at most 0
     - 0
     - -
     - tt
     - met
   * - pd_abort: 20 ns PD pulse in the low half before the fourth decision: 1 if EOC rose before the next START or no conversion ran at the pulse
     - at most 0
     - 0
     - -
     - tt
     - met on the schematic
   * - output_clamp: PD rising to the first of HL and HR falling, both decisions high, on the core with its bias, divider and output stages
     - at least 1.5
     - 2.4911
     - ns
     - ff_hot vcm=1.4
     - met on the schematic
   * - output_clamp_cold: PD rising to the first of HL and HR falling, as output_clamp, at ff, -40 C, 1.98 V
     - at least 1.5
     - 1.7242
     - ns
     - ff_hot temp=-40 vcm=0.1
     - met on the schematic
   * - flow_pd_lag: PD's latest arrival at the D and EOC flops less the earliest of HL and HR, routed control at the slow and fast corners
     - at most 1
     - 0.632
     - ns
     - tt
     - met
   * - dnl_mismatch: 256-code ramp on the model, thresholds per mismatch sample
     - at most 0.5
     - 0.0363
     - LSB
     - tt sample 9
     - met on the schematic (stretch)
   * - inl_mismatch: 256-code ramp on the model, thresholds per mismatch sample
     - at most 1
     - 0.5022
     - LSB
     - tt sample 10
     - met on the schematic (stretch)

.. results: end

The transfer curve and the DNL and INL below come from the model's 256-code
ramp (32 levels a code) with the parameters of the linearity runs of the CI
run of commit 35e5748 at tt, ss_cold, ff_hot and the first tt mismatch
sample. The nominal DNL of
about 0.03 LSB is the ramp's own step.

.. image:: transfer.png
   :alt: transfer curve of the model at tt

.. image:: linearity.png
   :alt: endpoint DNL and INL of the model

Under mismatch the window's midpoint moves across the range, because only p1
conducts near 0.1 V and only n1 near 1.4 V and their offsets are independent.
Their sigmas are 5.46/sqrt(7 x 0.35) = 3.5 mV (n1) and 10.9/sqrt(24 x 0.35) =
3.8 mV (p1), so the difference has a sigma of 5.1 mV, or 0.88 LSB. Ten samples
gave an INL of up to 0.50 LSB in the CI run of commit 191a40d, within the 1
LSB stretch limit, but at three sigma the difference reaches 2.6 LSB. These
are the model's figures, whose thresholds are static. On transistors, mismatch
samples have converted codes near 0.1 V several codes off, where the latches
resolve slowly. Holding the INL within 1 LSB there needs the difference's
sigma near 2 mV, so pairs about 6.5 times larger in area. Their gates would
then load VDAC with about 6.5 times the present pair load, more than the
bridge and the termination can absorb (Cu/16), so the DAC unit must grow in
proportion, with its VREF current.

The window width against common mode (nominal, and the range of the 30
mismatch samples) at the three corners:

.. image:: window_width.png
   :alt: window width against common mode

A wake-up at ss_cold with PD falling 98 ns after a rising edge and VIN at
0.744141 V, the centre of code 127 (CI run of commit 35e5748, extracted
core). The first decision finds the input within the window, so EOC rises
204 ns after PD with code 127:

.. image:: wakeup.png
   :alt: wake-up waveforms at ss_cold

The plots are drawn by ``doc/plots.py`` from the folders of that CI run.

Changes from the 5 V original
-----------------------------

- Supply of 1.62 to 1.98 V instead of 5 V. Each pair drain is held by a
  regulated single-device mirror input (a flipped voltage follower), because
  a diode at a useful gm/Id needs more Vsg than 1.62 V leaves. The p-pair
  currents are turned round by p-type mirrors, as in the original, so every
  latch input is a sourced copy.
- Low-threshold input and offset pairs (nfet_01v8_lvt, pfet_01v8_lvt), so that
  both pair types stay saturated with their gates at the rails at 1.62 V and
  -40 C.
- The offset pairs are driven from a divider on a bench reference (VREF)
  instead of the supply, so the window follows the DAC's full scale.
- An added sampler, because the original compared a static input.
- A timeout of eight decisions, so a conversion always ends.
- Power-down, with a standard-threshold device held off in every supply path
  of the analog blocks, and a wake-up within 1 us.
- Latch equalization while CLK is high, because a resolved latch at these
  currents cannot recover within one clock.

Known limits
------------

- The window under mismatch is wider than planned (30 samples spanned
  -0.05 to 13.07 mV in the CI run of commit 191a40d, see the window_core
  notes), so the window_width row is not met at any corner. The mirror
  inputs' 3 uA follower bias, which the wake-up needs, reaches the latches as
  a floor.
- The drawn core couples its wiring onto VHOLD. A trim capacitor centres the
  pedestal within its 0.15 LSB budget at the sign-off corners, but it still
  misses at six cold or skewed crossings (see the crossings notes), and the
  pfet switch's droop at fs, 85 C leaves the held 1.5 V at -0.207 LSB.
- After a large DAC step the clocked thresholds move by a few mV from the
  static ones, so the window_clocked row is not met.
- With the bias, the comparator and the divider waking together, the offset
  taps take 292 to 369 ns to come within 1 % of LSB/2 while the core settles
  after its wake-up boost (divider_wake, not met). Within
  the low halves before the decisions of the first conversion the tap
  differences are 72 to 143 % of LSB/2 away from their settled values
  (divider_decisions, not met). The wake-up rows are met, low codes
  included, but the first decisions after a wake-up see a window that is
  still moving. At the crossing fs, 85 C, 1.62 V the first code after a
  wake-up at 0.193359 V is two codes low (31) when PD falls 2 ns before a
  falling CLK edge, because PBIAS recovers slowly from the bias's wake-up
  boost there (see the crossings notes).
- The input-pair offset is not a common offset: it differs between the n and
  p pairs, so it moves across the range and sets the model's INL under
  mismatch.
- Later work would add a bootstrapped input switch and a trim of the offset
  pairs.
