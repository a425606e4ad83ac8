window_core
===========

window_core holds the comparator of the converter from the input pairs to the
two current latches. Two complementary input pairs compare VHOLD with VDAC,
and two offset pairs of the same W/L add LSB/2 from the divider taps. Every
pair drain is held by a feedback-regulated mirror input, and copies of the
four pair currents are summed at the latch nodes:

- L+ = n1a + n2a + p1b + p2b and L- = n1b + n2b + p1a + p2a,
- R+ = n1a + n2b + p1b + p2a and R- = n1b + n2a + p1a + p2b.

The L and R latches take the same input-pair currents, so the input pairs'
offset moves both thresholds together and leaves the width alone. The n-pair
currents reach the latches through p-type copies. The p-pair currents are
turned round by p-type mirrors, so every latch input is a sourced copy and the
latches need no floor current. Each offset pair's tail is a copy of the
current that flows in the input pair of its type, so the window
(gm2n + gm2p)/(gm1n + gm1p) x LSB holds across the n/p crossover and stays
positive where one pair type is off.

The latches are shorted while CLK is high, when the DAC and the mirrors
settle, and decide in the low half. Each latch node has a PD clamp, so in
power-down all four nodes sit at AVSS and both output stages read a defined
state. In power-down the offset pairs' tails are also clamped beyond their
gates (TP2 to AVSS, TN2 to AVDD), so the pairs hold no channel charge when PD
falls. For 22 to 36 ns after PD falls, a one-shot of the core (XWR, XWC and
the inverter XWIP, XWIN) pulls the four p2 turnaround diode nodes to AVSS
through XWS and XWT. Each diode then brings its node up on its own current,
so the nodes do not slew down from their rest level behind the p2 mirror
gates, which built an a-b error that lasted to the third decision (failure
notes).

The figures in the design sections below are from schematic runs with
estimated wire loads, made before the core was drawn. The Layout section at
the end gives the drawn core and its extracted figures.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Description
   * - VDAC, VHOLD
     - inputs of n1 and p1 (the DAC side carries one n1 and one p1 gate)
   * - OFFN_P, OFFN_M
     - n2 gates, VREF and VREF - LSB/2
   * - OFFP_P, OFFP_M
     - p2 gates, LSB/2 and AVSS
   * - NBIAS, PBIAS
     - 5 uA references from the bias cell, clamped to the rails in power-down
   * - PD
     - power-down, high
   * - CLK
     - equalizes the latches while high
   * - LP, LM, RP, RM
     - latch nodes, each loaded by one input of an output stage
   * - AVDD, AVSS
     - analog supply

Mirror inputs
-------------

Each mirror input is a flipped voltage follower. The single input device XM
carries the pair current, and its gate G is driven by the follower XC, whose
gate sits at a replica reference (VCN, VCP or VCP2). XC holds the pair drain
D one Vsg (or Vgs) from the reference, near 0.2 V for the p pairs, near 0.4 V
below AVDD for n1 and near 0.3 V below AVDD for n2. The follower bias XB also
flows through XM and reaches every copy as a floor. The fast inputs (n1, p1)
take 3 uA so that G follows a DAC step. The p2 inputs also take 3 uA. With
1 uA their gates could not come up after PD falls, the p2 drains stayed out
of regulation for about 1 us, and low codes converted two codes low at
ss_cold. Their bias error reaches both latches with opposite signs and counts
in the width. The n2 inputs need 3 uA as well, or the decisions in the first
200 ns after PD falls are wrong at ss_cold (failure notes). Each loop closes
through RLOOP, a short metal-1 strip where the stability bench injects its
test signals.

Each reference is a diode-connected replica of XC at the followers' current
density, standing on a resistor that carries the replica's 2 uA, so D sits
one resistor drop from the rail. The p-side replica's resistor is split. VCP
below the whole 200 kOhm serves the n1 inputs, and VCP2, 70 kOhm higher,
serves the n2 inputs, whose drains then sit about 130 kOhm x 2 uA below AVDD.
That drop is shared between two devices at 1.62 V. The n2 XM needs its
saturation voltage at 1.4 V, where it carries the whole n2 current, and the
n2 pair needs its own at 0.1 V, where its tail is off and its source floats
up near the gate (1.24 V at ff, 85 C, 1.62 V on the extracted core). A wider
XC would lower D and take room from the pair.

Branch currents
---------------

One device of each branch at tt with VDAC and VHOLD at 0.75 V (schematic core,
``python3 benches/sensitivity.py --headroom --corner tt --vcm 0.75``). The
margin is ``|Vds| - |Vdsat|`` in mV. The offset pairs and their tails are
split into fingers (four for n2, eight for p2, two for each tail), and the
table gives one finger.

=====================  =============  ============  ============
Branch (one device)    Current, uA    gm/Id, 1/V    Margin, mV  
=====================  =============  ============  ============
n1 tail                14.8           8.0           -12         
n1                     7.4            20.8          1165        
p1 tail                12.1           7.4           426         
p1                     6.1            16.9          809         
n2 tail                7.6            7.6           683         
n2                     1.9            21.2          570         
p2 tail                5.3            6.9           853         
p2                     0.6            18.2          358         
n1 mirror input        11.4           6.6           130         
n1 follower            4.0            11.3          787         
n2 mirror input        11.8           6.9           27          
n2 follower            4.0            11.1          887         
p1 mirror input        8.8            8.8           76          
p1 follower            2.7            18.0          396         
p2 mirror input        7.8            8.7           75          
p2 follower            2.7            18.0          384         
p1 turnaround copy     8.9            8.9           313         
p1 turnaround          8.9            7.5           1065        
p2 turnaround copy     4.0            8.8           322         
p2 turnaround          4.0            7.8           1070        
n1 latch copy          5.9            6.6           589         
p1 latch copy          4.6            7.4           617         
latch diode            8.0            4.5           602         
=====================  =============  ============  ============

