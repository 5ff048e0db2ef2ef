# ============================================================================
# sizing/tests/test_picks.py   worst margins and shortlists of the search
# ============================================================================

import pytest

from sizing import confirm, search


def report(statics, dynamics, edge="rising"):
    rows = lambda values: [{"tripped": value is not None, **({"trip_v": value} if value is not None else {})}
                           for value in values]
    return {"edge": edge, "static": rows(statics), "dynamic": rows(dynamics)}


def test_real_margin_takes_the_worst_in_both_orders():
    assert confirm.real_margin(report([1.0, 1.08], [0.95])) == pytest.approx(0.02)
    assert confirm.real_margin(report([1.08, 1.0], [0.95])) == pytest.approx(0.02)
    assert confirm.real_margin(report([1.0], [0.95, 1.095])) == pytest.approx(0.005)
    assert confirm.real_margin(report([1.0], [1.095, 0.95])) == pytest.approx(0.005)


def test_real_margin_just_past_the_window():
    assert confirm.real_margin(report([0.90], [1.10])) == pytest.approx(0.0)
    assert confirm.real_margin(report([0.8999], [1.0])) < 0
    assert confirm.real_margin(report([0.4], [0.5001], "falling")) < 0


def test_a_run_without_a_trip_is_a_full_window_out():
    assert confirm.real_margin(report([1.0], [None])) == pytest.approx(-0.2)
    assert confirm.real_margin(report([None], [1.0])) == pytest.approx(-0.2)
    assert confirm.real_margin(report([None], [None])) <= -0.2


def test_shortlist_is_best_first_and_distinct_in_both_orders():
    found = [(0.01, 3, "a"), (0.05, 1, "b"), (0.05, 2, "b"), (-1.0, 0, "c")]
    assert [core for _, _, core in search.shortlist(found, 2)] == ["b", "a"]
    assert [core for _, _, core in search.shortlist(list(reversed(found)), 2)] == ["b", "a"]
    assert search.shortlist(found, 9)[-1][2] == "c"
