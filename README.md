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

## Running it

One conversion at the typical corner on transistors, with the model's code
beside it (builds the layout, the model and the co-simulation first):

    make convert VIN=0.75

The tests (the control around the model in Icarus, the mapped netlist, the
d_cosim hook-up, the model, the flow's report parsers, the benches' own
measurements and this page's table generator):

    make test

## Results

The table is written by `doc/results.py` from the sign-off report of a CI run
(`.ci/run` on a clean clone), and the line above it names the commit and the
day. "met" means that every block of the row's bench was simulated from a
layout, "met on the schematic" that at least one was a schematic. The
comparator core (window_core) is drawn and extracted; the sampler, the DAC,
the divider, the bias and the output stages are still schematics, and the
control runs as RTL through d_cosim. Rows that are not met stand in
`signoff/pending` with their best figure. The model and linearity rows come
from the real-number model, whose parameters are taken from block runs at
the same corner and sample.

<!-- results: begin -->
<!-- results: end -->

Three planted faults in the converter must each turn a row from met to
missed: the offset copy swapped (window_rails), the full-scale rule off by
one (logic_bench) and the LSB termination drawn as a plain unit (dac_error,
which also moves the model's DNL). One layout fault (a pair unit swapped) must
fail LVS of the drawn core alone (`signoff/window_core.toml`). The crossings
of the supply, temperature and passive ranges are in the crossings notes.

## Getting started

The project needs ngspice 45 with d_cosim and its Icarus library, Icarus
Verilog, Yosys with `read_slang`, GNU make, KLayout's Python module (in
`$PYTHON_EXE`) for the comparator layout, and `signoff`, the project's
sign-off command. Only a `signoff run` whose last line is `SIGNOFF PASS` is
signed off. The sky130A PDK is expected in `$PDK_ROOT`.

The comparator core is drawn by a script, and every bench simulates its
extracted netlist, so the layout is built first (`make convert` does this
itself):

    make layout

The real-number model (in `model/`, with the control RTL) is built by

    make model

`make flow` runs the control through the stock OpenROAD flow for sky130hd
(`$FLOW_HOME`) and prints its route violations, slack and derate. The
sign-off runs it as the flow bench.

CI runs `.ci/run`, which builds everything, runs the tests and then
`signoff run` on each configuration in `signoff/`, and prints
`signoff/pending`.

A conversion is the costliest run. One convert run at tt takes about 34 s of
one core: 15 s for the transistor conversion and about 20 s for the block
runs that feed the model. A window point takes about 2 s.

Two targets run outside CI and their results are kept in the notes:
`make sensitivity` (each comparator device's share of the window's mismatch,
in the window_core notes) and `make -j 4 crossings` (each block's shortest
bench at the crossings of the supply, temperature and passive ranges, with
the wake-up at three levels and three clock phases, in the crossings notes).

The datasheet's plots and the layout picture are drawn by `make plots
RUN=FOLDER` from the `build/signoff` folder of a sign-off run (it needs
matplotlib, which the CI does not install), and the results tables of this
page and the datasheet by `make results RUN=FOLDER`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and `ennbisect_analog.spice`, the analog level that the decks include |
| `layout/` | the klayout.db script that draws window_core |
| `rtl/` | `ennbisect_control.sv`, the conversion control |
| `model/` | the real-number model of the analog level and its runner |
| `flow/` | the OpenROAD flow configuration, SDC and script for the control |
| `benches/` | the ngspice decks that `signoff` runs, the convert and linearity command benches with the model's block runs, the stability bench that finds the loop strips in an extracted netlist, and the sensitivity deck |
| `crossings/` | the configuration of the crossing corners |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | logic testbenches, measurement tests, their cases and the planted faults |
| `doc/` | datasheet and its plots with their script, design review, failure notes, window_core notes and crossings notes |
