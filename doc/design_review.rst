Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. A second review of the plan added three cases
(R1 to R3). The table keeps each finding, the case that fails, its severity,
the fix, and the test or run that covers it. Figures are from schematic runs
of ``signoff sim`` at the corner named.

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
     - Input pairs of a few um2 (n1 1/0.5, p1 4/0.35). The bridge and the LSB
       termination are trimmed for about 10 fF on the MSB node.
     - typ_code, code, code_mid, dac_error (cdac bench: VDAC at codes 1, 127,
       128, 254 and 255 with window_core as load, worst error -0.10 LSB at
       ff_hot).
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
       (window at 0, 0.05, 1.45 and 1.5 V). Still open at ff_hot and 0 V,
       where the window is 13.9 mV (listed as pending).
   * - DR4
     - Divider settling at wake-up
     - Taps at one third and two thirds of VREF settled in about 1 us.
     - blocker
     - Taps at the rails, PD switch inside the string.
     - divider_wake (5.5 ns at tt, 8.7 ns at ss_cold), wakeup_time and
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
     - ``make test-logic`` (reset test prints unknown_outputs = 0). The locked
       logic rows are not built yet.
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
       run the model's block runs (about 34 s of one core a run at tt). The
       window bench reads its thresholds on a two-way transient triangle
       (about 2 s a run, repair 6 below).
     - The CI run time, recorded in the README and the closing note of each
       landing: 22:19 wall and 144 core-minutes for commit acbd1b4.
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
       its flipped-follower inputs need no compensation capacitor.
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
     - 13 uA tails, window_core at 198 uA at tt.
     - active_power (0.362 mW at tt) and window_clocked.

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