The core draws 220 uA from AVDD at tt with both inputs at 0.75 V (schematic
operating point of the window bench's circuit with the core on its own
supply), against a budget of 260 uA. With every follower at 3 uA and the
tail clamps the power bench gives 0.436 mW of AVDD and VREF power for
back-to-back conversions at tt, against 0.65 mW (drawn core extracted, the
other blocks as schematics, ``signoff sim signoff/ennbisect.toml power
--corner tt --samples 0``).

Headroom
--------

The tables give ``|Vds| - |Vdsat|`` of one device of each branch in mV, with its
drain current in uA, from an operating point of the window bench with VDAC and
VHOLD at the common mode. ss_cold is at 1.62 V and -40 C, and ff_hot is taken
at 1.62 V and 85 C, where the low-threshold pairs sit closest to the rails.

At ss_cold (1.62 V, -40 C):

====================  ============  ============  ============  ============
Branch                0 V           0.1 V         1.4 V         1.5 V       
====================  ============  ============  ============  ============
n1 tail               -154 (0.0)    -154 (0.0)    539 (14.6)    627 (14.7)  
n1                    1296 (0.0)    1296 (0.0)    582 (7.3)     494 (7.3)   
p1 tail               771 (8.3)     689 (8.3)     -171 (0.0)    -171 (0.0)  
p1                    413 (4.1)     497 (4.1)     1367 (0.0)    1367 (0.0)  
n2 tail               1138 (0.0)    1138 (0.0)    671 (7.4)     670 (7.4)   
n2                    225 (0.0)     225 (0.0)     521 (1.9)     522 (1.9)   
p2 tail               616 (3.3)     616 (3.3)     1108 (0.0)    1108 (0.0)  
p2                    564 (0.4)     564 (0.4)     229 (0.0)     229 (0.0)   
n1 mirror input       160 (3.6)     160 (3.6)     76 (10.8)     76 (10.9)   
n1 follower           883 (3.6)     883 (3.6)     994 (3.5)     995 (3.5)   
n2 mirror input       75 (3.6)      75 (3.6)      -5 (11.2)     -5 (11.2)   
n2 follower           965 (3.6)     965 (3.6)     1073 (3.6)    1074 (3.6)  
p1 mirror input       87 (6.0)      87 (6.0)      138 (1.9)     138 (1.9)   
p1 follower           481 (1.9)     481 (1.9)     406 (1.9)     406 (1.9)   
p2 mirror input       91 (5.0)      91 (5.0)      135 (1.9)     135 (1.9)   
p2 follower           462 (1.9)     462 (1.9)     398 (1.9)     398 (1.9)   
p1 turnaround copy    149 (6.1)     149 (6.1)     291 (1.9)     291 (1.9)   
p1 turnaround         1173 (6.1)    1173 (6.1)    1148 (1.9)    1148 (1.9)  
p2 turnaround copy    171 (2.5)     171 (2.5)     290 (0.9)     290 (0.9)   
p2 turnaround         1173 (2.5)    1173 (2.5)    1150 (0.9)    1150 (0.9)  
n1 latch copy         645 (1.9)     645 (1.9)     513 (5.6)     512 (5.7)   
p1 latch copy         612 (3.1)     612 (3.1)     631 (1.0)     630 (1.0)   
latch diode           647 (3.6)     647 (3.6)     659 (5.1)     659 (5.2)   
====================  ============  ============  ============  ============

At ff_hot taken at 1.62 V (85 C):

====================  ============  ============  =============  ============
Branch                0 V           0.1 V         1.4 V          1.5 V       
====================  ============  ============  =============  ============
n1 tail               -240 (0.0)    -239 (0.0)    558 (17.3)     645 (17.4)  
n1                    1147 (0.0)    1147 (0.0)    314 (8.6)      226 (8.7)   
p1 tail               974 (14.6)    909 (14.6)    -122 (10.9)    -184 (7.6)  
p1                    -32 (7.3)     46 (7.3)      1110 (5.5)     1177 (3.8)  
n2 tail               1136 (0.0)    1134 (0.0)    671 (8.8)      670 (8.8)   
n2                    98 (0.0)      100 (0.0)     305 (2.3)      305 (2.3)   
p2 tail               790 (6.6)     790 (6.6)     847 (4.9)      911 (3.2)   
p2                    152 (0.8)     152 (0.8)     143 (0.6)      131 (0.4)   
n1 mirror input       248 (4.1)     248 (4.1)     134 (12.7)     134 (12.7)  
n1 follower           498 (4.1)     498 (4.1)     652 (4.0)      653 (4.0)   
n2 mirror input       131 (4.1)     131 (4.1)     24 (13.1)      23 (13.1)   
n2 follower           612 (4.1)     612 (4.1)     760 (4.1)      761 (4.1)   
p1 mirror input       38 (10.5)     38 (10.5)     60 (8.7)       81 (7.0)    
p1 follower           351 (3.2)     351 (3.2)     325 (3.2)      299 (3.2)   
p2 mirror input       32 (9.7)      32 (9.7)      54 (7.9)       77 (6.4)    
p2 follower           345 (3.2)     345 (3.2)     318 (3.2)      291 (3.2)   
p1 turnaround copy    135 (10.7)    135 (10.7)    185 (8.8)      237 (7.1)   
p1 turnaround         967 (10.7)    967 (10.7)    960 (8.8)      953 (7.1)   
p2 turnaround copy    130 (4.9)     130 (4.9)     182 (4.0)      235 (3.2)   
p2 turnaround         977 (4.9)     977 (4.9)     970 (4.0)      963 (3.2)   
n1 latch copy         570 (2.1)     570 (2.1)     360 (6.5)      380 (6.6)   
p1 latch copy         478 (5.5)     478 (5.5)     407 (4.5)      450 (3.6)   
latch diode           521 (5.7)     520 (5.7)     540 (8.5)      536 (7.9)   
====================  ============  ============  =============  ============

