# ============================================================================
# sizing/tests/test_core.py    core hand model against ngspice
# ============================================================================

import copy
import math

import numpy
import pytest

from sizing import core, limits, netlist, search, spice
from sizing.core import Point, Verdict

# A factor of 2 in nRef's current moves the core threshold by about 50 mV,
# and a swapped edge gives no crossing at all.
THRESHOLD_TOLERANCE_V = 0.015
LINE_TOLERANCE_V = 0.020
SHIFT_TOLERANCE = 0.35


def header(title):
    return [title, ".lib cornerMOSlv.lib mos_tt", ".lib cornerCAP.lib cap_typ", ".temp 27"]


def dc_threshold(document, folder):
    lines = header("core DC sweep") + [netlist.core_only(document), "Vdd vdd 0 1.2", "Vin in 0 0.4",
                                       "Xcore in out vdd 0 core", ".control", "set num_threads=1",
                                       "dc Vin 0.1 0.9 0.5m", "meas dc vth find v(in) when v(out)=0.6 cross=1",
                                       "echo vth_v = $&vth", ".endc", ".end", ""]
    return spice.figures(spice.run("\n".join(lines), folder), ["vth_v"])["vth_v"]


def ramp_trip(document, start, stop, seconds, folder, divider=None):
    """Line at the first output edge of a linear ramp."""
    lines = header("core ramp") + [netlist.core_only(document), "Vdd vdd 0 1.2",
                                   f"Vline line 0 PWL(0 {start} {seconds:.6g} {stop})", "Cout out 0 5f"]
    if divider:
        lines += netlist.unit_caps("T", "tap", "line", divider.top, divider.unit_w, divider.unit_l)
        lines += netlist.unit_caps("B", "tap", "0", divider.bottom, divider.unit_w, divider.unit_l)
        lines += ["Xcore tap out vdd 0 core", ".ic v(tap)=0"]
    else:
        lines += ["Xcore line out vdd 0 core"]
    lines += [".control", "set num_threads=1", f"tran 0.05n {seconds:.6g}",
              "meas tran edge when v(out)=0.6 cross=1", "meas tran trip find v(line) at=edge",
              "echo trip_v = $&trip", ".endc", ".end", ""]
    return spice.figures(spice.run("\n".join(lines), folder), ["trip_v"])["trip_v"]


# -------------------------------------------------------------- threshold --
def test_core_threshold_against_ngspice_at_tt_27(falling, table_set, tmp_path):
    found = core.threshold(netlist.core_of(falling), *table_set[("tt", 27)])
    assert found is not None
    measured = dc_threshold(falling, tmp_path / "dc")
    assert abs(found.vth - measured) < THRESHOLD_TOLERANCE_V, (found.vth, measured)


def test_charge_line_trip_against_ngspice_at_tt_27(rising, table_set, tmp_path):
    chosen, divider = netlist.core_of(rising), netlist.divider_of(rising)
    nmos, pmos = table_set[("tt", 27)]
    hand = core.line_of_tap(chosen, divider, nmos, pmos, "tt", core.threshold(chosen, nmos, pmos).vth)
    # a slow ramp of 0.5 mV/ns leaves a delay shift of a few millivolts
    measured = ramp_trip(rising, 0.0, 1.2, 2.4e-6, tmp_path / "ramp", divider)
    assert abs(hand - measured) < LINE_TOLERANCE_V, (hand, measured)


def test_a_swapped_core_has_no_crossing(falling, table_set):
    chosen = netlist.core_of(falling)
    curve = core.x_node(chosen.pref, chosen.nref, *table_set[("tt", 27)], core.VIN_GRID)
    assert core.crossing(curve, 0.6) is not None
    # X rising with the input is the swapped edge
    assert core.crossing(curve[::-1], 0.6) is None


# ------------------------------------------------------------------ delay --
@pytest.mark.parametrize("rate_mv_ns", [4.4, 13.0])
def test_discharge_delay_against_an_ngspice_ramp(falling, table_set, tmp_path, rate_mv_ns):
    chosen = netlist.core_of(falling)
    nmos, pmos = table_set[("tt", 27)]
    found = core.threshold(chosen, nmos, pmos)
    rate = rate_mv_ns * 1e6
    hand_shift = rate * core.core_delay(chosen, nmos, pmos, found, -rate, "falling")
    trip = ramp_trip(falling, 0.7, 0.1, 0.6 / rate, tmp_path / f"ramp_{rate_mv_ns:g}")
    measured_shift = dc_threshold(falling, tmp_path / "dc") - trip
    assert hand_shift > 0 and measured_shift > 0
    assert abs(hand_shift - measured_shift) < SHIFT_TOLERANCE * measured_shift, (hand_shift, measured_shift)


