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

The comparator core (window_core) is drawn, and every transistor figure below
is from runs of `signoff` (configuration `signoff/ennbisect.toml`) with
window_core as its extracted netlist and the other analog blocks as
schematics, with the control RTL running in ngspice through d_cosim. The
real-number model takes its parameters from block runs at the same corner and
sample. Rows that are not met are listed in `signoff/pending` with their best
figure.

All figures are from the CI run of commit acbd1b4 on 2026-12-25 (`.ci/run` on
a clean clone with an empty HOME, signoff 1.6c), worst case over the corners
tt, ss_cold and ff_hot unless a corner is named. "Extracted" means the
extracted comparator core with schematic neighbours.

| Row | Limit | Figure | Source | Status |
|---|---|---|---|---|
| typ_ends | every conversion ends, tt | 24 of 24 | extracted | met |
| typ_code | within 1 LSB, tt | 1 LSB | extracted | met |
| code | within 1 LSB, every corner | 1 LSB | extracted | met |
| code_mid (project) | codes 120 to 126 within 1 LSB | 0 LSB | extracted | met |
| code_top_low_supply (project) | within 1 LSB, ff_hot at 1.62 V | 0 LSB | extracted | met |
| window_width | 1.76 to 9.96 mV, 30 samples | -2.31 to 10.31 mV (30 of 630 outside) | extracted | not met |
| window_rails (project) | 0.5 to 11.72 mV at 0, 0.05, 1.45, 1.5 V | 5.09 to 6.37 mV | extracted | met |
| window_clocked (project) | within 0.5 mV of the static window | 6.21 mV (ss_cold, code 63) | extracted | not met |
| wakeup_time | at most 1000 ns | 904.3 ns | extracted | met |
| wakeup_code | within 1 LSB | 1 LSB | extracted | met |
| wakeup_mid (project) | within 1 LSB | 1 LSB | extracted | met |
| wakeup_phase, wakeup_phase_time (project) | 1 LSB and 1000 ns, phase_ns 2 to 98 | 1 LSB, 927.3 ns | extracted | met |
| powerdown_current | at most 200 nA, ff_hot | 10.7 nA | extracted | met |
| powerdown_low_supply (project) | at most 200 nA, ff_hot at 1.62 V | 9.4 nA | extracted | met |
| active_power | at most 0.65 mW, tt | 0.397 mW | extracted | met |
| mirror_stability | at least 45 degrees | 84.7 degrees (ff_hot, 1.4 V) | extracted | met |
| startup | at most 500 ns | 378.2 ns (ff_hot) | extracted | met |
| model_agreement | within 1 LSB, 24 levels, every corner | 1 LSB | model against extracted | met |
| dnl, inl (stretch) | 0.5 and 1 LSB | 0.032 and 0.037 LSB | model | met |
| dnl_mismatch, inl_mismatch (project, stretch) | 0.5 and 1 LSB, 10 samples, tt | 0.059 and 0.690 LSB | model | met |
| logic_bench | 0 failures | 0 (mean 7.035 decisions) | RTL around the model | met |
| logic_reset | 0 unknown outputs | 0 | RTL | met |
| flow_violations | no route violation | 0 | routed block | met |
| flow_setup | no negative slack, slow and fast, 5 % derate | 8.04 ns (slow) | routed block | met |
| flow_hold | no negative slack, slow and fast, 5 % derate | 0.236 ns (fast) | routed block | met |
| flow_derate | at least 5 % | 5 % | routed block | met |
| flow_routed_logic (project) | 0 failures | 0 | routed netlist | met |
| dac_error (project) | within 0.4 LSB | -0.24 LSB (ff_hot) | extracted | met |
| hold_pedestal (project) | within 0.15 LSB | -0.112 LSB (tt) | extracted | met |
| hold_pedestal_low_supply (project) | within 0.15 LSB, ff_hot at 1.62 V | 0.110 LSB | extracted | met |
| hold_fullscale (project) | within 0.15 LSB | 0.084 LSB (tt) | extracted | met |
| hold_fullscale_low_supply (project) | within 0.15 LSB, ff_hot at 1.62 V | -0.014 LSB | extracted | met |
| hold_acquire (project) | within 0.25 LSB | 0.002 LSB | extracted | met |
| divider_taps (project) | 2.915 to 2.944 mV | 2.925 mV | extracted | met |
| divider_wake, divider_wake_low_supply (project) | at most 20 ns | 5.0 ns, 3.6 ns | extracted | met |

The three planted faults were caught: the offset copy swapped (window_rails),
the full-scale rule off by one (logic_bench, 32 failures) and the LSB
termination drawn as a plain unit (dac_error, -1.05 LSB, which also moves the
model's DNL from 0.03 to 0.73 LSB at tt). The drawn core alone
(`signoff/window_core.toml`) passes DRC and LVS (142 devices, 16 ports),
measures 50729 um2, and gives a systematic width of 5.71 to 6.01 mV at 0.75 V
(extracted, SIGNOFF PASS). The crossings of the supply, temperature and
passive ranges are in the crossings notes.

A conversion is the costliest run. One convert run at tt takes about 34 s of
one core: 15 s for the transistor conversion (ngspice with the Icarus
co-simulator, which adds no measurable CPU of its own here, 30.5 s of CPU for
30.9 s of wall time for two conversions) and about 20 s for the block runs
that feed the model. A window point takes about 2 s. The whole CI on a clean
clone took 22:19 wall and 8387 s user plus 272 s system, 144 core-minutes,
with seven sign-off jobs on eight cores (the plan allows 180). Earlier runs
took 182 core-minutes, when the window bench swept VHOLD in DC (see the
failure notes).

## Getting started

The project needs ngspice 45 with d_cosim and its Icarus library, Icarus
Verilog, Yosys with `read_slang`, GNU make, KLayout's Python module (in
`$PYTHON_EXE`) for the comparator layout, and `signoff`, the project's
sign-off command. Only a `signoff run` whose last line is `SIGNOFF PASS` is
signed off. The sky130A PDK is expected in `$PDK_ROOT`.

The comparator core is drawn by a script, and every bench simulates its
extracted netlist, so the layout must be built first:

    make layout

The real-number model (in `model/`, with the control RTL) is built by

    make model

One conversion at the typical corner, printing the transistor code and the
model's code:

    make convert VIN=0.75

The tests (control logic around the model in Icarus, the mapped netlist, the
d_cosim hook-up, the model, the flow's report parsers and the benches' own
measurements):

    make test

`make flow` runs the control through the stock OpenROAD flow for sky130hd
(`$FLOW_HOME`) and prints its route violations, slack and derate. The
sign-off runs it as the flow bench.

CI runs `.ci/run`, which builds everything, runs the tests and then
`signoff run` on each configuration in `signoff/`, and prints
`signoff/pending`.

Two targets run outside CI and their results are kept in the notes:
`make sensitivity` (each comparator device's share of the window's mismatch,
in the window_core notes) and `make -j 4 crossings` (each block's shortest
bench at the crossings of the supply, temperature and passive ranges, in the
crossings notes).

The datasheet's plots are drawn by `python3 doc/plots.py --run FOLDER` from
the run folders of a sign-off run (it needs matplotlib, which the CI does not
install).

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