A branch that shows 0.0 uA is off at that level, and its margin means
nothing. The gm/Id of the same devices at the two ends of the range:

====================  =============  ===============  ============  ==============
Branch                ss_cold 0 V    ss_cold 1.4 V    ff_hot 0 V    ff_hot 1.4 V  
====================  =============  ===============  ============  ==============
n1 tail               -              10.9             -             7.7           
n1                    -              24.5             -             18.7          
p1 tail               10.0           -                6.2           4.6           
p1                    20.0           -                12.9          15.5          
n2 tail               -              8.9              -             6.4           
n2                    -              24.7             -             18.7          
p2 tail               9.8            -                5.7           6.6           
p2                    22.0           -                15.8          16.4          
n1 mirror input       12.7           7.6              9.4           5.7           
n1 follower           14.2           14.2             9.8           9.9           
n2 mirror input       13.6           7.7              10.0          6.0           
n2 follower           13.9           13.9             9.6           9.7           
p1 mirror input       12.4           19.3             7.0           7.8           
p1 follower           22.5           22.5             15.5          15.5          
p2 mirror input       12.8           18.5             6.8           7.7           
p2 follower           22.5           22.6             15.5          15.5          
p1 turnaround copy    12.5           19.3             7.2           8.0           
p1 turnaround         10.3           16.0             6.3           6.9           
p2 turnaround copy    12.9           18.5             7.0           7.8           
p2 turnaround         11.0           15.9             6.4           7.1           
n1 latch copy         12.5           7.7              9.3           5.7           
p1 latch copy         10.1           15.7             6.2           6.8           
latch diode           8.3            6.9              4.7           3.8           
====================  =============  ===============  ============  ==============

The tight branches at the two ends are:

- the p1 and p2 mirror inputs, 38 and 32 mV at ff_hot, 1.62 V and 0 V with
  10.5 and 9.7 uA,
- the n1 mirror input, 76 mV at ss_cold and 1.4 V with 10.8 uA,
- the n2 mirror input, 5 mV into triode at ss_cold and 1.4 V with 11.2 uA
  (6.7 mV saturated on the extracted core), which shares the drop below AVDD
  with the n2 pair (see Mirror inputs),
- the p1 and p2 turnaround copies, 135 and 130 mV at ff_hot, 1.62 V and 0 V,
- p1 itself, 32 mV into triode at ff_hot, 1.62 V and 0 V (46 mV saturated
  at 0.1 V), because the n-type inputs hold its drain near 0.2 V,
- the n1 tail, which is at the edge of triode from 0.75 V down at tt. Its
  current falls with the common mode, and the n2 tail follows, because it
  copies the current that flows in n1.

The tables above are schematic operating points (``python3
benches/sensitivity.py --headroom --corner ss_cold --vcm 0,0.1,1.4,1.5``, and
``--corner ff_hot --vdd 1.62`` with the same common modes). The headroom bench
reads the same margin on the extracted core for every finger of the four pairs
and of the n2 and p2 mirror inputs, which it finds by their nets, and prints
the worst finger of each group (``offset_margin_mv`` is the worse of n2 and
p2). With the n2 tail off the n2 source floats at a level that leakage sets,
1.18 V in the schematic and 1.24 V in the extracted core at ff, 85 C, 1.62 V,
so the extracted n2 margin at 0.1 V is the smaller one. Worst finger in mV
(``signoff sim signoff/ennbisect.toml headroom --corner ff_hot --at vdd=1.62
--samples 0``, and ``--corner ss_cold``, on the extracted core as drawn, with
every follower at 3 uA and schematic neighbours):

===============  ===============  ===============  ===========  ===========
Group            ff_hot 1.62 0.1  ff_hot 1.62 1.4  ss_cold 0.1  ss_cold 1.4
===============  ===============  ===============  ===========  ===========
n2               46               306              210          511
p2               154              146              561          240
n2 mirror input  130              27               85           7
p2 mirror input  26               48               90           137
===============  ===============  ===============  ===========  ===========

The p2 pair keeps at least 146 mV, so its inputs keep VCN. The n2 pair's
45.9 mV at ff_hot, 1.62 V and 0.1 V and its input's 6.7 mV at ss_cold and
1.4 V are the two ends of the 130 kOhm tap (with the 3 uA follower on VCP the
n2 pair had 6.6 mV there). The n2 input at ss_cold and 1.4 V is the branch
with the least margin in the core. The p2 input comes next with 25.7 mV at
ff_hot, 1.62 V and 0.1 V. No row holds either input yet.

