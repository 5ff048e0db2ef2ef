========================================
pitchbank sensor and switch sizing
========================================

The threshold sensors and the bank switches are sized by Python code that
works from operating-point tables of single sg13_lv_nmos and sg13_lv_pmos
fingers. A hand model of each sensor gives its trip, delay, energy and
mismatch at every process corner and temperature, a search picks the sizes,
and ngspice confirms the picks at transistor level. The sizes are written to
sizing/sensor_rising.toml, sizing/sensor_falling.toml and
sizing/switches.toml, which the generator reads. In this first attempt
neither sensor meets its trip window, so both trip rows stay open with the
figures of section 4.

1 Operating points
==================

Each table holds the drain current and gm/Id of one finger against gate and
drain voltage, with the model's threshold and, at a drain voltage of
0.6 V, the gate capacitance. The tables cover fingers of 0.3 um and 1.0 um,
lengths from 0.13 um to 10 um, eight drain voltages and gate voltages from
0 V to 1.2 V in 25 mV steps, at tt, ss and ff and at -40 C, 27 C and 85 C.
They are written by ``python3 -m sizing.optables`` from ngspice sweeps of
cornerMOSlv.lib in 5 mV steps, one thread and one folder per run. The
mismatch coefficients are read from the kit's sg13g2_moslv_mismatch.lib
(threshold 3.9 mV um for NMOS and 2.2 mV um for PMOS, current factor 0.5 %
um and 0.33 % um).

2 Sensor model
==============

Each sensor has a divider of pRef (line to Vref, gate at VSS) and nRef, and
a first inverter on the sensed line that compares Vref with its own
switching point. nRef may be gated by the line, diode-connected, or both in
parallel, which lets the search balance the temperature coefficients of the
two legs. Later inverters on the line buffer the result. The charge sensor
gives ChFin directly, the discharge sensor drives the level shifter of
section 2.1.

The model finds Vref and the switching point by bisection on the tabulated
currents, and the static trip where they cross. The delay adds the lag of
the Vref node, a first inverter whose current grows with its input
overdrive up to the current of its pulling device, and the later stages,
which on a falling line run on what is left of the line when they start.
The dynamic trip is the line after that delay on an exponential event whose
slew at the target trip is the bench slew. The bench slews are 6.7 mV/ns
charging and 4.4 mV/ns discharging at tt with 60 pF, scaled to ss and ff by
the event times with hold-sized switches (46, 62 and 34 ns charging, 122,
157 and 97 ns discharging), and three times faster with CapA alone. The
energy is integrated over the event at the corner's own event time, from the
line and, for the discharge sensor, from VDD, including a 5 ns set phase and
100 fF of sense line. It is divided by the fixed 25.2 pJ. The trip sigma
comes from each device's threshold and current-factor mismatch through the
slope of the crossing.

2.1 Level shifter
-----------------

The discharge sensor's shifter is a current-mirror shifter into VDD. The
line-domain signal that is high above the trip drives a pull-down NMOS on
the shifter node, and its complement drives an NMOS whose current a
Wilson-type PMOS mirror copies onto the node. A stack of sixteen weak PMOS
with their gates on the line holds the node, and so DsChFin, high when the
line is dead. It is sized for the least VDD current at ff and 85 C among
the sizes whose switching point lies below 0.25 V and whose high level lies
above 1.0 V at ss -40 C and ff 85 C. Its ngspice DC sweep is in section 4.

3 Search
========

``python3 -m sizing.search`` climbs from 24 fixed seeds over the finger
widths, lengths and counts of the tables. A design counts as inside only
when its dynamic trip stays in the window at all nine PVT points with both
60 pF and 20 pF, its static-to-dynamic difference at 60 pF stays within the
30 mV allowance, its sigma is at most 20 mV and its energy at most 3 % (charge)
or 5 % (discharge) at every point. Any design inside beats any outside, and
among those inside the largest margin wins. The six best designs of the
climbs are then run in ngspice (DC trip at nine PVT points, transients at
ss -40 C, tt 27 C and ff 85 C with both banks), and the one with the largest
transistor-level margin is written. A transient that never trips counts as
a full window out.

``python3 -m sizing.switches`` sizes the switches on VBANK. Every NMOS half
is at 0.13 um and stacked two high in 2 um fingers, and width goes into the
PMOS halves. The charge PMOS is the narrowest that charges 60 pF from 0.4 V
to 1.0 V within 46 ns at tt, and the discharge NMOS is the widest that the
18 nA budget then leaves. The budget counts inflow and outflow alike, with
the far side of every gate at 0 V (an empty CapB1 and CapB2, reset sense
lines, the load).

4 Results
=========

The tables below are written by ``python3 -m sizing.report`` from the
sizing files of the runs of 2026-12-22 (``make sizing``).

.. include:: sizing_tables.rst

4.1 What did not fit
--------------------

Neither sensor meets its window, and this search is the first recorded
attempt at the rows charge_trip, discharge_trip, charge_energy,
discharge_energy, charge_sigma and discharge_sigma. Nothing was eased.

The charge sensor's best transistor-level margin is -263 mV. Its static
trip runs from 0.64 V (ff 85 C) to 0.96 V (tt -40 C), so it falls with
temperature by about 2 mV/K (0.96 V to 0.70 V from -40 C to 85 C at tt). An early search that weighed static trip
alone (an exploratory run of the same hand model, not kept in the tree)
found divider and inverter pairs that hold the trip within 0.07 V
over all nine points, but only near 0.66 V, or near 1.0 V with the inverted
sense and several times the energy and sigma budgets. Within 3 % of energy
and 20 mV of sigma the search found no design inside the window. The
transients also show 34 to 52 mV of delay shift at 60 pF and 67 to 104 mV
at 20 pF, over the 30 mV allowance.

The discharge sensor's best margin is a full window out. Its static trip
runs from 0.40 V (ff 85 C) to 0.70 V (ss -40 C), its energy is 6.8 % at
tt 27 C in ngspice, and three of its six transients never trip. In those
runs the line falls faster than the first two inverters can switch at a
few hundred millivolts, the node that drives the shifter's pull-down keeps
its charge, and DsChFin stays low while the line decays to 0 V. The weak
default of section 2.1 holds DsChFin high in the shifter's own DC sweep
with a dead line, but not when the pull-down gate is left charged, so the
dead-line case of the second review (case 1) is not yet closed by this
shifter.

The hold-sized discharge gate drops 26 % at tt, 36 % at ss and 11 % at ff
at 0.5 V, so row 7 (5 %) is unmet with a best figure of 11 %, as the
review expected.

4.2 Model against ngspice
-------------------------

The hand model's static trip agrees with the ngspice DC sweep within 10 mV
at all nine PVT points on both sensors, and the sizing tests hold it to
50 mV at tt 27 C together with Vref at 0.4 V, 0.7 V and 1.0 V. The delay is the weak part: on the
discharge sensor the model still expects a trip where the transient never
gives one. The energy at tt 27 C is 0.73 % in the model and 1.11 % in the
ngspice transient for the charge sensor, and 9.1 % and 6.8 % for the
discharge sensor.

5 Next attempts
===============

The second attempt at the trip rows should change the structure rather
than the sizes: a divider that sees a fixed fraction of the line through a
stack of identical diode-connected devices would move the temperature-flat
crossing from about 0.66 V to 1.0 V, and the discharge sensor needs a
pull-down gate for its shifter that loses its charge with the line. The
trimmed sensor of the third release is the fallback.
