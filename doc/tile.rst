========================================
pitchbank tile cbank
========================================

The tile ``cbank`` is one capacitor bank: the bank grid with CapA, CapB1
and CapB2 of 20 pF each, the switch block, the discharge sensor and the
charge sensor, placed by reference and wired by the tile. Each child is
the signed-off cell of the same name (capgrid_r18_c14_d1_s14p38, switches,
sensor_fall and sensor_rise), and the tile adds only wiring. Its SPICE view
holds each child subcircuit once, the grid's unit and dummy cells ahead of
the grid, and the tile's own subcircuit holds four X lines.
``pitchbank block bank --subcaps 3 --unit-pf 20`` draws it from the three
sizing files in sizing/, or in the folder given by ``--sizing``, and writes
cbank.spice, cbank.gds and cbank.lef into build/prim, or into the folder
given by ``--out``. The generator draws this one bank. Any other count of
capacitors or capacitance is refused with rule "pitchbank bank range",
and nothing is written.

1 Ports
=======

The ports are listed below in their SPICE order, which is also their order
from left to right along the top edge. Every pin is 1 um deep at that edge,
on Metal4 except VBANK, which is pinned on TopMetal2. Controls are active
high in the VDD domain.

.. list-table:: Ports of cbank
   :header-rows: 1

   * - Port
     - Direction
     - Pin (um from the left)
     - Function
   * - VSRC
     - supply
     - 15.305 to 18.305
     - charging source, 1.2 V. It must stay at or above VBANK while the
       bank holds charge, or the bank empties through the charge PMOS's
       n-well.
   * - VOUT
     - out
     - 18.545 to 21.545
     - load connection
   * - VBANK
     - inout
     - 22.82 to 26.82
     - bank top plate, for probing and tiling
   * - VDD
     - supply
     - 27.06 to 28.06
     - 1.2 V, drivers, interlock and both threshold cores. It must stay up
       while the bank holds charge, or the bank empties through the PMOS
       n-wells on VDD.
   * - VSS
     - ground
     - 32.535 to 35.535
     - substrate, guard rings and bottom plates
   * - ChSwOn
     - in
     - 35.775 to 35.975
     - charge switch
   * - DsChSwOn
     - in
     - 36.215 to 36.415
     - discharge switch, held off while ChSwOn is high
   * - SW1, SW2
     - in
     - 73.505 and 88.675, 0.2 wide
     - join CapB1 and CapB2 to VBANK
   * - ChSen
     - in
     - 159.045 to 159.245
     - ChSen gate
   * - DsChSen
     - in
     - 159.485 to 159.685
     - DsChSen gate
   * - ChSLRes
     - in
     - 159.925 to 160.125
     - charge-sensor reset
   * - DsChSLSet
     - in
     - 160.365 to 160.565
     - discharge-line set
   * - ChFin
     - out
     - 171.755 to 171.955
     - charge finished
   * - DsChFin
     - out
     - 172.195 to 172.395
     - discharge finished

Five nets stay inside the tile. CapB1 and CapB2 join the grid to the
switch block. ChSL and ChSenEn join the switch block to sensor_rise, and
DsChSL joins it to sensor_fall. CapA of the grid is VBANK, and DsChSen
reaches both the switch block and sensor_fall.

2 Floor plan
============

2.1 Placement
-------------

Every child is placed against the outline or a pin of another, so a child
that grows moves the parts beside it. The spacing between children is
TM2.b (2 um), the largest space of any layer on their edges. The placement
is given below in um, with the lower left corner of the grid at the
origin.

.. list-table:: Children of cbank
   :header-rows: 1

   * - Instance
     - Cell
     - Orientation
     - Outline
     - Aligned to
   * - GRID
     - capgrid_r18_c14_d1_s14p38
     - R0
     - 0 to 212.42, 0 to 272.34
     - origin
   * - SWITCHES
     - switches
     - MX
     - 14.635 to 113.685, 274.34 to 285.525
     - its CapB1 pin over the grid's CapB1 pin (right edges in line), a
       space above the grid
   * - FALL
     - sensor_fall
     - R0
     - 115.685 to 135.985, 279.735 to 285.525
     - a space right of the switch block, top edges in line
   * - RISE
     - sensor_rise
     - R0
     - 151.26 to 212.42, 274.34 to 340.875
     - the grid's right edge, or 7 um right of sensor_fall where that lies
       further right (section 2.5), a space above the grid

