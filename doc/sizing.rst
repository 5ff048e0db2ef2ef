========================================
pitchbank sensor and switch sizing
========================================

Both threshold sensors are built around one threshold core on VDD: pRef,
a stack of narrow PMOS from VDD to the node X, and nRef, a long NMOS from X
to VSS, are both gated by the core input, and the first inverter on X
switches when the input passes about 0.45 V. The discharge sensor applies
the core to DsChSL and follows it with two inverters. The charge sensor
applies it to the tap of a cap_cmim divider on ChSL and follows it with
three. Python code in sizing/ sizes the core, the divider and the bank
switches from operating-point tables, confirms the sizes in ngspice, and
writes sizing/sensor_rising.toml, sizing/sensor_falling.toml and
sizing/switches.toml, which the generator reads. This is the second
attempt at the sizing. The first, on line-supplied sensors, is kept in
section 7.

1 Operating points
==================

Each table holds the drain current of one finger against gate and drain
voltage (eight drain voltages from 0.05 V to 1.3 V, gate voltages from 0 V
to 1.3 V in 50 mV steps), the model's threshold, and, at 0.6 V of drain,
gm/Id, the intrinsic gate capacitance, both overlap capacitances and the
drain junction. ``python3 -m sizing.optables`` writes them from ngspice
sweeps of cornerMOSlv.lib in 5 mV steps at tt, ss and ff and at -40 C,
27 C and 85 C, with one thread and one folder per run. The search set
covers every finger that the search may pick and stays in
build/sizing/tables_search. The committed set in sizing/tables holds only
the fingers of the core and the later inverters of the two sizing files,
and two longer nRef fingers for the nref_long test. A 25 mV step moved no
core threshold by more than 0.25 mV against the 50 mV step. The mismatch
coefficients are read from the kit's sg13g2_moslv_mismatch.lib and the
cap_cmim values (area and edge capacitance per cap corner, and the unit
mismatch) from cornerCAP.lib, capacitors_mod.lib and
capacitors_mod_mismatch.lib.

2 Core model
============

The model finds X for a given input by bisection on the tabulated pRef
and nRef currents, with the pRef stack taken as one finger that carries
its current divided by the number of devices in series. The probe
sizing/probes/stack.sp (``make probes``, 2026-12-22) gave two 0.3/0.4 um
PMOS in series 0.3 % to 1.3 % below half the current of one, at gate
voltages of 0.35 V to 0.55 V. The
static threshold is the input at which X equals the first inverter's
switching point. Section 6 gives it beside the ngspice trip at every PVT
point, and the sizing tests hold it to an ngspice DC sweep at tt 27 C
within 15 mV.

The delay is found by integrating X in time with implicit Euler, with the
input moving at the slew of the bench near the trip. X carries the first
inverter's gates, the drain junctions and overlaps of pRef and nRef, 1 fF
of wiring, and the first inverter's Miller capacitance at each X of the
grid, and the input couples into X through the overlap of pRef and nRef.
The first inverter switches while X crosses its high-gain band, and each
later inverter adds one stage delay. The intrinsic gate capacitance that
the model reports is about a third of the gate load of a short device, so
both overlaps and the drain junction are tabulated as well. The sizing
tests hold the delay shift to within 35 % of an ngspice ramp at 4.4 and
13 mV/ns, and section 6 compares the dynamic trips at every point.

2.1 Charge divider
------------------

The charge sensor's gate opens only while the line and the tap are at
VSS, so the tap holds no charge at the open. The line at which the tap
reaches the core threshold follows from that charge balance:
ChSL = V_tap + ((C_bottom + C_tap) V_tap + Q_gate(V_tap)) / C_top, with
Q_gate the charge of the core's input gates from 0 V, integrated from the
tabulated gate capacitance, and 3 fF of tap wiring. The capacitors are
whole units of 5 x 5 um at the cap corner of each process corner (cap_typ
with tt, cap_wcs with ss, cap_bcs with ff). The tap slew is the line slew
times the small-signal ratio at the threshold.

2.2 Energy, mismatch and supply
-------------------------------

