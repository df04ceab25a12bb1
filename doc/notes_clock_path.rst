Clock path
==========

The clock path carries CLK from its pin to the gates of the twelve switch
pairs. It is made of one clock buffer (``dac_clkbuf``), and for each unit
cell one latch (``dac_latch``) and one switch driver (``dac_driver``). The
buffer and the latches run on VDDD. The drivers' pull-downs take their gates
from the latch at VDDD levels, and their pull-ups are on VDDA, so that the
switch gates rise to the output's own supply. Every cell has the same latch, driver and load, so
the clock-to-switch delay is the same for every cell, and the major carry
sees no systematic skew. The data bit is fanned out ahead of the latches
(four latches for bit 1, two for bit 2, one for each other bit).

Design
------

Clock buffer
~~~~~~~~~~~~

The pin drives one input inverter. CKP is taken from it through one large
inverter (two inversions, in phase with CLK), and CKN through one small and
one large inverter (three inversions, inverted). Each large inverter drives
the 24 clock gates of its phase in the twelve latches and a spine of about
35 fF.

CKP is one stage ahead of CKN on purpose. At the falling edge the masters
close before the slaves open. At the rising edge both stages are open for
one stage delay (66 to 126 ps over the corners with the first sizes), which passes nothing new
because D holds for 1 ns after that edge. Note that this sets a hold time:
D must not change within about 0.13 ns after the rising edge of CLK, or
the output would update on the rising edge.

Latch
~~~~~

The latch is a static master-slave latch that updates on the falling edge of
CLK. The master is transparent while CKP is high and the slave while CKN is
high. Each stage is a pair of cross-coupled inverters that is written by two
nfet stacks (clock device at the top, data device below) against weak keeper
pfets. The data input is inverted locally to feed the second stack of the
master. The slave's own nodes are the outputs Q and QB, with no gate in
between, and they feed the driver directly.

In each transition the slave node that falls is pulled down by its stack,
and the node that rises follows only through its keeper pfet once the first
has fallen. The rising output therefore lags the falling one by 0.12 ns at
tt and 0.2 ns at ss_cold. The driver relies on this lag.

Driver
~~~~~~

The driver is two inverters: QB drives SN and Q drives SP, so SN follows Q
(the switch to OUTN is on when the bit is 1). Each output carries one
nfet_01v8_lvt switch gate (w=4, l=0.15, nf=2) and about 5 fF of route.

The switches are nfets, so the gates must cross high, where both switches
still conduct. If they crossed low, both would be nearly off at the crossing,
and the tail under the pair would collapse and pull the cascode out of
saturation. The high crossing is made by delaying the fall of the gate that
turns off, not by slowing its edge. Because of the lag in the latch, the gate
that turns on is near its rail before the other one starts down. The crossing
lay between 0.945 and 0.978 of VDDD over the corners with the pull-ups on
VDDD, and the settling bench prints it against VDDA now
(``crossing_fraction_N``).

The pull-ups are on VDDA because the on switch's V_DS - V_dsat is about
V(OUT) - V(gate) plus the switch's threshold. With the gate on VDDD, a VDDD
0.05 V above VDDA took 42 mV of margin at ff, 125 C with passives high,
which left 30 mV at the full 25 uA of IREF, below the lvt switch's 3 sigma
threshold mismatch of about 21 mV plus the transitions. The pull-up pfet's
gate swings only to VDDD, so with VDDD below VDDA it sees a V_SG of
VDDA - VDDD when it should be off (0.36 V at most), which leaves it deep in
weak inversion.

Ports
-----

================  ==========================================================
Subcircuit        Ports, in order
================  ==========================================================
``dac_clkbuf``    CLK, CKP (in phase with CLK), CKN (inverted), VDDD, VSS
``dac_latch``     D, CKP, CKN, Q, QB, VDDD, VSS
``dac_driver``    Q, QB, SN (follows Q), SP (follows QB), VDDA, VSS
================  ==========================================================

Both clock phases are used inside the latch.