The switch block is mirrored, so its VBANK, CapB1 and CapB2 pins face the
grid's TopMetal2 pins across the 2 um gap and its control pins face the
top edge. The charge sensor must stand clear of the CapB2 run, which rises
from the grid at 142.66 um. Its height of 66.5 um, most of it the MIM
divider and its dummy ring, sets the height of the tile.

2.2 Bank runs
-------------

VBANK is one TopMetal2 column 4 um wide from the grid's CapA pin to the
switch block's VBANK pin, 7 um long from the grid's pin to the top of the
switch block's pin. A stack of Via4, Metal5, TopVia1, TopMetal1 and
TopVia2 over 4 x 3 um of the Metal4 pin joins it to the switch block. The
same column goes on over the switch block to the VBANK pin of the tile.
CapB1 rises straight on TopMetal2 3 um wide into a stack over the whole
3 x 3 um pin. CapB2 turns left along the grid's top edge on TopMetal2 3 um
wide, from 144.66 to 96.91 um, and rises into its stack. No other net of
the tile is on TopMetal1 or TopMetal2 near these runs.

2.3 Sense lines
---------------

DsChSL is the last pin on the switch block's upper edge. It leaves upward
on Metal4 0.2 um wide, turns right 0.6 um above the edge and lands on the
DsChSL track of sensor_fall through one Via3, about 12 um of wire in all.
ChSL and ChSenEn rise on Metal4 from the switch block's right end into the
band of section 2.4 and down into sensor_rise. Both sense lines therefore
stay more than 80 um from the VBANK column, and the only wiring between
them and VBANK is the switch block's own. The tests hold every ChSL and
DsChSL shape of the tile at least 5 um from any VBANK shape on its layer.

