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
testbench. Every figure below is from the CI run of commit acbd1b4 on
2026-12-25 (``.ci/run``, signoff 1.6c), worst case over tt, ss_cold and
ff_hot unless a corner is named.

.. image:: window_core_layout.png
   :alt: window_core layout, 430 by 118 um

The drawn core is 50729 um2 (``signoff run signoff/window_core.toml``). The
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

Operation
---------

While idle the sampler tracks VIN, also through power-down. The first rising
edge with START high and PD low (E0) opens the sampler, releases the DAC's
top plates and puts code 127 on the DAC. The DAC moves its bottom plates a few
ns after the top plates are released, so the first decision has a whole
clock. The comparator's latches are equalized while CLK is high, when the DAC
and the mirrors settle, and decide in the low half. Each decision is
registered at the next rising edge (E1 to E8).

A START is taken only if PD was already low at the falling edge of CLK before
it, so when PD falls late in a clock period the conversion starts one clock
later. A one-shot of about 15 ns in the bias drives the comparator's bias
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
during a conversion aborts it, BUSY falls, EOC stays low and D keeps its last
code. START during a conversion is ignored.

Performance
-----------

"Extracted" means the extracted comparator core with schematic neighbours.
A row marked (project) is the project's own.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Corner
     - Source
   * - Conversion ends, 24 levels
     - every conversion
     - 24 of 24
     - tt
     - extracted
   * - Code error, 24 levels
     - within 1 LSB
     - 1 LSB
     - every corner
     - extracted
   * - Window width, 0.1 to 1.4 V, 30 samples
     - 1.76 to 9.96 mV
     - -2.31 to 10.31 mV, not met
     - ss_cold at 0.1 V
     - extracted
   * - Window width at 0, 0.05, 1.45 and 1.5 V (project)
     - 0.5 to 11.72 mV
     - 5.09 to 6.37 mV
     - every corner
     - extracted
   * - Clocked against static window (project)
     - within 0.5 mV
     - 6.21 mV, not met
     - ss_cold, code 63
     - extracted
   * - Wake-up to a code within 1 LSB
     - at most 1 us
     - 927 ns, code within 1 LSB
     - ff_hot, phase_ns 75
     - extracted
   * - Power-down current, AVDD and VREF
     - at most 200 nA
     - 10.7 nA (9.4 nA at 1.62 V)
     - ff_hot
     - extracted
   * - Active power, AVDD and VREF
     - at most 0.65 mW
     - 0.397 mW
     - tt
     - extracted
   * - Mirror loop phase margin
     - at least 45 degrees
     - 84.7 degrees
     - ff_hot at 1.4 V
     - extracted
   * - Bias start-up
     - at most 500 ns
     - 378 ns
     - ff_hot
     - extracted
   * - Model against transistors, 24 levels
     - within 1 LSB
     - 1 LSB
     - tt at 0.087891 V
     - model, extracted
   * - DNL, INL (stretch)
     - 0.5 and 1 LSB
     - 0.032 and 0.037 LSB
     - every corner
     - model
   * - DNL, INL under mismatch (project, stretch)
     - 0.5 and 1 LSB
     - 0.059 and 0.690 LSB
     - tt, 10 samples
     - model
   * - DAC error at codes 1, 127, 128, 254, 255 (project)
     - within 0.4 LSB
     - -0.24 LSB
     - ff_hot
     - extracted
   * - Hold pedestal at the decision state (project)
     - within 0.15 LSB
     - -0.112 LSB (0.110 LSB at 1.62 V)
     - tt (ff_hot)
     - extracted
   * - Held 1.5 V after 800 ns (project)
     - within 0.15 LSB
     - 0.084 LSB
     - tt
     - extracted
   * - Logic testbench around the model, reset test
     - no failure, no unknown output
     - 0 and 0
     - none
     - RTL
   * - Routed control: violations, setup and hold slack, derate
     - 0, at least 0 ns, at least 0 ns, 5 %
     - 0, 8.04 ns, 0.236 ns, 5 %
     - slow and fast
     - routed block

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