The energy per event is integrated at each corner's own event time with
hold-sized switches (46, 62 and 34 ns charging and 122, 157 and 97 ns
discharging at tt, ss -40 C and ff 85 C). For the discharge sensor it
counts the set, which charges the line and the core's gates to VDD, and
the core's VDD current from 1.0 V down to the trip and on until the gate
closes 5 ns after DsChFin. For the charge sensor it counts the charge the
divider and 20 fF of line take from the bank side of the sense gate, from
the jump at the open onward, and the core's VDD current, from both starts
(0.4 V and 0.85 V). 10 fF of switched logic is added to each. The energy
is divided by the fixed 25.2 pJ. The trip sigma comes from the threshold
and current-factor mismatch of pRef, nRef and the first inverter, and for
the charge sensor through the divider, with the unit mismatch of both
capacitors. Thresholds at VDD 1.14 V, 1.26 V and 1.08 V are found the same
way, and the dynamic trip at those supplies takes the 1.2 V delay shift of
the same point.

3 Search
========

``python3 -m sizing.search`` first finds the core threshold of every
combination of pRef length and stack (0.13 to 1.0 um, two to four
devices of 0.3 um), nRef finger (0.3 to 2 um wide, 0.5 to 10 um long, one
to three fingers) and first inverter at every PVT point and at VDD 1.14 V,
1.2 V and 1.26 V. It keeps the 120 cores whose thresholds span the
smallest fraction of their mean, because a charge divider can centre any
threshold but cannot narrow its spread. For each of these it evaluates the
discharge sensor, picks the divider (42 to 56 units of 5 x 5 um) whose
charge trips fit the window best, and evaluates the charge sensor with it.
A design is inside when, at both banks and every PVT point, both dynamic
trips with three sigma on either side stay in their windows, the
half-window sum of finding R20 stays within 100 mV on both sides, the
trips at VDD 1.14 V and 1.26 V stay in their windows, the sigma is at most
20 mV, and the energy is at most 3 % (charge) or 5 % (discharge). Among
designs inside, the largest of the tightest of those margins wins, then the
lower VDD coefficient. The six best are run through the charge and
discharge benches of section 4 at the nine PVT points with 60 pF and 20 pF,
and the one with the largest ngspice margin is written. One core serves
both sensors.

4 Transistor-level confirmation
===============================

``python3 -m sizing.confirm`` runs the sized sensors in bench decks with
the bench switches of switches.toml, a bench capacitor of 60 pF or 20 pF,
and a 1.5 kOhm and 1 pF load. Controls are PWL sources, and XSPICE gates
close the sense gate and the switch 5 ns after the sensor's output rises.
The charge bench resets the sensor, opens the gate, charges the bank from
the 1.2 V source, and after a minimum reset runs a second event. The
discharge bench raises DsChSLSet, raises DsChSen while DsChSLSet is still
high, releases DsChSLSet and turns on the discharge switch. The trip of
each event is the bank voltage at the output edge, and the energy is
integrated over the whole event from the sensor's VDD and from the bank
side of the sense gate. The cases are: the nine PVT points at both banks
and both starts, the static trip (a DC sweep for the discharge sensor and a
0.1 mV/ns ramp for the charge sensor), VDD 1.14 V, 1.26 V and 1.08 V at the
PVT points of the lowest and highest trip, a dead line steady and during a
1 us VDD ramp, the discharge handshake with 200 ns gaps in either order,
ChSen raised 20 ns before ChSLRes falls, the minimum reset at ss -40 C, 40
fixed mismatch seeds at tt 27 C, the tap drift from the clamp's off
current at ff 85 C, and the VDD current for 1 us after an event with the
gate closed at ff 85 C. A run that fails or does not trip is a miss, never
a pass. The results are written to sizing/confirm.toml. Each sensor is the
SPICE view that ``pitchbank block sensor`` writes from the sizing file (for
a candidate of the search, from a sizing file of its own), so the study,
the layout and the sign-off share one netlist. A sizing test holds that
view to the devices of the sizing file.

5 Switches
==========

Every switch on VBANK has its NMOS halves at 0.13 um, stacked two high in
fingers of 2 um, because an off lv NMOS leaks more at longer L in this
kit. NMOS gates are driven from VDD. Each PMOS gate is driven by an
inverter, and the supply of that inverter sets where an off gate sits.
The drive and n-well of each part are listed below.