These margins set the gm/Id of the mirrors. At tt the mirror inputs and
copies run at gm/Id 6.6 to 8.9 and the latch diodes at 4.5, against 20.8 for
n1 and 16.9 for p1. Twice the length on the n1 mirror input and its copies
(gm/Id near 7 at ss_cold) left the n1 input 28 mV at ss_cold and 1.4 V, and
those nodes then did not settle within the high half of the clock (see
Recorded attempts). Longer latch devices lift the latch nodes: at L of 12 they
sat near 0.95 V at ss_cold, past the output stages' input range, and no
decision was taken. The latches therefore keep L of 7.5.

Mirror loops
------------

Each of the eight regulated inputs is a loop that closes through RLOOP, a
0.4 by 0.8 um metal-1 strip from the amplifier output G to the input device's
gate (SENSE). The stability bench breaks every loop at that strip, with the
latches shorted at their trip point, and prints the DC loop gain and the phase
margin of each loop at 0.1, 0.75 and 1.4 V
(``signoff sim signoff/ennbisect.toml stability --corner C``).

Both sides of the strip are gate capacitance of similar size: XM's gate on
SENSE and the copies' gates on G. A 0 V source alone in the strip is exact
only when the driven side has a much higher impedance than the driving side.
Here its reading levels off near C_sense/C_G at high frequency, and the
margins read 30 to 40 degrees high. The figures of 84.7 to 117.6 degrees that
we had recorded earlier came from that method.

The bench therefore uses Middlebrook's double injection on the closed loop's
operating point:

- The strip's SENSE end is moved to a new node. A 0 V source (VINJ) runs from
  that node to SENSE, and a current source (IINJ) feeds that node. Neither has
  a DC value.
- With VINJ driving, Tv = -v(break)/v(SENSE).
- With IINJ driving 1 A, the current through VINJ goes on into the gate and
  the rest returns through the strip, so Ti = (1 - i(VINJ))/i(VINJ).
- T = (Tv Ti - 1)/(Tv + Ti + 2), which does not depend on the impedances on
  either side of the break.

In the schematic every input subcircuit gets its own pair of sources. The
extracted netlist is flat and renumbers its devices, so there the strip is
found by its two nets. A loop whose strip is missing stops the bench. The
measurement's tests hold a stand-in loop with 1 pF on each side of the strip
and a known loop gain. There the series source alone reads 71.6 and 58.0
degrees for loops of 52.6 and 36.0 degrees, and the bench reads 52.6 and 36.0.

With the n2 drains on VCP and a 1 uA follower, the n2 loops had 31.0
degrees at ff, 85 C, 1.62 V and 0.1 V on the extracted core. At that supply
the n2 pair's gates sit at 1.5 V and its sources float near 1.16 V, while
the n2 input held the drains at 1.163 V. The pair was then in triode, its
channel loaded D, and the pole at D came down to the loop's unity gain. A
3 uA follower bias raised D by XC's larger Vsg (drains at 1.283 V, 58.8
degrees), but that bias reaches the latches as a floor. The n2 drains now
take their own reference VCP2 (see Mirror inputs). The follower first went
back to 1 uA (XB of input_p_slow at W 2 and L 10), but then the first code
after a wake-up at ss_cold with PD 2 ns after a rising edge was two codes
low, and with 2 uA the decisions at LSB/2 of overdrive were wrong until
222 ns after PD at ss_cold (failure notes). It now runs 3 uA (XB at W 3 and
L 5, XC widened to W 12 to keep the replica's current density). With 2 uA
and XC at W 8 every loop held 62.0 degrees or more at ff, 85 C, 1.62 V over
the three common modes (``signoff sim signoff/ennbisect.toml stability
--corner ff_hot --at vdd=1.62``, extracted core). The CI run's figure for
3 uA is in the results table.

The first table gives the lowest margin of each loop over 0.1, 0.75 and
1.4 V with VCP2 and every follower at 3 uA, extracted core with schematic
neighbours (``signoff sim signoff/ennbisect.toml stability --corner C
--samples 0 -j 2``, which runs the rows' common modes, and ``--corner ff_hot
--at vdd=1.62`` for the last row). The crossings table was made with the
3 uA follower on the tree of the commit "Stability bench by double
injection; n2 inputs' follower at 3 uA for 1.62 V and 85 C" (``make
crossings``) and has not been run again.

.. list-table:: Phase margin at the corners with VCP2, degrees (extracted core)
   :header-rows: 1

   * - Corner
     - xin1a
     - xin1b
     - xin2a
     - xin2b
     - xip1a
     - xip1b
     - xip2a
     - xip2b
   * - tt
     - 72.6
     - 72.1
     - 65.7
     - 65.2
     - 68.9
     - 67.5
     - 68.6
     - 67.9
   * - ss_cold
     - 75.2
     - 74.8
     - 68.5
     - 68.0
     - 66.9
     - 65.5
     - 67.9
     - 67.1
   * - ff_hot
     - 71.6
     - 71.1
     - 64.3
     - 63.8
     - 70.5
     - 69.1
     - 69.7
     - 69.1
   * - ff_hot at 1.62 V
     - 72.0
     - 71.5
     - 64.3
     - 63.8
     - 70.9
     - 69.4
     - 70.0
     - 69.5

