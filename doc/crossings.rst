Crossings
=========

The three sign-off corners pair each process with one supply and one
temperature. We ran each block's shortest bench once more at the twelve
crossings of the supply, temperature and passive ranges that the
specification allows, outside CI:

.. code-block:: sh

   make -j 4 crossings JOBS=1

The target runs ``signoff sim crossings/crossings.toml BENCH --corner C
--samples 0`` for the divider, cdac, hold, startup, powerdown, stability and
window benches, convert at 0, 1.494141 and 1.5 V, and wakeup at 0, 0.744141
and 1.494141 V with PD falling 2, 50 and 98 ns after a rising clock edge. It
keeps every row line, the misses too, in ``build/crossings/rows.txt``. Rows
that carry their own ``at`` (the low-supply rows at 1.62 V) are run with it at
every crossing. ``CROSSING_BENCHES`` runs some of the benches alone, for
example ``make crossings CROSSING_BENCHES=wakeup JOBS=2``.

First run
---------

The first run was made on the tree of the commit "Rows for wake-up over the
clock phase, the held full scale, the low-supply fast corner and the clocked
window", with the schematic comparator and the 400 fF DAC unit, on
2026-12-25. It judged 216 row lines and met 205. The table gives the worst
figure of each row at each crossing (schematic). A star marks a miss.

.. list-table::
   :header-rows: 1

   * - Crossing
     - dac_error (LSB)
     - hold_pedestal (LSB)
     - hold_fullscale (LSB)
     - divider_wake (ns)
     - startup (ns)
     - powerdown (nA)
     - stability (deg)
     - window_rails (mV)
   * - ff_hot_low
     - -0.344
     - 0.136
     - -0.045
     - 9.0
     - 380
     - 3.7
     - 64.4
     - 5.71
   * - ss_hot_low
     - -0.059
     - 0.106
     - 0.000
     - 12.1
     - 488
     - 0.3
     - 65.2
     - 5.32
   * - ff_cold_high
     - -0.291
     - -0.186 *
     - 0.092
     - 6.4
     - 293
     - 0.1
     - 86.3
     - 5.66
   * - ss_cold_high
     - -0.040
     - -0.123
     - 0.010
     - 9.4
     - 381
     - 0.0
     - 84.4
     - 5.11
   * - ss_cold_low_rc
     - -0.375
     - 0.165 *
     - 0.091
     - 6.3
     - 303
     - 0.7
     - 89.4
     - 5.34
   * - ss_hot_low_rc
     - -0.356
     - 0.133
     - -0.006
     - 6.3
     - 348
     - 0.6
     - 56.7
     - 5.72
   * - ff_cold_high_rc
     - -0.052
     - 0.127
     - 0.128
     - 12.0
     - 442
     - 0.7
     - 84.1
     - 5.27
   * - ff_hot_high_rc
     - -0.067
     - 0.108
     - -0.029
     - 27.2 *
     - 500.0 *
     - 3.8
     - 84.0
     - 5.76
   * - sf_cold
     - -0.218
     - 0.157 *
     - 0.069
     - 9.1
     - 412
     - 0.5
     - 87.7
     - 5.15
   * - sf_hot
     - -0.199
     - 0.114
     - -0.014
     - 15.0
     - 479
     - 0.9
     - 72.3
     - 5.47
   * - fs_cold
     - -0.176
     - 0.135
     - 0.136
     - 8.2
     - 358
     - 0.7
     - 85.2
     - 5.13
   * - fs_hot
     - -0.185
     - 0.107
     - -0.218 *
     - 8.9
     - 415
     - 6.2
     - 59.1
     - 7.83

Every conversion at every crossing gave the exact code (typ_ends, typ_code,
code, code_mid and code_top_low_supply at 0, 1.494141 and 1.5 V). The rows at
1.62 V also missed at ff_cold_high (hold_fullscale_low_supply 0.153 LSB,
hold_pedestal_low_supply 0.152 LSB), ss_cold_low_rc (0.165 LSB) and sf_cold
(0.157 LSB).