==============  ===========  =====================  =============
Part            PMOS n-well  PMOS gate driver       Off PMOS gate
==============  ===========  =====================  =============
Charge switch   VSRC         inverter on VSRC       VSRC
Discharge gate  VDD          inverter on VDD        VDD
SW1, SW2        VDD          inverter on VDD        VDD
ChSen gate      VDD          inverter on VDD        VDD
DsChSen gate    no PMOS      NMOS halves only       none
==============  ===========  =====================  =============

The charge PMOS inverter takes ChSwOn, so the charge PMOS is off with its
gate exactly at VSRC whenever ChSwOn is low, also while VDD is absent.
The other PMOS halves have both terminals in the bank range, and an off
half has its gate at VDD (1.2 V), above every bank-range node whatever
VSRC is. An on PMOS gate is at VSS under either driver.

An earlier run of this sizing drove every PMOS gate from an inverter on
VSRC. With VSRC at 1.0 V and the bank at 1.0 V, the off bank-range halves
then sat at zero gate-source voltage, and that previous run measured
342.3 nA out of VBANK at ff 85 C against the 18 nA budget, 231.4 nA of it
through the 200 um PMOS of the discharge gate. The VDD drivers remove that
path. They also change the unpowered cases. With VDD absent the
bank-range halves are on, but the charge PMOS is off, so the bank and
VOUT stay at 0 V, and the gate of the discharge PMOS no longer follows a
VSRC edge (Design review of the first release, section 4, finding T3).
With VDD up first and VSRC at 0 V every bank-range half is off, which
also closes the ChSLRes path of finding R18 (same review, section 1).
These two cases follow from the drive and were not run here. The tile's
bench of the VDD-first case later found the bank lifted by the gates and
wells that rise with VDD, and the empty-bank clamp of section 5.7 was
added for it.

``python3 -m sizing.switches --workers 3`` sizes the switches, runs the
figures of sections 5.1 to 5.4 in ngspice and writes
sizing/switches.toml, which gives each device as an entry of the same
form as the sensor files (total width over the fingers, finger count and
stack height) together with the drive above. The figures below come from
its run of 2026-12-23 with this drive, which made 95 ngspice runs with
one thread each on three workers.

5.1 Sizes
---------

The sizes written by that run are listed below. Every device is at
L 0.13 um, and widths are totals over the fingers of one device.

==============  =============================  ==================
Part            NMOS halves                    PMOS half
==============  =============================  ==================
Charge switch   none                           6.0 um, 1 finger
Discharge gate  6.0 um, 3 fingers, 2 stacked   200 um, 40 fingers
SW1, SW2        10.0 um, 5 fingers, 2 stacked  40 um, 8 fingers
ChSen gate      2.0 um, 1 finger, 2 stacked    5.0 um, 1 finger
DsChSen gate    2.0 um, 1 finger, 2 stacked    none
Clamp           1.0 um, 1 finger, 2 stacked    none
==============  =============================  ==================

The charge PMOS is the narrowest that charges 60 pF from 0.4 V to 1.0 V
within 46 ns at tt 27 C. The discharge gate keeps the size with which both
sensors were confirmed in section 6, because a wider gate shortens the
discharge and moves the discharge trip. SW1 and SW2 come from the study of
section 5.3. The budget with VSRC at 1.0 V did not force a change, so
they stay at 10 um. The clamp's size is set in section 5.7, and its NOR
(clamp_logic) has an NMOS of 1.0 um at 0.13 um and a PMOS of 0.3 um at
1.0 um, the one device of the file that is not at L 0.13 um.

5.2 Hold budget and leakage
---------------------------

The hold budget is 18 nA of outflow from VBANK, which droops CapA
(18.01 pF at cap_bcs) by 10 mV in 10 us. It counts the current out of
VBANK through every device except the charge PMOS, and an inflow through
a device is never netted against it. The inflow through the charge PMOS
is bounded separately by the rise of the hold bench. Each device's
current is measured at ff 85 C by its own 0 V source from VBANK, with
every switch off, CapA alone at 1.0 V and the far side of every gate at
0 V (VOUT through the load, empty CapB1 and CapB2, and ChSL and DsChSL
held by the line reset and the idle pull-down). The budget must hold at
VSRC 1.2 V and 1.0 V with VDD at 1.2 V. VDD 1.08 V, the low supply of the
crossing study, is recorded and not held.