.. list-table:: Phase margin at the crossings with the 3 uA follower, degrees (extracted core)
   :header-rows: 1

   * - Crossing
     - xin1a
     - xin1b
     - xin2a
     - xin2b
     - xip1a
     - xip1b
     - xip2a
     - xip2b
   * - ff_hot_low
     - 72.3
     - 71.9
     - 59.7
     - 58.8
     - 71.0
     - 69.2
     - 63.7
     - 63.0
   * - ss_hot_low
     - 73.4
     - 73.0
     - 61.6
     - 60.4
     - 70.0
     - 68.3
     - 62.0
     - 61.2
   * - ff_cold_high
     - 73.1
     - 72.7
     - 63.4
     - 62.3
     - 67.6
     - 65.9
     - 62.2
     - 61.2
   * - ss_cold_high
     - 74.5
     - 74.1
     - 63.8
     - 62.8
     - 66.7
     - 65.0
     - 61.1
     - 60.0
   * - ss_cold_low_rc
     - 77.0
     - 76.7
     - 66.6
     - 65.3
     - 70.1
     - 68.5
     - 63.2
     - 62.5
   * - ss_hot_low_rc
     - 76.4
     - 76.0
     - 52.6
     - 51.5
     - 73.7
     - 72.0
     - 64.6
     - 64.1
   * - ff_cold_high_rc
     - 73.5
     - 73.1
     - 63.6
     - 62.5
     - 66.0
     - 64.2
     - 61.1
     - 60.1
   * - ff_hot_high_rc
     - 72.0
     - 71.5
     - 60.9
     - 59.7
     - 68.7
     - 66.9
     - 61.8
     - 61.0
   * - sf_cold
     - 76.3
     - 75.9
     - 65.8
     - 64.8
     - 67.6
     - 65.8
     - 62.6
     - 61.8
   * - sf_hot
     - 73.7
     - 73.3
     - 62.7
     - 61.6
     - 71.0
     - 69.1
     - 64.1
     - 63.6
   * - fs_cold
     - 73.0
     - 72.6
     - 63.2
     - 61.9
     - 67.6
     - 65.8
     - 61.8
     - 60.7
   * - fs_hot
     - 71.7
     - 71.2
     - 59.8
     - 58.4
     - 70.3
     - 68.5
     - 62.2
     - 61.3

The p-type inputs of the n1 currents have the most margin, and the n-type
inputs of the p2 currents keep 67.1 degrees or more at the four corners of the
first table. With VCP2 the n2 loops are lowest at ff_hot from 0.75 V up
(63.8 degrees), where XM carries the whole n2 current, and read 67.3 degrees
at ff, 85 C, 1.62 V and 0.1 V. On VCP with the 3 uA follower (crossings
table) they were lowest at ss_hot_low_rc (51.5 degrees at 0.1 V), where the
n2 pair had the least voltage across it. At tt and 0.1 V unity gain lies
between 4.3 MHz (p2) and 23 MHz (p1). The whole turn of phase near 150 kHz
that the series-source method showed for the n1 loops at 0.1 V does not
appear with double injection (phase at unity -103 degrees at tt).

The 3 uA follower cost power and clocked window. A first
version of XB at W 6 and L 10 loaded NBIAS with 0.7 pF more and pushed the
bias start-up past 500 ns (failure notes). With the final device active power
at tt rose from 0.397 to 0.417 mW (power bench). The clocked window after the
step to code 63 moved from 4.24 to 6.32 mV at tt, from 6.21 to 6.32 mV at
ss_cold and from 2.93 to 4.52 mV at ff_hot, and after codes 191 and 247 it
reads 0.45 to 2.76 mV (window_clocked with ``--samples 0``). The first
version changed the static width by 0 to 0.19 mV at 0.1, 0.75 and 1.4 V, and
with 30 samples at tt it spanned -0.49 to 8.74 mV (12 of 210 outside) against
0.16 to 8.16 mV (8 outside) before, because the n2 inputs' bias reaches the
latches as a floor three times as large. A 2.5 pF MOS capacitor on each n2 G
(a pfet of 40 by 12 um, gate on G) instead of the current gave 58.0 degrees
at ff, 85 C, 1.62 V and 56.0 degrees at fs_hot with the static window
unchanged, but moved the clocked window after code 63 to 4.86 mV at tt and
6.80 mV at ss_cold. VCP2 replaces both. With VCP2 and a 1 uA follower the
clocked window after the step to code 63 reads 4.17 mV at tt,
5.79 mV at ss_cold and 3.50 mV at ff_hot, and 0.54 mV after code 191 at tt
(0.46 mV with the 3 uA follower), from ``window_clocked`` with ``--samples
0`` on the extracted core.

Window under mismatch
---------------------

The static window bench shorts each latch and finds each threshold as the
zero of the current through the short, on a slow two-way triangle of VHOLD,
which agreed with a DC sweep within 4 uV of width (see the failure notes).
The first table was made on the schematic core with the DC sweep. It gives
the nominal width, the range over 30 mismatch samples and their sigma, in mV
(``signoff sim signoff/ennbisect.toml window --corner C``):

======  =========================  ==========================  ========================
VCM, V  tt                         ss_cold                     ff_hot                  
======  =========================  ==========================  ========================
0.1     5.43, 0.53 to 10.00, 2.36  4.94, -1.14 to 10.85, 2.89  5.88, 2.50 to 9.63, 2.01
0.3     5.38, 0.56 to 9.86, 2.34   4.92, -1.16 to 10.79, 2.89  5.83, 2.53 to 9.20, 1.89
0.5     5.68, 1.15 to 9.44, 1.92   4.93, -0.78 to 10.16, 2.56  6.06, 2.97 to 8.41, 1.40
0.7     5.78, 1.72 to 8.78, 1.55   5.62, 1.03 to 9.06, 1.74    5.99, 3.10 to 8.24, 1.19
0.9     5.73, 1.78 to 8.61, 1.50   5.66, 1.25 to 8.89, 1.65    5.92, 3.07 to 8.13, 1.15
1.1     5.68, 1.77 to 8.54, 1.48   5.58, 0.54 to 9.05, 1.79    5.86, 3.04 to 8.06, 1.14
1.4     5.59, 1.39 to 8.56, 1.54   5.97, -0.00 to 10.00, 2.09  5.80, 3.01 to 7.97, 1.13
======  =========================  ==========================  ========================

