Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. A second review of the plan added three cases
(R1 to R3). The table keeps each finding, the case that fails, its severity,
the fix, and the test or run that covers it. The failing cases are from
schematic runs of ``signoff sim`` at the corner named. The present figure of
every covering row is in the results table of the README, written from the
latest CI run.

.. list-table::
   :header-rows: 1
   :widths: 6 22 22 8 22 20

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Input-pair gates load the DAC
     - Input pairs as large as the offset pairs put about 6 pF on the 3.2 pF
       MSB node, and code 127 gave 0.25 V.
     - blocker
     - Input pairs of a few um2 (n1 7/0.35, 2.5 um2, and p1 24/0.35, 8.4 um2)
       on a DAC of 813 fF units, whose bridge and LSB termination are trimmed
       for the drawn core's load on VDAC.
     - typ_code, code, code_mid, dac_error (cdac bench: VDAC at codes 1, 127,
       128, 254 and 255 with the extracted window_core as load).
   * - DR2
     - Hold kickback
     - With large gates on VHOLD, 1.40625 V converted to 242.
     - blocker
     - Small input pairs, dummies at 0.7 of the switch.
     - typ_code, code, hold_pedestal (hold bench, eleven levels, worst
       0.12 LSB at ff_hot).
   * - DR3
     - Pairs in triode at the rails
     - With standard-threshold mirror diodes VIN = 0 converted to 7.
     - blocker
     - Low-threshold mirror diodes at high W/L, offset pairs at the rails.
     - code rows at 0, 0.005859, 1.488281, 1.494141 and 1.5 V; window_rails
       (window at 0, 0.05, 1.45 and 1.5 V, met at every corner since the
       regulated mirror inputs of the second cut).
   * - DR4
     - Divider settling at wake-up
     - Taps at one third and two thirds of VREF settled in about 1 us.
     - blocker
     - Taps at the rails, PD switch inside the string.
     - divider_wake and divider_wake_low_supply, wakeup_time and
       wakeup_code at phase_ns = 98.
   * - DR5
     - Mirror speed, matching and power
     - Mirrors sized for matching had time constants of 100 to 800 ns.
     - blocker
     - Tails of 12 uA, p-pair currents subtracted over latch floors, branch
       table in the window_core notes. The latches are equalized after each
       clock edge (see the failure notes).
     - active_power, window_width with 30 samples, convert and wakeup rows.
       The mismatch part is judged only once the comparator is drawn.
   * - DR6
     - Low-threshold leakage in power-down
     - About 17 low-threshold devices across a supply use up 200 nA.
     - serious
     - Every low-threshold p device of the mirrors sits behind one
       standard-threshold header. Drivers that are static in power-down use
       L of 0.5 or more.
     - powerdown_current.
   * - DR7
     - Mirror loops at collapsed current
     - Loops with 63 degrees at 10 uA had 0 to 14 degrees at the pairs'
       cut-off.
     - serious
     - Floor currents in every mirror, larger compensation on the n-type
       loops, low-threshold cascodes on the p-type copies.
     - mirror_stability: each loop's margin and DC gain at 0.1, 0.75 and
       1.4 V, with each latch at its own trip point.
   * - DR8
     - RST_N against the reset test
     - D without reset gave eight unknown outputs.
     - serious
     - RST_N clears every register.
     - logic_reset (the reset test in Icarus, on the RTL), and the same test
       on the mapped and the routed netlist (``make test-gates``,
       flow_routed_logic).
   * - DR9
     - Floating LSB top plate
     - Residual charge on the LSB node gave about 1 LSB at VDAC.
     - serious
     - Reset switches on both top-plate nodes.
     - cdac bench (LSB node voltage at release), code rows at 0.005859,
       0.087891 and 0.09375 V.
   * - DR10
     - CI time
     - 250 core-minutes of simulation.
     - serious
     - The model's agreement is computed in the convert runs, which also
       run the model's block runs (34 to 57 s of one core a run at tt). The
       window bench reads its thresholds on a two-way transient triangle
       (about 2 s a run, repair 6 below).
     - The CI run time, recorded in the README and the pending list: 22:19
       wall and 144 core-minutes for commit acbd1b4, and 44:02 wall and 286
       core-minutes for commit 35e5748 on a machine that ran the same
       convert run about 1.7 times slower (over the plan's budget, listed as
       pending).
   * - R1
     - The first decision gets half a clock
     - With the DAC enabled on the falling edge, code 125 could end at 127.
     - serious
     - The first code goes out with DAC_RST at E0 and the DAC delays its
       bottom plates by three long inverters (3.4 ns at tt, 5.2 ns at
       ss_cold). The latches are held equal while CLK is high, so the DAC's
       first step and the mirrors settle before any decision starts, and
       every decision, the first included, has the same low half clock.
     - code_mid and wakeup_mid (codes 120 to 126).
   * - R2
     - No bench makes the sampler acquire in one clock
     - At ss_cold a 1.5 V to 0.75 V step left 20.8 LSB with standard switches.
     - serious
     - Low-threshold switches (see the failure notes).
     - The convert bench steps VIN from the farther rail one clock before E0
       and back after it; hold_acquire.
   * - R3
     - The input-pair offset is not common
     - The p1 and n1 offsets are independent, so the offset moves across
       the range by about 1.5 LSB sigma.
     - serious
     - The window bench prints the midpoint of the two thresholds for every
       sample and common mode.
     - The linearity bench takes each sample's thresholds from its own
       window runs and ramps the model on their midpoints; rows
       dnl_mismatch and inl_mismatch (10 samples at tt, 0.69 LSB INL).
   * - DR11
     - The window's mismatch comes from the mirrors, the latches and the
       floors
     - Width sigma 7.7 mV at 0.75 V and 11 mV at 0.1 and 1.4 V (tt, 30
       samples) against about 1.2 mV.
     - blocker
     - Second cut: regulated single-device mirror inputs, p-pair currents
       turned round by p-type mirrors, no latch floors, n1 7/0.35 and p1
       24/0.35. Width sigma now 1.5 to 2.9 mV on the schematic and 1.2 to
       2.7 mV with the drawn core.
     - window_width with 30 samples at every corner (still pending), and
       ``make sensitivity`` (contribution table in the window_core notes).
   * - DR12
     - Mirror compensation capacitors not connected
     - Worst loop 45.5 degrees at ss, 85 C, 1.62 V and 1.4 V.
     - serious
     - Gate on G3 (first cut). The second cut has no regulated copies, and
       its flipped-follower inputs need no compensation capacitor. The n2
       inputs' follower current was raised for 1.62 V and 85 C (DR20).
     - mirror_stability at 0.1, 0.75 and 1.4 V, and the stability bench at
       the crossings.
   * - DR13
     - Sampler and plate pfets not off at 1.62 V
     - ff, 85 C, 1.62 V: a held 1.5 V drooped 2.4 LSB in 800 ns, and
       1.494141 V converted to 253.
     - serious
     - pfet switch at L 0.7 behind one inverter chain, plate pfets at
       L 0.25.
     - code_top_low_supply, hold_fullscale_low_supply,
       hold_pedestal_low_supply and powerdown_low_supply (ff_hot at
       1.62 V), and hold_fullscale at every corner.
   * - DR14
     - The static window stands in for a clocked decision
     - ss_cold: the clocked window moved 1.5 to 2 mV after a 0.375 V DAC
       step.
     - serious
     - Clocked window bench, thresholds found from the decisions.
     - window_clocked at every corner (pending: 2.9 to 6.2 mV after the step
       to code 63 with the drawn core).
   * - DR15
     - Standard-threshold mirrors at gm/Id 5 have no headroom
     - A pfet_01v8 diode needs 1.55 V of Vsg at ss_cold.
     - blocker
     - Regulated single-device inputs at gm/Id 7 to 10, chosen from the
       headroom table in the window_core notes.
     - window_rails (met at every corner) and window_width.
   * - DR16
     - A one-transistor regulating amplifier slews
     - 1 uA on 0.31 pF left a 0.9 % error 69 ns after a step at ss_cold.
     - blocker
     - Flipped-voltage-follower inputs whose follower bias covers the
       slew, and a short wake-up boost on NBIAS and PBIAS (15 ns).
     - window_clocked, wakeup_phase and wakeup_phase_time over phase_ns 2,
       25, 50, 75 and 98 at every corner.
   * - DR17
     - The width does not close at the rails even on the plan's targets
     - 1.86 mV sigma at 0.1 V with 1 mV devices.
     - blocker
     - Fewest devices in the offset chain, and three recorded attempts
       (failure notes).
     - window_width (pending with its best figure).
   * - DR18
     - p1 cannot reach gm/Id 18 at a few um2
     - 24/0.35 gives 15.3 at ff, 85 C with 16.3 fF of gate.
     - serious
     - p1 24/0.35, and a DAC of 810 fF units (822 fF bridge, 110 fF
       termination) trimmed for 43 fF on VDAC.
     - dac_error and the code rows.
   * - DR19
     - Speed and power of the second cut
     - 409 uA and 0.74 mW at 20 uA tails.
     - serious
     - 13 uA tails, window_core at 198 uA at tt (branch table in the
       window_core notes).
     - active_power and window_clocked.