The outflow of the chosen sizes is given below in nA, positive out of
VBANK, at each pair of VSRC and VDD (V).

===========================  =================  =================  ==================
Device                       VSRC 1.2, VDD 1.2  VSRC 1.0, VDD 1.2  VSRC 1.2, VDD 1.08
===========================  =================  =================  ==================
Discharge gate, NMOS halves  2.509              2.509              2.509
Discharge gate, PMOS half    2.625              2.625              66.027
SW1, NMOS halves             4.182              4.182              4.182
SW1, PMOS half               0.525              0.525              13.205
SW2, NMOS halves             4.182              4.182              4.182
SW2, PMOS half               0.525              0.525              13.205
ChSen gate, NMOS halves      0.836              0.836              0.836
ChSen gate, PMOS half        0.066              0.066              1.651
DsChSen gate, NMOS halves    0.836              0.836              0.836
Empty-bank clamp, NMOS       0.376              0.376              0.376
Outflow                      16.663             16.663             107.011
Budget                       18                 18                 not held
Droop of CapA in 10 us (mV)  9.250              9.250              59.406
===========================  =================  =================  ==================

The current through the charge PMOS at the same supplies is given below
in nA, negative into VBANK.

==================  ===========  =======
Supply (V)          Charge PMOS  Inflow
==================  ===========  =======
VSRC 1.2, VDD 1.2   -7.974       7.974
VSRC 1.0, VDD 1.2   0.000        0.000
VSRC 1.2, VDD 1.08  -7.974       7.974
==================  ===========  =======

Both held supplies give the same 16.66 nA, which leaves 1.34 nA of the
budget, because every off bank-range gate sits at VDD either way. With
VSRC at 1.0 V the charge PMOS has no voltage across it and carries
nothing. At VDD 1.08 V the off bank-range gates sit only 80 mV above the
bank, and the outflow is 5.9 times the budget. The earlier all-VSRC drive
kept those gates at 1.2 V there and leaked 19.6 nA in the previous run,
so this drive trades the low-VSRC case for the low-VDD one (section 5.6).

5.3 SW1 and SW2
---------------

CapB1 and CapB2 reach VBANK only through SW1 and SW2 while the load draws
from CapA, so they lag VBANK during a discharge, and the bank rises once
the discharge gate opens. The study discharges CapA, CapB1 and CapB2 from
1.0 V through SW1, SW2 and the discharge gate into 1.5 kOhm and 1 pF, with
the other switches off. Each capacitor is 64 cap_cmim units of 14.38 um
at the cap corner of the process corner (20.00 pF at cap_typ, 21.98 pF at
cap_wcs with ss and 18.01 pF at cap_bcs with ff). A second run opens the
discharge gate when VBANK first reads 0.40 V and lets the three capacitors
settle for 3 us, by which time they must lie within 1 mV of each other. A
third run opens it 5 ns after VBANK reads the discharge sensor's 60 pF
bench trip at that point (0.446 V at ss -40 C, 0.437 V at tt 27 C and
0.441 V at ff 85 C, read from sizing/confirm.toml), as the bench does. The
PMOS halves of SW1 and SW2 stay at 40 um. The study runs at VSRC and VDD
of 1.2 V, where both drives put the same levels on every gate, and its
voltages repeat those of the previous run to the last digit.

The results at ss -40 C are listed below: when VBANK first reads 0.40 V,
CapB1 and CapB2 and the average of the three capacitors at that instant,
the settled bank from that instant and from the sensor's trip, and the
outflow of each set of switches at ff 85 C. The held outflow is the same
at both held supplies.