On that schematic core window_width (1.76 to 9.96 mV) was met at ff_hot and
missed at tt (11 of 210 samples outside, 0.53 mV at 0.1 V) and at ss_cold
(20 of 210, down to -1.16 mV at 0.3 V). A negative width means that both
decisions would claim the input. The nominal width runs from 4.92 to
6.06 mV, just below 5.0 mV at ss_cold from 0.1 to 0.5 V, where only the p
pairs conduct and the p2 tail is short of the p1 current.

The drawn core with the n2 inputs' follower at 3 uA on VCP (CI run of commit
35e5748, range over 30 samples and sigma, in mV):

======  =====================  =====================  =====================
VCM, V  tt                     ss_cold                ff_hot               
======  =====================  =====================  =====================
0.1     -0.65 to 8.76, 2.58    -3.14 to 9.22, 3.27    0.61 to 9.09, 2.29   
0.3     -0.65 to 8.74, 2.56    -3.15 to 9.16, 3.27    0.65 to 8.57, 2.15   
0.5     1.00 to 8.05, 1.96     -2.45 to 8.24, 2.90    2.32 to 8.06, 1.59   
0.7     2.49 to 7.71, 1.38     1.75 to 7.90, 1.61     2.94 to 7.73, 1.29   
0.9     2.64 to 7.58, 1.31     2.22 to 7.83, 1.47     2.99 to 7.60, 1.24   
1.1     2.64 to 7.51, 1.29     1.89 to 7.84, 1.58     2.98 to 7.52, 1.22   
1.4     2.46 to 7.46, 1.32     1.56 to 8.95, 1.89     2.95 to 7.43, 1.20   
======  =====================  =====================  =====================

There window_width was missed at every corner: tt -0.65 to 8.76 mV (10 of
210 outside), ss_cold -3.15 to 9.22 mV (16 outside) and ff_hot 0.61 to
9.09 mV (4 outside). The sigma at 0.1 and 0.3 V grew from 2.7 to 3.3 mV at
ss_cold with the 3 uA follower, because that bias reaches the latches as a
floor.

With VCP2 and the n2 follower at 1 uA (extracted core, ``signoff sim
signoff/ennbisect.toml window --corner C --at vcm=V --samples 30``), before
the follower went to 3 uA for the wake-up. With 2 uA (XC at W 4) ss_cold at
0.1 and 0.3 V spanned 0.81 to 13.50 mV (6 of 60 outside). The CI run's
figures with the cell as it stands are in the results table and the pending
list.

======  =====================  =====================  =====================
VCM, V  tt                     ss_cold                ff_hot
======  =====================  =====================  =====================
0.1     1.96 to 9.85, 2.20     0.27 to 10.07, 2.68    2.72 to 10.37, 2.06
0.3     1.92 to 9.81, 2.19     0.26 to 10.03, 2.69    2.69 to 9.93, 1.94
0.5     2.33 to 9.43, 1.81     0.46 to 9.48, 2.44     2.98 to 9.52, 1.60
0.7     2.74 to 8.79, 1.44     2.23 to 9.00, 1.60     3.09 to 8.95, 1.39
0.9     2.79 to 8.61, 1.38     2.44 to 8.87, 1.49     3.08 to 8.78, 1.34
1.1     2.77 to 8.55, 1.36     1.93 to 9.05, 1.60     3.06 to 8.69, 1.33
1.4     2.48 to 8.58, 1.40     1.72 to 10.02, 1.90    3.02 to 8.58, 1.31
======  =====================  =====================  =====================

window_width is met at tt (1.92 to 9.85 mV) and missed at ss_cold (0.26 to
10.07 mV, 15 of 210 samples low and 3 high) and at ff_hot (2.69 to 10.37 mV,
one sample high at 0.1 V). The sigma at 0.1 V falls from 3.27 to 2.68 mV at
ss_cold and from 2.58 to 2.20 mV at tt. window_rails is met at every corner
(5.09 mV at worst, ss_cold and 0 V, as before).

The share of each device group comes from the sensitivity deck, which puts
1 mV in series with every gate of the core, one at a time, and scales each
threshold shift by the kit's sigma for that device. Width sigma in mV,
root-sum-square within each group, at 0.1, 0.75 and 1.4 V, with every
follower at 3 uA (``make sensitivity`` at each corner, schematic core as it
stood before the wake-up pull-down was added). The tail clamps XPT2 and XPN2
fall in none of the script's groups and are listed as other. The wake-up
pull-down (XWR to XWT) was not in this run; it would fall under other as well,
and its switches are off while the core decides:

