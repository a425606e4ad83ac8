Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. Figures
are from schematic runs of ``signoff sim`` unless stated otherwise.

Window too wide near the bottom rail
------------------------------------

The first comparator gave a window of 12.1 mV at ff_hot with the common mode at
0.1 V, against 6.7 mV at 0.75 V. At that level only the p pairs conduct, and p1
(W 2, L 0.35) sat in triode: its source was 0.65 V, its drain 0.49 V on the
n-type mirror diode, and its Vdsat 0.26 V. gm1p fell to two thirds of gm2p. At
ss_cold the same happened to n2 at 1.4 V, whose drain on the p-type diode was
below its source (width 4.3 mV).

Fix: the mirror inputs and copies kept their area but took four times the W/L
(nfet_01v8_lvt 32/2, pfet_01v8_lvt 64/1), which lowers each diode by about
60 mV, and p1 and p2 doubled their W/L (4/0.35 and 80/7). The width at 0.1 V
is now 9.85 mV at ff_hot and 6.72 mV at ss_cold.

At 0 V and ff_hot the window is still 13.9 mV. There p1's source sits at
0.52 V and its drain on the n-type diode at 0.42 V, so p1 is in triode (Vds
0.10 V against a Vdsat of 0.21 V) and gm1p is 41 uS against 68 uS for p2. A
further doubling of the p pairs' W/L (6/0.35 and 120/7) made it 14.4 mV, so it
was not kept. The n-type mirror input must sit lower, which needs a regulated
input (a standard-threshold device whose gate an amplifier drives so that its
drain stays near 0.2 V). The second comparator has such inputs, and its
window at 0, 0.05, 1.45 and 1.5 V is 4.95 to 6.27 mV at every corner.

Dead mirror loops at ss_cold
----------------------------

At ss_cold every p-type regulated copy had a loop gain of -40 to -60 dB. The
standard-threshold cascode needed about 0.9 V of gate drive, so its gate had
to sit below AVSS, and the amplifier's load device went into triode. The
n-type copies feeding the p2 tail turnaround failed the same way because the
standard pfet diode put the turnaround node at 0.42 V.

Fix: low-threshold cascodes in the p-type copies and a low-threshold
turnaround. To keep the power-down rule, every low-threshold p device of the
mirrors now sits behind one standard-threshold header switch (W 40, L 0.5)
that PD turns off. The worst margin is now 47 degrees (tt, 0.1 V).

Mirror loop margin
------------------

The n-type loops have about 17 dB more gain than the p-type ones and showed 43
to 51 degrees at tt. Their compensation capacitor was doubled to about 260 fF,
and the p-type one raised to match after ff_hot at 0.1 V gave 44.8 degrees.

That doubling changed almost nothing, because the MOS capacitor was wired
the wrong way round: its drain was on G3 and its gate on the rail, so G3 saw
only junction and overlap capacitance. With the gate on G3 and source, drain
and bulk on the rail, the worst loop at ss_cold went to 88.7 degrees
(``signoff sim signoff/ennbisect.toml stability --corner ss_cold``, schematic,
24 loops from 88.7 to 112.9 degrees). The same fault had given 45.5 degrees
at ss, 85 C, 1.62 V and 1.4 V.

Sampler dead band at ss_cold
----------------------------

The first sampler used standard-threshold switches. At ss_cold and 1.62 V
neither device conducts between about 0.8 and 1.05 V, and a step from 1.5 V to
0.75 V was acquired with an error of 20.8 LSB in one clock. Wider switches do
not help, because the devices are below threshold.

Fix: low-threshold switches with L of 0.35 (for low leakage in hold) at half
the width (4 and 8 um), with dummies of 0.7 of the switch. Acquisition error
was then 0.04 LSB at ss_cold and the worst pedestal 0.12 LSB at ff_hot. The
pfet switch was later lengthened (see Sampler and plate pfets at 1.62 V).

Power-down leakage of short logic devices
-----------------------------------------

A first power-down run at ff_hot drew 351 nA. Of this, 191 nA came from the
sampler's drivers and 52 nA from the divider's PD inverter: an off
pfet_01v8 with L of 0.15 leaks about 40 nA per um there. Every driver that is
static in power-down now uses L of 0.5 or more.

Latch memory between decisions
------------------------------

With the latches running freely, the first converter runs at tt gave errors
of 2 LSB at five of 24 levels (0.15 V gave 28 instead of 26). A resolved latch
swings about 0.7 V, and a decision 1 LSB from threshold moves it by only about
2.5 mV/ns through some 200 fF, so the latch still held the previous decision
100 ns after the DAC had moved.

Fix: each latch is shorted by an nfet while CLK is high, and decides in the
low half. The gate is made in the comparator from CLK and PD, so window_core
gained a CLK port. All 24 levels and codes 120 to 126 are then within 1 LSB
at tt, ss_cold and ff_hot.

A short pulse of about 8 ns after each rising edge was tried next, to give
the latch more time. It failed at mid-scale (2 to 3 LSB at codes 124 to 126
at every corner), because the latch integrated the overdrive of the DAC's
first step and of the mirrors' settling after the pulse had ended. The first
version of that pulse also ran its delay chain in power-down and drew 2.1 uA
at ff_hot, so both gates now take PD (3.2 nA).

Slow and wide window under mismatch
-----------------------------------

The first window bench swept VHOLD by 12 mV each way and watched the latch
nodes. With mismatch, one sample took a minute (the latch folds into a
bistable region and every point needed gmin stepping), and some samples never
crossed, because the input pairs' own offset (n1 is 0.5 um2, p1 1.4 um2)
moves both thresholds by tens of mV. The bench now holds each latch at
balance, as the equalization leaves it before every decision, measures the
zero of the imbalance current, and sweeps 60 mV each way in 5 mV steps. A
sample takes about 3 s.

The window itself fails under mismatch. Eight samples at tt gave widths from
-5.9 to 22.7 mV (sigma 6 to 9 mV) against the plan's 1 mV. The largest parts
are estimated, not yet separated by simulation: the latch devices (nfet_01v8
4/1, about 0.4 uA of imbalance per sigma against a signal of about 0.6 uA per
LSB) and the low-threshold copies in weak inversion (about 2.7 % of 6 uA per
sigma for the p-type copies). The fix needs larger latch and mirror devices
at lower current density, or fewer and larger copies, within the 25 ns time
constant. The second cut below took it down to a sigma of 1.5 to 2.9 mV.

