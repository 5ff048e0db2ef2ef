========================================
pitchbank antenna check
========================================

The sign-off runs no antenna rules, so the kit's KLayout antenna deck is
run as an own check on every cell that ``make views`` draws into
build/prim. ``make check-antenna`` hands each GDS there to the kit's DRC
runner with ``--antenna_only`` and the top cell of the same name, which
runs the kit's antenna deck and nothing else. checks/antenna.py then reads
the report database that the deck writes into build/antenna/CELL and prints
one line for each cell, ``antenna: PASS CELL`` or ``antenna: FAIL CELL:``
with the count of violations of each rule or the reason the run could not
be judged. The Makefile names both sensors, the bank grid, the switch block
and the tile cbank in ANTENNA_CELLS, and the check fails when one of them
has no GDS.

A cell passes only when all of the following hold:

- the runner exits 0 and leaves its report, which parses as a KLayout
  report database,
- the report names the kit's antenna deck as its generator and the cell as
  its top cell,
- the report lists at least one rule, and every item belongs to a listed
  rule,
- no item is reported.

1 Rules
=======

The deck checks the antenna rules of the SG13G2 layout rules, section 7.1,
with the values of its own rule file. They are listed below. A ratio is the
area of a layer on a gate's net over the gate area of that net.

.. list-table:: Antenna rules of the kit's deck
   :header-rows: 1

   * - Rule
     - Ratio or size
     - Checked
   * - Ant.a
     - 200
     - GatPoly over field oxide
   * - Ant.c
     - 20
     - Cont
   * - Ant.b, Ant.e
     - 200, 20,000
     - cumulative metal from Metal1 up to each metal, without and with a
       diode
   * - Ant.d, Ant.f
     - 20, 500
     - cumulative via area from Via1 up to each via, without and with a
       diode
   * - Ant.g
     - 0.16 um2
     - least area of a dantenna or dpantenna diode
   * - Ant.h, Ant.i
     - none
     - dantenna in NWell, dpantenna outside it

Any contacted source or drain diffusion of more than 0.16 um2 on a gate's
net counts as its diode, so a net that a drain drives is held to Ant.e and
Ant.f. The deck joins the layers one at a time, from Cont upward, and takes
the ratio of each layer with only the layers below it joined. Metal that
reaches the gate only through a higher layer is therefore not counted on
its own layer, because it is not yet joined to the gate while that layer is
etched. This is why the 534 um2 of TopMetal1
plates on the tap of sensor_rise, which reach the core through TopMetal2,
do not appear in its TopMetal1 ratio.

2 Results
=========

Every cell of build/prim passes in ``make check-antenna`` of 2026-12-23,
which was run on all 15 cells after the tile cbank was built. The largest
ratios below are from one further run of the same deck with every ratio
limit of its rule file set to zero in a copy in build/, so that each gate's
net is reported with its ratios. That run was made before the switch block
and the tile were drawn and has not been repeated, so neither is in the
table. The ratios of the tile's gate-only nets, summed from its drawn
shapes, are given in pitchbank tile cbank, section 5. A cap grid and a
guard ring hold no MOS gate, so the deck has nothing to judge in them.

.. list-table:: Largest cumulative metal ratio in each cell
   :header-rows: 1

   * - Cell
     - Ant.b, no diode
     - Ant.e, with diode
   * - capgrid_r18_c14_d1_s14p38
     - no gate
     - no gate
   * - capgrid_r3_c3_d1_s1p145_Cap
     - no gate
     - no gate
   * - divider_wp0p3_lp0p4_s2_wn1p0_ln40p0_f1
     - 0.01
     - no net
   * - divider_wp0p3_lp0p4_s2_wn1p0_ln4p0_f1
     - 0.09
     - no net
   * - guardring_substrate_w10p0_h10p0
     - no gate
     - no gate
   * - inverter_wn0p3_wp0p3_l0p13_f1
     - 4.86
     - no net
   * - inverter_wn160p0_wp160p0_l10p0_f16
     - below 0.01
     - no net
   * - inverter_wn1p0_wp2p0_l0p13_f2
     - 0.97
     - no net
   * - sensor_fall
     - 7.62
     - 48.4
   * - sensor_rise
     - 4.65
     - 13.2
   * - tgate_w0p3_l0p13_f1
     - 11.9
     - no net
   * - tgate_w160p0_l10p0_f16
     - below 0.01
     - no net
   * - tgate_w2p0_l0p13_f4
     - 1.46
     - no net

The largest Ant.a ratio is 3.94, the largest Ant.c ratio 0.66 and the
largest cumulative via ratio 1.85, all in the smallest transmission gate or
in sensor_fall.

3 Test cases
============

tests/cases/antenna_gate.py draws three cells into build/cases/antenna,
which the tests of checks/tests run through the same runner. Each is one
NMOS of 0.3 by 0.13 um whose source and drain carry no contact, so its gate
net has no diode. The gate rises to a contacted poly pad, and one Metal1
strip runs from the pad. The strip's area is set from the Ant.b ratio read
from the deck's rule files.

.. list-table:: Antenna cases
   :header-rows: 1

   * - Cell
     - Metal1 over gate area
     - Expected
   * - antenna_over
     - 1.05 x Ant.b (210)
     - FAIL, 7 violations of Ant.b from Metal1 to TopMetal2
   * - antenna_under
     - 0.95 x Ant.b (190)
     - PASS
   * - antenna_nested
     - 1.05 x Ant.b, the MOS in a cell of its own under the strip's cell
     - FAIL, as antenna_over

The tests also hold that a missing or garbled GDS, an absent top cell, a
missing or garbled report, a report without rules, a report of another deck
or cell, and a runner that exits 1 beside a clean report all fail.

4 Run time
==========

The run times below were measured with one thread on this machine. Almost
all of each run is the start of KLayout's DRC engine, and the deck's own
rules take less than a second on every cell. The run of all 15 cells was
timed on a machine shared with other jobs (load about 9 on 8 cores).

.. list-table:: Run time of the antenna check
   :header-rows: 1

   * - Run
     - Wall time
   * - capgrid_r18_c14_d1_s14p38
     - 3.2 s
   * - sensor_fall
     - 3.0 s
   * - sensor_rise
     - 2.9 s
   * - ``make check-antenna``, 15 cells
     - 44 s