Misses
------

- The pedestal of the held input at the decision state leaves the 0.15 LSB
  budget at ff_cold_high, ss_cold_low_rc and sf_cold. The dummies cancel the
  switches' channel charge only at one ratio of n to p charge, and that ratio
  moves with process skew and temperature.
- The held 1.5 V drooped -0.218 LSB in 800 ns at fs_hot, because the
  low-threshold pfet switch leaks 7.5 nA there, against 1.9 nA at ff_hot and
  1.62 V.
- divider_wake took 27.2 ns at ff_hot_high_rc. The taps reach 97 % in 10 ns
  and then creep, because the high-resistance string is slower with high
  passives.
- startup took 500.0 ns at ff_hot_high_rc (a real settling time, not the end of
  the window). The PBIAS probe current is the last to enter its 10 % band,
  after the wake-up boost overshoots.

Mends
-----

Each miss was run again at its crossing with ``signoff sim
crossings/crossings.toml BENCH --corner C --samples 0`` after the change
named, on the extracted comparator core.

.. list-table::
   :header-rows: 1

   * - Miss
     - Change
     - After
   * - divider_wake, ff_hot_high_rc
     - divider ends of 34 units, halving the tap resistance
     - 8.4 ns, met. Kept as divider_wake_low_supply (ff_hot at 1.62 V,
       3.6 ns), which has the crossing's supply and temperature but low
       passives.
   * - hold_pedestal, ff_cold_high, ss_cold_low_rc, sf_cold
     - slower nfet switch turn-off, dummies refitted over fourteen corners
     - 0.14 to 0.15 LSB on the schematic core, but 0.29 to 0.33 LSB on the
       extracted core (see the failure notes). Listed as pending.
   * - hold_fullscale, fs_hot
     - none
     - the pfet switch still leaks 7.5 nA and droops 0.25 LSB. Listed as
       pending.
   * - startup, ff_hot_high_rc
     - none
     - 500.0 ns. Listed as pending.

Second run
----------

We ran the target again on the tree of the commit "Window bench: thresholds
from a two-way transient triangle, a fifth of the DC sweep's cost", with the
extracted comparator core, the schematic neighbours and the 810 fF DAC unit,
on 2026-12-25 (925 s wall, 5310 s of CPU with ``make -j 6 crossings
JOBS=1``). It judged 228 row lines and met 195. Every conversion gave the exact
code. A star marks a miss, and each cell gives the worst of the row and its
low-supply twin where that has its own figure.

.. list-table::
   :header-rows: 1

   * - Crossing
     - dac_error (LSB)
     - hold_pedestal (LSB)
     - hold_fullscale (LSB)
     - divider_wake (ns)
     - startup (ns)
     - powerdown (nA)
     - stability (deg)
     - window_rails (mV)
   * - ff_hot_low
     - -0.264
     - 0.168 *
     - 0.066
     - 3.6
     - 393
     - 9.9
     - 55.3
     - 6.51
   * - ss_hot_low
     - -0.025
     - 0.183 *
     - 0.097
     - 5.1
     - 500
     - 4.9
     - 60.0
     - 5.42
   * - ff_cold_high
     - -0.230
     - 0.260 *
     - 0.261 *
     - 3.3
     - 306
     - 3.8
     - 89.3
     - 5.71
   * - ss_cold_high
     - -0.005
     - 0.207 *
     - 0.171 *
     - 4.7
     - 394
     - 0.9
     - 87.8
     - 5.25
   * - ss_cold_low_rc
     - -0.278
     - 0.259 *
     - 0.217 *
     - 3.8
     - 279
     - 1.0
     - 89.6
     - 5.44
   * - ss_hot_low_rc
     - -0.279
     - 0.229 *
     - 0.114
     - 3.7
     - 336
     - 5.1
     - 55.9
     - 5.70
   * - ff_cold_high_rc
     - -0.013
     - 0.224 *
     - 0.224 *
     - 5.1
     - 449
     - 1.7
     - 87.3
     - 5.38
   * - ff_hot_high_rc
     - -0.014
     - 0.132
     - 0.059
     - 8.4
     - 513 *
     - 9.7
     - 64.7
     - 5.78
   * - sf_cold
     - -0.141
     - 0.240 *
     - 0.181 *
     - 4.4
     - 428
     - 0.3
     - 90.0
     - 5.27
   * - sf_hot
     - -0.134
     - 0.211 *
     - 0.094
     - 4.6
     - 447
     - 3.2
     - 62.6
     - 5.55
   * - fs_cold
     - -0.123
     - 0.237 *
     - 0.237 *
     - 4.2
     - 372
     - 1.7
     - 85.5
     - 5.28
   * - fs_hot
     - -0.142
     - 0.143
     - -0.125
     - 4.3
     - 434
     - 14.0
     - 53.7
     - 8.13