The sign-off plants one fault in the tile, sense_short. It draws a stack
from the middle of the DsChSL jog up to TopMetal2 and a TopMetal2 strip
2 um wide from there into the VBANK column, after the tile's own spacing
check. The kit's DRC deck passes the patched tile, and LVS fails it with
61 nets in the layout against 62 in the schematic and the devices of
DsChSL on port VBANK (64 against 65 since the switch block's clamp).

2.4 Band
--------

Every port except VBANK, and ChSL and ChSenEn, is wired in a band along
the top edge, which takes the top 11.2 um of the tile above the charge
sensor. Each child pin reaches
the band on a Metal4 riser. The switch block's pins take risers of their
own width (3 um for VSRC and VOUT, 0.38 um for VDD) or 0.2 um for
signals. The sensors' signal pins on Metal3 take a Via3 and a riser of
0.2 um, their VDD rails a single-cut stack, and their guard rings a Metal1
tab and a stack above the ring. The switch block's ring has a stack of
2 x 2 cuts in the widest gap between its pins. The grid's Metal5 sheet
joins VSS through a Metal5 tab and a Metal4 riser 3 um wide between the
two sensors.

In the band, the pins are placed in port order. A net with one riser has
its pin over that riser where it is free and in order, and every other pin
takes the next free place. No pin column comes within a space of another
net's riser. Each net with more than one column takes one Metal5 track
from its leftmost to its rightmost column, with Via4 where its columns
cross it, and the tracks are packed into rows. VSRC, VOUT and VSS run 3 um
wide, VDD 1 um and every signal 0.2 um. The drawing code holds each of its
own shapes to the space of the kit's rules from every shape of another net,
and refuses the tile otherwise.

2.5 Longer nRef and a missing ring
----------------------------------

nRef lies along the row of sensor_fall, so a longer nRef widens the sensor
to the right. The charge sensor stays at the grid's right edge as long as
7 um remain between the two sensors, which is the 3 um grid VSS riser with
TM2.b on each side. Beyond that it keeps 7 um from the discharge sensor's
right edge, and the tile grows wider than the grid. The switch block, the
left edge of sensor_fall and the VBANK column keep their places, and the
tile keeps its height.

The outlines for nRef across its range are given below in um. The 4 um
row is the tile of the sizing file. The other rows were built from copies
of the sizing files with only the nRef length changed, and each copy
passed DRC and LVS of sensor_fall and cbank in ``signoff run --only
drc,lvs``, with a configuration that lists those two cells alone.

.. list-table:: Outline of cbank against the nRef length
   :header-rows: 1

   * - nRef length
     - sensor_fall width
     - RISE left edge
     - Outline
     - Area (um2)
   * - 4 um (sizing file)
     - 21.12
     - 151.26
     - 212.42 x 352.095
     - 74,792
   * - 14 um
     - 30.96
     - 160.205
     - 221.365 x 352.095
     - 77,942
   * - 24 um (nref_long)
     - 40.8
     - 170.045
     - 231.205 x 352.095
     - 81,406
   * - 40 um (range limit)
     - 57.2
     - 186.445
     - 247.605 x 352.095
     - 87,180

A sensor drawn without its guard ring, as in the guard_ring_drop fault,
has Metal1 of other nets above its highest wide VSS shape, which is then
its VSS rail. The tile joins that rail to the band through a single-cut
stack and a riser, as it does for VDD, so VSS stays one net and the tile
builds. The missing ring is left to the structure check. A copy with the
fault applied passed DRC and LVS of cbank and sensor_fall in the same
run, and ``make check-structure`` printed "structure: FAIL" for
sensor_fall. A sensor with neither a ring nor a wide VSS shape on Metal1
is refused.

3 Area and outline
==================

The figures below come from ``signoff run signoff/pitchbank.toml --only
drc,lvs,pex,lef,rebuilt -j 3`` of 2026-12-23, which passed DRC, LVS,
extraction, the LEF check and the rebuilt check for cbank. The coupling
figures were summed from the netlist of ``signoff extract`` of the same
drawing. That drawing came before the switch block's empty-bank clamp.
The clamp left the tile's outline and area as they were (full sign-off
of 2026-12-23 with the clamp), and its LVS then matched 400 devices. So
did the 0.3/1.0 um set PMOS of sensor_fall, which leaves the tile's ports
where they were. The wiring figures were not summed again.

.. list-table:: Figures of cbank
   :header-rows: 1

   * - Figure
     - Value
   * - Outline
     - 212.42 x 352.095 um
   * - Area (cbank.area_um2)
     - 74,792 um2
   * - Share of the grid
     - 77.3 %
   * - LVS
     - 394 devices and 15 ports match, 400 with the clamp
   * - Extracted wiring
     - 719.5 fF, 204.2 fF of it on VBANK
   * - Wiring between VBANK and ChSL
     - 0.76 fF, as in the switch block alone
   * - Wiring between VBANK and DsChSL
     - 0.02 fF
   * - Magic extraction of the flattened tile
     - 0.7 to 1.1 s, GDS read included

``signoff run signoff/pitchbank.toml --only lvs,spec -j 3`` of the same
day printed the stretch row tile_area as missed, at 74,792.02 um2 against
at most 60,000 um2. The grid alone is 57,850 um2 and sensor_rise
4,069 um2, and the divider's MIM cannot lie over the grid's Metal5, so no
placement of these children closes 60,000 um2 (57,850 + 4,069 =
61,919 um2 before any space or wiring). The band and the 2 um space under sensor_rise add 2,800 um2.

4 Placement under the grid
==========================

The kit's KLayout deck has no rule that keeps devices or Metal1 to Metal4
from under a MIM and its Metal5 bottom plate. Its MIM rules are MIM.a to
MIM.h, on the MIM, its Metal5 enclosure, its TopVia1 and TopMetal1. A
scratch layout with the switch block (MX) and sensor_fall placed under the
grid passed the kit's run_drc.py with every table but density.

