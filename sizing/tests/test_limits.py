# ============================================================================
# sizing/tests/test_limits.py  limits, the energy figure and the picks
# ============================================================================

import pytest

from sizing import limits


# ------------------------------------------------------------ energy (R8) --
def test_energy_over_the_fixed_bank_energy():
    # 0.95 pJ at a 1.08 V trip is 3.77 % of 25.2 pJ: over the 3 % row
    assert limits.sensor_pct(0.95) == pytest.approx(3.77, abs=0.01)
    assert not limits.energy_met("rising", 0.95)
    # 0.60 pJ at a 0.92 V trip is 2.38 %: under it
    assert limits.energy_met("rising", 0.60)


def test_energy_is_never_divided_by_the_event_bank_energy():
    # the event's own bank energy at a 1.08 V trip and cap wcs is 33.2 pJ,
    # which would print 2.86 % and pass
    assert 100 * 0.95 / 33.2 < 3.0
    assert limits.sensor_pct(0.95) > 3.0


def test_energy_just_past_each_limit():
    assert limits.energy_met("rising", 0.756)
    assert not limits.energy_met("rising", 0.7561)
    assert limits.energy_met("falling", 1.26)
    assert not limits.energy_met("falling", 1.2601)


# ---------------------------------------------------------------- windows --
def test_trip_window_edges():
    assert limits.worst_margin("rising", [0.90, 1.10]) == pytest.approx(0.0)
    assert limits.worst_margin("rising", [0.8999]) < 0
    assert limits.worst_margin("rising", [1.1001]) < 0
    assert limits.worst_margin("falling", [0.30, 0.50]) == pytest.approx(0.0)
    assert limits.worst_margin("falling", [0.2999]) < 0
    assert limits.worst_margin("falling", [0.5001]) < 0


def test_worst_margin_in_both_orders():
    assert limits.worst_margin("rising", [1.0, 1.08]) == pytest.approx(0.02)
    assert limits.worst_margin("rising", [1.08, 1.0]) == pytest.approx(0.02)
    assert limits.worst_margin("falling", [0.33, 0.4]) == pytest.approx(0.03)
    assert limits.worst_margin("falling", [0.4, 0.33]) == pytest.approx(0.03)


def test_worst_margin_needs_a_trip():
    with pytest.raises(ValueError):
        limits.worst_margin("rising", [])


def test_sigma_just_past_the_limit():
    assert limits.sigma_met(0.020)
    assert not limits.sigma_met(0.0201)


# ------------------------------------------------------------------- hold --
def test_hold_budget_counts_outflow_alone():
    assert limits.hold_used([-8.0, 5.0, 1.0]) == pytest.approx(6.0)
    assert limits.hold_met([9.0, 9.0])
    assert not limits.hold_met([9.0, 9.001])
    assert not limits.hold_met([9.001, 9.0])


def test_an_inflow_does_not_net_an_outflow_past_the_budget():
    assert not limits.hold_met([-5.0, 18.001])
    assert not limits.hold_met([18.001, -5.0])
    assert limits.hold_met([-5.0, 18.0])


def test_hold_budget_needs_currents():
    with pytest.raises(ValueError):
        limits.hold_used([])


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "2.5", None, True])
def test_a_current_that_is_no_figure_fails(value):
    with pytest.raises(ValueError):
        limits.hold_used([1.0, value])


# ------------------------------------------------------------------- pick --
def test_best_picks_the_greatest_in_both_orders():
    assert limits.best([1, 3, 2], key=lambda value: value) == 3
    assert limits.best([3, 1, 2], key=lambda value: value) == 3
    assert limits.best([(0, "a"), (0, "b")], key=lambda one: one[0]) == (0, "a")


def test_best_needs_a_candidate():
    with pytest.raises(ValueError):
        limits.best([], key=lambda value: value)


# ------------------------------------------------------------ half window --
def test_half_window_sum_just_past_one_side():
    # high side: 40 mV of static reach, 45 mV of delay shift, 3 x 5 mV
    inside = limits.half_window("rising", [0.98, 1.04], [0.010, 0.045], 0.005)
    assert sum(inside["high"].values()) == pytest.approx(0.100)
    assert limits.half_window_met(inside)
    outside = limits.half_window("rising", [0.98, 1.04], [0.010, 0.0451], 0.005)
    assert not limits.half_window_met(outside)


def test_half_window_low_side_of_a_falling_trip():
    # a falling line trips late, so the delay pushes the trip down
    terms = limits.half_window("falling", [0.36, 0.41], [-0.030, -0.0451], 0.005)
    assert terms["low"]["delay_v"] == pytest.approx(0.0451)
    assert not limits.half_window_met(terms)
    assert limits.half_window_met(limits.half_window("falling", [0.36, 0.41], [-0.030, -0.045], 0.005))


def test_half_window_takes_the_extremes_in_both_orders():
    first = limits.half_window("rising", [0.97, 1.03], [0.02, 0.05], 0.0)
    second = limits.half_window("rising", [1.03, 0.97], [0.05, 0.02], 0.0)
    assert first == second
    assert first["high"]["static_v"] == pytest.approx(0.03)
    assert first["low"]["static_v"] == pytest.approx(0.03)


def test_half_window_needs_trips():
    with pytest.raises(ValueError):
        limits.half_window("rising", [], [0.01], 0.0)


def test_idle_current_just_past_its_limit():
    assert limits.idle_met(50.0)
    assert not limits.idle_met(50.01)