The low-supply rows run at 1.62 V, so they differ from their twins only at
the two crossings at 1.98 V. At ff_cold_high and ss_cold_high
hold_pedestal_low_supply gave 0.274 and 0.207 LSB, hold_fullscale_low_supply
0.273 and 0.176 LSB, and the divider and power-down rows were met.

- The pedestal misses at ten of the twelve crossings (0.17 to 0.27 LSB), and
  the held full scale at six. It is the extracted core's coupling onto VHOLD,
  the same miss that keeps hold_pedestal open at the sign-off corners.
- The held 1.5 V still droops 0.25 LSB in 800 ns at fs_hot (droop_lsb), but the
  row's held error is -0.125 LSB, because the pedestal of the drawn core now
  offsets part of it. The row is met there.
- startup took 513 ns at ff_hot_high_rc, against 500.0 ns in the first run.
  ss_hot_low came within 0.3 ns of the limit (499.7 ns).

Pedestal trim
-------------

After the second run the sampler got a pedestal trim (two finger capacitors
from DUMMY_P onto VHOLD and the nfet dummy at 0.79 of its switch, see the
failure notes). We ran the hold bench alone at every crossing on that change
(``signoff sim crossings/crossings.toml hold --corner C --samples 0``,
extracted core). The pedestal misses at four crossings: ff_cold_high (-0.191
LSB, 0.193 LSB at 1.62 V), ss_cold_high (-0.185), ss_cold_low_rc (0.185) and
ss_hot_low_rc (0.163). The held full scale misses at ff_cold_high (0.163, 0.193
at 1.62 V) and at fs_hot (-0.215), where the switch's droop is no longer
offset by the pedestal. The other benches were not run again at the crossings.


Shorter wake-up boost
---------------------

The bias's wake-up one-shot now uses 32 fF instead of 100 fF (about 15 ns of
boost, see the failure notes). We ran the startup bench alone at every
crossing on that change (``signoff sim crossings/crossings.toml startup
--corner C --samples 0``, extracted core). It met at all twelve, from 269 ns
(ss_cold_low_rc) to 483 ns (ff_hot_high_rc).

Wake-up at the crossings
------------------------