Repairs after the review of the first cut
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 34

   * - #
     - Repair
     - Covered by
   * - 1
     - The mirror compensation capacitors had their gate on the rail. Gate
       moved to G3 in the first cut (worst loop 88.7 degrees at ss_cold).
     - mirror_stability. The second cut replaced these mirrors.
   * - 2
     - The sampler's pfet switch and the DAC plate pfets were not off at
       ff, 85 C and 1.62 V. See DR13.
     - The four low-supply rows on ff_hot and hold_fullscale.
   * - 3
     - The window and stability benches used ideal bias sources and tap
       sources and unloaded latches. They now take the bias, the divider and
       two output stages.
     - window_width, window_rails and mirror_stability run through them.
       The measurement tests use stand-ins for the three cells.
   * - 4
     - The static window bench stood in for a clocked decision. A clocked
       bench was added, and its mismatch run (10 samples at ss_cold, code 128)
       gave 0.96 to 5.05 mV.
     - window_clocked (pending, 6.2 mV at ss_cold with the drawn core).
   * - 5
     - At ss_cold every operating point needed source stepping. VHOLD, VDAC
       and LSB_TOP float until RST_N acts, so the converter decks start them
       where the reset state puts them. Of 72 conversions at the three
       corners, 71 completed with gmin stepping and one directly.
     - Every convert, wakeup, power and powerdown run.
   * - 6
     - A conversion takes 17.2 s of ngspice at tt with the co-simulator
       keeping up to 1.7 cores busy, not 8 s of one core. With the cores
       divided by 1.7 in parallel the CI took 34:51 and 163 core-minutes,
       with the machine 42 % idle. With one job a core but one it took
       27:42 and 182 core-minutes, about 2 over the plan's 180. A later
       measurement found no co-simulator overhead (30.5 s of CPU for 30.9 s
       of wall time, two conversions), and 60 % of the CPU in the window
       bench, whose DC sweep needed gmin stepping at every point in the
       sign-off's HSPICE compatibility mode. The bench now reads each
       threshold on a two-way triangle (within 4 uV of the DC sweep), and
       the CI took 22:19 and 144 core-minutes with the model's block runs
       and the flow added.
     - The README, ``.ci/run``, and the CI time in the closing note.

