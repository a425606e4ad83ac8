ennbisect datasheet
===================

ennbisect is an 8-bit interval-bisection ADC with a 1.5 V full scale for
sky130A. A CMOS sampler holds the input on a 4 pF MIM capacitor, a split
capacitor DAC of two 4-bit halves forms the midpoint of the current interval,
and one window comparator decides whether the held input lies within half an
LSB of it. The control logic moves the interval's left or right end to the
midpoint until the window claims the input, or for at most eight decisions.

The figures here are from schematic runs of the benches through ``signoff``
(no block is drawn yet). The run that gave each figure is named in the
results table of the project's README.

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
clock. The comparator's latches are equalized for about 10 ns after every
rising edge, while the DAC settles, and each decision is registered at the next
edge (E1 to E8).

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

- Supply of 1.62 to 1.98 V instead of 5 V. The mirrors, latches and output
  stages were resized for the lower headroom, and the p-type mirror copies
  use low-threshold cascodes.
- Low-threshold input and offset pairs (nfet_01v8_lvt, pfet_01v8_lvt), so that
  both pair types stay saturated with their gates at the rails at 1.62 V and
  -40 C.
- The offset pairs are driven from a divider on a bench reference (VREF)
  instead of the supply, so the window follows the DAC's full scale.
- An added sampler, because the original compared a static input.
- A timeout of eight decisions, so a conversion always ends.
- Power-down, with a standard-threshold device held off in every supply path
  of the analog blocks, and a wake-up within 1 us.
- Latch equalization after every clock edge, because a resolved latch at
  these currents cannot recover within one clock.

Known limits
------------

- The window under mismatch is far wider than planned (see the failure notes),
  so the window_width row is not met.
- The window at 0 V common mode reaches 13.9 mV at ff_hot.
- The input-pair offset is not a common offset: it differs between the n and
  p pairs, so it moves across the range. The window bench prints the midpoint
  of the two thresholds for every sample.
- Later work would add a bootstrapped input switch and a trim of the offset
  pairs.