=======  =========  ============  ========  ========  =============  =========  ===========
SW NMOS  0.40 V at  CapB1, CapB2  Average   Settled   From the trip  Held       VDD 1.08 V
=======  =========  ============  ========  ========  =============  =========  ===========
2 um     88.43 ns   0.5915 V      0.5277 V  0.5286 V  0.5411 V       9.972 nA   100.319 nA
4 um     95.22 ns   0.5614 V      0.5076 V  0.5085 V  0.5338 V       11.645 nA  101.992 nA
6 um     107.88 ns  0.5055 V      0.4703 V  0.4714 V  0.5244 V       13.318 nA  103.665 nA
8 um     117.41 ns  0.4626 V      0.4417 V  0.4428 V  0.5116 V       14.990 nA  105.338 nA
10 um    121.29 ns  0.4442 V      0.4295 V  0.4306 V  0.4948 V       16.663 nA  107.011 nA
12 um    123.26 ns  0.4344 V      0.4229 V  0.4241 V  0.4787 V       18.336 nA  108.683 nA
=======  =========  ============  ========  ========  =============  =========  ===========

The same voltages (V) at tt 27 C and ff 85 C are given below for the
record.

=======  ==========  ==========  ============  ==========  ==========  ============
SW NMOS  tt average  tt settled  tt from trip  ff average  ff settled  ff from trip
=======  ==========  ==========  ============  ==========  ==========  ============
2 um     0.4688      0.4700      0.4810        0.4359      0.4379      0.4517
4 um     0.4486      0.4498      0.4696        0.4270      0.4291      0.4463
6 um     0.4333      0.4346      0.4593        0.4210      0.4231      0.4421
8 um     0.4244      0.4257      0.4513        0.4169      0.4190      0.4389
10 um    0.4190      0.4203      0.4455        0.4140      0.4161      0.4365
12 um    0.4156      0.4169      0.4414        0.4119      0.4141      0.4345
=======  ==========  ==========  ============  ==========  ==========  ============

The width chosen is the narrowest whose bank at ss -40 C settles at least
20 mV inside the discharge window (0.30 V to 0.50 V) from the 0.40 V
reading, settles inside the window from the sensor's trip, and keeps the
outflow within 18 nA at both held supplies. The trip case binds. From the
0.40 V reading 6 um already settles at 0.471 V, but from the trip the
bank settles at 0.524 V with 6 um and 0.512 V with 8 um, outside the
window, because CapB1 and CapB2 lag further while the bank is still near
0.45 V. With 10 um it settles at 0.495 V, 5 mV inside, and 12 um would use
18.34 nA, over the budget. SW1 and SW2 therefore have 10 um of stacked NMOS.
The 2 um average of 0.528 V agrees with the third review round (Design
review of the first release, section 4, finding T2), which gave 0.496 V
and 0.427 V at 4 um and 8 um against 0.508 V and 0.442 V here.

5.4 Event times and drop
------------------------

The event times of 60 pF with the chosen sizes are listed below in ns.
The discharge runs into 1.5 kOhm and 1 pF. Both are shorter than the
times that the energy model of section 2.2 takes from the plan. An on
PMOS gate is at VSS under either drive, and these figures repeat those of
the previous run exactly.

=========================  =======  ========  =======
Event                      tt 27 C  ss -40 C  ff 85 C
=========================  =======  ========  =======
Charge, 0.4 V to 1.0 V     42.47    47.84     34.61
Discharge, 1.0 V to 0.4 V  95.00    110.41    87.43
=========================  =======  ========  =======

The drop across the discharge gate with the bank held at 0.5 V and the
gate on into 1.5 kOhm (the dsw bench) is listed below in percent of
0.5 V. It is also unchanged.

======  =====  =====  =====
Corner  -40 C  27 C   85 C
======  =====  =====  =====
tt      32.58  25.92  16.81
ss      38.33  35.91  32.12
ff      21.09  11.25  7.06
======  =====  =====  =====

5.5 Hand checks
---------------

Two figures are held to hand arithmetic by the sizing tests, each within
30 %, so that a factor of two fails either way. The hold droop is the
outflow at ff 85 C times 10 us over CapA at cap_bcs, against a 10 us
ngspice transient of the same off switches on CapA alone, without the
charge PMOS. With VSRC at 1.0 V the charge PMOS carries nothing at the
start and refills the bank only as it droops, so that case is also run
with the charge PMOS in place. The drop is R / (R + 1.5 kOhm), with R the
on-resistance of the discharge gate from a DC operating point with 100 mV
across it (0.5 V to 0.4 V), against the dsw figure of section 5.4. The
results of ``pytest -q -s sizing/tests/test_switches.py -k by_hand`` of
2026-12-23, after the clamp was added, are listed below.

