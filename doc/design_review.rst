=====================================
pitchbank design review findings
=====================================

The first release of the capacitor-bank tile was reviewed against its plan
before any block was drawn. This table keeps every finding of that review
with the case that shows it, the fix, and the test or sign-off run that
covers it. A part that is not built yet names the step of the order of work
(pitchbank architecture, section 7) that brings its cover, and its open row
stays in signoff/pending until then.

1 Findings of the first review
==============================

The findings below are those of "Design review of the first release",
section 1, in its order of severity. Each fix is part of the plan, and no
limit of the specification was eased for any of them.

.. list-table::
   :header-rows: 1
   :widths: 5 20 30 8 22 25

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Hold budget taken from 60 pF
     - With every switch off only CapA (18 pF at cap bcs) holds VBANK, so
       the budget is 18 nA. A 60 nA budget admits about 20 um of off NMOS,
       which droops 34 mV in 10 us.
     - serious
     - 18 nA on CapA at ff, cap bcs and 85 C, with the charge PMOS inflow
       counted
     - Sizing: the table of each off device's current into VBANK at ff
       and 85 C, summed against 18 nA (make sizing, "pitchbank sensor and switch sizing",
       section 6). Not built: the hold bench at ff and 85 C with SW1 and SW2 off
       (step 5).
   * - R2
     - droop_mv could print negative
     - The charge PMOS pushes about 1.8 nA/um into VBANK at ff and 85 C.
       Once the outflow is trimmed below that, V(0) - V(10 us) is negative
       and a negative figure would meet the maximum.
     - serious
     - droop_mv is the fall below the start and never negative, rise_mv is
       printed beside it
     - Not built. Step 5: hold bench with a narrowed discharge gate
       (positive droop, passes) and a case of 10.5 mV fall (fails).
   * - R3
     - A single skewed inverter cannot shift the discharge output
     - A VDD inverter that reads 0.30 V as high at ss and -40 C takes
       250 ns to switch, and at ff and 85 C its NMOS leakage holds
       DsChFin at 0.48 V.
     - serious
     - Both sensor inverters stay on DsChSL, and a Wilson-type current
       mirror carries true and complement into VDD
     - Closed by the structure of sizing attempt 2: the threshold core and
       both of its inverters run on VDD, so DsChFin is a full VDD signal and
       no level shifter is left. Sign-off: discharge_trip on the extracted
       sensor_fall at every corner and temperature, 0.351 to 0.441 V
       ("pitchbank threshold sensors", section 4).
   * - R4
     - Sizing aimed at the static trip
     - Two 1 um2 inverters cross 8 to 11 ns late at 2.7 mV/ns, about
       60 mV of trip shift, and far later on a 0.4 V line.
     - serious
     - The hand model adds sensor delay times the bench slew, and each
       size is confirmed by a transient at that slew
     - Sizing: the hand model integrates the core's inner node against
       the input slew and is held to ngspice ramps at tt 27 C by the sizing
       tests at 4.4 and 13 mV/ns. The slow-ramp sweep of the extracted
       sensor_fall against its bench trip at ss -40 C, tt 27 C and ff 85 C
       gives 20 to 22 mV of shift with 60 pF and 44 to 47 mV with 20 pF,
       inside the half-window budget of R20. The extracted charge sensor
       gives 47 to 51 mV with 60 pF and 92 to 97 mV with 20 pF
       ("pitchbank threshold sensors", section 5).
   * - R5
     - False ChFin when ChSen opens onto a part-charged bank
     - Bank at 0.85 V, line reset: coupling lifts Vref to 0.81 V and ChFin
       rises to 0.86 V for 7.7 ns.
     - serious
     - Vref clamp held by ChSLRes whatever ChSen does, released after the
       line settles
     - Closed by the structure of sizing attempt 2: the tap is clamped and
       the line reset while the gate is closed, so the gate opens onto a
       divider that holds no charge. Sign-off: charge_trip from 0.85 V as
       well as 0.4 V on the extracted sensor_rise at every corner, 1.003 to
       1.022 V ("pitchbank threshold sensors", section 4).
   * - R6
     - A stale bank hangs the discharge handshake
     - A bank below 0.40 V gives DsChSL at 0.38 V, DsChFin stays high and
       never gives its acknowledging fall.
     - serious
     - DsChSLSet pulls DsChSL to VDD while DsChSen is low, so DsChFin falls
       and then rises at once on a stale bank
     - Sign-off: discharge_trip at vstart 0.35 V as well as 1.0 V on the
       extracted sensor_fall. The stale bank answers at 0.351 V at worst
       (ss -40 C), inside the window ("pitchbank threshold sensors",
       section 4).
   * - R7
     - PMOS switch gates driven from VDD
     - At VDD 1.08 V a 5.8 um charge PMOS leaks 117 nA into the bank at
       ff 85 C, and with VSRC before VDD, VOUT reaches 0.61 V in 1 us.
     - serious
     - Every PMOS switch gate is driven from VSRC, with a weak VDD-gated
       pull-up to VSRC
     - Sizing: the off-current table at VDD 1.08 V as well as 1.2 V.
       Not built: unpowered_hold row and the crossings study (step 5).
   * - R8
     - Sensor energy divided by the event's own bank energy
     - At ss with cap wcs and a 1.08 V trip the divisor is 33.2 pJ, so a
       0.95 pJ sensor (3.8 % of 25.2 pJ) prints 2.86 % and passes.
     - moderate
     - sensor_pct divides by the fixed 25.2 pJ, and bank_pj is held
       against 0.5 C (V_end^2 - V_start^2)
     - Sizing tests: 0.95 pJ fails the 3 % row and 0.60 pJ passes, and
       the event's own bank energy is never the divisor. The discharge
       bench prints sensor_pct over the fixed 25.2 pJ and bank_pj beside
       it. At tt 27 C the extracted sensor gave bank_pj = -24.80 pJ
       (signoff sim, 2026-12-22) against -24.96 pJ by hand from
       0.5 x 60 pF x (0.41^2 - 1.0^2), where 0.41 V is the bank about
       5 ns after its 0.433 V trip at 4.4 mV/ns.
   * - R9
     - nref_long could not be caught when first planned
     - The discharge row needs a bank that exists only at step 5, so a
       fault at step 2 would have no passing item to break.
     - moderate
     - Step-2 benches drive the sensor from a bench bank
     - The step-2 bench drives sensor_fall from a bench bank, and the
       discharge rows pass on it, so a fault has a passing item to break.
       The bench row itself cannot be relied on to catch nref_long,
       because a longer nRef also delays the core: where the 60 pF bench
       trips at 24 um, it trips at 0.441 to 0.460 V. The slow-ramp row discharge_trip_slow of finding T5
       catches it (0.541 to 0.624 V at 24 um, signoff sim of the patched
       and extracted sensor, 2026-12-23), and the fault entry nref_long
       in signoff/pitchbank.toml runs it in every sign-off.
   * - R10
     - mim_spacing as a spacing-parameter patch is a crash
     - The capgrid constructor refuses a spacing below Mim.b, so the build
       fails and no catch is counted.
     - moderate
     - The patch moves one drawn unit by 0.1 um and leaves the size check
       whole
     - Sign-off faults check: tests/faults/mim_spacing.patch moves the
       unit in column 1, row 1 of every grid 0.1 um toward its neighbour
       after the size checks, and drc reports MIM.b (min. MIM space 0.60 um)
       on the bank array ("pitchbank capacitor bank array", section 3).
   * - R11
     - Off-leakage figure was half the kit's, and long L was the planned
       cure
     - An off sg13_lv_nmos at ff, 85 C and 1.0 V drain leaks 3.05 nA/um at
       L 0.13 um and 22 nA/um at L 0.5 um. Two in series leak 0.74 nA/um.
     - serious
     - 18 nA shared by device, NMOS halves on VBANK at minimum L and
       stacked where needed, width in the PMOS halves
     - The figures were run again with sizing/probes/off_leakage.sp
       (make probes, section 5). The sizing keeps every NMOS half on VBANK
       at 0.13 um and stacked two high, and tables each device's current
       ("pitchbank sensor and switch sizing", section 6). The hold row comes with step 5.
   * - R12
     - Event times taken from ideal switches
     - With switches sized for 18 nA the discharge takes 122, 157 and 97 ns
       (tt, ss -40 C, ff 85 C), not 82 ns, and the charge 46, 62 and 34 ns.
     - serious
     - Per-corner event times, the energy budget held at the slowest event,
       divider and first inverter given W and L
     - Sizing: the hand model's energy at each corner's own event time,
       and the event times of the hold-sized switches ("pitchbank sensor
       and switch sizing", section 6). Sign-off: discharge_energy on the
       extracted sensor_fall over the whole event at every corner and
       temperature, at most 1.10 % at ff 85 C ("pitchbank threshold
       sensors", section 4). The charge energy row comes with step 4.
   * - R13
     - Hold droop sign, found again from the budget side
     - As R2.
     - serious
     - As R2
     - As R2.
   * - R14
     - Tile area and extraction time
     - 60,000 um2 closes only with at least 196 active units, and a 4 x 4
       grid of 2500 um2 units makes the ring alone cost about 95,000 um2.
       Magic takes 2 to 3 minutes per 256 MIM units.
     - moderate
     - Units of about 14 um in a 16 x 12 active grid, the tile listed once
       with its fault, the CI time budget
     - The bank array has 16 x 12 active units of 14.38 um in an 18 x 14
       grid, 57,850 um2 (212.42 x 272.34 um), 96.4 % of the 60,000 um2
       stretch figure for the tile ("pitchbank capacitor bank array",
       section 2). Magic extracted its 252 units in 0.46 s in the sign-off
       run of 2026-12-22, far below the 2 to 3 minutes per 256 units that
       the finding assumed, and the whole sign-off took 72 s with its three
       faults. The tile's area comes with step 5.
   * - R15
     - Rows 5 and 7 cannot both be met with lv devices
     - A discharge gate sized for 18 nA drops 23 to 31 % at 0.5 V into
       1.5 kOhm, and one that drops 5 % droops 73 mV in the hold row.
     - moderate
     - Row 5 is binding and sized first, row 7 is stretch and printed unmet
       with its best figure
     - Sizing: the drop at 0.5 V that the hold-sized discharge gate gives
       at tt, ss and ff ("pitchbank sensor and switch sizing", section 6). Not built: the dsw bench
       (step 5).

2 Cases of the second review
============================

The cases below came from a second reading of the plan and the
specification. None of the blocks that they concern is drawn yet, so no
block could be simulated. Each case was worked through against the plan,
case 4 was also checked with a device run, and each one holds for the plan
as written. The rule that each case adds is part of the description of its
part from now on, and it is written into the reason of that part's row in
signoff/pending, because the locked pending list takes no new rows.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - Case
     - Failing case
     - What was run or worked
     - Rule for the part, and where it is listed
   * - C1
     - With a dead DsChSL both sensor inverters give about 0 V, neither
       input of the level shifter conducts, and DsChFin is held by nothing.
       A bank at 0 V, or a power-up with a dead line, leaves DsChFin low
       and the controller waits with the discharge switch on.
     - Worked from pitchbank architecture, section 2.3: the table promises
       DsChFin high on a dead line, but no device drives it there. The rows
       start at 1.0 V and 0.35 V, where the inverters still have a supply.
     - Closed by the structure of sizing attempt 2: a dead DsChSL turns
       nRef off and pRef on, so X and DsChFin are held high from VDD with no
       stored state. Sign-off, own rows dead_line_dschfin and
       dead_line_chfin: with both gates open onto an empty bank, steady and
       during a 1 us VDD ramp, DsChFin stays at 0.9998 of VDD or more and
       ChFin at 0.00014 of VDD or less from half VDD on, at every corner
       ("pitchbank threshold sensors", section 4).
   * - C2
     - Between the release of DsChSLSet and the rise of DsChSen only the
       line's own capacitance feeds the divider. At 5 uA from 100 fF the
       line falls 50 mV/ns and reaches 0.4 V in about 16 ns, so a slow
       controller reads a false end of discharge on a full bank.
     - Worked: 5 uA / 100 fF = 50 mV/ns. No limit on the gap is given, and
       a bench with a 1 ns gap passes every row.
     - DsChSen rises while DsChSLSet is still high, and DsChSLSet is
       released after it, so the interlock turns the set PMOS off. The
       bench, the datasheet and the controller use this order. The core
       input draws no current, so a preset line keeps its level. The idle
       pull-down of finding R16 would end that, so it is enabled only while
       DsChFin is high ("pitchbank sensor and switch sizing",
       section 8). ngspice with a gap of 200 ns in either
       order at ss -40 C, tt 27 C and ff 85 C: DsChFin stays below 8 mV
       ("pitchbank sensor and switch sizing", section 6). Listed under
       pitchbank:spec:discharge_trip*.
   * - C3
     - With SW1 and SW2 off the bank is CapA alone and slews about three
       times faster (about 20 mV/ns charging, 13 mV/ns discharging). A
       delay sized against the 60 pF slew then costs about 90 mV, and a
       corner that trips at 1.05 V with 60 pF trips at about 1.11 V.
     - Worked: 0.4 V / 1.5 kOhm into 60 pF is 4.4 mV/ns and into 20 pF is
       13 mV/ns. The benches use the full bank only.
     - The sizing search holds both windows at the 20 pF and 60 pF slews.
       Sign-off, own rows charge_trip_20pf, charge_energy_20pf,
       discharge_trip_20pf and discharge_energy_20pf: with CapA alone the
       trips are 1.047 to 1.068 V and 0.353 to 0.417 V on the extracted
       sensors ("pitchbank threshold sensors", section 4).
   * - C4
     - The hold budget leaves out SW1 and SW2. Charged from cold with SW1
       and SW2 off, CapA holds 1.0 V while CapB1 and CapB2 sit at 0 V, so
       both off NMOS halves leak into the empty capacitors. A hold bench
       that starts all three at 1.0 V never shows it.
     - Device run sizing/probes/off_leakage.sp (make probes) at ff and
       85 C: 3.05 nA/um for a 10 um finger, 1.77 nA/um for a 2 um finger
       and 1.55 nA/um for a 1 um finger. Two NMOS halves of 2 um in one
       finger each leak about 7 nA together, not the 12 nA of the case,
       which is still well over a third of the 18 nA budget.
     - The SW1 and SW2 NMOS halves are in the 18 nA budget, stacked where
       needed. The hold bench starts CapB1 and CapB2 at 0 V with VBANK at
       1.0 V. Listed under pitchbank:spec:hold_droop*. The sizing counts
       both NMOS halves with their far side at 0 V ("pitchbank sensor and switch sizing", section 6).

3 Findings of the second review round
====================================

The findings below are those of "Design review of the first release",
section 3, which reviewed the threshold core that replaced the
line-supplied sensors after sizing attempt 1. No limit was eased for any
of them.

.. list-table::
   :header-rows: 1
   :widths: 5 20 30 8 22 25

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - Both cores park at their peak current between events
     - After ChFin rises the tap floats at about 0.43 V and after DsChFin
       rises DsChSL floats at about 0.38 V, where the cores draw 2.69 uA
       and 2.48 uA at ff 85 C. A 1 us idle costs the charge sensor 3.6 pJ.
     - serious
     - The ChSL reset and tap clamp are on whenever the ChSen gate is
       closed, an idle pull-down holds DsChSL at VSS while both discharge
       controls are low, the benches close the gate 5 ns after the output
       rises and integrate energy over the whole event
     - Sign-off, own rows charge_idle and discharge_idle: the mean VDD
       current over 1 us with the gate closed after an event, at most
       14.8 nA and 10.3 nA at ff 85 C against 50 nA, and the energy rows
       integrated over the whole event up to the close
       ("pitchbank threshold sensors", section 4).
   * - R17
     - A short reset leaves the charge divider charged
     - From a finished event a 5 ns reset gave a next trip of 1.165 V at
       ss -40 C in the review's probe.
     - serious
     - A line reset several times stronger than the clamp and a minimum
       reset time from an ss -40 C run that starts from a divider charged
       at 1.05 V
     - Sizing: resets of 5 to 80 ns against a 500 ns reset at ss -40 C,
       minimum 5 ns, rounded up to 10 ns. Sign-off, own row
       charge_trip_second: the second event after the 10 ns reset trips
       within 0.1 mV of the first at every corner, 1.003 to 1.022 V
       ("pitchbank threshold sensors", section 4).
   * - R18
     - With VDD up before VSRC every PMOS switch is on
     - VSRC-supplied drivers hold every PMOS gate at 0 V, and DsChSLSet
       drives VDD into VBANK through the set PMOS and the DsChSen PMOS half.
     - serious
     - Every PMOS switch gate is driven from VHI, the higher of VSRC and
       VDD
     - Own row unpowered_vdd_first on the extracted tile, met at 6.96 to
       9.18 mV with the empty-bank clamp. VHI was dropped after finding T1
       ("pitchbank switch block", sections 3 and 5).
   * - R19
     - Low VDD pulls the charge trip below 0.90 V
     - At VDD 1.08 V the review's probe tripped at 0.899 V.
     - moderate
     - The sensors' supply is 1.2 V within 5 %, the search holds both
       windows at 1.14 V and 1.26 V and prefers a lower VDD coefficient,
       and 1.08 V is run and listed
     - Sizing: the search's VDD checks, and ngspice at 1.14 V, 1.26 V and
       1.08 V at the PVT points of the lowest and highest trip ("pitchbank sensor and switch
       sizing", section 6). Not built: the crossing study (step 6).
   * - R20
     - The 30 mV delay allowance does not hold at ss -40 C
     - The probe's static charge trip at ss -40 C was 0.977 V and its
       dynamic trips 1.012 V and 1.045 V at 6.7 and 20 mV/ns.
     - moderate
     - The half window sums the static reach, the delay shift at 20 pF and
       3 sigma, each reported on each side
     - Sizing: the search holds the sum within 100 mV on both sides, the
       report gives each term from the hand model and from ngspice, and the
       sizing tests fail a sum just over 100 mV.

4 Findings of the third review
=============================

The findings below are those of "Design review of the first release",
section 4, which reviewed the switch block and the tile after both sensors
were signed off, together with a second simulation of the sensor rows.
No limit was eased for any of them.

.. list-table::
   :header-rows: 1
   :widths: 5 20 30 8 22 25

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - A cross-coupled VHI selector collapses in normal operation
     - With VSRC and VDD equal, VHI fell to 0.714 V after 12 discharge
       events at tt 27 C, and the off charge PMOS then passed 47.7 uA.
     - serious
     - No selector. Every PMOS gate is driven by an inverter on VSRC, and
       the DsChSen gate is NMOS only.
     - Sign-off on the extracted tile: hold_droop_train (4.34 mV after ten
       events), unpowered_hold (1.14 mV) and unpowered_fast_edge
       (1.11 mV). The bank-range PMOS halves are driven
       from VDD rather than VSRC, because the sizing study found 342.3 nA
       out of VBANK with VSRC at 1.0 V under the all-VSRC drive ("pitchbank
       switch block", section 3). unpowered_vdd_first missed at 12.06 mV
       until the empty-bank clamp was added, and is met at 9.18 mV
       ("pitchbank switch block", sections 3 and 5).
   * - T2
     - SW1 and SW2 sized for leakage alone leave CapB1 and CapB2 behind
       VBANK
     - At ss -40 C the bank settled at 0.514 V after a discharge that
       tripped at 0.40 V.
     - serious
     - SW1 and SW2 sized for on-resistance near 0.4 V at ss -40 C
     - Sizing: SW1 and SW2 NMOS halves of 10 um in five fingers, stacked
       ("pitchbank sensor and switch sizing", section 5.3). Sign-off:
       discharge_settled on the tile, 0.351 to 0.496 V, worst at ss -40 C.
   * - T3
     - Decoupling on the PMOS gate supply fails the unpowered row
     - With 8 pF on VHI, VBANK peaked at 47.8 mV on a 1 ns VSRC edge.
     - serious
     - No decoupling on any gate supply, bank-range PMOS wells on VDD
     - Sign-off on the tile: unpowered_hold (1.14 mV at ff 85 C) and the
       printed 10 ns edge of unpowered_fast_edge (1.11 mV). No gate supply is
       decoupled, and the discharge PMOS gate stays at 0 V while VDD is
       absent, so it no longer follows a VSRC edge.
   * - T4
     - The energy rows cannot be measured on the extracted tile
     - The tile has one VDD pin and the sense-line current is an internal
       net.
     - moderate
     - Energy rows on benches that compose the extracted switch block,
       cap grid and sensor with probes between them
     - Sign-off: charge_energy and discharge_energy on benches that
       compose the extracted switch block, bank grid and sensor, with a
       zero-volt probe on the sense line and a supply of the sensor's own
       (benches/bank.inc), run beside the same event on the tile, whose
       own VDD energy is the row tile_charge_energy or
       tile_discharge_energy ("pitchbank tile cbank", section 6).
   * - T5
     - The 60 pF bench row cannot see a drifted static trip
     - With nRef at 24 um the slow-ramp discharge trip is 0.575 V at
       tt 27 C, while the bench trip stays at 0.455 V.
     - serious
     - Slow-ramp rows for both sensors, held to the same windows
     - Sign-off: discharge_trip_slow and charge_trip_slow at the nine PVT
       points, and discharge_trip_slow_supply and charge_trip_slow_supply
       at VDD 1.14 V and 1.26 V at -40 C and 85 C on every process corner.
       The fault nref_long (24 um) fails discharge_trip_slow.

5 Runs behind the figures
=========================

The runs named above are listed below with the figures they gave.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Run
     - Figures
   * - make probes (ngspice 45, cornerMOSlv.lib mos_ff, 85 C, 1.0 V on
       the drain, gate and source at 0 V), 2026-12-22
     - Off sg13_lv_nmos drain current per um of width: 1.55 (1 um
       finger), 1.77 (2 um finger), 3.05 (10 um finger), 22.3 at L 0.5 um
       (10 um finger), 0.74 for two 10 um fingers in series. The per-um
       figure grows with finger width, so the budget of each switch must be
       taken at its own finger width.

6 Findings after sign-off
=========================

The finding below was raised against the signed-off tile and fixed in it.

.. list-table::
   :header-rows: 1
   :widths: 5 20 30 8 22 25

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The set edge lifts X of sensor_fall past 1.6 V
     - A 1.0/0.13 um set PMOS lifted X to 2.10 V at tt 27 C.
     - serious
     - Set PMOS of 0.3/1.0 um
     - Sign-off: fall_core_peak, at most 1.31 V.
