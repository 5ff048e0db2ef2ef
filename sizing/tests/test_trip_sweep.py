# ============================================================================
# sizing/tests/test_trip_sweep.py  inputs of the trip sweep study
# ============================================================================

import pytest

from sizing import trip_sweep


def test_a_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(trip_sweep.SweepError, match="signoff extract"):
        trip_sweep.extracted("falling", tmp_path)


def test_a_netlist_without_the_sensor_fails(tmp_path):
    (tmp_path / "sensor_rise.spice").write_text(".subckt other a b\n.ends other\n")
    with pytest.raises(trip_sweep.SweepError, match="no subcircuit sensor_rise"):
        trip_sweep.extracted("rising", tmp_path)


def test_the_bench_deck_takes_the_bank_and_the_corner():
    deck = trip_sweep.bench_deck("falling", ".subckt sensor_fall a\n.ends sensor_fall", "ss", -40, "20p")
    assert ".param bank = 20p" in deck and ".param bank   = 60p" not in deck
    assert ".lib cornerMOSlv.lib mos_ss" in deck and ".lib cornerCAP.lib cap_wcs" in deck and ".temp -40" in deck


def test_the_report_gives_both_differences():
    rows = [{"corner": "tt", "temp": 27, "ramp": 0.450, "60p": 0.430, "20p": 0.405}]
    text = trip_sweep.table("falling", rows)
    assert "-20.0" in text and "-45.0" in text