# ------------------------------------------------- current and capacitance --
def test_supply_current_against_ngspice(falling, table_set, tmp_path):
    chosen = netlist.core_of(falling)
    nmos, pmos = table_set[("tt", 27)]
    for vin in (0.3, 0.5):
        hand = float(core.supply_current(chosen, nmos, pmos, vin))
        lines = header("core supply current") + [netlist.core_only(falling), "Vdd vdd 0 1.2", f"Vin in 0 {vin}",
                                                 "Xcore in out vdd 0 core", ".control", "set num_threads=1", "op",
                                                 "let current = -i(Vdd)", "echo current_a = $&current",
                                                 ".endc", ".end", ""]
        measured = spice.figures(spice.run("\n".join(lines), tmp_path / f"op_{vin}"), ["current_a"])["current_a"]
        assert abs(hand - measured) < 0.3 * measured, (vin, hand, measured)


def input_capacitance_case(document, table_set, vin, folder):
    chosen = netlist.core_of(document)
    hand = float(core.input_capacitance(chosen, *table_set[("tt", 27)], vin))
    lines = header("core input capacitance") + [netlist.core_only(document), "Vdd vdd 0 1.2",
                                                f"Vin in 0 dc {vin} ac 1", "Xcore in out vdd 0 core",
                                                ".control", "set num_threads=1", "ac lin 1 1meg 1meg",
                                                "let c = imag(-i(Vin)) / (2 * 3.14159265 * 1e6)",
                                                "echo capacitance_f = $&c", ".endc", ".end", ""]
    measured = spice.figures(spice.run("\n".join(lines), folder), ["capacitance_f"])["capacitance_f"]
    return hand, measured


@pytest.mark.parametrize("vin", [0.2, 0.3])
def test_input_capacitance_against_ngspice(falling, table_set, tmp_path, vin):
    # below the threshold X sits near VDD, so no Miller gain is seen
    hand, measured = input_capacitance_case(falling, table_set, vin, tmp_path / "ac")
    assert abs(hand - measured) < 0.25 * measured, (vin, hand, measured)


# --------------------------------------------------------------- set edge --
# The set PMOS is not tabulated, so its current is that of a pRef finger of
# the same width, scaled by the length ratio as for a long channel. 7 fF
# stands for the bench's 5 fF and the drains of the set and idle devices.
SET_RISE_TOLERANCE = 0.3
LINE_EXTRA_F = 7e-15


def hand_set_rise(document, nmos, pmos, vdd=1.2):
    chosen = netlist.core_of(document)
    width, length = netlist.finger_of(document["control"]["set"])
    line = numpy.linspace(0.1 * vdd, 0.9 * vdd, 200)
    capacitance = core.input_capacitance(chosen, nmos, pmos, line) + LINE_EXTRA_F
    finger_width, finger_length = chosen.pref.width, chosen.pref.length
    current = pmos.id(finger_width, finger_length, vdd, vdd - line) * (width / finger_width) * (finger_length / length)
    return float(numpy.trapezoid(capacitance / current, line))


def set_edge(document, folder):
    lines = header("set edge") + [netlist.sensor(document), "Vdd vdd 0 1.2",
                                  "Vset set 0 PWL(0 0 10n 0 10.05n 1.2)",
                                  "Xsensor line set 0 fin vdd 0 sensor_fall", "Cline line 0 5f", ".ic v(line)=0",
                                  ".control", "set num_threads=1", "tran 0.01n 40n",
                                  "meas tran low when v(line)=0.12 rise=1", "meas tran high when v(line)=1.08 rise=1",
                                  "meas tran peak max v(xsensor.x) from=5n to=40n", "let rise = high - low",
                                  "echo rise_s = $&rise", "echo peak_v = $&peak", ".endc", ".end", ""]
    return spice.figures(spice.run("\n".join(lines), folder), ["rise_s", "peak_v"])


def test_set_edge_against_a_hand_estimate(falling, table_set, tmp_path):
    hand = hand_set_rise(falling, *table_set[("tt", 27)])
    measured = set_edge(falling, tmp_path / "set")
    assert abs(hand - measured["rise_s"]) < SET_RISE_TOLERANCE * measured["rise_s"], (hand, measured)
    assert measured["peak_v"] < 1.6, measured


# Listed miss: at 0.8 V nRef is in triode with X near 0 V, and the tables
# give gate capacitance at 0.6 V of drain only, so the model reads about
# 30 % low. The charge mapping stops at the trip (tap near 0.42 V); the set
# energy of the discharge sensor, which charges the gate to VDD, reads low
# by the same share.
@pytest.mark.xfail(strict=True, reason="gate capacitance in triode is not tabulated")
def test_input_capacitance_in_triode_against_ngspice(falling, table_set, tmp_path):
    hand, measured = input_capacitance_case(falling, table_set, 0.8, tmp_path / "ac")
    assert abs(hand - measured) < 0.25 * measured, (hand, measured)


