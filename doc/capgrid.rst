========================================
pitchbank capacitor bank array
========================================

The bank's 60 pF is one grid of square cap_cmim units, 18 rows by 14
columns of 14.38 um units on a pitch of 14.98 um (the unit plus Mim.b).
The outer ring of 60 units are dummies with both plates on VSS, and the
192 active units inside are split into CapA, CapB1 and CapB2, four whole
columns of 16 units each. Every bottom plate is one Metal5 sheet on VSS.
Each active top plate goes up through Vmim cuts to TopMetal1, the plates of
one capacitor are joined on TopMetal1, and each capacitor leaves on a
TopMetal2 strip to its pin on the top edge. The dummies share one
TopMetal1 band, tied to the Metal5 sheet by a row of TopVia1 outside the
outer MIM edge. ``pitchbank prim capgrid --unit cap_cmim --rows 18
--cols 14 --dummies 1 --unit-um 14.38`` draws it as
capgrid_r18_c14_d1_s14p38.

Every unit is a cell of its own, placed by reference. The active unit
holds the MIM, its 10 x 10 Vmim cuts and its TopMetal1 plate, and the
dummy unit holds the MIM and its Vmim, since its plate is part of the
band. The grid cell holds the Metal5 sheet, the band with its TopVia1, the
plate joins and the outlets.

1 Ports
=======

The ports are listed below in their SPICE order.

.. list-table:: Ports of capgrid_r18_c14_d1_s14p38
   :header-rows: 1

   * - Port
     - Layer
     - Function
   * - CapA
     - TopMetal2
     - top plates of the base capacitor, the bank node
   * - CapB1, CapB2
     - TopMetal2
     - top plates of the two extra capacitors
   * - VSS
     - Metal5
     - bottom plates and dummy units

2 Figures
=========

The hand value of each capacitor is 64 units of 14.38 x 14.38 um at the
kit's 1.5 fF/um2 and 0.04 fF/um of edge (cap_typ). The extracted value is
the sum of the extracted units and of the wiring capacitance on the
capacitor's net, from ``signoff extract`` and ``make check-capacitance``
of 2026-12-22, repeated with the same values on 2026-12-23 after the units
were placed by reference.

.. list-table:: Capacitance and area of the bank array
   :header-rows: 1

   * - Figure
     - Value
   * - CapA, CapB1, CapB2 by hand
     - 19.9986 pF each
   * - CapA, CapB1, CapB2 extracted
     - 20.1006 pF each (+0.51 %)
   * - Active MIM
     - 39,702.6 um2 (the plan: 40,000 um2)
   * - MIM with the dummy ring
     - 52,109.7 um2
   * - Grid outline
     - 212.42 x 272.34 um, 57,850 um2
   * - Share of the 60,000 um2 tile (stretch)
     - 96.4 %

The grid alone takes 96.4 % of the stretch figure for the whole tile, so
about 2,150 um2 is left for the switches, drivers and both sensors. The
charge divider's 1,225 um2 of MIM and its own dummy ring do not fit in
that. The tile cbank is built and measures 212.42 x 352.095 um
(74,792 um2) in the sign-off run of 2026-12-23, so it misses the stretch
row. Placing the switches and sensors under the grid's edge would not close
the gap, because sensor_rise sets the outline wherever the others stand
(pitchbank tile cbank, sections 3 and 4).

3 Hierarchy
===========

The grid cell places 192 instances of capgrid_r18_c14_d1_s14p38_unit and
60 of capgrid_r18_c14_d1_s14p38_dummy, each instance named after the unit
it stands for (C0 to C251, up each column from the lower left). The
views are written as follows.

.. list-table:: Views of the grid with its units placed by reference
   :header-rows: 1

   * - View
     - Contents
   * - SPICE
     - one subcircuit for each unit cell, a cap_cmim from PLUS (top
       plate) to MINUS, ahead of the grid's subcircuit, whose X lines join
       each unit to its nets
   * - GDS
     - one structure for each unit cell, placed by SREF in the grid's
       structure, which alone carries the port labels and the prBoundary
   * - LEF
     - the grid's macro, with the units' plates among its obstructions,
       the same file as for the flat grid

Magic flattens the layout for LVS and extraction, and netgen flattens the
unit subcircuits, so both checks see the same 252 cap_cmim as before.

The GDS figures below were measured in one run of ``make gds-figures`` on
2026-12-23, on a release build and on a machine shared with other jobs
(load about 6 on 8 cores). A write renders the whole library and stores
the file, and the time is the median of 100 writes. The flat figure is
that of the flattened grid, which writes the same GDS records as the flat
grid of commit e19895e, the dates aside.

.. list-table:: GDS size and write time of the bank array
   :header-rows: 1

   * - Layout
     - GDS size
     - Write time
   * - Flat grid
     - 1,746,638 bytes
     - 11.98 ms
   * - Grid with its units placed by reference
     - 132,276 bytes
     - 1.13 ms
   * - The kit's cmim PCell (SG13_dev) of 14.38 um, placed 252 times by
       reference on the same pitch, written by KLayout
     - 15,614 bytes
     - not compared

Most of the 132 kB is the grid cell's own drawing: 1,146 TopVia1 cuts of
the band and 463 TopMetal1 shapes of the band and the plate joins. The
kit's array holds only the references and one unit, so it is the smaller
file.

4 Range and checks
==================

The generator takes 2D+1 to 32 rows and columns for D dummy rings (0 to
4), one to eight capacitors, and unit sides from 1.145 um to 75 um. The
smallest side is set by Mim.f (1.3 um2), because a square of Mim.a
(1.14 um) is 1.2996 um2. The smallest grid signed off is 3 x 3 units of
1.145 um with one dummy ring and one capacitor (12.445 um square), with its
units placed by reference in the same way. Its
unit is 2.15 fF and its wiring 1.95 fF, so the 2 % hand check applies to
the bank array only. ``make check-structure`` requires the full dummy
ring, reading the units through the hierarchy, and the sign-off plants two faults in the grid: a dummy row left out
(caught by the structure check) and one unit moved 0.1 um toward its
neighbour after the size checks (caught by DRC rule MIM.b).
