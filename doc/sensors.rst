========================================
pitchbank threshold sensors
========================================

The two threshold sensors tell the controller that the bank has reached
the ends of its range. Both are built around one threshold core, and both
sit inside a substrate guard ring on VSS. The discharge sensor sensor_fall
reports a bank that has fallen to 0.4 V. Its threshold core (pRef, two 0.3/0.4 um PMOS in series
from VDD, and nRef, one 1.0/4.0 um NMOS to VSS, both gated by DsChSL)
drives two inverters on VDD, so DsChFin is a full VDD signal that is high
while DsChSL is below the threshold or dead. The sizes come from
sizing/sensor_falling.toml ("pitchbank sensor and switch sizing",
section 6), and ``pitchbank block sensor --edge falling --trip 0.4`` draws
the cell inside a substrate guard ring on VSS (21.12 x 5.29 um, 111.7 um2).

1 Discharge sensor ports
========================

The ports of sensor_fall are listed below in their SPICE order.

.. list-table:: Ports of sensor_fall
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - DsChSL
     - in
     - discharge sense line, from VBANK through the tile's DsChSen gate
   * - DsChSLSet
     - in
     - pulls DsChSL to VDD through the set PMOS while DsChSen is low
   * - DsChSen
     - in
     - sense-gate control; disables the set PMOS while high
   * - DsChFin
     - out
     - high while DsChSL is below the threshold or dead
   * - VDD
     - supply
     - 1.2 V within 5 %
   * - VSS
     - ground
     - substrate and guard ring

2 Discharge sensor operation
============================

A discharge starts with DsChSLSet, which charges DsChSL to VDD, and
DsChFin falls as the acknowledgement. DsChSen is raised while DsChSLSet is
still high, DsChSLSet is released, and the discharge switch is turned on.
DsChFin rises when the bank passes the threshold, and the controller
closes DsChSen and the switch. A bank that has already leaked below the
threshold answers as soon as DsChSen opens. While both controls are low
and DsChFin is high, two NMOS in series hold DsChSL at VSS, so an idle core
draws only leakage. The pull-down waits for DsChFin, so a line preset by
DsChSLSet keeps its level if DsChSLSet is released before DsChSen is
raised.

After power-up DsChSL floats until DsChFin first rises, so DsChFin comes
up high only if leakage holds the line below the threshold while VDD
ramps. The row dead_line_dschfin holds it with VDD steady and with a 1 us
ramp. Scratch runs of the extracted tile of 2026-12-23, with an empty bank
and every control low, also gave DsChFin high after a VDD ramp of 200 us
or 1 ms at each of the nine PVT points, after ramps of 1 us and 20 us at
ff 85 C and of 5 us at tt 27 C, and in DC sweeps of VDD at ff 85 C and
tt 27 C. The sign-off does not run these slower ramps.

The set PMOS is a long device (0.3/1.0 um), so that DsChSL rises in 5 to
8 ns. nRef holds 4 um2 of gate on the line, and on a faster edge its
channel charge, drawn through X, lifts X well above VDD, because only the
narrow pRef stack holds X. The table below gives the set edge of the drawn
sensor with 5 fF on DsChSL and DsChSen low, from sizing/probes/set_edge.sp
(``make probes``, 2026-12-23). The acknowledgement is the fall of DsChFin
through half VDD, counted from the middle of the DsChSLSet edge.

.. list-table:: Set edge of sensor_fall at VDD 1.2 V and 1.26 V
   :header-rows: 1

   * - Point
     - DsChSL rise, 10 to 90 %
     - Acknowledgement
     - Highest X
   * - tt 27 C
     - 6.6 ns, 6.3 ns
     - 2.5 ns, 2.3 ns
     - 1.30 V, 1.36 V
   * - ss -40 C
     - 5.5 ns, 5.2 ns
     - 2.2 ns, 2.1 ns
     - 1.31 V, 1.38 V
   * - ss 85 C
     - 8.0 ns, 7.6 ns
     - 3.2 ns, 3.0 ns
     - 1.29 V, 1.36 V
   * - ff -40 C
     - 5.3 ns, 5.0 ns
     - 1.9 ns, 1.7 ns
     - 1.30 V, 1.37 V
   * - ff 85 C
     - 7.4 ns, 7.1 ns
     - 2.7 ns, 2.5 ns
     - 1.29 V, 1.36 V

In the discharge bench of the extracted tile, where DsChSL also carries
the tile's wiring and the DsChSen gate, DsChFin falls 2.3 to 4.0 ns after
the middle of the DsChSLSet edge over the nine PVT points (full sign-off
run of 2026-12-23), and the bench raises DsChSen 20 ns after it. The
kit's lv devices allow 1.6 V between any two terminals. Over a discharge
event of the extracted tile X stays at or below 1.31 V (row
fall_core_peak). By hand, the line's gate charge from the sizing tables
over the set PMOS current, scaled from a 0.3/0.4 um finger by its length,
gives a rise of 5.7 ns at tt 27 C against 6.6 ns in ngspice, and a sizing
test holds the two within 30 %.

3 Charge sensor
===============