Review of the drawn core, the model and the flow
------------------------------------------------

The landed design (drawn comparator core, model, flow, datasheet) was read
and run by reviewers who had the specification, the plan and the project.
The failing cases are from their runs. DR20 to DR24 and DR27 were repaired
with the covering test or run named. DR25 and DR26 belong to the next cut of
the comparator and to the drawn DAC, and are not covered yet.

.. list-table::
   :header-rows: 1
   :widths: 6 22 22 8 22 20

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR20
     - The loop-gain bench reads 30 to 40 degrees high
     - Voltage injection at the RLOOP strip, with gate capacitance of
       similar size on both sides, levels off near 0 dB at high frequency.
       Double injection on the schematic core gave 58.3 to 61.1 degrees for
       the n2 loops at the three corners (the bench read 95 to 100) and
       36.6 degrees at ff, 85 C, 1.62 V and 0.1 V.
     - serious
     - Middlebrook's double injection at the RLOOP strip (window_core notes,
       Mirror loops). The n2 inputs' follower runs 3 uA, which moves the pole
       at the n2 pair's drain above the loop's unity gain.
     - The stability bench's measurement tests (a stand-in loop with 1 pF on
       each side of the strip, where a series source alone reads 19 to 22
       degrees high); mirror_stability at every corner;
       mirror_stability_low_supply at ff, 85 C, 1.62 V; the stability bench
       at the twelve crossings (window_core notes).
   * - DR21
     - A short PD pulse in a conversion gives a wrong code with EOC
     - PD high only between two rising edges collapses the bias and clamps
       the latches. HL = HR = 0 is taken as a decision and the conversion
       ends normally.
     - serious
     - PD sets a flop asynchronously, and the flop holds the conversion
       registers reset until a falling edge of CLK sees PD low.
     - The control testbench's PD pulses (20 ns in a low half before the
       first, fourth and last decision, and one in a high half) on the RTL
       (logic_bench), the mapped netlist (``make test-gates``) and the routed
       netlist (flow_routed_logic); pd_abort, one conversion on transistors
       at tt.
   * - DR22
     - Wake-up checked only where it is easy
     - No wake-up run at the crossings. The divider bench woke the divider
       alone, with the core biased from ideal sources. The model's wake-up
       time was taken at 50 mV of overdrive.
     - serious
     - The crossings target runs the wakeup bench at 0, 0.744141 and
       1.494141 V and phase_ns 2, 50 and 98. The divider bench wakes the
       bias, the core and the divider with one PD. The model's wake-up time
       is taken at LSB/2 of overdrive.
     - ``make crossings`` (crossings notes); divider_wake and
       divider_wake_low_supply, which now miss (the taps take 600 to
       1050 ns with the core waking, listed in the pending list with the
       cause); the model's wake_ns from the convert bench's block runs. At
       ss_cold it is 106 ns at LSB/2, more than the 100 ns that the wake-up
       rule leaves before the first decision. No bench runs the model
       through a wake-up yet, so this is not covered.
   * - DR23
     - The start-up branch may stay on
     - XSW2's gate sits at NBIAS, 1 to 1.4 V below its source, and the
       startup row judges settling, not the branch's final current.
     - minor
     - The startup bench prints the settled current of the start-up device
       XMS and of the XSW2 and XSD leg. XSW2 stays on, but XSD holds SU near
       AVSS, so XMS is off. No device changed.
     - startup_off at every corner (XMS within 25 nA), and the startup
       bench at the twelve crossings (crossings notes).
   * - DR24
     - The main job succeeds without running
     - ``make convert`` piped through grep, so it exited 0 on any failure,
       and it did not build the layout. VIN = -0.1 gave code 0 with a code
       error of 17, VIN = 2.0 gave 255 silently.
     - serious
     - The target builds the layout, the model and the co-simulation,
       keeps the sign-off's status, and refuses a VIN that is not a number
       or lies outside 0 to 1.5 V before any simulation.
     - ``make test-convert-vin`` in ``make test``: VIN of abc, -0.1 and 2.0
       stop with the VIN message and start no simulation.
   * - DR25
     - The window's out-of-reach argument scales only the present
       allocation
     - All six recorded width attempts scale area, current or timing. The
       followers' floors carry about 60 % of the variance at ss_cold and
       0.1 V, and G halves there while the n tail idles.
     - serious
     - Structural attempts (floors out of the latch paths, constant-G
       steering, wider pairs, latch ratio) before the row may stand as out
       of reach.
     - Not covered yet. window_width with 30 samples and the sensitivity
       deck will judge each attempt.
   * - DR26
     - Substrate injection at the 127 to 128 step
     - Plate 7 is pushed about 0.6 V below AVSS and forward-biases XN7's
       drain junction, which SPICE does not show.
     - minor
     - Plate drivers in their own guard ring, break-before-make order.
     - Not covered yet. It needs the drawn DAC.
   * - DR27
     - Hand-typed result tables drift
     - The README quoted an older commit than the one it described, and
       pending rows and notes carried figures of older runs.
     - minor
     - The README's and the datasheet's result tables are written by
       ``doc/results.py`` from the sign-off report of a CI run, with its
       commit and day.
     - ``python3 doc/results.py --self-test`` in ``make test`` (a run
       folder in ``tests/cases/results`` and three broken copies of it).

