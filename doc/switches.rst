========================================
pitchbank switch block
========================================

The switch block ``switches`` holds every device of the tile that touches
VBANK apart from the capacitors and the sensors. These are the charge
switch, the discharge gate, the gates SW1 and SW2 of the extra capacitors,
the ChSen and DsChSen sense-line gates, the drivers of their gates, the
charge interlock and the empty-bank clamp. The block sits inside a substrate guard ring on VSS.
``pitchbank block switches`` draws it from sizing/switches.toml, or from the
file given by ``--sizing``, and writes switches.spice, switches.gds and
switches.lef into build/prim, or into the folder given by ``--out``. A file
that is missing or garbled, or that lacks an entry, is refused with a
message that names ``make sizing``, and nothing is written.

1 Ports
=======

The ports are listed below in their SPICE order. Controls are active high
in the VDD domain. Every pin is on Metal4 at the top or bottom edge of the
outline, except VSS, which is pinned on the Metal1 of the guard ring's
bottom side.

.. list-table:: Ports of switches
   :header-rows: 1

   * - Port
     - Direction
     - Edge
     - Function
   * - VSRC
     - supply
     - bottom
     - charging source, 1.2 V, on the source and n-well of the charge
       PMOS and on its driver. It must stay at or above VBANK while the
       bank holds charge, or the bank empties through the charge PMOS's
       n-well.
   * - VOUT
     - out
     - bottom
     - load connection, the far side of the discharge gate
   * - VBANK
     - inout
     - top
     - bank node, on one side of every switch
   * - VDD
     - supply
     - bottom
     - 1.2 V, every driver but that of the charge PMOS, and the n-well of
       the other PMOS halves. It must stay up while the bank holds charge,
       or the bank empties through the PMOS n-wells on VDD.
   * - VSS
     - ground
     - bottom
     - substrate and guard ring
   * - ChSwOn
     - in
     - bottom
     - turns the charge switch on and holds the discharge gate off
   * - DsChSwOn
     - in
     - bottom
     - turns the discharge gate on while ChSwOn is low
   * - SW1
     - in
     - bottom
     - joins CapB1 to VBANK
   * - SW2
     - in
     - bottom
     - joins CapB2 to VBANK
   * - DsChSen
     - in
     - bottom
     - joins DsChSL to VBANK
   * - ChSenEn
     - in
     - bottom
     - joins ChSL to VBANK, driven by the ChSenEn output of the charge
       sensor
   * - CapB1
     - inout
     - top
     - first extra capacitor
   * - CapB2
     - inout
     - top
     - second extra capacitor
   * - ChSL
     - inout
     - bottom
     - charge sense line
   * - DsChSL
     - inout
     - bottom
     - discharge sense line

2 Parts and sizes
=================

The devices are listed below in the order of the netlist, with the entry
of the sizing file that each one takes. Every channel is 0.13 um long,
widths are totals over the fingers, and a stacked half is two devices of
that size in series. The one exception to the length is the PMOS of the
clamp's NOR, which is 1.0 um long. The switch entries are those of the
sizing study (pitchbank sensor and switch sizing, section 5.1), and the
clamp's entries those of its section 5.7. The driver entries (logic,
drive, drive_mid, drive_large and clamp_logic) hold the sizes given in the
table.