The wakeup bench now runs at every crossing as well, at 0, 0.744141 and
1.494141 V with PD falling 2, 50 and 98 ns after a rising clock edge. We ran
it with the stability bench (``make -j 3 crossings CROSSING_BENCHES="wakeup
stability" JOBS=2``, extracted comparator core with schematic neighbours) on
the tree of the commit "Rows, measurement tests and targets: convert checks
VIN and keeps its status, crossings run the wake-up, layout writes only under
build", with the control's asynchronous PD hold and the n2 inputs' follower at
3 uA (XB at W 3, L 5). All 60 wake-up row lines were met (wakeup_time,
wakeup_code, wakeup_mid, wakeup_phase and wakeup_phase_time over the nine
points of each crossing), and so was every stability row.

Every run at 1.494141 V gave code 255 and every run at 0 V gave code 0. The
table gives the slowest wake-up of the nine points and the codes at
0.744141 V, the centre of code 127, for PD falling at 2, 50 and 98 ns.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Slowest (ns)
     - Codes at 0.744141 V
     - Worst error (LSB)
   * - ff_hot_low
     - 952.4
     - 126, 127, 126
     - 1
   * - ss_hot_low
     - 952.2
     - 128, 128, 126
     - 1
   * - ff_cold_high
     - 952.2
     - 127, 127, 127
     - 0
   * - ss_cold_high
     - 952.2
     - 127, 127, 127
     - 0
   * - ss_cold_low_rc
     - 952.4
     - 128, 128, 128
     - 1
   * - ss_hot_low_rc
     - 952.2
     - 128, 128, 128
     - 1
   * - ff_cold_high_rc
     - 952.3
     - 127, 127, 127
     - 0
   * - ff_hot_high_rc
     - 952.4
     - 128, 127, 128
     - 1
   * - sf_cold
     - 952.3
     - 128, 127, 128
     - 1
   * - sf_hot
     - 952.2
     - 128, 128, 128
     - 1
   * - fs_cold
     - 952.3
     - 127, 127, 127
     - 0
   * - fs_hot
     - 952.2
     - 128, 127, 128
     - 1

The wake-up time is set by the control: EOC comes about 900 ns after PD at
phase 2, 904 ns at phase 98 and 952 ns at phase 50, where PD falls in the low
half of the clock and the start waits one more clock. A conversion that finds
127 at its first decision ends after about 200 ns.

At 0.744141 V the first code after wake-up missed the centre of code 127 by
one code at eight of the twelve crossings, within the 1 LSB limit. A first
run with the n2 follower device at W 6 and L 10 gave one code of error at six
crossings. We have not separated the cause. The divider bench with the core
waking from the bias cell shows the offset taps several mV away from LSB/2
for hundreds of ns after PD at the sign-off corners, which covers the first
decision at code 127 (divider_wake in the pending list).

Start-up at the crossings
-------------------------

The startup bench now also prints the settled current of the start-up device
XMS into NBIAS and of the XSW2 and XSD leg, after the supply ramp and after PD
falls, and the project row startup_off holds XMS within 25 nA. XSW2 stays on,
because its gate sits at NBIAS, but XSD holds SU within a few tens of mV of
AVSS, so XMS is off.

A first run of this bench at every crossing had the n2 inputs' follower bias
at 3 uA through a device of W 6 and L 10, which added about 0.7 pF on NBIAS.
The start-up then missed 500 ns at seven crossings, all at 1.62 V (510 to
658 ns), each time on the bias after PD falls (failure notes). With that
device at W 3 and L 5 we ran the startup bench again at every crossing
(``signoff sim crossings/crossings.toml startup --corner C --samples 0``,
extracted comparator core with schematic neighbours). It met at all twelve,
and XMS carried less than 1e-11 nA everywhere.

.. list-table::
   :header-rows: 1

   * - Crossing
     - startup (ns)
     - Leg current (nA)
   * - ff_hot_low
     - 368.3
     - 18.8
   * - ss_hot_low
     - 449.6
     - 7.8
   * - ff_cold_high
     - 282.9
     - 108.2
   * - ss_cold_high
     - 363.0
     - 74.8
   * - ss_cold_low_rc
     - 272.9
     - 0.07
   * - ss_hot_low_rc
     - 320.9
     - 2.8
   * - ff_cold_high_rc
     - 404.6
     - 0.49
   * - ff_hot_high_rc
     - 478.1
     - 34.1
   * - sf_cold
     - 373.8
     - 0.16
   * - sf_hot
     - 438.7
     - 11.9
   * - fs_cold
     - 336.4
     - 0.26
   * - fs_hot
     - 402.1
     - 14.0

Loops, offset-pair headroom and output clamp at the crossings
-------------------------------------------------------------

After the n2 inputs moved to their own replica tap with 3 uA followers and
the output stages' PD inverter was slowed, the stability, headroom and clamp
benches were run at the twelve crossings (``make crossings
CROSSING_BENCHES="stability clamp headroom"``, extracted core, cells of
commit 79b99ec). The other benches were not run again at the crossings.

- Every mirror loop holds 59.99 degrees or more (ss_cold_high the lowest).
- Every n2 and p2 finger keeps 35.0 mV or more of saturation margin
  (ss_hot_low_rc at 0.1 V the lowest), against the 25 mV of the headroom rows.
- The output stages held HL and HR for only 1.22 ns after PD at
  ff_cold_high, against 1.5 ns, with the PD inverter's pull-down at L 2;
  every other crossing gave 1.70 ns or more. The pull-down is now L 3, which
  gives 1.73 ns at ff, -40 C, 1.98 V, and the project row output_clamp_cold
  holds that case.

Wake-up pull-down of the p2 turnaround
--------------------------------------

After the comparator got its wake-up pull-down of the p2 turnaround (failure
notes), the hold and wakeup benches were run again at the twelve crossings on
the tree of commit 191a40d (``signoff sim crossings/crossings.toml hold
--corner C --samples 0`` and ``make -j 3 crossings CROSSING_BENCHES=wakeup
JOBS=2``, extracted core). The other benches were not run again.

The pedestal, and the held 1.5 V after 800 ns, in LSB (the second figure of a
cell is at 1.62 V where the crossing's own supply is 1.98 V):

.. list-table::
   :header-rows: 1

   * - Crossing
     - hold_pedestal
     - hold_fullscale
   * - ff_hot_low
     - 0.113
     - -0.004
   * - ss_hot_low
     - 0.094
     - 0.000
   * - ff_cold_high
     - -0.191, 0.202
     - 0.173, 0.201
   * - ss_cold_high
     - -0.185, -0.112
     - 0.051, 0.077
   * - ss_cold_low_rc
     - 0.189
     - 0.143
   * - ss_hot_low_rc
     - 0.168
     - 0.044
   * - ff_cold_high_rc
     - -0.130
     - 0.126
   * - ff_hot_high_rc
     - -0.078
     - -0.036
   * - sf_cold
     - 0.154
     - 0.093
   * - sf_hot
     - 0.132
     - 0.008
   * - fs_cold
     - 0.150
     - 0.150
   * - fs_hot
     - 0.069
     - -0.207

The pedestal misses the 0.15 LSB budget at six crossings, sf_cold and fs_cold
added to the four of the pedestal trim, and the held full scale at three,
fs_cold added. The pull-down's three tracks raised the upper row by 2.1 um,
and VHOLD's coupling to TP1, DP1A, CLKB and AVDD grew by 0.12 fF each.

All 72 wake-up row lines were met (wakeup_time, wakeup_code, wakeup_mid,
wakeup_phase, wakeup_phase_time and wakeup_low at the nine points of each
crossing). The slowest wake-up was 952.4 ns, every run at 0 V gave 0 and
every run at 1.494141 V gave 255, and 0.744141 V gave 127 or 128. The points
0.046875, 0.099609 and 0.193359 V at phase_ns 48 and 52 were run as well
(``signoff sim crossings/crossings.toml wakeup --corner C --samples 0 --at
vin=0.046875,0.099609,0.193359 --at phase_ns=48,52``). All stayed within one
code but one: at fs_hot (fs, 85 C, 1.62 V) 0.193359 V at phase_ns 48 gave 31,
two codes low, as it did on the core before the pull-down. There PBIAS stays
below 0.1 V for 150 ns after PD, where the bias's wake-up boost left it, and
is still 39 mV below its level at the third decision (0.378 V against
0.417 V), so every p-type source in the core still runs high, while the p2
turnaround's a-b differences (2.3 and 2.4 mV) are already near their settled
4 to 6 mV. The case is in the pending list.