Review of the abort, loop and wake-up work
------------------------------------------

The landed repairs of DR20 to DR24 were read and run by a reviewer who had the
specification, the plan and the project, with short transistor runs and
gate-level testbenches of its own, and conversions between the locked levels.
DR28, DR30 and DR32 are repaired. DR29 is repaired and its row is met. DR31's
new row is built and missed. DR33 and DR34 belong to the comparator's
recovery after the first step and to the transfer curve on transistors, and
are not covered yet.

.. list-table::
   :header-rows: 1
   :widths: 6 22 22 8 22 20

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR28
     - The abort still races a decision edge
     - D and EOC loaded on ``finish``, which read HL and HR directly, while
       the abort reached BUSY through two flops. With HR clamped 0.2 ns
       after PD and HL 0.4 ns after, PD 0.3 to 0.4 ns before the first
       decision edge gave EOC with D = 127 on the mapped netlist.
     - serious
     - PD itself blocks ``finish``, the result load and the register
       update, and the SDC declares PD asynchronous. PD then reached D[0]
       0.63 ns after HR on the routed control at the slow corner, while the
       output stages clamped 0.37 ns after PD at ff_hot, so the output
       stages' PD inverter was slowed to hold HL and HR for 1.5 ns or more,
       at ff, -40 C, 1.98 V too.
     - The control testbench's race case (PD 0 to 2 ns before decisions 1,
       4 and 8 in 0.1 ns steps, each clamp first, 294 trials) on the RTL,
       the mapped and the routed netlist; the rows output_clamp and
       output_clamp_cold (clamp bench, at least 1.5 ns) and flow_pd_lag (PD's lag behind HL and HR at
       the result flops on the routed control, at most 1 ns); pd_abort.
   * - DR29
     - The model's wake-up time is not taken from decisions
     - wake_ns came from the output stages' supply current with CLK held
       low. At ss_cold, PD 49 ns after a rising edge and 0.75 V, the
       transistors gave 129 and the model 126.
     - serious
     - wake_ns is the earliest decision edge after PD from which HL and HR
       are right at LSB/2 of overdrive on either side, with the bias, the
       divider, the core and the output stages waking on one PD and CLK
       running, found by bisection on PD's phase to 3.1 ns. The model takes
       a decision at an edge at least wake_ns after PD and keeps earlier
       ones clamped. The convert runs no longer measure it, since their
       model starts awake.
     - The row model_wakeup (wakeup_model bench: the model against the
       transistors in the same run at phases 2, 50 and 98 ns and 0,
       0.744141, 0.75 and 1.494141 V, at every corner), and the model's own
       tests of the wake boundary.
   * - DR30
     - The n2 pair's loop margin rests on about 100 mV of drain-source
       voltage
     - The n2 drains sat one VCP drop (0.4 V) below AVDD, and with the
       1 uA follower the pair was in triode at ff, 85 C, 1.62 V and 0.1 V.
       The 3 uA follower that restored the margin widened the window's
       spread at ss_cold to -3.15 mV.
     - serious
     - The n2 inputs take their own tap of the replica (130 kOhm below
       AVDD, VCP2). Their followers stay at 3 uA, because 1 uA gave two
       codes low after a wake-up at ss_cold and 2 uA left the decisions at
       LSB/2 of overdrive wrong until 222 ns after PD. The comment on XC now
       says that a wider XC lowers D.
     - The rows pair_headroom_low_supply and pair_headroom_cold (headroom
       bench, every n2 and p2 finger, at least 25 mV), mirror_stability and
       mirror_stability_low_supply, and window_width.
   * - DR31
     - divider_wake cannot be met as defined
     - With the core waking, an ideal clamp of the p2 tail still left
       449 ns, and with CLK running the taps are kicked past 1 % every
       clock.
     - minor
     - The row stays listed with that analysis. The figure the converter
       needs is added.
     - The rows divider_decisions and divider_decisions_low_supply
       (decisions bench, at most 5 % of LSB/2). They are missed (142 to
       329 %) and listed.
   * - DR32
     - The results stamp names a commit that the run was not made from
     - ``doc/results.py`` stamped the checkout's HEAD when the tables were
       written.
     - minor
     - CI records the commit and a clean-tree mark before the sign-off and
       puts the record into each run's folder after it. The generator
       refuses a run without it, from a changed tree, or older than it.
     - ``python3 doc/results.py --self-test`` in ``make test`` (four broken
       stamps in ``tests/cases/results``).
   * - DR33
     - Code 64 is narrow after the follower change
     - Between the locked levels, 64.55 LSB converted to 63 at ss_cold.
       With the n2 tap and 1 uA n2 followers, 64.7 and 64.85 LSB still
       converted to 63 at ss_cold (plain convert deck, extracted core). With
       the 3 uA followers of commit 79b99ec the same 14 levels at tt and
       ss_cold were within one code, code 64 starting between 64.3 and
       64.7 LSB.
     - serious
     - The comparator's recovery after the first step.
     - Not covered yet. No row holds the transitions.
   * - DR34
     - The model's linearity is not the converter's
     - Transitions found by bisection on transistors at tt gave INL from
       -0.26 to +0.91 LSB and code 64 0.39 LSB wide, against the model's
       0.037 LSB.
     - serious
     - Rows on transistor transitions, and a model that carries what moves
       them.
     - Not covered yet.
   * - DR35
     - Low first codes after wake-up
     - At ss_cold 0.099609 V converted to 15 after PD, at phase_ns 48 and 52.
     - serious
     - Offset pairs' tails clamped beyond their gates in power-down; p2
       followers at 3 uA.
     - wakeup_low, every corner.
   * - DR36
     - Two codes low after wake-up at code 33
     - At ss_cold 0.193359 V converted to 31 at phase_ns 48.
     - serious
     - A one-shot pulls the p2 turnaround diode nodes to AVSS after PD.
     - wakeup_low with 0.193359 V, every corner.