The charge sensor sensor_rise reports a bank that has risen to 1.0 V. The
same core sits on the tap of a cap_cmim divider on ChSL, 24 units of
5 x 5 um from ChSL to the tap and 25 from the tap to VSS (0.919 pF and
0.958 pF at cap_typ), so the tap follows the line at about 0.48 of it, and
three inverters make ChFin high past the trip. The divider units are one
7 x 7 grid in common centroid inside a ring of dummy units: the columns
alternate between the two capacitors and the middle column is split
between them symmetrically, so both centroids lie on the grid centre. Top
plates are on the tap and bottom plates on ChSL or VSS. While the ChSen
gate is closed, a reset NMOS (4 um in two fingers) holds ChSL at VSS and a
clamp of two 2 um NMOS in series holds the tap at VSS, so the divider holds
no charge when the gate opens. ``pitchbank block sensor --edge rising
--reset yes --trip 1.0`` draws the cell from sizing/sensor_rising.toml
(61.16 x 66.535 um, 4,069 um2, of which 2,025 um2 is MIM with the dummy
ring). Extraction puts 32 fF of wiring on the tap.

The ports of sensor_rise are listed below in their SPICE order.

.. list-table:: Ports of sensor_rise
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ChSL
     - in
     - charge sense line, from VBANK through the tile's ChSen gate
   * - ChSLRes
     - in
     - holds the line and the tap at VSS and keeps the gate closed while
       high
   * - ChSen
     - in
     - requests the sense gate
   * - ChFin
     - out
     - high while ChSL is past the threshold after a reset, low on a dead
       line
   * - ChSenEn
     - out
     - enable of the tile's ChSen gate, high only while ChSen is high and
       ChSLRes is low
   * - VDD
     - supply
     - 1.2 V within 5 %
   * - VSS
     - ground
     - substrate, guard ring, dummy units and the lower capacitor

A charge starts with a reset of at least 10 ns (the minimum of the sizing
study at ss -40 C from a divider left at 1.05 V, rounded up). ChSen opens
the gate, the charge switch is turned on, and ChFin rises when the bank
passes the threshold. The controller then closes ChSen and the switch,
which resets the line and the tap again. ChFin falls within a few
nanoseconds of the reset, before the reset is complete, so the fall of
ChFin does not show that the next event may start.

4 Figures after extraction
==========================

The rows below were measured by the full ``signoff run
signoff/pitchbank.toml`` of 2026-12-23 on the tile with the 0.3/1.0 um set
PMOS, at tt, ss and ff with their cap corners, at -40 C,
27 C and 85 C, and with 40 mismatch seeds for the sigma rows. The trips
are those of the extracted tile cbank ("pitchbank tile cbank", section 6).
The energy and idle rows come from the same event run beside it on the
extracted switch block, bank grid and sensor, with a probe on the sense
line and a supply of the sensor's own, because inside the tile both are
inner nets. The energy rows are measured with the specification's 1.2 V
source and 1.5 kOhm and 1 pF load. Each core draws current while its
input is between the rails, so the energy per event grows with the
event's length. Each energy is integrated up to the close of the gate and
switch, and the reset after it, the discharge switch's turn-off included,
is not counted. A bank of 20 pF is CapA alone, with SW1 and SW2 off. The rows
marked own are the project's own cases of the design reviews, with the
project's limits.

