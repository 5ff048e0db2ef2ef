========================================
pitchbank threshold sensors
========================================

The discharge sensor sensor_fall tells the controller that the bank has
fallen to 0.4 V. Its threshold core (pRef, two 0.3/0.4 um PMOS in series
from VDD, and nRef, one 1.0/4.0 um NMOS to VSS, both gated by DsChSL)
drives two inverters on VDD, so DsChFin is a full VDD signal that is high
while DsChSL is below the threshold or dead. The sizes come from
sizing/sensor_falling.toml ("pitchbank sensor and switch sizing",
section 6), and ``pitchbank block sensor --edge falling --trip 0.4`` draws
the cell inside a substrate guard ring on VSS (20.3 x 5.79 um, 117.5 um2).

1 Ports
=======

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

2 Operation
===========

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

3 Figures after extraction
==========================

The rows below were measured by ``signoff run signoff/pitchbank.toml`` of
2026-12-22 on the extracted sensor_fall in benches/discharge.sp (a 60 pF
bench bank with the bench switches of sizing/switches.toml, tt, ss and ff
with their cap corners, -40 C, 27 C and 85 C, and 40 mismatch seeds).

.. list-table:: Discharge rows of the specification after extraction
   :header-rows: 1

   * - Row
     - Limit
     - Measured
     - Worst at
   * - discharge_trip, from 1.0 V and from a stale 0.35 V bank
     - 0.30 to 0.50 V
     - 0.351 to 0.441 V
     - ss -40 C, from 0.35 V (0.351 V)
   * - discharge_energy
     - 5 % of 25.2 pJ
     - 0.53 to 1.10 %
     - ff 85 C
   * - discharge_sigma, 40 seeds at tt
     - 20 mV
     - 2.7 mV
     - tt

4 Trip sweep
============

``make trip-sweep`` runs the extracted sensor on a 0.1 mV/ns falling ramp
of DsChSL (DsChSen high, DsChSLSet low) and in the discharge bench from a
full bank, at ss -40 C, tt 27 C and ff 85 C. The bench trips lie 20 to
22 mV below the slow-ramp trip with 60 pF and 44 to 47 mV below it with
20 pF, which is the delay shift that the half-window budget of the sizing
holds (finding R20). The table below is from the run of 2026-12-22.

.. include:: trip_sweep_falling.rst