# ------------------------------------------------------------ nref_long --
def lengthened(document, table_set):
    """nRef lengthened, one tabulated length at a time, until the hand
    model's discharge threshold at tt 27 C passes 0.50 V."""
    chosen = netlist.core_of(document)
    for length in netlist.NREF_LONG_LENGTHS:
        moved = core.Core(pref=chosen.pref, nref=core.Mos(chosen.nref.width, length, chosen.nref.fingers),
                          n1=chosen.n1, p1=chosen.p1)
        found = core.threshold(moved, *table_set[("tt", 27)])
        if found and found.vth > 0.50:
            changed = copy.deepcopy(document)
            changed["core"]["nref"]["l_um"] = length
            return found.vth, changed
    raise AssertionError("no nRef length moves the discharge trip past 0.50 V")


def test_nref_long_moves_the_discharge_trip_past_0p5(falling, table_set, tmp_path):
    before = core.threshold(netlist.core_of(falling), *table_set[("tt", 27)]).vth
    hand, changed = lengthened(falling, table_set)
    assert before < 0.50 < hand
    assert dc_threshold(changed, tmp_path / "dc") > 0.50


# ------------------------------------------------------------ the design --
def test_committed_design_meets_both_windows_in_the_model(falling, rising, table_set, pelgrom):
    chosen = netlist.core_of(falling)
    assert chosen == netlist.core_of(rising)
    for edge, divider in (("falling", None), ("rising", netlist.divider_of(rising))):
        verdict = core.evaluate(chosen, edge, table_set, divider, pelgrom)
        assert verdict.budget_margin() >= 0 and verdict.supply_margin() >= 0, edge
        assert limits.sigma_met(verdict.sigma_v) and limits.energy_met(edge, verdict.energy_pj), edge


# ------------------------------------------------------------ worst picks --
def verdict(edge, trips, sigma=0.0, supplies=None):
    points = []
    for index, trip in enumerate(trips):
        point = Point("tt", index, 0.4, trip, dynamic={60.0: trip, 20.0: trip})
        point.supplies = {1.14: trip, 1.26: trip} if supplies is None else {1.14: supplies[index], 1.26: trip}
        points.append(point)
    return Verdict(edge, points, sigma, 0.1)


def test_margins_take_the_worst_in_both_orders():
    assert verdict("rising", [0.95, 1.08]).margin() == pytest.approx(0.02)
    assert verdict("rising", [1.08, 0.95]).margin() == pytest.approx(0.02)
    assert verdict("falling", [0.33, 0.45]).budget_margin() == pytest.approx(0.03)
    assert verdict("falling", [0.45, 0.33]).budget_margin() == pytest.approx(0.03)


def test_budget_margin_counts_three_sigma_just_past_the_edge():
    assert verdict("rising", [0.93], sigma=0.01).budget_margin() == pytest.approx(0.0)
    assert verdict("rising", [0.93], sigma=0.0101).budget_margin() < 0
    assert verdict("falling", [0.47], sigma=0.0101).budget_margin() < 0


def test_supply_margin_finds_a_supply_trip_outside():
    assert verdict("rising", [1.0, 1.0], supplies=[1.0, 1.1001]).supply_margin() < 0
    assert verdict("rising", [1.0, 1.0], supplies=[1.1001, 1.0]).supply_margin() < 0
    assert verdict("rising", [1.0, 1.0], supplies=[1.05, 0.95]).supply_margin() == pytest.approx(0.05)


def candidate(charge_trips, discharge_trips, sigma=0.0):
    return search.Candidate(None, None, verdict("falling", discharge_trips, sigma), verdict("rising", charge_trips, sigma))


def test_a_candidate_inside_beats_one_outside_in_both_orders(monkeypatch):
    monkeypatch.setattr(search, "vdd_coefficient", lambda one: 0.0)
    inside = candidate([0.95, 1.05], [0.35, 0.45])
    outside = candidate([0.95, 1.1001], [0.4, 0.4])
    assert inside.score() > outside.score()
    assert limits.best([outside, inside], key=lambda one: one.score()) is inside
    assert limits.best([inside, outside], key=lambda one: one.score()) is inside


def test_the_least_margin_is_the_tighter_sensor(monkeypatch):
    monkeypatch.setattr(search, "vdd_coefficient", lambda one: 0.0)
    assert candidate([1.0], [0.45]).least_margin() == pytest.approx(0.05)
    assert candidate([1.09], [0.4]).least_margin() == pytest.approx(0.01)


def test_a_delay_that_never_crosses_is_infinite(falling, table_set):
    chosen = netlist.core_of(falling)
    nmos, pmos = table_set[("tt", 27)]
    found = core.threshold(chosen, nmos, pmos)
    # a threshold far from the true one leaves X on its side of vm
    far = core.Crossing(found.vth + 0.3, found.gain, found.vm)
    assert math.isinf(core.core_delay(chosen, nmos, pmos, far, -4.4e6, "falling", span=0.05))