Wake-up at ss_cold
------------------

With PD falling 2 ns before a rising edge (phase_ns = 98) the first decision
came about 100 ns after PD. At ss_cold the bias then still had about 250 ns
to go, and the first decision was wrong (VIN = 0 converted to 127). A faster
start-up and a pull-up that acts only while PBIAS is far below its target
brought the bias to 349 ns, which was still not enough.

The control now takes START only if PD was already low at the falling clock
edge before it, so the first decision comes at least 100 ns after PD. Even so,
0.744141 and 1.494141 V converted to 126 at every phase at ss_cold with the
second comparator. The bias was near its final value 70 ns after PD, but the
comparator's followers slewed their mirror gates on 1 to 3 uA: GN1A was still
at 0.47 V 200 ns after PD, GN2A at 0.55 V after 540 ns, and the latch nodes
stayed near 0 V for 200 ns. A one-shot in the bias (460 kOhm and 100 fF from
PDB, about 50 ns, later 32 fF and about 15 ns, see Start-up at ff, 85 C with
high passives) now drives NBIAS up and PBIAS down right after PD falls.
The time is 852 to 927 ns and the code within 1 LSB at every corner and at
phase_ns 2, 25, 50, 75 and 98 (``signoff sim signoff/ennbisect.toml wakeup
--corner C --at vin=0,0.744141,1.494141 --at phase_ns=2,25,50,75,98``,
schematic).

Sampler and plate pfets at 1.62 V
---------------------------------

At ff, 85 C and 1.62 V the low-threshold pfet switch (L 0.35) has its gate only
0.12 V above a held 1.5 V. It leaked 78 nA, and the held 1.5 V drooped 2.4 LSB
in 800 ns with VIN back at 0 V. The DAC plate pfets (L 0.15) drew 80 nA from
VREF in power-down at the same point. We tried, on the hold bench:

- L 0.7 and W 24: droop and pedestal added to -0.167 LSB, and the pedestal
  was 0.189 LSB at ff_hot.
- L 1 and W 34 (1.2 nA of leakage): a pedestal of -0.52 LSB at 1.5 V. A 4 um
  change of the dummy moved it by 1.2 LSB, so the channel charge was too large
  to cancel.
- L 0.7 and W 12 with the old driver order: a pedestal of 0.15 to 0.25 LSB
  at 0.9 to 1.2 V on ff_hot, or -1.2 LSB of acquisition error at 0.9 V on
  ss_cold.

Fix: one inverter chain turns off the nfet switch, then the pfet switch, then
the pfet dummy and last the nfet dummy. The switches are nfet 9/0.35 and pfet
18/0.7, the dummies 0.75 and 0.69 of them, and the plate pfets have L 0.25 at
1.5 times the width. At ff_hot and 1.62 V the held 1.5 V now ends -0.045 LSB
off after 800 ns, the worst pedestal is 0.136 LSB and the power-down current
3.7 nA.

DAC gain after the input pairs grew
-----------------------------------

With the second comparator, dac_error read -0.72 LSB at tt and -0.90 LSB at
ff_hot and 1.62 V, a gain error that grows with the code. The new input pairs
put about 28 fF on VDAC against the 10 fF that the bridge was trimmed for.
A 400 fF unit can absorb at most about (Cu - Cp_L)/16, or 24 fF, through the
bridge and the termination. The termination capacitor is now removed and the
bridge is one unit, which leaves -0.07 to -0.34 LSB on the schematic.

The drawn comparator put about 45 fF on VDAC, which that trim cannot absorb.
The MIM density also moves the unit by +12.6 % at the high capacitor corner
and -12.4 % at the low one while the comparator's gates stay put, so even an
exact trim spreads over the corners. A 600 fF unit (no termination) read
+0.22 LSB on the schematic at ss_cold but -0.50 LSB at ff_hot and 1.62 V with
17 fF added to VDAC. The units are now 20 um (813 fF at tt), with an 822 fF
bridge and a 110 fF termination trimmed for 43 fF. The plate switches and the
larger gate drivers are twice as wide. At code 128 the falling bits push
plate 7 about 0.6 V below AVSS and its pfet slews it back, so XP7 is 64 um
(settling at ss_cold 12.1 ns at 48 um, 9.8 ns at 64). dac_error is +0.11 to
+0.26 LSB on the schematic and -0.03 to -0.28 LSB with the extracted core, and
the active power rose from 0.362 to 0.386 mW at tt (schematic), because the
VREF current rose from 23 to 38 uA.

Operating point at ss_cold
--------------------------

At ss_cold every conversion's operating point needed source stepping after
gmin stepping failed. Until RST_N acts, the co-simulated control drives SAMPLE
and DAC_RST low, so VHOLD (0.81 V at ss_cold, set by leakage and gmin), VDAC
and LSB_TOP float. The converter decks now start these three nodes where the
reset state puts them. Direct Newton then reaches the same state, and of 72
conversions at the three corners 71 completed with gmin stepping and one
directly. Tracking and the DAC reset overwrite these values well before the
first decision.

Window width under mismatch, second cut
---------------------------------------

The second comparator (regulated single-device mirror inputs, p-pair currents
turned round by p-type mirrors, no latch floors, n1 7/0.35 and p1 24/0.35)
brought the width sigma from 7.7 to 11 mV down to 1.5 to 2.9 mV, but the row
is still missed. We recorded these attempts, each with 30 samples or with the
sensitivity deck (``python3 benches/sensitivity.py --corner tt``, width sigma at
0.1, 0.75 and 1.4 V):

- A, the kept design: tt 0.53 to 10.00 mV (11 of 210 points outside), ss_cold
  -1.16 to 10.85 mV (20 outside), ff_hot 2.50 to 9.63 mV (met). Sigma
  2.36/1.50/1.54 mV at tt and 2.89/1.65/2.09 mV at ss_cold. The sensitivity
  deck gives 2.29/1.30/1.29 mV at tt, close to the Monte Carlo figure.
