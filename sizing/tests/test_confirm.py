# ============================================================================
# sizing/tests/test_confirm.py the ngspice confirmation and its judging
# ============================================================================

import math

import numpy
import pytest

from sizing import confirm, design, limits, netlist, spice, toml


def charge_waves(fin):
    """A charge event on a 1 ns grid: the bank ramps 10 mV/ns from 0.4 V."""
    times = numpy.arange(0.0, 120.0, 1.0)
    return {"time": times * 1e-9, "bank": 0.4 + 0.01 * times, "fin": numpy.asarray(fin, float),
            "enable": numpy.zeros_like(times), "control": numpy.zeros_like(times),
            "supply": numpy.full_like(times, 1e-6), "sense": numpy.full_like(times, 1e-6),
            "into_bank": numpy.full_like(times, 1e-4)}


def plan(*windows):
    windows = windows or ((10.0, 110.0),)
    return confirm.ChargePlan(0.4, 60.0, tuple(begin for begin, _ in windows), (), windows, windows, 120.0)


# ------------------------------------------------------------------ misses --
def test_a_run_without_a_trip_is_a_miss():
    result = confirm.charge_result(charge_waves(numpy.zeros(120)), plan())[0]
    assert result == {"tripped": False}
    row = {"corner": "tt", "temp_c": 27, **result}
    assert confirm.window_margin("rising", [row]) == pytest.approx(-0.2)
    assert confirm.trip_findings("rising", row) == ["no trip"]


def test_an_output_high_before_the_gate_opens_is_a_miss():
    result = confirm.charge_result(charge_waves(numpy.full(120, 1.2)), plan())[0]
    assert not result["tripped"]


def test_a_trip_is_read_at_the_output_edge():
    fin = numpy.where(numpy.arange(120) >= 60, 1.2, 0.0)
    result = confirm.charge_result(charge_waves(fin), plan())[0]
    assert result["tripped"]
    assert result["trip_v"] == pytest.approx(0.4 + 0.01 * 59.5)
    assert result["delay_ns"] == pytest.approx(49.5)


def test_a_missed_event_does_not_take_the_next_event_trip():
    fin = numpy.where(numpy.arange(120) >= 70, 1.2, 0.0)
    first, second = confirm.charge_result(charge_waves(fin), plan((10.0, 50.0), (60.0, 110.0)))
    assert not first["tripped"]
    assert second["tripped"] and second["delay_ns"] == pytest.approx(9.5)


def test_a_discharge_without_acknowledgement_is_a_miss():
    waves = charge_waves(numpy.full(120, 1.2))
    found = confirm.discharge_result(waves, confirm.discharge_event(1.0, 60.0))
    assert found == {"tripped": False, "acknowledged": False}


def test_a_missing_figure_fails(tmp_path):
    (tmp_path / confirm.WAVES).write_text(" time bank\n 0 0.4\n 1e-9 0.5\n")
    with pytest.raises(spice.SpiceError):
        confirm.read_waves(tmp_path, ("bank", "fin"))
    with pytest.raises(spice.SpiceError):
        confirm.read_waves(tmp_path / "none", ("bank",))
    with pytest.raises(spice.SpiceError):
        spice.figures("trip_v = 0.9\n", ["trip_v", "energy_pj"])


def test_a_failed_run_is_a_miss_with_its_error(tmp_path, monkeypatch):
    def broken(deck, folder):
        raise spice.SpiceError("ngspice is not installed")
    monkeypatch.setattr(spice, "run", broken)
    job = confirm.Job(("x",), tmp_path / "run", "", lambda where, output: {"tripped": True, "trip_v": 1.0},
                      {"corner": "tt", "temp_c": 27})
    _, row = confirm.execute(job)
    assert not row["tripped"] and "not installed" in row["error"]
    assert confirm.window_margin("rising", [row]) < 0


# ----------------------------------------------------------------- margins --
def rows(trips, seconds=None):
    found = []
    for index, trip in enumerate(trips):
        row = {"tripped": trip is not None, **({"trip_v": trip} if trip is not None else {})}
        if seconds is not None:
            second = seconds[index]
            row.update({"tripped2": second is not None, **({"trip2_v": second} if second is not None else {})})
        found.append(row)
    return found


def test_worst_margin_in_both_orders():
    assert confirm.window_margin("rising", rows([1.0, 1.08, 0.95])) == pytest.approx(0.02)
    assert confirm.window_margin("rising", rows([0.95, 1.08, 1.0])) == pytest.approx(0.02)
    assert confirm.window_margin("rising", rows([1.0, 1.0], [1.0, 1.095])) == pytest.approx(0.005)
    assert confirm.window_margin("rising", rows([1.0, 1.0], [1.095, 1.0])) == pytest.approx(0.005)
    assert confirm.window_margin("rising", rows([1.0, 1.0], [1.0, None])) == pytest.approx(-0.2)


def test_just_past_each_window_edge():
    for edge, (low, high) in limits.WINDOWS.items():
        assert confirm.window_margin(edge, rows([low + 0.0001])) > 0
        assert confirm.window_margin(edge, rows([low - 0.0001])) < 0
        assert confirm.window_margin(edge, rows([high - 0.0001])) > 0
        assert confirm.window_margin(edge, rows([high + 0.0001])) < 0
        row = {"corner": "tt", "temp_c": 27, "tripped": True, "trip_v": high + 0.0001}
        assert confirm.trip_findings(edge, row)