.. list-table:: Devices of switches
   :header-rows: 1

   * - Part
     - Devices
     - Entry
     - Size
   * - Charge interlock
     - inverter from ChSwOn onto chsw_b, NOR2 of chsw_b and dsw_on onto
       chg_en, NOR2 of ChSwOn and chg_en onto dsw_ok, NAND2 of DsChSwOn
       and dsw_ok onto dsw_b
     - logic
     - NMOS 0.3 um, PMOS 0.5 um, 1 finger
   * -
     - inverter from dsw_b onto dsw_on
     - drive
     - NMOS 0.5 um, PMOS 1.0 um, 1 finger
   * -
     - inverter from dsw_on onto dsw_pg
     - drive_large
     - NMOS 2.0 um, PMOS 4.0 um, 2 fingers
   * - Discharge gate
     - NMOS halves on dsw_on, VBANK to VOUT
     - discharge.n
     - 6.0 um, 3 fingers, stacked
   * -
     - PMOS half on dsw_pg, n-well on VDD
     - discharge.p
     - 200 um, 40 fingers
   * - SW1, SW2
     - inverter from SW1 onto sw1_b (SW2 onto sw2_b)
     - logic
     - as above
   * -
     - inverter from sw1_b onto sw1_on
     - drive
     - as above
   * -
     - inverter from sw1_on onto sw1_pg
     - drive_mid
     - NMOS 1.0 um, PMOS 2.0 um, 1 finger
   * -
     - NMOS halves on sw1_on, VBANK to CapB1 (CapB2)
     - sw1.n, sw2.n
     - 10 um, 5 fingers, stacked
   * -
     - PMOS half on sw1_pg, n-well on VDD
     - sw1.p, sw2.p
     - 40 um, 8 fingers
   * - Empty-bank clamp
     - NOR2 of VSRC and VBANK onto clamp_on
     - clamp_logic
     - NMOS 1.0 um, PMOS 0.3 um at 1.0 um length, 1 finger
   * -
     - NMOS halves on clamp_on, VBANK to VSS
     - clamp.n
     - 1.0 um, 1 finger, stacked
   * - ChSen gate
     - inverter from ChSenEn onto chsen_pg
     - logic
     - as above
   * -
     - NMOS halves on ChSenEn, VBANK to ChSL
     - charge_sense.n
     - 2.0 um, 1 finger, stacked
   * -
     - PMOS half on chsen_pg, n-well on VDD
     - charge_sense.p
     - 5.0 um, 1 finger
   * - DsChSen gate
     - inverters from DsChSen onto dschsen_b and onto dschsen_on
     - logic
     - as above
   * -
     - NMOS halves on dschsen_on, VBANK to DsChSL, no PMOS half
     - discharge_sense.n
     - 2.0 um, 1 finger, stacked
   * - Charge switch
     - inverter on VSRC from chg_en onto charge_gate
     - drive
     - as above
   * -
     - PMOS on charge_gate, VSRC to VBANK, source and n-well on VSRC
     - charge.p
     - 6.0 um, 1 finger

The generator holds every entry to its own ranges (1 to 16 fingers, 10 um
per finger, 0.13 um to 10 um of length, 1 to 8 devices in series), except
the PMOS half of the discharge gate, which may have up to 40 fingers.

3 Drive
=======

Every NMOS half is driven from VDD, so an off half has its gate at VSS.
The PMOS halves of the discharge gate, SW1, SW2 and the ChSen gate have
both terminals in the bank range. Their gates are driven by inverters on
VDD and their n-wells are on VDD, so an off half has its gate at VDD, above
every bank voltage, whatever VSRC is. Only the charge PMOS has its driver on
VSRC, and its source and n-well are on VSRC too, so it is off with its gate
exactly at VSRC while ChSwOn is low, also while VDD is absent. The DsChSen
gate has no PMOS half, which closes the path from VDD through the set PMOS
of the discharge sensor into the bank (pitchbank design review findings,
section 3, finding R18).

The sizing study of 2026-12-23 first drove every PMOS gate from an inverter
on VSRC. With VSRC at 1.0 V and the bank at 1.0 V, the off bank-range
halves then sat at zero gate-source voltage, and 342.3 nA flowed out of
VBANK at ff and 85 C, against a hold budget of 18 nA (pitchbank sensor and
switch sizing, section 5). The drive on VDD removes that path. In turn, the
bank-range PMOS halves are on while VDD is absent.

The discharge gate is on only while DsChSwOn is high and ChSwOn is low,
and the interlock breaks before it makes in both directions. The charge
PMOS is enabled (chg_en) only while ChSwOn is high and dsw_on is low, and
the discharge gate (dsw_ok) only while ChSwOn and chg_en are both low. dsw_b
is the NAND2 of DsChSwOn and dsw_ok, an inverter drives the NMOS halves from
it (dsw_on), and a second inverter on dsw_on drives the PMOS half (dsw_pg).
The inverter on VSRC takes chg_en, a VDD-domain signal that is low while VDD
is absent, so the charge PMOS stays off then. A controller that raises both
controls gets the charge switch on and the discharge gate off.

The order is measured by benches/interlock.sp on the extracted tile, which
raises ChSwOn during a discharge and lowers it again (rows interlock_make_gap
and interlock_break_gap, section 5). In the full sign-off of 2026-12-23
on the tile with the clamp, the discharge PMOS gate passed half VDD 51 to
110 ps before the charge PMOS gate passed 0.6 V, and the charge PMOS gate
passed 0.6 V 275 to 462 ps before the discharge NMOS gate passed half VDD, over tt, ss and ff at
-40, 27 and 85 C. A first drawing drove the charge
PMOS from ChSwOn directly and turned it on three to four gate delays before
the discharge gate turned off, so it was changed.
SW1 and SW2 are driven the same way from an input
inverter, and the DsChSen gate from two inverters in series. The ChSen gate
takes ChSenEn directly on its NMOS halves and through one inverter on its
PMOS half.