- B, L of 8 on the n1 mirror input, its copies and the p1 turnaround: sigma
  1.87/1.09/1.09 mV, but the n1 input kept only 28 mV of headroom at ss_cold
  and 1.4 V, and at ss_cold the clocked bench found no threshold within 5 mV,
  because the larger mirror gates do not settle in the high half. Rejected.
- C, 1:1 latch copies, latch devices twice as wide, n1 input 8/4: sigma
  1.77/1.03/1.03 mV, clocked error 2.17 mV at ss_cold after code 191.
  Rejected.
- F, 6 uA fast followers: sigma 2.56/1.36/1.35 mV and a nominal width of
  4.96 mV. G, latch area doubled at the same W/L: sigma 2.12/1.22/1.22 mV,
  clocked error up to 3.75 mV at ss_cold. Neither was kept.
- Latches of L 12 rose to about 0.95 V at ss_cold, past the output stages'
  input range, and no decision was taken. Removing the fast followers' floor
  current left 3 uA of floor from channel-length modulation and 1.4 uA in the
  n2 tail with n1 off, so it was abandoned.

At tt and 0.1 V the terms add to 5.23 mV squared, against 1.44 for a sigma of
1.2 mV. With the three largest terms (p1 copies 1.35 mV, latch devices 1.19,
n1 copies carrying only the follower floor 0.85) set to zero, the rest still
gives 1.13 mV (1.28 at ss_cold). Each of those three would need a quarter of
its sigma, which is 16 times the area and, at a fixed time constant, 16 times
the current. The remaining power margin (0.397 of 0.65 mW at tt, extracted core, CI run
of commit acbd1b4) buys about 1.5 mV. The row stays open with its best figure, and the contribution table
is in the window_core notes.

Clocked window after a large step
---------------------------------

The clocked bench steps VDAC from code 127 to the code under test before each
decision and reads both thresholds from the decisions. With the kept design
the clocked thresholds differ from the static ones by 0.1 to 0.3 mV after a
one-code step, but by 2.4 to 2.8 mV after the 0.375 V step down to code 63 at
every corner, and by 1.25 to 2.5 mV after codes 191 and 247 at ss_cold. A step
bench at ss_cold still showed 62 and 110 nA of imbalance at the L and R
latches 48 ns after the step. Most of it is the n1 input decaying towards its
floor current and the p1 turnaround at low current, and the n2 pair's 5 pF
source node adds the rest. Slower follower floors (3 uA), quarter-area offset
pairs, a later release of the equalization (15 to 30 ns after CLK falls) and
2 pF on the follower references changed the figure by less than 1 mV.
With code 64 before code 63 the error at tt is 0.19 mV, so the error is
settling after the large step and not latch memory. With mismatch (10 samples
at ss_cold, code 128) the clocked thresholds moved from the static ones by a
sigma of about 1.8 mV (L) and 1.6 mV (R). The minimum-size input pairs of the
output stages and the latches' small swing at the sampling edge are both in
that figure and were not separated. The window_clocked row stays open.

Stability bench phase wrap
--------------------------

At 0.1 V the n1 loops printed a margin of 464 degrees, because the phase at
unity had wrapped a whole turn. The bench now reads the phase as a lag of 0
to 360 degrees, so a real lag past 180 degrees still prints a negative
margin.

LVS and the loop-break sources
------------------------------

Each mirror loop was broken for the stability bench by an ideal 0 V source,
and the comparator carried its estimated wire loads as ideal capacitors. LVS
refuses both, and ``signoff extract`` alone had matched with the capacitors
present, so only ``signoff run`` showed it. Each loop now closes through a
0.4 by 0.8 um metal-1 strip that the script draws, the drawn block has no
estimated loads, and the stability bench opens the strip in a second AC run.
On the schematic this gives the same loop gain as the 0 V source within
0.001 dB and 0.001 degrees for all eight loops.

Layout loads on VDAC and VHOLD
------------------------------

In the first drawing every input-pair half had its own gate strap across the
channel, which put 28.4 fF of wiring on VDAC, and the DAC error at tt went
from -0.72 LSB (schematic) to -1.73 LSB (extracted, old trim). The two VDAC
halves now share one gate bar and one strap (17.8 fF), and the DAC is trimmed
for the drawn load (see DAC gain after the input pairs grew).

Two changes to the tracks were tried and dropped. Putting AVDD between the L
and R latch tracks cut their coupling from 28 to 0.9 fF but moved the clocked
window from 0.46/0.48/1.31 mV to 0.73/0.79/1.09 mV (tt, ff_hot, ss_cold), and
putting each mirror group in one tier widened the block from 430 to 512 um.

The drawn core couples onto VHOLD: VDAC 1.93 fF, the p1 and n1 drains 3.6 and
1.8 fF, the tails 1.9 and 2.8 fF, PD 1.4 fF and the R latch 1.1 fF. The DAC's
step before a decision then kicks the held input by about 0.16 LSB per volt of
level, and hold_pedestal read 0.279 LSB at tt with the extracted core. We
recorded these attempts (``signoff sim signoff/ennbisect.toml hold --corner C``):

- The sampler refit below, which is better on both cores: 0.236 LSB at tt and
  0.229 LSB at ss_cold.
- A 6.3 pF hold capacitor: 0.155 and 0.147 LSB, but the acquisition of 0.9 V
  at ss_cold went to -0.97 LSB. Rejected.
- An empty track on each side of VHOLD (VDAC coupling 1.13 fF): 0.187 LSB at
  tt and 0.207 LSB at ss_cold. Kept.

The rest sits in the input pairs' own cells and straps. With the extracted
core the pedestal over level rose from about -0.04 LSB at 0 V to 0.19 to 0.21
LSB near 0.75 V, a spread of 0.25 LSB that fits the 0.3 LSB window once it is
centred. We tried these centring steps on the hold bench at the three corners:

- A larger pfet dummy (0.80, 0.87 and 0.94 of its switch): it moves only the
  upper levels (-0.21 to -0.80 LSB at 1.5 V on ff_hot at 1.62 V) and leaves
  the hump at 0.75 V. Rejected.
