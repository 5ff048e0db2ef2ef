# ============================================================================
# sizing/tests/test_sensors.py hand model against ngspice, and the shifter
# ============================================================================

import copy

import pytest

from sizing import confirm, limits, netlist, search, sensors, spice, tables
from sizing.model import Mos

# A factor of 2 in a current moves these trips by 60 mV or more, and a
# swapped edge gives no crossing at all.
TRIP_TOLERANCE_V = 0.05
VREF_TOLERANCE_V = 0.03


def spice_trip(document, corner, temp, folder):
    return spice.figures(spice.run(confirm.dc_deck(document, corner, temp), folder), ["trip_v"])["trip_v"]


def divider_deck(document, line):
    body = "\n".join(line for line in netlist.sensor(document).splitlines()
                     if line.split()[0] in (".subckt", ".ends") or line.startswith(("XPREF", "XNREF", "XNDIO")))
    return "\n".join(["divider", ".lib cornerMOSlv.lib mos_tt", ".temp 27", body, f"Vline line 0 {line}",
                      "Vdd vdd 0 1.2", "Xs line out vdd 0 sensor", ".control", "set num_threads=1", "op",
                      "let vref = v(xs.vref)", "echo vref_v = $&vref", ".endc", ".end", ""])


def test_static_trip_against_ngspice_at_tt_27(design, table_set, tmp_path):
    core, _ = netlist.core_of(design)
    found = sensors.static_trip(core, *table_set[("tt", 27)], design["edge"])
    assert found is not None
    measured = spice_trip(design, "tt", 27, tmp_path / "dc")
    assert abs(found[0] - measured) < TRIP_TOLERANCE_V, (found[0], measured)


def test_vref_against_ngspice_at_tt_27(design, table_set, tmp_path):
    core, _ = netlist.core_of(design)
    for line in (0.4, 0.7, 1.0):
        hand = float(sensors.vref(core, *table_set[("tt", 27)], line))
        output = spice.run(divider_deck(design, line), tmp_path / f"vref_{line}")
        measured = spice.figures(output, ["vref_v"])["vref_v"]
        assert abs(hand - measured) < VREF_TOLERANCE_V, (line, hand, measured)


def test_the_sense_of_the_file_is_the_model_sense(design, table_set):
    core, _ = netlist.core_of(design)
    sense = sensors.static_trip(core, *table_set[("tt", 27)], design["edge"])[1]
    expected = "vref_rises_through_switching_point" if sense > 0 else "vref_falls_through_switching_point"
    assert design["sense"] == expected


# ------------------------------------------------------------ nref_long --
def lengthened(document, table_set):
    """nRef lengthened, one table length at a time, until the hand model's
    discharge trip at tt 27 C passes 0.50 V."""
    core, _ = netlist.core_of(document)
    present = [(name, device) for name, device in (("nref", core.nref), ("diode", core.diode)) if device.fingers]
    for length in search.LENGTHS:
        if all(length <= device.length for _, device in present):
            continue
        parts = {name: Mos(device.width, max(length, device.length), device.fingers) for name, device in present}
        moved = core.replace(**parts)
        found = sensors.static_trip(moved, *table_set[("tt", 27)], "falling")
        if found and found[0] > 0.50:
            changed = copy.deepcopy(document)
            for name, device in parts.items():
                changed["devices"][name]["l_um"] = device.length
            return found[0], changed
    raise AssertionError("no nRef length moves the discharge trip past 0.50 V")


# Listed miss: on the sized discharge sensor a longer nRef first removes the
# single crossing (0.3 to 2.5 um) and then reverses its sense, so no length
# moves the trip past 0.50 V. The test stays for the resized sensor.
@pytest.mark.xfail(strict=True, reason="no nRef length moves the sized discharge trip past 0.50 V")
def test_nref_long_moves_the_discharge_trip_past_0p5(falling, table_set, tmp_path):
    core, _ = netlist.core_of(falling)
    before = sensors.static_trip(core, *table_set[("tt", 27)], "falling")[0]
    hand, changed = lengthened(falling, table_set)
    assert hand > 0.50 and hand > before
    assert spice_trip(changed, "tt", 27, tmp_path / "dc") > 0.50


# Listed miss: the sized discharge sensor trips at 0.54 V at tt 27 C before
# any fault, so nref_long has no passing trip to break yet. strict makes CI
# fail once the sensor is resized and this passes, so the mark is removed.
@pytest.mark.xfail(strict=True, reason="the sized discharge sensor already trips above 0.50 V at tt 27 C")
def test_sized_discharge_trip_is_inside_its_window_at_tt_27(falling, table_set):
    core, _ = netlist.core_of(falling)
    trip = sensors.static_trip(core, *table_set[("tt", 27)], "falling")[0]
    assert limits.worst_margin("falling", [trip]) >= 0


# ---------------------------------------------------------------- shifter --
def test_shifter_dc_sweep_at_ss_cold_and_ff_hot(falling, tmp_path):
    slow = confirm.shifter_dc(falling, "ss", -40, 0.30, tmp_path / "ss")
    fast = confirm.shifter_dc(falling, "ff", 85, 0.40, tmp_path / "ff")
    dead = confirm.shifter_dc(falling, "ff", 85, 0.0, tmp_path / "dead")
    assert limits.shifter_met([slow["point_v"], fast["point_v"]],
                              [slow["high_v"], fast["high_v"], dead["high_v"]]), (slow, fast, dead)


def test_shifter_model_against_ngspice_at_ss_cold(falling, table_set, tmp_path):
    _, shifter = netlist.core_of(falling)
    hand = shifter.switching_point(*table_set[("ss", -40)], 0.30)
    measured = confirm.shifter_dc(falling, "ss", -40, 0.30, tmp_path / "ss")["point_v"]
    assert abs(hand - measured) < TRIP_TOLERANCE_V, (hand, measured)