===================================================  ========  ========  ==========  ===========
Check                                                Hand      ngspice   Difference  Result
===================================================  ========  ========  ==========  ===========
Droop in 10 us, VSRC 1.2 V, VDD 1.2 V                9.250 mV  8.889 mV  +4 %        pass
Droop in 10 us, VSRC 1.0 V, VDD 1.2 V                9.250 mV  8.889 mV  +4 %        pass
Droop in 10 us, VSRC 1.0 V, VDD 1.2 V, charge PMOS   9.250 mV  8.464 mV  +9 %        pass
Drop, tt 27 C, R 515 Ohm                             25.57 %   25.92 %   -1 %        pass
Drop, ss -40 C, R 1290 Ohm                           46.24 %   38.33 %   +21 %       pass
Drop, ff 85 C, R 152 Ohm                             9.22 %    7.06 %    +31 %       listed miss
===================================================  ========  ========  ==========  ===========

At ff 85 C the gate drops only 35 mV, a third of the 100 mV at which R is
taken, so the hand figure reads high there. That case is kept as a
strict expected failure.

5.6 Open points
---------------

The points below are open after this sizing.

* At VDD 1.08 V the outflow is 106.6 nA, 5.9 times the budget, because
  the off bank-range PMOS gates sit 80 mV above the bank. The outflow
  rises steeply as VDD approaches VBANK, so a bank held above 1.0 V or a
  VDD below 1.2 V inside the sensors' supply range also uses more of the
  budget than the table of section 5.2 shows. Only the three supplies of
  that table were run.
* With VSRC up and a charged bank, a loss of VDD turns the bank-range
  PMOS halves on, so the bank discharges into the load and CapB1 and
  CapB2. No bench covers that case.
* The unpowered cases of section 5 were not run by this sizing. The tile's
  sign-off runs them (rows unpowered_hold and unpowered_vdd_first).
* The confirmation benches of section 4 still drive the PMOS half of the
  ChSen gate from an inverter on VSRC, and the charge bench holds the
  discharge PMOS gate at VSRC. Both levels equal VDD at 1.2 V, so only
  the runs at VDD 1.14 V, 1.26 V and 1.08 V and the power-up run differ
  from this drive. They have not been run again.
* The bank at ss -40 C settles 5 mV inside the window from the sensor's
  60 pF bench trip, and that trip was measured with the former switch
  file. The settled_v row of the discharge bench on the extracted tile
  will hold it.
* The discharge gate could take about 4 um more of stacked NMOS within
  the budget, which would lower the drop, but it would also speed the
  discharge, so the study above and the sensor confirmation would have to
  be run again.
* The confirmation of section 6 ran with the former switch file, in which
  the DsChSen gate had a 5 um PMOS half and every PMOS well was on VSRC.
  A sizing test runs the discharge bench at ss -40 C with 60 pF and the
  new file and holds its trip to the window. The full confirmation has
  not been run again.


5.7 Empty-bank clamp
--------------------

With VDD up first and VSRC at 0 V, every switch on VBANK is off and CapA
floats. The gates of the bank-range PMOS halves and their n-wells rise
with VDD and lift the bank through their overlap and junction
capacitance, about 0.2 pF together. On the extracted tile, the 100 ns VDD
edge of the unpowered bench lifted VBANK by 10.55 to 12.06 mV at 85 C
(sign-off of 2026-12-23, before the clamp), against the 10 mV of the own
row unpowered_vdd_first. Two earlier attempts on a schematic netlist are
recorded in "pitchbank switch block", section 5.

The clamp is two stacked NMOS from VBANK to VSS (entry clamp.n). Their
gate is the output of a NOR on VDD of VSRC and VBANK (entry clamp_logic).
The clamp is on only while VSRC and VBANK are both low, and either input
that is high lets the bank go. It turns on once VDD passes the NMOS
threshold, so the part of the lift that comes before that stays. Its size
was taken from the unpowered deck of the sign-off at ff 85 C, with the
clamp's devices added at the top level of the extracted tile (deck not
committed). VBANK peaked at 12.06 mV without the clamp, and at 8.18, 6.89,
6.55 and 6.55 mV with clamp halves of 0.5, 1, 2 and 4 um. The figure
settles near 6.5 mV, which is the lift before the clamp turns on. 1 um
halves were chosen: 2 um lowered the figure by only 0.34 mV, for twice
the width of off NMOS on VBANK.