- One finger capacitor of about 0.8 fF from DUMMY_P, which falls after both
  switches are off, onto VHOLD: a shift of -0.06 LSB at every level, 0.149
  LSB at ss_cold. Too little margin.
- Two of them: -0.12 LSB, but -0.16 LSB at 0 V on tt and ff_hot.
- Two of them with the nfet dummy at 0.79 of its switch (0.76 before), which
  lifts the low levels: -0.112 to 0.110 LSB at the three corners and at
  ff_hot at 1.62 V. Kept, and hold_pedestal, hold_fullscale and
  hold_pedestal_low_supply are met.

At the crossings the trim leaves four pedestal misses of 0.16 to 0.19 LSB
(ff_cold_high, ss_cold_high, ss_cold_low_rc, ss_hot_low_rc), against ten
before, and it brings back the droop at fs_hot (-0.215 LSB), which the
drawn core's pedestal had offset. A shield under VHOLD or a bootstrapped
sampler is what remains for those.

Pedestal at cold and skewed crossings
-------------------------------------

With the nfet switch turning off first, the nfet dummy undercompensated at 0 V
when the gate drive is high (ff, -40 C, 1.98 V gave -0.19 LSB) and
overcompensated at mid scale at ss and sf, -40 C (+0.17 LSB). Dummy ratios
alone reached 0.17 LSB at best over the fourteen corners. A slower fall of the
nfet switch's gate (XI2N W from 4 to 1) with dummy ratios of 0.76 and 0.715
gives 0.147 LSB at worst on the schematic core. A slower rise of the pfet
gate was worse (0.169 LSB).

Held full scale at fs, 85 C
---------------------------

At fs, 85 C and 1.62 V the low-threshold pfet switch leaks 7.5 nA with its gate
only 0.12 V beyond its source, and the held 1.5 V droops 0.25 LSB in 800 ns. A
longer device at the same W/L helps too little (25.7/1.0 leaks 3.6 nA, 36/1.4
leaks 2.5 nA with four times the channel charge), and a standard-threshold
pfet brings back the dead band at ss_cold. A bootstrapped switch is the fix.
In the second crossings run (extracted core) the droop was still 0.25 LSB, but
the drawn core's pedestal of +0.14 LSB offsets half of it, so the row's held
error is -0.125 LSB and the row is met there.

Divider wake-up at ff, 85 C with high passives
----------------------------------------------

divider_wake took 27.2 ns at ff, 85 C, 1.62 V with high passives. While the
comparator's drains resettle after PD, the n offset pair's gates (about
5.5 pF) feed about 0.17 uA back into the tap, which has about 400 Ohm behind
it. The string now has ends of 34 units and a middle of 15, which halves the
tap resistance and doubles the string current (14.8 uA at tt). The wake-up
is 8.4 ns there (extracted core).

Start-up at ff, 85 C with high passives
---------------------------------------

startup took 500.0 ns at ff, 85 C, 1.62 V with high passives. After the 50 ns
wake-up boost the NBIAS probe current overshoots to 18 times its final value,
and the bias core recovers with a time constant of about 150 ns. The second
crossings run (extracted core) gave 513 ns. We tried, with the startup bench
at that crossing and at ss_cold and the wake-up at ss_cold with phase_ns 98:

- XBN at W = 2 instead of 3: 513.0 ns.
- The one-shot's capacitor at 72 fF instead of 100 fF: 502.9 ns.
- At 50 fF: 493.2 ns.
- At 32 fF (a boost of about 15 ns): 483.1 ns, 373 ns at ss_cold, and every
  other crossing within 446 ns. Kept. Every wakeup row at ss_cold was met
  again (904 ns, 927 ns over the clock phase, codes within 1 LSB), so the
  shorter boost still serves the wake-up.

CI over its CPU budget
----------------------

The whole CI took 182 core-minutes against the plan's 180, and about 60 % of
it was the window bench's 642 runs. Each DC sweep point failed Newton from the
point before and fell back to gmin stepping, so a run took about 11 s. This
happens only in the HSPICE compatibility mode (``ngbehavior=hsa``) that the
sign-off sets: the same deck without it converged directly in about 2 s, and
neither tighter tolerances, KLU, rshunt nor a larger iteration limit helped.
We did not find the device behind it.

The bench now reads each threshold on a slow triangle of VHOLD - VDAC (2 us
up, 2 us down), with the latches still shorted, and takes the mean of the two
crossing times, so the mirrors' lag cancels. Over the three corners at 0.1,
0.75 and 1.4 V, nominal and three mismatch samples each, it agreed with the DC
sweep within 4 uV in width and 6 uV in midpoint, at about 2 s a run. A test
case with a 100 ns lag in the stand-in window checks the cancellation.

PD pulse between two rising edges did not abort
-----------------------------------------------

The control read PD only at rising edges of CLK. A 20 ns PD pulse inside one
half of CLK, before the first, the fourth and the last decision and once in a
high half, gave 44 failures in the control testbench with the earlier control
(10 or 11 in each case). BUSY stayed high after the pulse, and the conversion
ended with EOC and a code decided while the bias was down and the latches
clamped (codes 126 and 174 where D should have kept 21 and 24).

Cause: PD was sampled only by rising-edge registers, so a pulse that no edge
saw left no trace.

Fix: PD sets a flop asynchronously, and the flop holds the conversion
registers in reset until a falling edge sees PD low. The testbench gives 0
failures on the RTL, the mapped netlist and the routed netlist, and the
pd_abort deck (one conversion with the pulse before the fourth decision, tt,
extracted core) gives ``eoc_after_pulse = 0`` and code 127 for the conversion
after the pulse. The control grew from 183 to 210 cells.

Mirror loop margins read high
-----------------------------

The stability bench broke each regulated mirror loop at its RLOOP strip with
a series source alone (a closed AC run minus a run with the strip raised to
1 TOhm in AC). It gave 87.0 to 102.1 degrees on the extracted core at tt and
0.75 V, and mirror_stability was recorded as met with 84.7 degrees at worst
(CI run of commit acbd1b4). Both sides of the strip are gate capacitance of
similar size, so the reading levels off near C_sense/C_G at high frequency and
the margin reads 30 to 40 degrees high. On a stand-in loop with 1 pF on each
side of the strip the old bench reads 71.6 and 58.0 degrees where the loop has
52.6 and 36.0.