Sizes
-----

All devices have l=0.15 um. Widths are in um. The clock buffer's path from the rising pin to
CKN's fall was made stronger once the latches were drawn: their abutted row puts about 64 fF of
wiring on CKN, and with every block extracted the window ended 0.176 ns after the pin at
ff_cold, over its 0.16 ns. With the sizes below it ends at 0.133 ns (``signoff sim
signoff/tubsteerdac.toml clock_window --corner ff_cold``, every block drawn), and the buffer's
falling edge is about 28 ps slower at ss_cold.

===============================  ====================  ==========================
Device                           nfet / pfet width     Reason
===============================  ====================  ==========================
clock input inverter             2.25 / 3              fast fall ends the window
clock stage one                  1 / 3                 fast rise into CKN's nfet
CKP driver                       4 / 8 (nf=2)          24 gates and a spine
CKN driver                       6 / 8 (nf=2)          fast fall ends the window
latch data inverter              0.42 / 0.84           not timing critical
master write stack devices       1                     beat the keeper pfet
master keepers                   0.42 / 0.42           weak
slave write stack devices        1.5                   sets clock-to-Q delay
slave keepers                    0.42 / 0.84           pulls the released side up
driver inverters                 1.26 / 2              fast rise, fall after lag
===============================  ====================  ==========================

Wire loads are kit MIM caps: 4 x 4 um (about 35 fF) on each clock spine,
1.5 x 1.5 um (about 5 fF) on SN and SP, and 1 x 1 um (about 2.6 fF, the
smallest legal MIM cap) on Q, QB and the two inner clock nodes.

Testbench
---------

The figures below come from a scratch testbench of the clock path that is
kept outside the repository. The buffer drives twelve latch and driver
cells. Each driver is loaded by a unit cell's switch pair (drains at
VDDA - 0.2 V), its cascode (nfet_01v8 w=16 l=0.5 nf=4, gate at 1.25 V) and
its source (nfet_01v8 w=52 l=3.5 nf=8). VG is found at each corner by a DC
sweep of a replica cell for 125 uA. VDDD comes through 1 ohm, CLK is 100 MHz
with 100 ps edges through 200 ohm, and each D has 150 ps edges through
500 ohm, changing 1 ns after the rising edge of CLK unless stated. The run
is 8 periods.

Two data patterns are used. In the toggle pattern every cell toggles every
period, and neighbouring cells toggle in opposite directions, so that each
edge has six cells switching each way. In the hold pattern each cell holds
its bit for one to three periods. Function is checked in every cell at every
edge 3.5 ns after the falling edge, and 0.2 ns before it, where the previous
bit must still be held. Delay is from the 50 % point of the falling edge at
the CLK pin (after the 200 ohm) to the crossing of SN and SP. The tail
minimum is taken within 2 ns after the falling edge, and its static value
just before the edge. The current is the average from VDDD over four
periods of the toggle pattern. Every figure is from the schematic.

When you rebuild this testbench, give the transient no maximum step (see
the testbench problem below).

Results
-------

Worst case over edges 2 to 7 and over the twelve cells, toggle pattern,
decks ``CORNER_toggle_final``. The hold pattern (decks
``CORNER_hold_final``) gave no wrong state at any corner either.

==============================  =======  =======  =======  =======
Figure                          tt       ss_cold  ss_hot   ff_cold
==============================  =======  =======  =======  =======
Wrong states, toggle and hold   0 / 0    0 / 0    0 / 0    0 / 0
Delay CLK to crossing (ps)      418      659      621      294
Spread over cells (ps)          0.0      0.0      0.0      0.1
Crossing (fraction of VDDD)     0.956    0.978    0.963    0.945
Tail static (V)                 0.953    0.704    0.751    1.165
Tail minimum (V)                0.904    0.677    0.718    1.096
Cascode V_DS static (V)         0.572    0.362    0.366    0.787
Cascode V_DS minimum (V)        0.522    0.334    0.332    0.718
VDDD average current (uA)       128      115      128      130
CKP falls after CLK (ps)        133      191      179      103
CKN rises after CLK (ps)        219      326      302      165
==============================  =======  =======  =======  =======