The NOR's PMOS is 0.3 um wide and 1.0 um long. This keeps the pull-up
weak, so that a VBANK input near the NMOS threshold pulls the NOR low, and
a bank with charge on it is not clamped. ``make probes`` runs
sizing/probes/clamp.sp on these devices alone with VDD at 1.2 V. Its
results of 2026-12-23 are listed below: the VBANK at which the NOR output
crosses 0.6 V with VSRC at 0 V, the clamp's current from a bank at 0.3 V,
and its leakage from a bank at 1.0 V with VSRC at 1.2 V.

=========  ==============  =================  ===============
Point      NOR threshold   Clamp at 0.3 V     Leakage at 1 V
=========  ==============  =================  ===============
tt 27 C    0.436 V         149.7 uA           0.015 nA
ss -40 C   0.517 V         141.1 uA           0.002 nA
ss 85 C    0.443 V         122.8 uA           0.010 nA
ff -40 C   0.439 V         176.0 uA           0.026 nA
ff 85 C    0.355 V         116.9 uA           0.427 nA
=========  ==============  =================  ===============

With VSRC absent, a bank below the NOR threshold (0.36 to 0.52 V) is
therefore drawn to VSS at about 0.1 mA, and a bank above it is left
alone. The threshold lies inside the discharge window, so a discharge
that runs with VSRC at 0 V would be helped down by the clamp near its end.
No bench runs a discharge with VSRC at 0 V. Every bench of the sign-off
holds VSRC at 1.0 V or more after its start, where the clamp is off.

The sizing counts 0.376 nA of outflow through the clamp at ff 85 C. The
probe's 0.427 nA also holds the gate leakage of the two NOR devices on
VBANK, which the leakage deck of section 5.2 does not have. That
difference of about 0.05 nA is inside the 1.34 nA left of the budget, and
the hold rows of the tile measure the whole block.

6 Results
=========

The figures below come from ``make sizing`` of 2026-12-23, which ran the
search, the switch sizing and 248 ngspice runs of the confirmation on the
SPICE views that pitchbank writes, with no miss and no failed run. The
search kept 120 of 11,411 cores that cross once at every point, and the
one it wrote had the largest ngspice margin of its shortlist (53.9 mV,
against 51.2 to 53.3 mV for the other five).

The core is two 0.3/0.4 um PMOS in series for pRef and one 1.0/4.0 um NMOS
for nRef, with a first inverter of 0.5/0.13 um devices. Its threshold is
0.454 V to 0.464 V over the nine PVT points in ngspice. The discharge
sensor's set PMOS is 0.3/1.0 um, which keeps X below 1.6 V on the set edge
("pitchbank threshold sensors", section 2). The charge divider
is 24 units from ChSL to the tap and 25 from the tap to VSS, 1,225 um2 of
MIM without its dummy ring.

Both windows are met in ngspice at every PVT point, with both banks and
both starts. The charge sensor's static trip runs from 0.947 V to 0.964 V
and its bench trips from 0.985 V to 1.042 V, so its worst margin is
47.4 mV, on the static trip at tt 27 C. Its second events trip within
0.1 mV of the first. The discharge sensor's static trip runs from 0.454 V
to 0.464 V and its bench trips from full banks from 0.414 V to 0.446 V, a
worst margin of 35.8 mV on the static trip at ss -40 C. A stale bank at
0.35 V answers at 0.332 V to 0.353 V. In the sense of the old 30 mV
allowance the delay shifts are 37 to 81 mV (charge) and 14 to 43 mV
(discharge), larger at 20 pF, so the half window of finding R20 is what
the search holds: its largest sum is 65 mV (charge, low side) in ngspice.
The trip sigma over 40 seeds at tt 27 C is 4.2 mV (charge) and 2.4 mV
(discharge), against 4.8 mV and 2.3 mV in the hand model. The largest
energy of any event is 2.31 % (charge, limit 3 %) and 1.00 % (discharge,
limit 5 %).

