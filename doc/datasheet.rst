ennbisect datasheet
===================

ennbisect is an 8-bit interval-bisection ADC with a 1.5 V full scale for
sky130A. A CMOS sampler holds the input on a 4 pF MIM capacitor, a split
capacitor DAC of two 4-bit halves forms the midpoint of the current interval,
and one window comparator decides whether the held input lies within half an
LSB of it. The control logic moves the interval's left or right end to the
midpoint until the window claims the input, or for at most eight decisions.

The comparator core (window_core) is drawn and every bench simulates its
extracted netlist. The other analog blocks are still schematics. The run that
gave each figure is named in the results table of the project's README.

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
later. A one-shot of about 50 ns in the bias drives the comparator's bias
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

- The window under mismatch is wider than planned (width sigma of 1.5 to
  2.9 mV against about 1.2 mV, see the failure notes), so the window_width
  row is not met at tt and ss_cold.
- After a large DAC step the clocked thresholds move by a few mV from the
  static ones, so the window_clocked row is not met.
- The input-pair offset is not a common offset: it differs between the n and
  p pairs, so it moves across the range. The window bench prints the midpoint
  of the two thresholds for every sample.
- Later work would add a bootstrapped input switch and a trim of the offset
  pairs.