The limit on delay is 1.0 ns at ss_hot and ss_cold, and the current budget
is 0.5 mA at tt for the whole clock path. The cascode figures are for cell 0.

Without mismatch all cells are identical, so the spread above is zero. With
mismatch (section tt_mm of the PDK, seeds 1 to 3, decks
``tt_mmN_toggle_final``) the spread at tt is:

====================  =======  =======  =======
Figure                seed 1   seed 2   seed 3
====================  =======  =======  =======
Spread (ps)           18.6     14.9     13.8
Delay range (ps)      414-433  412-427  411-426
Crossing minimum      0.947    0.951    0.949
Crossing maximum      0.965    0.964    0.967
Tail minimum (V)      0.885    0.889    0.892
====================  =======  =======  =======

Every cell also took its data at every edge in these runs.

Setup at ss_cold: with D changing 2 ns before the falling edge (deck
``ss_cold_toggle_setup2ns_final``) and 0.2 ns before it (deck
``ss_cold_toggle_setup0p2ns_final``), every cell takes its data at every
edge, and the delay is 659 ps and 660 ps.

One extra corner was run because the latch is written against its keepers,
which is hardest with slow nfets and fast pfets: fs at 1.62 V and -40 C (deck
``fs_cold_toggle_final``). Every cell took its data, the delay was 532 ps and
the crossing 0.972 of VDDD. The other crossings of process, supply and
temperature were not run.

Design failures
---------------

Latch outputs without wire load
  The first cut had no cap on Q and QB and none on the inner clock nodes,
  and a 0.42 um driver nfet. It gave 372 ps at tt and 563 ps at ss_cold,
  and with mismatch a spread of 19.7, 15.8 and 16.7 ps for seeds 1 to 3.
  Adding 2.6 fF to each of Q, QB and the two inner clock nodes raised the
  delay at tt with seed 1 from 367-387 ps to 416-443 ps, the spread from
  19.7 to 26.7 ps, and the crossing to 0.97-0.99 of VDDD.
  The cause is the slower rise of the released latch side through its
  0.84 um keeper. The gate that turns off then starts down later, and near
  VDDD both gates move slowly, so small offsets move the crossing time. The
  fix was a stronger driver nfet, below.

Driver nfet of 0.42 um
  With the wire loads in place, the driver nfet was raised from 0.42 um to
  0.84 um (seed 1 spread 19.9 ps) and to 1.26 um (18.6 ps, crossing 0.947
  to 0.965). The 1.26 um nfet was kept, and gives 14 to 19 ps over the three
  seeds.

Larger devices against skew
  Several changes were tried at tt with seed 1, against the 26.7 ps above,
  and none was kept. A driver nfet of 0.84/0.3 gave 18.8 ps but about 10 ps
  more delay. Adding slave keepers of 1.68/0.3 gave 24.7 ps, a crossing of 0.996
  and 75 ps more delay. Slave keepers of 1.26 um with a 0.84 um driver nfet
  gave 19.3 ps and a crossing of 0.92. Starting from the kept sizes, four
  times the area (twice W and L) in one group at a time gave 24.8 ps (slave
  keeper pfets), 20.9 ps (slave keeper nfets), 17.3 ps (slave write stacks),
  19.5 ps (driver nfets) and 26.2 ps (driver pfets), each with 20 to 100 ps
  more delay. The cause is that the skew comes from the whole chain (about
  1 % of the delay in each cell) and no single group dominates. A shorter
  path is the better lever, and is left for the next cut.

Transient stopped at 41 ns (testbench)
  The first runs stopped with "timestep too small" at the start of the fifth
  rising edge of the clock. This happened with a PULSE and with a PWL clock,
  with two different edge offsets, and with the gear method. The transient
  had a maximum step of 10 ps given explicitly. Without that maximum step
  the runs complete at every corner. The cause was not found.