Placement under the grid does not shrink the outline, however. Only
sensor_rise would stay outside the grid, and it sets the outline whatever
the other children do. Above the grid, as now, it makes the tile
212.42 x 352.1 um. Beside the grid, with the band over the grid's top edge,
the outline would be about 275.6 x 283.6 um (78,150 um2). The
tile therefore places every child beside the grid, where the bank pins of
the grid and of the switch block face each other and nothing lies under
the bottom plates.

5 Antenna
=========

``make check-antenna`` passes on cbank with the kit's antenna deck. The
nets that reach only gates carry the ratios below, summed from the drawn
shapes of the flattened tile, where overlapping shapes are counted twice,
so they lie above the deck's own figures.
The deck's limit without a diode is 200 (Ant.b).

.. list-table:: Metal over gate area on gate-only nets
   :header-rows: 1

   * - Net
     - Ratio
   * - DsChSwOn
     - 154
   * - SW1, SW2
     - 143
   * - DsChSen
     - 126
   * - DsChSLSet
     - 106
   * - ChSwOn
     - 83
   * - ChSLRes, ChSen
     - 38, 35

DsChSwOn, SW1 and SW2 each drive one logic inverter or gate input
(0.104 um2) and rise 56 um from the switch block to the band, so a longer
riser or track on them would need a diode.

6 Rows
======

Every bench but the energy measurement instantiates the extracted tile.
The charge and discharge benches run the same event on the tile and,
beside it, on the extracted switch block, bank grid and sensor with a probe
on the sense line and a supply of the sensor's own, because inside the tile
the sensor's share of VDD and the sense-line current are inner nets
(design review, finding T4). The trips, the settled bank and the tile's VDD
energy come from the tile, and the sensor energy and idle rows from the
parts beside it. The rows of the sensors are listed in "pitchbank threshold
sensors", section 4, and those of the switch block in "pitchbank switch
block", section 5. The rows below are the tile's own. They were measured by
the full ``signoff run signoff/pitchbank.toml`` of 2026-12-23 on the tile
with the switch block's empty-bank clamp and the 0.3/1.0 um set PMOS of
sensor_fall, at tt, ss and ff, -40, 27 and 85 C.

.. list-table:: Rows of the tile
   :header-rows: 1

   * - Row
     - Limit
     - Measured
     - Worst at
   * - tile_charge_energy, tile VDD energy of a charge event up to the
       close of the gate and switch, over 25.2 pJ (own)
     - 3 %
     - -0.33 to 0.06 %
     - ff 85 C
   * - tile_discharge_energy, tile VDD energy of a discharge event up to
       the close of the gate and switch, over 25.2 pJ (own)
     - 5 %
     - 1.36 to 1.98 %
     - ff 85 C
   * - tile_area (stretch)
     - 60,000 um2
     - 74,792 um2, unmet
     -

The tile's VDD energy is netted over the event and integrated up to the
close of the gate and switch. The reset after it, the discharge switch's
turn-off included, is not counted. The energy rows are measured with the
specification's 1.2 V source and 1.5 kOhm and 1 pF load. Each core draws
current while its input is between the rails, so the energy per event
grows with the event's length, and a lighter load or a weaker source makes
it larger. A charge event nets below
zero at most points, because the rising bank returns more charge into VDD
through the tile's couplings than the sensors and the logic draw, so the
bench lists the figure as printed. The sensor energy measured beside the
tile is 1.61 to 1.90 % for a charge and 0.47 to 1.04 % for a discharge.
Most of the charge sensor's energy comes from the bank through the sense
line, which the tile's VDD does not see, and the drivers of the charge
PMOS run from VSRC.

The fault sense_short bridges DsChSL to the VBANK run, and sign-off LVS of
the patched tile fails with 64 nets against 65 in the schematic (full
sign-off of 2026-12-23 with the clamp; 61 against 62 before it), as
section 2.3 gives. In the earlier ``.ci/run`` on a clean clone, without
the clamp, the benches of the spec check took
25.9 minutes and the five faults 2.9 minutes of the 31.7 minutes of
``.ci/run`` on the clean clone, on 8 cores.