Fix: Middlebrook's double injection at the strip (window_core notes, Mirror
loops). On the same extracted core at tt the margins are 52.8 to 76.7 degrees
before the n2 compensation below.

n2 mirror loops below 45 degrees at 1.62 V and 85 C
---------------------------------------------------

With double injection the n2 loops (xin2a, xin2b) of the extracted core had
31.0 and 31.3 degrees at ff, 85 C, 1.62 V and 0.1 V, and 43.5 to 45.0 degrees
at 0.75 and 1.4 V. At the crossings they had 30.0 (fs_hot), 31.5
(ss_hot_low_rc), 31.0 (ff_hot_low), 34.1 (ss_hot_low), 35.9 (sf_hot) and 37.6
degrees (ff_hot_high_rc).

Cause: at 1.62 V and 85 C the n2 pair has its gates at 1.5 V and its sources
near 1.16 V, while the n2 input holds the drains at 1.163 V, so the pair has a
few mV across it. Its channel then loads D, and the pole at D (1 uA in the
follower) comes down near 1 MHz, at the loop's unity gain.

Tried on a copy of the extracted netlist at ff, 85 C, 1.62 V and 0.1 V:

- 1, 2 and 3 pF on each G: 44.7, 53.8 and 60.2 degrees.
- A pfet capacitor of 20 by 12 um: 47.5 degrees.
- A Miller capacitor of 1 pF from G to D: 45.4 degrees.
- 1 pF with 30 kOhm from G to AVDD: 49.4 degrees.
- Twice the follower current: 39.9 degrees.
- Three times the current with XC three times wider: 34.6 degrees, because D
  rises and the pair is left with even less voltage.

Fix: the n2 inputs' XB runs 3 uA (finally W 3, L 5, see the start-up note
below) with XC unchanged. Every loop
now has 51.5 degrees or more at the three corners, at ff, 85 C, 1.62 V (row
mirror_stability_low_supply) and at the twelve crossings. The bias reaches
the latches as a floor three times as large, and the CI run of commit
35e5748 gives window_width down to -3.15 mV at ss_cold (-2.31 mV before) and
the clocked window after code 63 at 6.32 mV (6.21 mV before). The costs and a
capacitor alternative are in the window_core notes. The pair's lack of
headroom at 1.62 V stays, set by the offset taps near VREF and the reference
VCP.

Divider wake-up with the core waking
------------------------------------