=============================  ======  =======  ======  ======  =======  ======  ======  =======  ======
Group                          tt 0.1  tt 0.75  tt 1.4  ss 0.1  ss 0.75  ss 1.4  ff 0.1  ff 0.75  ff 1.4
=============================  ======  =======  ======  ======  =======  ======  ======  =======  ======
input pairs n1, p1             0.000   0.005    0.012   0.000   0.012    0.001   0.006   0.004    0.002
input pair tails               0.006   0.003    0.005   0.013   0.008    0.011   0.004   0.002    0.002
offset pairs n2, p2            0.558   0.454    0.469   0.505   0.482    0.687   0.607   0.454    0.446
offset tails and their copies  0.104   0.079    0.080   0.141   0.115    0.148   0.092   0.064    0.061
mirror inputs of n1, p1        0.030   0.019    0.019   0.037   0.028    0.035   0.036   0.015    0.014
mirror inputs of n2, p2        1.304   0.692    0.710   1.716   0.836    1.159   1.128   0.635    0.608
n1 copies                      0.849   0.605    0.627   1.163   0.703    0.978   0.700   0.555    0.535
p1 turnaround and copies       1.347   0.531    0.483   1.554   0.537    0.351   1.233   0.532    0.496
n2 copies                      0.656   0.485    0.504   0.905   0.566    0.790   0.541   0.444    0.429
p2 turnaround and copies       0.831   0.328    0.297   0.927   0.320    0.224   0.773   0.334    0.311
latches                        1.301   0.638    0.630   1.700   0.764    0.928   1.098   0.573    0.543
follower references            0.008   0.046    0.058   0.006   0.101    0.174   0.007   0.026    0.030
switches and logic             0.000   0.000    0.000   0.000   0.000    0.000   0.000   0.000    0.001
other (XPT2, XPN2)             0.000   0.000    0.000   0.000   0.000    0.000   0.000   0.000    0.000
total width                    2.715   1.446    1.449   3.399   1.657    2.117   2.399   1.358    1.297
=============================  ======  =======  ======  ======  =======  ======  ======  =======  ======

.. code-block:: sh

   make sensitivity                              # tt
   make sensitivity SENSITIVITY_CORNER=ss_cold
   make sensitivity SENSITIVITY_CORNER=ff_hot
   python3 benches/sensitivity.py --corner tt --devices    # every device
   python3 benches/sensitivity.py --headroom --corner ff_hot --vdd 1.62 --vcm 0,0.1,1.4,1.5

With the 1 uA followers the sum agreed with the Monte Carlo sigma within
its sampling error (about 13 % for 30 samples) at 0.1 V (2.29 against 2.36
at tt, 2.78 against 2.89 at ss_cold), and was 10 to 20 % lower between 0.7
and 1.4 V. With every follower at 3 uA the mirror inputs of n2 and p2 give
1.30 mV at tt and 1.72 mV at ss_cold at 0.1 V, because the n2 XM sits near
the edge of triode and each input's follower bias reaches the latches as a
floor. The input pairs add nothing to the width, as intended. The midpoint
sigma is 3.7 to 5.8 mV, most of it from the input pairs.

At 0.1 V only the p pairs conduct, G halves and every term grows. The three
largest terms there are the latch devices, the n2 and p2 mirror inputs and
the p1 copies.
At 0.1 V the n1 copies carry only the n1 inputs' follower floor (1.5 uA
each), so their share is a floor term.

Clocked window
--------------

The clocked bench runs the sampler, the DAC, the bias, the divider, the core
and both output stages at 10 MHz. The first decision is at code 127 and the
second at the code under test, and each threshold is bisected on VIN from the
second decision over 32 mV in ten runs. The static threshold of the same
devices comes from the equalized imbalance after 300 ns with CLK high.
``clocked_diff_mv`` is the larger of the two differences, in mV
(``signoff sim signoff/ennbisect.toml window_clocked --corner C --at code=N``):

.. list-table::
   :header-rows: 1

   * - Code after 127
     - tt
     - ss_cold
     - ff_hot
   * - 128 (0.75 V)
     - 0.08
     - 0.26
     - 0.07
   * - 191 (1.12 V)
     - 0.09
     - 1.25
     - 0.10
   * - 63 (0.37 V)
     - 2.77
     - 2.55
     - 2.43
   * - 247 (1.45 V)
     - 0.82
     - 2.51
     - 0.29

The planned 0.5 mV holds after small steps at every corner and after the
step up to code 191 at tt and ff_hot. The step down to code 63 misses at every
corner. With code 64 in place of 127 before it (same latch state, one LSB of
step) code 63 agrees within 0.19 mV at tt, so the error is settling after the
0.375 V step and not latch memory.

A step bench (latches shorted, VDAC stepped from 0.744 to 0.369 V at ss_cold)
shows where the current goes. 48 ns after the step the L latch is 62 nA and
the R latch 110 nA from its final imbalance. Of the L share, 91 nA comes from
the n1 copies (n1b falls from full current to its floor, and its follower
loop slows as its current falls), 54 nA from the p1 turnaround, and 42 nA
from the n2 copies. The n2 pair drains its source node, about 5 pF of n2
gate, with a current near C n UT / t once its tail has gone. The imbalance is
466 and 629 nA at 28 ns and 2.5 and 31 nA at 68 ns, but opening the latches
15 to 30 ns later changed the clocked figures by less than 0.4 mV, so part of
the error is taken while the latch regenerates.

Ten mismatch samples of the clocked bench at ss_cold and code 128 give
clocked_diff_mv from 0.96 to 5.05 (sigma 1.39). The clocked minus the static
threshold has a sigma of about 1.8 mV for L and 1.6 mV for R, and 2.4 mV for
the width. This share is the output stages' and the latches' own: at ss_cold
the latch has not regenerated far when the decision is taken, so the offset
of the output stages' minimum-size input pairs reaches the thresholds. The
static bench does not see it, and it is as large as everything in the table
above.

Recorded attempts
-----------------

