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


# ---------------------------------------------------------------- shifter --
def test_shifter_limits_just_past_each():
    assert limits.shifter_met([0.249], [1.001])
    assert not limits.shifter_met([0.25], [1.1])
    assert not limits.shifter_met([0.2], [1.0])


def test_shifter_judges_its_worst_in_both_orders():
    assert not limits.shifter_met([0.1, 0.26], [1.1, 1.2])
    assert not limits.shifter_met([0.26, 0.1], [1.2, 1.1])
    assert not limits.shifter_met([0.1, 0.2], [1.1, 0.99])
    assert not limits.shifter_met([0.2, 0.1], [0.99, 1.1])


def test_shifter_needs_figures():
    with pytest.raises(ValueError):
        limits.shifter_met([], [1.1])


# ------------------------------------------------------------------- hold --
def test_hold_budget_counts_inflow_and_outflow():
    assert limits.hold_used([-8.0, 5.0, 1.0]) == pytest.approx(14.0)
    assert limits.hold_met([-9.0, 9.0])
    assert not limits.hold_met([-9.0, 9.001])
    assert not limits.hold_met([9.001, -9.0])


def test_hold_budget_needs_currents():
    with pytest.raises(ValueError):
        limits.hold_used([])


# ------------------------------------------------------------------- pick --
def test_best_picks_the_greatest_in_both_orders():
    assert limits.best([1, 3, 2], key=lambda value: value) == 3
    assert limits.best([3, 1, 2], key=lambda value: value) == 3
    assert limits.best([(0, "a"), (0, "b")], key=lambda one: one[0]) == (0, "a")


def test_best_needs_a_candidate():
    with pytest.raises(ValueError):
        limits.best([], key=lambda value: value)