.. list-table:: Rows after extraction
   :header-rows: 1

   * - Row
     - Limit
     - Measured
     - Worst at
   * - charge_trip, from 0.4 V and 0.85 V
     - 0.90 to 1.10 V
     - 1.003 to 1.020 V
     - ff 85 C, from 0.85 V
   * - charge_trip_20pf (own)
     - 0.90 to 1.10 V
     - 1.050 to 1.068 V
     - ff 85 C, from 0.85 V
   * - charge_trip_second, after a 10 ns reset (own)
     - 0.90 to 1.10 V
     - 1.003 to 1.020 V
     - ff 85 C, from 0.85 V
   * - charge_interlock_trip, ChSen 20 ns before ChSLRes falls (own)
     - 0.90 to 1.10 V
     - 1.003 to 1.020 V
     - ff 85 C
   * - charge_interlock_enable (own)
     - 0.12 V
     - 1.1 to 1.7 mV
     - ss 85 C
   * - charge_high_bank, gate opened onto 1.05 V (own)
     - 20 ns
     - 3.3 to 6.6 ns
     - ss 85 C
   * - charge_energy
     - 3 %
     - 1.61 to 1.90 %
     - ff 85 C
   * - charge_energy_20pf (own)
     - 3 %
     - 1.60 to 1.73 %
     - ff 85 C
   * - charge_sigma, 40 seeds at tt
     - 20 mV
     - 4.1 mV
     - tt
   * - charge_idle, 1 us with the gate closed (own)
     - 50 nA
     - 0.9 to 14.8 nA
     - ff 85 C
   * - startup_trip, from a 0 V bank
     - 0.90 to 1.10 V
     - 1.002 to 1.018 V
     - ff 85 C
   * - startup_time
     - 500 ns
     - 44.7 to 94.1 ns
     - ss 85 C
   * - discharge_trip, from 1.0 V and from a stale 0.35 V bank
     - 0.30 to 0.50 V
     - 0.351 to 0.447 V
     - ss 85 C, from 0.35 V
   * - discharge_trip_20pf (own)
     - 0.30 to 0.50 V
     - 0.352 to 0.416 V
     - ss -40 C, from 0.35 V
   * - discharge_energy
     - 5 %
     - 0.47 to 1.04 %
     - ff 85 C
   * - discharge_energy_20pf (own)
     - 5 %
     - 0.32 to 0.63 %
     - ff 85 C
   * - discharge_sigma, 40 seeds at tt
     - 20 mV
     - 2.3 mV
     - tt
   * - fall_core_peak, highest X over a discharge event (own)
     - 1.6 V
     - 1.289 to 1.306 V
     - ss -40 C
   * - discharge_idle, 1 us with the gate closed (own)
     - 50 nA
     - 0.7 to 10.3 nA
     - ff 85 C
   * - dead_line_dschfin, DsChFin over VDD on an empty bank, VDD steady
       and a 1 us ramp (own)
     - 0.9 or more
     - 0.9981 to 1.0
     - ss -40 C, VDD ramp
   * - dead_line_chfin, ChFin over VDD on an empty bank (own)
     - 0.1 or less
     - 0 to 0.00026
     - ss -40 C, VDD ramp
   * - discharge_trip_slow, line falling at 0.1 mV/ns (own)
     - 0.30 to 0.50 V
     - 0.452 to 0.462 V
     - ss -40 C
   * - discharge_trip_slow_supply, VDD 1.14 V and 1.26 V (own)
     - 0.30 to 0.50 V
     - 0.429 to 0.485 V
     - ss -40 C, VDD 1.26 V
   * - charge_trip_slow, line rising at 0.1 mV/ns (own)
     - 0.90 to 1.10 V
     - 0.954 to 0.974 V
     - tt 27 C
   * - charge_trip_slow_supply, VDD 1.14 V and 1.26 V (own)
     - 0.90 to 1.10 V
     - 0.906 to 1.026 V
     - ss 85 C, VDD 1.14 V

The energy of the charge event was checked once by hand at tt 27 C from
0.4 V, against the bench of the first sign-off of 2026-12-22, which drove
the sensor from a bench bank through a bench sense gate. The line sees 0.483 pF of series capacitance through the divider
(with the tap's extracted wiring) and about 75 fF of its own wiring, which
it takes from the bank at the open (0.089 pJ) and then follows to about
1.036 V, 5 ns past the 1.004 V trip (0.255 pJ). The core draws about
0.07 pJ from VDD while the tap passes from 0.28 V to 0.49 V in about 41 ns.
The sum, 0.42 pJ, lies 14 % below the 0.484 pJ of the bench (0.369 pJ
from the line and 0.114 pJ from VDD).

5 Slow-ramp trip
================

At the bench slews the trip lies 20 to 50 mV inside the static trip, so a
static trip that has left its window can stay hidden in the bench rows.
benches/discharge_slow.sp and benches/charge_slow.sp therefore drive the
bank node of the extracted tile from a source that moves at 0.1 mV/ns, so
each sensor sees it through its own sense gate. The discharge line
starts at 0.7 V after the set and DsChSen, and the charge line at 0.4 V
after a 20 ns reset and the opening of the ChSen gate, so that the leakage
of the floating tap over the 7.5 us ramp is in the figure. Both trips are
held to the windows of the specification at the nine PVT points and at
VDD 1.14 V and 1.26 V at -40 C and 85 C on each process corner (rows of
section 4).

The charge trip at VDD 1.14 V and ss 85 C is 0.906 V, 6 mV inside the
window before mismatch (4.1 mV sigma at the line). The core's dependence
on VDD is the cause, as the sizing study predicted (0.396 V per volt at the
core input). The fault nref_long lengthens nRef to 24 um. Its slow-ramp
discharge trip is 0.541 to 0.624 V (fault check of the full sign-off run
of 2026-12-23). Its 60 pF bench from 1.0 V trips at 0.441 to 0.460 V at
four of the nine PVT points, inside the window of discharge_trip, because
the weaker nRef also delays the core. At the other five the larger gate
on DsChSL slows the set until DsChFin falls only after the bench has
raised DsChSen, and the bench closes the event without a trip (``signoff
sim`` of the patched tile, 2026-12-23).

6 Trip sweep
============

``make trip-sweep`` tables the slow-ramp trip of each sensor against its
bench trips from a full bank, from the values of one sign-off run. In the
full sign-off run of 2026-12-23 on the extracted tile, the discharge bench
trips lie 15 to 23 mV below the slow-ramp trip with 60 pF and 40 to 50 mV
below it with 20 pF, and the charge bench trips 46 to 50 mV above it with
60 pF and 91 to 98 mV above it with 20 pF, over the nine PVT points. These
are the delay shifts that the half-window budget of the sizing holds
(finding R20).

.. include:: trip_sweep_falling.rst

.. include:: trip_sweep_rising.rst