The empty-bank clamp holds VBANK at VSS while VDD is up and VSRC and
VBANK are both low. Its NOR on VDD takes VSRC and VBANK, and its output
clamp_on drives two stacked NMOS from VBANK to VSS. It was added because,
with VDD first and VSRC at 0 V, the gates and n-wells of the bank-range
PMOS halves rise with VDD and lift the floating bank by more than the
10 mV of the own row unpowered_vdd_first (section 5). While VSRC is at
1.0 V or more the clamp is off, and it adds 0.376 nA of leakage at ff
85 C to the outflow of the hold budget. With VSRC absent it also draws a
bank that is below the NOR threshold, 0.36 to 0.52 V, to VSS, and leaves
a bank above it (pitchbank sensor and switch sizing, section 5.7).

4 Layout
========

The block is two rows of gate parts, each between a substrate tie on VSS
and a well tie. The bank row holds every part on VDD, from left to right
the interlock, the discharge gate, SW1, SW2, the empty-bank clamp, the
ChSen gate and the DsChSen gate, each after its drivers. The source row stands to its left, with the
charge PMOS at the outer end and its driver next to the interlock, and its
upper rail and n-well are on VSRC. The rows stand 1.8 um apart with their
substrate ties in line, which is rule NW.b1 for n-wells of different nets.
A part whose PMOS half lies on another net than its row's n-well is
refused.

VBANK, VOUT, CapB1 and CapB2 carry the bank current of up to about 1 mA.
They run on Metal3 tracks 3 um wide, each strip of these nets reaches its
track through a line of Via1 cuts and a line of Via2 cuts, and Metal4
straps 3 um wide take them to the edges. VBANK, CapB1 and CapB2 leave on
the top edge, so that all three meet the cap grid on one side. The VBANK
pin is one Metal4 band 3 um deep along the top edge, which joins the
straps of both rows. Every other port leaves on the bottom edge, VOUT and
VSRC on 3 um straps and the rest on straps of 0.38 um. chg_en, the one
net between the rows, runs on a Metal4 band along the bottom edge without
a pin.
VSRC reaches the source row's rail from a plate of 3 by 3 um left of the
row. It also reaches the clamp's NOR in the bank row, whose Metal3 track
has a Metal4 strap to a Metal5 run one space inside the bottom edge. That
run passes over the straps between, and meets the plate's strap over
Via4. It is the block's only Metal5. The clamp sits left of the sense
gates. A first drawing put it at the right end of the bank row, which
moved the VDD via stack at the right end of the row's rail, and the
tile's VDD riser then met the DsChSL jog above the block, so the tile
did not build. The widths of the straps were not checked against a current-density
rule.

The figures below come from the full ``signoff run
signoff/pitchbank.toml`` of 2026-12-23 on the block with the empty-bank
clamp, which passed DRC, LVS, extraction and the LEF check for the block
drawn from sizing/switches.toml. The outline is the LEF's, and the wiring
figures were summed from the extracted netlist of that run. ``make
check-antenna`` passed the block and the tile with the clamp.

.. list-table:: Figures of switches
   :header-rows: 1

   * - Figure
     - Value
   * - Outline
     - 105.61 x 11.27 um
   * - Area
     - 1,190.2 um2
   * - Extracted wiring of the block
     - 183.9 fF
   * - Extracted wiring on VBANK
     - 96.3 fF, 40.5 fF of it to VOUT
   * - Extracted wiring between VBANK and ChSL
     - 0.77 fF

5 Leakage and rows
==================

With every switch off and the bank at 1.0 V, 16.66 nA flows out of VBANK
at ff and 85 C through the off NMOS and PMOS halves and the clamp, against
the hold budget of 18 nA, and the charge PMOS returns 7.97 nA from VSRC at 1.2 V and
none at 1.0 V. The table of each device's current is given in "pitchbank
sensor and switch sizing", section 5.2. The hold bench checks that sum once
by hand: 16.66 nA for 10 us on CapA (18.01 pF at cap bcs) is 9.25 mV,
against 8.15 mV on the tile's bench with VSRC at 1.0 V, where the charge PMOS
returns about 1.8 nA as the bank falls below VSRC. The drop of the
discharge gate at a 0.5 V bank was checked against its on-resistance at the
bench's own output voltage (525, 841 and 190 Ohm at tt, ss and ff), which
gives the bench's 25.9, 35.9 and 11.2 %.