def test_the_stale_bank_is_judged_by_the_window_alone():
    stale = {"stale": True, "tripped": True, "trip_v": 0.31, "answered": True, "energy_pj": 0.2, "sensor_pct": 0.8}
    assert confirm.window_margin("falling", rows([0.42]) + [stale]) == pytest.approx(0.08)
    assert confirm.transient_findings("falling", stale) == []
    assert confirm.transient_findings("falling", dict(stale, trip_v=0.29, answered=False))


def test_best_pick_in_both_orders():
    assert confirm.ranked(["a", "b", "c"], [0.01, 0.05, -0.2]) == [("b", 0.05), ("a", 0.01), ("c", -0.2)]
    assert confirm.ranked(["c", "b", "a"], [-0.2, 0.05, 0.01]) == [("b", 0.05), ("a", 0.01), ("c", -0.2)]
    assert confirm.ranked(["a", "b"], [0.03, 0.03]) == [("a", 0.03), ("b", 0.03)]


def test_real_margin_takes_static_and_transient_rows():
    section = {"edge": "falling", "static": rows([0.44]), "dynamic": rows([0.42, 0.49])}
    assert confirm.real_margin(section) == pytest.approx(0.01)
    with pytest.raises(KeyError):
        confirm.real_margin({"edge": "falling", "dynamic": rows([0.42])})


# ------------------------------------------------------- reset, sigma, VDD --
def test_minimum_reset_just_past_its_limit():
    reference = 1.0
    trips = [(5.0, 1.0051), (10.0, 1.0049), (20.0, 1.0), (40.0, 1.0), (80.0, 1.0)]
    assert confirm.minimum_reset(trips, reference) == 10.0
    trips[0] = (5.0, 1.0049)
    assert confirm.minimum_reset(trips, reference) == 5.0
    assert confirm.rounded_up(5.0) == 10.0 and confirm.rounded_up(20.0) == 20.0
    assert confirm.minimum_reset([(5.0, 1.0), (10.0, None)], reference) is None
    assert confirm.minimum_reset(trips, None) is None


def test_sigma_of_known_samples():
    mean, sigma = confirm.spread([0.40, 0.41, 0.42, 0.43])
    assert mean == pytest.approx(0.415)
    assert sigma == pytest.approx(math.sqrt(0.0005 / 3))
    with pytest.raises(ValueError):
        confirm.spread([0.40, None])


def test_supply_points_are_the_lowest_and_highest_trips():
    found = [{"corner": "tt", "temp_c": 27, "tripped": True, "trip_v": 0.98},
             {"corner": "ss", "temp_c": -40, "tripped": True, "trip_v": 0.97},
             {"corner": "ff", "temp_c": 85, "tripped": True, "trip_v": 1.01},
             {"corner": "ff", "temp_c": -40, "tripped": False}]
    assert confirm.supply_points(found) == (("ss", -40), ("ff", 85))


def test_report_rows_hold_plain_values():
    row = confirm.clean({"trip_v": numpy.float64(0.987654321), "tripped": numpy.bool_(True), "seed": numpy.int64(3)})
    assert row == {"trip_v": 0.98765, "tripped": True, "seed": 3}
    assert "np." not in toml.dumps({"rising": row}, "sizing/confirm.py")


# ----------------------------------------------------------------- ngspice --
def test_seeds_differ_and_repeat(falling, tmp_path):
    trips = []
    for index, seed in enumerate((1, 2, 1)):
        job = confirm.static_job("mismatch", falling, None, "tt", 27, tmp_path / str(index), seed)
        trips.append(confirm.execute(job)[1]["trip_v"])
    assert trips[0] != trips[1]
    assert trips[0] == trips[2]


def test_charge_event_trips_in_window_and_closes_after_5_ns(rising, tmp_path):
    switches = design.read_switches()
    job = confirm.transient_job("transients", rising, switches, "tt", 27, 20.0, 0.85, tmp_path, 10.0)
    _, row = confirm.execute(job)
    assert row["tripped"] and row["tripped2"], row
    assert confirm.window_margin("rising", [row]) >= 0
    assert row["hold_ns"] == pytest.approx(confirm.HOLD_NS, abs=0.05)
    assert 0 < row["sensor_pct"] <= limits.ENERGY_PCT["rising"]


def test_discharge_event_trips_in_window_through_the_nmos_sense_gate(falling, tmp_path):
    switches = design.read_switches()
    assert "p" not in switches["discharge_sense"]
    job = confirm.transient_job("transients", falling, switches, "ss", -40, 60.0, 1.0, tmp_path)
    _, row = confirm.execute(job)
    assert row["tripped"] and row["acknowledged"], row
    assert confirm.window_margin("falling", [row]) >= 0


# ------------------------------------------------------------ one netlist --
def devices(text):
    """(model, w, l, ng) of every MOS and cap_cmim line, as a sorted list."""
    found = []
    for line in text.splitlines():
        words = line.split()
        models = [word for word in words if word.startswith(("sg13_lv_", "cap_cmim"))]
        if not words or not words[0].upper().startswith("X") or not models:
            continue
        values = dict(word.lower().split("=", 1) for word in words if "=" in word)
        size = lambda key: round(float(values[key].rstrip("u")), 4)
        found.append((models[0], size("w"), size("l"), int(values.get("ng", "1"))))
    return sorted(found)


@pytest.mark.parametrize("edge", ["falling", "rising"])
def test_the_drawn_view_holds_the_sized_devices(edge):
    document = netlist.read_design(spice.ROOT / "sizing" / f"sensor_{edge}.toml")
    drawn = devices(netlist.drawn(document))
    assert drawn and drawn == devices(netlist.sensor(document))
