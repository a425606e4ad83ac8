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

The comparator core (window_core) is drawn, and every figure below is from
transistor-level runs of `signoff` (configuration `signoff/ennbisect.toml`)
with window_core as its extracted netlist and the other analog blocks as
schematics, with the control RTL running in ngspice through d_cosim. The
real-number model is not built. Rows that are not met are listed in
`signoff/pending` with their best figure.

All figures are from the CI runs of commits 282339c and f7ecbf9 on
2026-12-25 (`.ci/run` on a clean clone, signoff 1.6c, the same figures in
both), worst case
over the corners tt, ss_cold and ff_hot unless a corner is named. "Extracted"
means the extracted comparator core with schematic neighbours.

| Row | Limit | Figure | Source | Status |
|---|---|---|---|---|
| typ_ends | every conversion ends, tt | 24 of 24 | extracted | met |
| typ_code | within 1 LSB, tt | 1 LSB | extracted | met |
| code | within 1 LSB, every corner | 1 LSB | extracted | met |
| code_mid (project) | codes 120 to 126 within 1 LSB | 0 LSB | extracted | met |
| code_top_low_supply (project) | within 1 LSB, ff_hot at 1.62 V | 0 LSB | extracted | met |
| window_width | 1.76 to 9.96 mV, 30 samples | -2.31 to 10.31 mV (31 of 630 outside) | extracted | not met |
| window_rails (project) | 0.5 to 11.72 mV at 0, 0.05, 1.45, 1.5 V | 5.10 to 6.37 mV | extracted | met |
| window_clocked (project) | within 0.5 mV of the static window | 6.21 mV (ss_cold, code 63) | extracted | not met |
| wakeup_time | at most 1000 ns | 904.3 ns | extracted | met |
| wakeup_code | within 1 LSB | 1 LSB | extracted | met |
| wakeup_mid (project) | within 1 LSB | 1 LSB | extracted | met |
| wakeup_phase, wakeup_phase_time (project) | 1 LSB and 1000 ns, phase_ns 2 to 98 | 1 LSB, 927.3 ns | extracted | met |
| powerdown_current | at most 200 nA, ff_hot | 10.5 nA | extracted | met |
| powerdown_low_supply (project) | at most 200 nA, ff_hot at 1.62 V | 9.9 nA | extracted | met |
| active_power | at most 0.65 mW, tt | 0.397 mW | extracted | met |
| mirror_stability | at least 45 degrees | 84.7 degrees (ff_hot, 1.4 V) | extracted | met |
| startup | at most 500 ns | 430.2 ns (ss_cold) | extracted | met |
| model_agreement | within 1 LSB | model not built | model | not built |
| dnl, inl (stretch) | 0.5 and 1 LSB | model not built | model | not built |
| logic_bench | 0 failures | 0 (mean 7.035 decisions) | RTL | met |
| logic_reset | 0 unknown outputs | 0 | RTL | met |
| flow rows | routed, slack, 5 % derate | flow script not built | - | not built |
| dac_error (project) | within 0.4 LSB | -0.24 LSB (ff_hot) | extracted | met |
| hold_pedestal (project) | within 0.15 LSB | 0.207 LSB (ss_cold) | extracted | not met |
| hold_pedestal_low_supply (project) | within 0.15 LSB, ff_hot at 1.62 V | 0.168 LSB | extracted | not met |
| hold_fullscale (project) | within 0.15 LSB | 0.189 LSB (tt) | extracted | not met |
| hold_fullscale_low_supply (project) | within 0.15 LSB, ff_hot at 1.62 V | 0.066 LSB | extracted | met |
| hold_acquire (project) | within 0.25 LSB | 0.002 LSB | extracted | met |
| divider_taps (project) | 2.915 to 2.944 mV | 2.925 mV | extracted | met |
| divider_wake, divider_wake_low_supply (project) | at most 20 ns | 5.0 ns, 3.6 ns | extracted | met |

The drawn core alone (`signoff/window_core.toml`) passes DRC and LVS (142
devices, 16 ports), measures 50729 um2, and gives a systematic width of 5.71
to 6.01 mV at 0.75 V (extracted, SIGNOFF PASS). The crossings of the supply,
temperature and passive ranges are in the crossings notes.

A conversion is the costliest run. The deck that `signoff sim
signoff/ennbisect.toml convert --corner tt --at vin=0.75` writes took 17.2 s
wall and 19.1 s of CPU (user and system) when run by `ngspice -b` alone on
2026-12-25. The CPU time exceeds the wall time because the Icarus
co-simulator runs beside ngspice, and it has been seen to keep up to 1.7 cores
busy. Most runs (the window's mismatch samples and the clocked window) have
no co-simulator. On 2026-12-25 the whole CI on a clean clone took, with the
number of sign-off jobs in parallel:

| Jobs on 8 cores | Wall | User and system |
|---|---|---|
| 5 (the cores divided by 1.7) | 34:51 | 163 core-minutes |
| 8 | 24:51 | 184 core-minutes |
| 7, as `.ci/run` now runs (commit f7ecbf9) | 27:42 | 182 core-minutes |

The last is within 30 minutes but about 2 core-minutes over the plan's 180.

## Getting started

The project needs ngspice 45 with d_cosim and its Icarus library, Icarus
Verilog, Yosys with `read_slang`, GNU make, KLayout's Python module (in
`$PYTHON_EXE`) for the comparator layout, and `signoff`, the project's
sign-off command. Only a `signoff run` whose last line is `SIGNOFF PASS` is
signed off. The sky130A PDK is expected in `$PDK_ROOT`.

The comparator core is drawn by a script, and every bench simulates its
extracted netlist, so the layout must be built first:

    make layout

One conversion at the typical corner on the schematic, printing the code:

    make convert VIN=0.75

The tests (control logic in Icarus, the mapped netlist, the d_cosim hook-up
and the benches' own measurements):

    make test

CI runs `.ci/run`, which builds everything, runs the tests and then
`signoff run` on each configuration in `signoff/`, and prints
`signoff/pending`.

Two targets run outside CI and their results are kept in the notes:
`make sensitivity` (each comparator device's share of the window's mismatch,
in the window_core notes) and `make -j 4 crossings` (each block's shortest
bench at the crossings of the supply, temperature and passive ranges, in the
crossings notes).

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and `ennbisect_analog.spice`, the analog level that the decks include |
| `layout/` | the klayout.db script that draws window_core |
| `rtl/` | `ennbisect_control.sv`, the conversion control |
| `benches/` | the ngspice decks that `signoff` runs, the stability bench that finds the loop strips in an extracted netlist, and the sensitivity deck |
| `crossings/` | the configuration of the crossing corners |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | logic testbenches, measurement tests, their cases and the planted faults |
| `doc/` | datasheet, design review, failure notes, window_core notes and crossings notes |
