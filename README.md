# ennbisect

ennbisect is an 8-bit interval-bisection ADC for a SKY130 microcontroller. It
converts 0 to 1.5 V (VREF = 1.5 V, LSB = 5.86 mV) at a 10 MHz clock, is
power-gated between bursts and gives its first code within 1 us of wake-up.
Its comparator is the window quantizer of *Interval Bisection Quantization
Circuit for an 8-bit Analog to Digital Converter* (Taylor, University of
Houston, 2012), carried from a 0.5 um, 5 V process to sky130A at 1.8 V.

Each decision asks one window comparator whether the held input lies within
half an LSB of the DAC output. The L decision (HL) is high when VHOLD is above
VDAC - LSB/2 and the R decision (HR) when it is above VDAC + LSB/2. HL high with
HR low ends the conversion, so a conversion takes 7.04 decisions on average
and never more than eight.

```
 VIN --1k-- [sample_hold] --VHOLD--+
                                    |        +--------------------+
 VREF --+-- [cdac] -------VDAC------+------> | window_core        |--> [output_stage] --> HL
        |     ^ B[7:0], DAC_RST     |        | pairs, mirrors,    |--> [output_stage] --> HR
        +-- [offset_divider] --LSB/2 pairs-> | two current latches|
 PD ------> [bias] --------- bias ---------> +--------------------+
 CLK START RST_N PD --> [ennbisect_control (SystemVerilog)] --> SAMPLE DAC_RST B[7:0] D[7:0] EOC BUSY
```

## Results

Every figure below is from transistor-level schematic runs of `signoff`
(models configuration `signoff/ennbisect.toml`), with the control RTL running
in ngspice through d_cosim. Nothing is drawn or extracted yet, and the
real-number model is not built. Rows that are not met are listed in
`signoff/pending` with their best figure.

RESULTS_TABLE

## Getting started

The project needs ngspice 45 with d_cosim and its Icarus library, Icarus
Verilog, Yosys with `read_slang`, GNU make, and `signoff`, the project's
sign-off command. Only a `signoff run` whose last line is `SIGNOFF PASS` is
signed off. The sky130A PDK is expected in `$PDK_ROOT`.

One conversion at the typical corner on the schematic, printing the code:

    make convert VIN=0.75

The tests (control logic in Icarus, the mapped netlist, the d_cosim hook-up
and the benches' own measurements):

    make test

CI runs `.ci/run`, which builds everything, runs the tests and then
`signoff run` on each configuration in `signoff/`, and prints
`signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and `ennbisect_analog.spice`, the analog level that the decks include |
| `rtl/` | `ennbisect_control.sv`, the conversion control |
| `benches/` | the ngspice decks that `signoff` runs |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | logic testbenches, measurement tests, their cases and the planted faults |
| `doc/` | datasheet, design review and failure notes |