The rows below were measured by the full ``signoff run
signoff/pitchbank.toml`` of 2026-12-23 on the tile with the empty-bank
clamp, on the extracted tile, which holds the extracted
switch block, bank grid and sensors ("pitchbank tile cbank", section 6).
The hold rows run at 85 C at tt, ss and ff, the others at -40, 27 and
85 C. Rows marked own carry the project's limits.

.. list-table:: Rows of the switch block after extraction
   :header-rows: 1

   * - Row
     - Limit
     - Measured
     - Worst at
   * - hold_droop, VSRC at 1.2 V
     - 10 mV
     - 0.12 to 4.34 mV
     - ff 85 C
   * - hold_droop_vsrc, VSRC at 1.0 V, alone and after ten events (own)
     - 10 mV
     - 0.16 to 8.15 mV
     - ff 85 C
   * - hold_droop_train, after ten events (own)
     - 10 mV
     - 0.11 to 4.34 mV
     - ff 85 C
   * - hold_rise (own)
     - 10 mV
     - 0 mV
     - every point
   * - unpowered_hold, VSRC raised in 100 ns with VDD at 0 V
     - 10 mV
     - 0.49 to 1.14 mV
     - ff 85 C
   * - unpowered_fast_edge, VSRC raised in 10 ns (own, printed)
     - 10 mV
     - 0.51 to 1.11 mV
     - ff 85 C
   * - unpowered_vdd_first, VDD first with VSRC at 0 V (own)
     - 10 mV
     - 6.96 to 9.18 mV
     - ss 85 C, on VOUT
   * - discharge_settled, SW1 and SW2 on (own)
     - 0.30 to 0.50 V
     - 0.351 to 0.496 V
     - ss -40 C, from 1.0 V
   * - charge_settled, SW1 and SW2 on (own)
     - 0.90 to 1.10 V
     - 1.028 to 1.060 V
     - ff 85 C, from 0.4 V
   * - interlock_make_gap (own)
     - 0 ps or more
     - 51 to 110 ps
     - ff 85 C
   * - interlock_break_gap (own)
     - 0 ps or more
     - 275 to 462 ps
     - ff -40 C
   * - dsw_drop, at a 0.5 V bank (stretch)
     - 5 %
     - 11.2 to 35.9 %, unmet
     - ss

The drop of the discharge gate misses its stretch row, as the plan
expected (design review, finding R15): a gate that holds the 18 nA budget
cannot drop 5 % at 0.5 V with lv devices. The bank settles 4 mV inside
the discharge window at ss -40 C, where CapB1 and CapB2 lag VBANK by about
90 mV through SW1 and SW2 when the discharge gate opens. Wider NMOS halves
in SW1 and SW2 would settle lower, but 12 um halves would use 18.34 nA,
over the 18 nA budget.

The own row unpowered_vdd_first first missed its 10 mV. With VSRC at 0 V
the charge PMOS is off and CapA floats, and the 100 ns VDD edge couples
about 0.2 pF of PMOS gate overlap and n-well junction into it: 10.55 to
12.06 mV on the extracted tile (sign-off of ``.ci/run`` of 2026-12-23,
before the clamp). The locked list of open rows takes no new row, so the
row had to be met. Three changes were tried. The first two ran with
``signoff sim --schematic`` on a hand-written netlist of the block that
the benches were first developed on, with the schematics of the grid and
the sensors. n-wells of the bank-range PMOS halves on VBANK raised the
figure to 12.4 mV and the hold droop at VSRC 1.0 V to 12.3 mV. A bleeder
of two stacked 0.3 um NMOS from VBANK to VSS, gated by an inverter on VDD
from VSRC, lowered it to 7.9 mV, but it would also have emptied a charged
bank whenever VSRC is absent. The third is the empty-bank clamp of
section 3, drawn and signed off, whose NOR also takes VBANK, so that a
bank above 0.36 to 0.52 V is left alone. On the extracted tile VBANK now
peaks at 6.96 to 7.09 mV. The row's figure is the higher of VBANK and
VOUT. VOUT sets it at tt and ss (7.88 and 9.18 mV) and VBANK at ff
(6.96 mV, with VOUT at 6.55 mV). The VOUT figure
did not move with the clamp (9.19 mV at ss 85 C before it). For the
VSRC edge the third review traced VOUT's rise to the gate of the 200 um
discharge PMOS coupling into the bench's 1 pF and 1.5 kOhm load (finding
T3); for the VDD edge the parts of VOUT's rise were not separated. That
leaves 0.82 mV of margin.