At VDD 1.14 V and 1.26 V the charge trips lie between 0.944 V and 1.074 V
and the discharge trips between 0.389 V and 0.470 V. At 1.08 V, which is
outside the sensors' supply range, every trip still lies in its window
(lowest charge trip 0.904 V at ff -40 C with 60 pF), so nothing is listed
under finding R19. The VDD coefficient of the charge trip is 0.83 V/V at
tt 27 C in the hand model.

The dead line holds ChFin low and DsChFin high in all 36 runs. During the
1 us VDD ramp ChFin follows VDD up to 0.37 V while VDD is below about
0.45 V, where no logic is defined. DsChFin stays below 8 mV through a
200 ns gap in either order of the discharge handshake, ChSenEn stays below
2 mV while ChSen is high and ChSLRes is still high, the shortest reset that
lands within 5 mV of a 500 ns reset is 5 ns (10 ns is used), the clamp's
off current of 0.71 nA moves the tap by 0.19 mV in 500 ns, and with the
gate closed the sensors draw 14.8 nA (charge) and 10.2 nA (discharge) from
VDD at ff 85 C.

The hand model's static trips lie within 11 mV of ngspice at every point
on the charge sensor and within 1.4 mV on the discharge sensor. Its charge
trips read 6 to 10 mV low with 60 pF and 12 to 22 mV low with 20 pF,
because the model leaves out the RC of the sense gate and the bench's own
charging curve, and its discharge trips lie within 9 mV of ngspice. The
search works on the hand model and the pick on ngspice, so these errors
move the ranking of the shortlist, not the figures above.

The tables below are written by ``python3 -m sizing.report`` from the
sizing files of that run.

.. include:: sizing_tables.rst

7 Attempt 1
===========

The first attempt sized sensors whose divider and inverters ran from the
sensed line, with a current-mirror level shifter after the discharge
sensor (runs of 2026-12-22, ``make sizing`` of that commit). Neither
sensor met its window, and nothing was eased. The charge sensor's best
transistor-level margin was -263 mV, with its static trip from 0.64 V
(ff 85 C) to 0.96 V (tt -40 C), falling about 2 mV/K, and delay shifts of
34 to 52 mV at 60 pF and 67 to 104 mV at 20 pF. The discharge sensor's
static trip ran from 0.40 V to 0.70 V, its energy was 6.8 % at tt 27 C,
and three of its six transients never tripped, because the line fell
faster than the line-supplied inverters could switch. The hand model's
static trips agreed with ngspice within 10 mV, but its delay called
discharge transients that never tripped successful. The plan replaced
both sensors with the threshold core (pitchbank architecture, section 2.3),
and these sizes were replaced by those of section 6.

8 Open points
=============

The points below are open after this attempt.

* The figures are those of the sensors alone with estimated wiring. The
  trip, energy and sigma rows stay in signoff/pending until the drawn and
  extracted sensors are run by ``signoff run``.
* The idle pull-down of DsChSL is enabled only while DsChFin is high, so
  that a line preset by DsChSLSet keeps its level when the controller
  releases DsChSLSet before it raises DsChSen. With both controls low the
  line then holds either level: from a dead line it is pulled to VSS, and
  after an aborted set it stays high with DsChFin low until DsChSen is
  raised. The plan (pitchbank architecture, section 2.4) names only the
  two controls.
* The model's gate capacitance in triode reads about 30 % low at 0.8 V on
  the core input (a listed miss of the sizing tests), which makes the set
  energy of the discharge sensor read low by a few tens of femtojoules.
* A longer nRef raises the static discharge trip (0.455 V, 0.582 V and
  0.618 V at 4, 24 and 40 um, tt 27 C) but not the bench trip, which
  peaks at 0.504 V (14 um, ff 85 C) and falls to 0.41 V at 40 um. In
  triode the long channel couples the falling line into X, which the
  narrow pRef stack cannot follow (X reached -0.19 V at 40 um). The hand
  model counts only the overlap between the input and X, so it misses this
  for long nRef. These figures come from ngspice runs of the sizing
  netlist in the discharge bench (2026-12-22), and they set the length of
  the nref_long fault at 14 um.
* The divider primitive takes nRef up to 40 um, beyond the 10 um range of
  the other primitives, so that such lengths can be drawn.