The divider bench now feeds the core from the bias cell, and PD wakes the
bias, the core and the divider together. The taps then stay outside 1 % of
LSB/2 for far longer than 20 ns (``signoff sim signoff/ennbisect.toml divider
--corner C -j 2``, schematic divider and bias, extracted core with the slow
p-type inputs' XB at 3 uA, 2 us run):

.. list-table::
   :header-rows: 1

   * - Corner
     - divider_wake (ns)
     - at 1.62 V (ns)
     - divider_taps (mV)
   * - tt
     - 716.3
     - 1048.4
     - 2.9255
   * - ss_cold
     - 1052.1
     - 1052.1
     - 2.9248
   * - ff_hot
     - 613.0
     - 1038.2
     - 2.9252

divider_wake_low_supply is the ff_hot figure at 1.62 V. With the previous
core (XB at 1 uA) the same runs gave 766.5, 1157.7 and 644.0 ns, and 1005.5 ns
at ff_hot and 1.62 V. divider_taps is met once the final taps are taken after
1.8 us. With the bench's old 400 ns run it read 2.775 mV at ff_hot, and the p
difference -2.12 mV.

In power-down the p taps rest at AVSS while the p2 tail TP2 floats near
1.77 V (ff_hot), so the p offset pair (2600 um2 a side) holds an inverted
channel of tens of pC. After PD falls, TP2 and the pair's drains slew down
for about 600 ns, and the pair's gates draw tens of uA from OFFP_P, which
hangs from OFFP_M through the 200 Ohm end segment. The p difference reads down
to -6.7 mV against 2.925 mV, and the n difference up to 8.2 mV while the n
tail settles (about 345 ns at ff_hot). The relative tap error is the kick
current over the string current, so 1 % with the 14.6 uA string needs the
kick below about 150 nA. No end segment or capacitor within the divider's
VREF budget gets there, so cells/offset_divider.spice is unchanged.

Two trials on the run decks of the ff_hot run (extracted core with XB at
1 uA):

- An ideal switch holding TP2 at AVSS in power-down: 449 ns at 1.98 V (n
  taps 337 ns, p taps 449 ns) and 831 ns at 1.62 V. The rest is the core's
  own settling after the wake-up boost.
- CLK running at 10 MHz, as in a conversion: the n taps are kicked past 1 %
  every clock period and never settle within 2 us, and the p taps take
  815 ns.

The core now clamps TP2 to AVSS and TN2 to AVDD in power-down (see First
code after wake-up at low codes, ss_cold). That shortens the taps' wake-up
but does not meet 20 ns, so divider_wake and divider_wake_low_supply stay in
the pending list.

Start-up after the slow p-type inputs' XB went to 3 uA
-------------------------------------------------------

The comparator's slow p-type mirror inputs (input_p_slow) now bias their
amplifier with XB at W 6 instead of 2 (3 uA instead of 1 uA), which adds
about 0.7 pF of gate on NBIAS. The bias then settles after PD falls far more
slowly (startup bench, ``signoff sim signoff/ennbisect.toml startup --corner
C -j 1``, extracted core, schematic bias and output stages):

- tt: 364.6 ns with the previous core, 513.0 ns with the new one.
- ss_cold: 373.1 ns, then 532.1 ns.
- ff_hot: 378.2 ns, then 511.8 ns.

At the crossings (``make -j 2 crossings CROSSING_BENCHES=startup JOBS=1``,
new core) the startup row missed at seven of twelve, all at 1.62 V:
ff_hot_low 511.3 ns, ss_hot_low 626.6 ns, ff_cold_high_rc 567.2 ns,
ff_hot_high_rc 657.8 ns, sf_cold 510.1 ns, sf_hot 608.6 ns and fs_hot
528.9 ns. Each time the late figure is the bias after PD. The start-up device
probes that the bench now has do not change the figure (655.8 ns with and
without them on the ff_hot_high_rc deck).

After the boost NBIAS stands near 1.2 V against its final 0.7 V (probe current
2.4 times its final value 200 ns after PD), and the constant-gm loop returns
with a time constant of about 160 ns. Trials on the ff_hot_high_rc deck, the
startup bench only, wake-up not checked:

- XDC 18 fF instead of 32 fF: 635.2 ns.
- XKN 162 fF instead of 340 fF: 583.8 ns. With XKN at 8 fF: 519.2 ns.
- XBN W 1.5 instead of 3: 623.0 ns.
- XKN at 8 fF and XKR 128 fF: 506.5 ns.
- XKN at 8 fF and XBN W 1.5: 497.6 ns, without margin.

The last trial on the other decks of the same runs gave 379.8 ns at tt, 396.7 ns at ff_hot,
336.9 ns at ss_cold and 143 to 455 ns at the other eleven crossings
(ss_hot_low the slowest), and the wakeup decks at ss_cold with PD falling at
98 ns still gave codes 0 and 255 at 0 and 1.494141 V (904.1 and 904.2 ns).
It was not taken into the cell: the other wakeup points and the wake-up
at the crossings were not run with it, and 2.4 ns of margin at
ff_hot_high_rc is too little.

Next step: a boost that stops near the final NBIAS level instead of driving
it to 1.2 V, or a faster return of the loop near its operating point, checked
against the wakeup rows at ss_cold and the startup bench at the twelve
crossings. The other route is to keep the extra XB current off NBIAS. The
bias cell is unchanged apart from its start-up comments.

Start-up past 500 ns with the n2 follower bias at 3 uA
------------------------------------------------------

The first compensation of the n2 loops (above) widened XB of the n2 inputs to
W 6 and L 10 for 3 uA. That added about 0.7 pF of gate on NBIAS, and the
startup bench then gave 513.0 ns (tt), 532.1 ns (ss_cold) and 511.8 ns
(ff_hot) against 364.6, 373.1 and 378.2 ns before, and 510 to 658 ns at seven
of the twelve crossings, all at 1.62 V (extracted core). After the wake-up
boost NBIAS stood near 1.2 V against its final 0.7 V, and the constant-gm loop
returned with a time constant of about 160 ns.

Fix: XB of the n2 inputs is W 3 and L 5, as in the fast inputs. It carries the
same 3 uA with a quarter of the gate, less than the 1 uA device of W 2 and
L 10 had. The startup bench gives 361.8 ns (tt), 381.6 ns (ss_cold) and
358.9 ns (ff_hot), and the n2 loops keep 58.8 degrees at ff, 85 C, 1.62 V
(extracted core).

PD abort racing a decision edge
-------------------------------

The control loaded D and EOC on ``finish``, which read HL and HR directly,
while an abort reached BUSY only through the set of pd_hold and the reset of
BUSY, two flop delays. The output stages clamp HL and HR low on separate
paths, so when PD rose just before a rising edge a pair clamped on one side
read as found, and a clamped top-code decision read as 254. In the control
testbench with HR clamped 0.2 ns after PD and HL 0.4 ns after, and the
reverse, 40 of 294 trials failed on the mapped and on the routed netlist (EOC
with D = 127, 239 or 254).

Fix: PD itself blocks ``finish``, the result load and the register update,
and the SDC declares PD asynchronous. All 294 trials then end in an abort or
the right code on the RTL, the mapped and the routed netlist.

The block holds only if PD reaches the result flops before the clamped
decisions do. On the routed control PD arrived at D[0] 0.63 ns after HR at
the slow corner (through the top-code logic) and 0.18 ns after at the fast
corner, while the output stages clamped HL and HR 0.37 ns after PD at ff_hot
(clamp bench, schematic). The unit-delay gate runs cannot show this, because
the kit's functional models give logic gates no delay. The PD inverter's pull
-down in each output stage was made L 2 instead of L 0.15, which held HL and
HR for 1.76 ns after PD at ff_hot and 2.77 ns at ss_cold (CI run of commit
79b99ec). The crossings run then found 1.22 ns at ff, -40 C, 1.98 V, where
the stage is fastest. At L 3 it holds them for 2.49 ns at ff_hot, 3.89 ns at
ss_cold and 1.73 ns at ff, -40 C (``signoff sim``, clamp bench). The rows
output_clamp and output_clamp_cold (at least 1.5 ns) and flow_pd_lag (at most
1 ns) keep the two sides apart.

n2 tap sized on the schematic
-----------------------------

With the n2 drains on their own tap of the replica, a 140 kOhm upper resistor
gave the n2 pair 67 mV of saturation margin at ff, 85 C, 1.62 V and 0.1 V in
the schematic, but 18 mV on the extracted core. With its tail off at that
common mode the pair's source floats at a level set by leakage, 1.18 V in the
schematic and 1.24 V extracted.

Fix: the tap was sized with the headroom bench on the extracted core. No fixed
drop gives both the n2 pair (0.1 V, ff, 85 C, 1.62 V) and its input device XM
(1.4 V, ss_cold) 50 mV, because about 80 mV is shared between them:

.. list-table::
   :header-rows: 1

   * - Upper resistor
     - n2 pair, ff, 1.62 V, 0.1 V
     - XM, ss_cold, 1.4 V
   * - 120 kOhm
     - 61 mV
     - 24 mV
   * - 130 kOhm (kept)
     - 39 mV
     - 41 mV
   * - 140 kOhm
     - 18 mV
     - 58 mV

The rows pair_headroom_low_supply and pair_headroom_cold hold 25 mV. A drop
that follows the n2 tail current, or a wider XM with its copies, would give
more and was not tried.

Offset taps at the first conversion after PD
--------------------------------------------

With CLK running and the core, the bias and the divider waking together, the
LSB/2 taps lie 142 % (ss_cold) to 329 % (ff_hot) of LSB/2 away from their
settled values within the low halves before the decisions of the first
conversion (decisions bench, extracted core). At tt the p pair's difference
falls from +2.6 mV to -4.5 mV over the conversion and returns about 760 ns
after PD. The cause is the one that divider_wake records: the p2 tail floats
near AVDD in power-down, and the offset pairs' gate charge kicks the taps on
wake. On transistors the first code after wake-up was one LSB off at 0.744
and 0.75 V at every corner, while the model, which has no tap error, gave the
ideal code. That agrees with the tap error but does not prove it. The tail
clamps made for the low codes (see First code after wake-up at low codes,
ss_cold) reduce the tap error, and divider_decisions stays in the pending
list.

Model outputs left clamped after a short PD pulse
-------------------------------------------------

The first version of the model's release of HL and HR waited on PD. On a PD
edge it could start before wake_time had been updated and then wait 1e30 ns,
which left the outputs clamped after short PD pulses, and the control
testbench gave 369 failures. The release now waits on wake_time, and every
test passes.

n2 follower at 1 uA too slow after PD
-------------------------------------

With the n2 drains on VCP2, the n2 followers went back to 1 uA, which kept
every loop above 55 degrees and narrowed the window's spread at ss_cold. The
CI run of that design then missed wakeup_mid: at ss_cold with PD falling 2 ns
after a rising edge, 0.703125 V converted to 118 instead of 120 (extracted
core). The same point gave 121 with a 3 uA follower and 120 with 2 uA. At
1 uA the follower cannot bring the n2 inputs' gates up in the 150 ns before
the first decision.

A follower of 2 uA (XB at W 2 and L 5, XC widened to W 8 to keep the
replica's current density) brought those wake-up points back within one
code, but the decisions block run then found the decisions at LSB/2 of
overdrive wrong until 222 ns after PD at ss_cold (the L side read high from
100 to 219 ns), so the model kept the first decision clamped and converted
1.494141 V to 126 where the transistors gave 255 (model_wakeup, CI run of
commit f1da44f). With 2 uA and XC at W 4 the same run gave 216 ns, and with
3 uA 103 to 116 ns.

Fix: the n2 followers run 3 uA (XB at W 3 and L 5), and XC is widened to W 12
so that it keeps the replica's current density and the n2 drains stay where
VCP2 puts them. At ss_cold the wake-up points of codes 120 to 126 with PD
2 ns after a rising edge are within one code, the model agrees with the
transistors at 0.75 and 1.494141 V, the offset pairs keep 45.9 mV or more and
the n2 input device XM keeps 6.7 mV at 1.4 V (``signoff sim`` on a copy of
the cell). The larger follower bias widens the window's spread again (ss_cold
at 0.1 and 0.3 V: 0.81 to 13.50 mV with 2 uA against 0.26 to 10.07 mV with
1 uA, 30 samples, XC at W 4).

First code after wake-up at low codes, ss_cold
----------------------------------------------

The wake-up rows converted only codes 0, 120 to 127 and 255, where the first
conversion ends at the first decision or runs to a rail. Low codes are
decided at the fourth to eighth decision, 350 to 850 ns after PD, where only
the p pairs conduct. The row wakeup_low (codes 8 to 48, PD 2 ns either side
of a falling CLK edge) then failed at ss_cold: 0.099609 V (code 17) converted
to 15 at phase_ns 48 and 52, and 8 of the other 10 points read one code low
(``signoff sim signoff/ennbisect.toml wakeup --corner ss_cold`` at the row's
points, extracted core). The next conversion at the same input was right.

Cause. In power-down the p taps rest at AVSS, and the p2 tail TP2 floated to
about 1.48 V at ss_cold, so the p2 pair (5200 um2) held an inverted channel.
After PD fell the p2 drains followed TP2 and stayed out of regulation for
about 1.2 us (DP2A at 1.44 V 450 ns after PD against 0.21 V settled), and the
p2 followers slewed their gates on 1 uA. A diagnostic deck outside the
project (the core, the bias, the divider and the output stages, the latches
shorted, PD falling at 0) put the window at 0.1 V 9 to 12 mV wide of its
settled value 400 to 450 ns after PD. The bias lines recover slowly as well
(PBIAS 8 mV low at 400 ns), but they are not what moved this decision.

Attempts at ss_cold, at the row's points:

1. Ideal bias lines held at their settled values from PD falling (the bias
   cell replaced by sources in the run deck): 0.099609 V at phase_ns 48 gave
   14, worse. With the bias cell left on through power-down the same point
   gave 16, but only because the held input had dropped 1.4 LSB to
   15.6 LSB. A faster bias is therefore not the fix.
2. The tails clamped in power-down beyond their gates, TP2 to AVSS and TN2 to
   AVDD, appended to the extracted netlist: 0.099609 V gave 16, but
   0.046875 V at phase_ns 52 gave 5 (3 LSB) and 0.070312 V at phase_ns 48
   gave 10 (2 LSB). The p2 followers still brought their gates up on 1 uA.
3. The clamps and the p2 followers at 3 uA like the other inputs (XB at W 6
   and L 5, XC at W 6 to keep the replica's current density), drawn and
   extracted: wakeup_low is met at tt, ss_cold and ff_hot (one code at
   worst, ss_cold) and at the twelve crossings of ``crossings/crossings.toml``.

Fix: attempt 3. Between the row's points, 16 codes from 4 to 96, each at its
centre and 0.35 LSB above, with phase_ns 48 and 52 (64 wake-ups a corner)
stay within one code: 11 wake-ups one code off at ss_cold, 2 at tt and 19
at ff_hot (``signoff sim signoff/ennbisect.toml wakeup --corner C --at vin=...
--at phase_ns=48,52 --samples 0``, extracted core). The convert bench at
ss_cold, with PD low throughout, reads three of the same 32 levels one code
low (the centres of codes 9, 15 and 21).

Every wake-up row is met at the three corners (wakeup_mid now 0 LSB at
ss_cold). The clamps also shorten the offset taps' wake-up: divider_wake
came down from 649 to 1153 ns to 295 to 369 ns, and divider_decisions from
120 to 325 % to 74 to 143 % of LSB/2, both still missed (CI run of commit
2d47b82, extracted core). The cost is active power, 0.417 to 0.436 mW at tt
(the same CI run), and the p2 inputs' larger floor in the window's spread:
the sensitivity deck's width sigma at tt and 0.1 V rose from 2.59 to
2.72 mV (schematic core). In the same CI run 30 samples at ss_cold span
-1.06 to 10.43 mV over the seven common modes, with sigma 3.10 mV at 0.1 V,
1.61 mV at 0.7 V and 2.07 mV at 1.4 V.

First code after wake-up two codes low at code 33, ss_cold
----------------------------------------------------------

After the clamps above, 0.193359 V (code 33) still converted to 31 at ss_cold
with PD falling 2 ns before a falling CLK edge (phase_ns 48, EOC 354 ns after
PD), and to 32 at phase_ns 52 (``signoff sim signoff/ennbisect.toml wakeup
--corner ss_cold --at vin=0.193359 --at phase_ns=48,52``, extracted core). The
schematic core gave 33 at both phases. At the third decision (midpoint 31)
HL read high and HR low, so the conversion ended there. A threshold that is
still moving at an early decision costs two codes only for an input about two
LSB above that decision's midpoint, and of such codes wakeup_low held only 17,
which is decided one decision later. The point is now in wakeup_low.

Cause. With no current in power-down the four p2 turnaround diode nodes
(DTP2A_L to DTP2B_R, each a W 20 L 10 diode and its W 20 L 10 copy, about
3.4 pF) rest near AVDD less a threshold, 1.08 V at ss_cold against 0.30 V
working. They slew down only once the p2 mirror gates, held at AVSS in
power-down and charged by the 3 uA followers, pass threshold about 100 ns
after PD, and they reached their level about 250 ns after PD. Whatever makes
the a and b sides differ during that 0.8 V slew builds up in it. In the
extracted core the PD and VNR tracks run beside the DP2A, DP2B and GP2A tracks
and kick the floating a and b nodes differently as PD falls (GP2B - GP2A
12 mV at 40 ns, 0 on the schematic). The a-b difference of the diode nodes
reached 38 to 49 mV at 200 ns and was still 13.5 mV at the third decision,
against 4.6 mV settled. Runs on copies of the extracted run deck, outside the
project, at the failing point (ss_cold, phase_ns 48):

- The core's PD held low through the power-down, with the bias, the divider
  and the output stages gated as usual: code 32, the third decision right.
- The 8 fF between the PD and DP2A tracks removed from the extracted netlist:
  code 32. With the VNR couplings also removed the a-b difference at 340 ns
  was 8.4 mV. With every coupling from the p2 chain's nets to other nets moved
  to AVSS, as ideal shields would, it was still 10.7 mV: the slew turns the
  extracted wiring's load differences into an a-b error as well, so track
  order alone is not the fix.
- The four nodes clamped to AVSS in power-down: code 32, differences of 3 to
  5 mV from 300 ns on. The diodes then conduct fully in power-down, so this
  only showed where the fault lies.

Attempts, each at the failing point:

1. An ideal pulse of 20 or 50 ns after PD falls, on a W 1 L 0.15 switch from
   each node to AVSS: code 32 at both lengths, differences 3.2 to 4.7 mV at
   345 ns.
2. The same switches with their own RC one-shot in the extracted netlist
   (res_high_po of l = 60 and a W 4 L 8 gate capacitor, a pulse of 17 ns at
   ss_cold): code 32.
3. Drawn and extracted: XWR (l = 60) charges the gate capacitor XWC (W 4
   L 12) from PDB, the inverter XWIP/XWIN gives PDLB, and while PDLB is high
   after PD falls the four XWS (W 1 L 0.15) pull the nodes through XWT
   (W 4 L 0.15, gate PDB, off in power-down). The pulse is 22 ns at ff_hot,
   26 ns at tt and 36 ns at ss_cold, and the nodes go to 0.05 to 0.11 V.

Fix: attempt 3. The failing point converts to 32 at phase_ns 48 and 52 at
ss_cold, as the convert bench does with PD low throughout (32, code error 1),
and every wake-up row is met at ss_cold (wakeup_low one code at worst). Runs
between the points at ss_cold, 20 levels (codes 5, 9, 17, 33 and 65, each
0.2 and 0.4 LSB either side) at phase_ns 47 and 48, and at tt and ff_hot at
phase_ns 48, stay within one code. At the crossing ss, -40 C, 1.62 V with
low passives, 0.191602, 0.193359, 0.19541, 0.099609 and 0.046875 V at
phase_ns 47, 48 and 52 convert exactly. Codes 193, 225, 241 and 249 at
ss_cold, phase_ns 48, each two LSB above a midpoint on the way up, read one
code high before and after the change. powerdown_current at ff_hot is
11.64 nA (10.75 nA before). The core grows to 51789 um2 (49844 um2 before)
for the nine devices and three tracks. The runs are ``signoff sim`` with the
extracted core and schematic neighbours. The three tracks raise the upper
row by 2.1 um, and VHOLD's coupling to TP1, DP1A, CLKB and AVDD grew by
0.12 fF each. The hold bench at the twelve crossings then reads the pedestal
and the held full scale up to 0.010 LSB away from their earlier figures
(fs_hot's full scale 0.008 LSB nearer zero), and it now also misses at
sf_cold (pedestal 0.154 LSB) and fs_cold (pedestal 0.150 LSB, full scale
0.150 LSB) (crossings notes).

0.046875, 0.099609 and 0.193359 V at phase_ns 48 and 52, run at the twelve
crossings (crossings notes), stay within one code but one: at fs, 85 C, 1.62 V, 0.193359 V at phase_ns 48 still converts
to 31, as it did before the pull-down. There the cause is not the
comparator's power-down state: PBIAS stays below 0.1 V for 150 ns after PD,
where the bias's wake-up boost leaves it at slow pfets, and is still 39 mV
low at the third decision, while the p2 turnaround's a-b differences are
already near their settled values. The bias cell is not changed here, and
the case stands in the pending list.
