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
   :alt: window_core layout, 420 by 118 um

The drawn core is 49550 um2 (``signoff run signoff/window_core.toml``). The
input and offset pairs are common-centroid with dummies at the row ends, the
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
     - divider_taps, divider_wake, divider_wake_low_supply, window_width
   * - bias
     - PD (in, logic), NBIAS and PBIAS (out, gate lines of 5 uA reference
       devices)
     - 12 uA budget
     - startup, the wake-up rows, powerdown_current
   * - window_core
     - VDAC and VHOLD (in, 0 to 1.5 V), OFFN_P to OFFP_M (in, taps), NBIAS
       and PBIAS (in), PD and CLK (in, logic, latches shorted while CLK is
       high), LP, LM, RP, RM (out, latch nodes near 0.45 to 0.9 V)
     - about 202 uA (window_core notes), 260 uA budget
     - window_width, window_rails, window_clocked, mirror_stability, the
       code rows, active_power
   * - output_stage
     - INP and INM (in, a latch pair), PD (in, logic), OUT (out, logic, HL or
       HR)
     - 16 uA budget for both
     - the code and wake-up rows, powerdown_current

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
lines right after PD falls.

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

Performance
-----------

The table is written by ``doc/results.py`` from the sign-off report of the CI
run named in its first line. A row's status reads "met" when every block of
its bench was simulated from a layout and "met on the schematic" when at least
one was a schematic, which holds for every converter row while only the
comparator core is drawn. Where gives the corner, point and sample of the
worst figure.

.. results: begin
.. results: end

The transfer curve and the DNL and INL below come from the model's 256-code
ramp (32 levels a code) with the parameters of the CI run's linearity runs at
tt, ss_cold, ff_hot and the first tt mismatch sample. The nominal DNL of
about 0.03 LSB is the ramp's own step.

.. image:: transfer.png
   :alt: transfer curve of the model at tt

.. image:: linearity.png
   :alt: endpoint DNL and INL of the model

Under mismatch the window's midpoint moves across the range, because only p1
conducts near 0.1 V and only n1 near 1.4 V and their offsets are independent.
Their sigmas are 5.46/sqrt(7 x 0.35) = 3.5 mV (n1) and 10.9/sqrt(24 x 0.35) =
3.8 mV (p1), so the difference has a sigma of 5.1 mV, or 0.88 LSB. Ten
samples gave an INL of up to 0.69 LSB, within the 1 LSB stretch limit, but at
three sigma the difference reaches 2.6 LSB. Holding the INL within 1 LSB
there needs the difference's sigma near 2 mV, so pairs about 6.5 times larger
in area. Their gates would then load VDAC with about 6.5 times the present
pair load, more than the bridge and the termination can absorb (Cu/16), so
the DAC unit must grow in proportion, with its VREF current.

The window width against common mode (nominal, and the range of the 30
mismatch samples) at the three corners:

.. image:: window_width.png
   :alt: window width against common mode

A wake-up at ss_cold with PD falling 98 ns after a rising edge and VIN at
0.744141 V, the centre of code 127. EOC rises 904 ns after PD with code 126,
within the 1 LSB limit:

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

- The window under mismatch is wider than planned (width sigma of 1.2 to
  2.7 mV against about 1.2 mV, see the failure notes), so the window_width
  row is not met at any corner.
- The drawn core couples its wiring onto VHOLD. A trim capacitor centres the
  pedestal within its 0.15 LSB budget at the sign-off corners, but it still
  misses at four cold or skewed crossings (see the crossings notes), and the
  pfet switch's droop at fs, 85 C leaves the held 1.5 V at -0.215 LSB.
- After a large DAC step the clocked thresholds move by a few mV from the
  static ones, so the window_clocked row is not met.
- The input-pair offset is not a common offset: it differs between the n and
  p pairs, so it moves across the range and sets the INL under mismatch.
- Later work would add a bootstrapped input switch and a trim of the offset
  pairs.