Each attempt below changed the design as found (A) and was judged by the
sensitivity deck at tt and the clocked bench at ss_cold. None met both.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Width sigma, tt, 0.1 / 0.75 / 1.4 V
     - Clocked, ss_cold, code 191 / 63 / 247
   * - A, as found
     - 2.29 / 1.30 / 1.29
     - 1.25 / 2.55 / 2.51
   * - B, n1 mirror input, its copies and the p1 turnaround at L of 8
     - 1.87 / 1.09 / 1.09
     - no threshold within 5 mV (191)
   * - C, latch copies 1:1, latch devices twice as wide, n1 input 8/4
     - 1.77 / 1.03 / 1.03
     - 2.17 (191)
   * - F, fast-input followers at 6 uA
     - 2.56 / 1.36 / 1.35
     - 1.11 / 1.29 / 1.72
   * - G, latch devices at twice the area and the same W/L
     - 2.12 / 1.22 / 1.22
     - 0.86 / 3.75 / 1.96
   * - H, latches opened about 15 ns after CLK falls
     - as A
     - 0.86 / 2.36 / 1.70

A is kept. It has the best clocked figures of the attempts that keep their
width, it is the topology being drawn, and every other row that it touches
is met.

What is left
------------

The row needs every one of 630 samples inside 1.76 to 9.96 mV. With nominal
widths of 4.9 to 6.1 mV and about 2.5 sigma at the extremes, the width sigma
must stay near 1.2 mV at every common mode. At tt and 0.1 V the terms above
add to 7.37 mV2 against 1.44 mV2. The p1 copies (1.81 mV2), the latch devices
(1.69) and the n1 copies (0.72) make 4.23 mV2, and with all three at zero the
rest still gives 1.77 mV. At ss_cold and 0.1 V the rest alone is 2.21 mV.

The rest is above 1.2 mV on its own, so every term would have to fall, the
three largest by about four times, which at the same gm/Id is 16 times the
area. At a fixed time constant area is bought
with current, and 16 times the current of the latch copies and latches
(about 56 uA at 0.75 V) is far past the 0.65 mW limit. The whole power margin
(0.44 mW is drawn now) buys less than 2 times in those terms. The
offset-chain terms (n2 and p2 inputs, their copies and turnarounds, the
offset pairs and their tails) make the rest, 1.77 mV together at tt and
0.1 V, and the mirror inputs of n2 and p2 are the largest of them.

The clocked figures add two more items. The step down to the bottom of the
range needs faster decay of the branches that turn off (more floor current,
which costs width at the rails, as attempt F shows), and the latches must
regenerate far enough by the end of the low half that the output stages'
offset no longer counts, or the output stages need input pairs of far larger
area.

Layout
------

The core is drawn by ``layout/window_core.py``, a klayout.db script that reads
the comparator netlist, so every device is drawn at its netlist size and named
by its instance. The script splits wide devices into fingers of at most 11 um
and leaves the merge to LVS. ``make layout`` writes the GDS under ``build/``
and the picture in the datasheet.

Two rows face each other across a channel of met3 tracks, p devices above and
n devices below, in six columns:

- the input pairs n1 and p1 as A B B A with a dummy at each end, the two B
  (VDAC) halves on one gate bar and one strap,
- the mirror inputs of n1 and n2, each between its L and R copies,
- the latches as L R R L, diodes in one tier and cross-coupled devices in the
  next, their switches in a third and the wake-up one-shot in a fourth, with
  the p1 and p2 turnarounds above them,
- n2 as A B B A A B B A and p2 in two rows of eight (A B B A A B B A over
  B A A B B A A B), with dummies at the row ends.

Matched nets run on neighbouring tracks of one length, and VHOLD has an empty
track on each side. Each mirror loop closes through a 0.4 by 0.8 um metal-1
strip (RLOOP), where the stability bench injects its test signals. In the
extracted netlist the strip is found by its two nets.

.. list-table:: Drawn core (``signoff run signoff/window_core.toml``, extracted)
   :header-rows: 1

   * - Figure
     - Value
   * - area
     - 51789 um2
   * - DRC, LVS
     - no violation, 148 devices and 16 ports match
   * - wiring
     - 5841 fF
   * - VDAC to VHOLD coupling
     - 1.13 fF (1.93 fF before the empty tracks)
   * - width at 0.75 V, tt / ss_cold / ff_hot
     - 5.94 to 6.15 mV over the three corners
   * - width change for 1 mV/mm of gate offset in x / y
     - +5.3 / -0.45 uV (flat copy of the drawn device list at tt, before the
       wake-up pull-down widened the fourth column by 8.8 um)

With the drawn core in the converter configuration (CI run of commit 282339c,
30 samples) the width spans 0.16 to 8.16 mV at tt, -2.31 to 10.31 mV at
ss_cold and 1.41 to 8.32 mV at ff_hot. Its sigma is 1.9 to 2.7 mV at 0.1 and
0.3 V, 1.5 to 2.4 mV at 0.5 V and 1.2 to 1.9 mV from 0.7 to 1.4 V, a little
below the schematic's. The
clocked window after the step to code 63 moves 4.28, 6.21 and 2.92 mV (tt,
ss_cold, ff_hot) from the static one, against 2.4 to 2.8 mV on the schematic.

The planted layout fault (``tests/faults/pair_unit_swapped.patch``) draws the
third unit of each input pair as its A device, and LVS catches it.

The drawn core couples about 10 fF of switching wiring onto VHOLD (tails,
first-stage drains, VDAC, PD and the R latch), and the hold rows read 0.19 to
0.21 LSB of pedestal at tt and ss_cold with it, against 0.09 to 0.12 LSB with
the schematic core. The failure notes give the attempts.
