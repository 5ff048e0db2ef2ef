# ============================================================================
# sizing/tests/test_switches.py  bank switches, their file and hand checks
# ============================================================================

import numpy
import pytest

from sizing import confirm, design, limits, spice, switches, toml


@pytest.fixture(scope="module")
def document():
    return design.read_switches()


@pytest.fixture(scope="module")
def parts(document):
    return switches.parts_of(document)


def garbled(tmp_path, old, new):
    text = design.SWITCHES.read_text()
    assert old in text
    path = tmp_path / "switches.toml"
    path.write_text(text.replace(old, new, 1))
    return path


# ------------------------------------------------------------------- file --
def test_every_part_reads_back_as_written(document, parts):
    assert set(parts) == set(design.SWITCH_PARTS)
    written = switches.entries(parts)
    for part in design.SWITCH_PARTS:
        assert written[part] == document[part]


def test_widths_are_totals_over_the_fingers(document, parts):
    entry = document["discharge"]["n"]
    device = parts["discharge"]["n"]
    assert device.width * device.fingers == pytest.approx(entry["w_um"])
    assert device.series == entry["series"] == 2


def test_the_discharge_sense_gate_has_no_pmos_half(document, parts):
    assert "p" not in document["discharge_sense"] and "p" not in parts["discharge_sense"]
    assert "sg13_lv_pmos" not in confirm.gate_subckt("sense_gate", document["discharge_sense"])
    assert "sg13_lv_pmos" in confirm.gate_subckt("sense_gate", document["charge_sense"])


def test_pmos_wells_and_off_gates(parts):
    charge = switches.half_line("charge", "p", parts["charge"]["p"], "vbank", "vsrc",
                                switches.gate_node("charge", "p", False))
    assert charge.split()[1:5] == ["vbank", "vsrc", "vsrc", "vsrc"]
    for part in ("discharge", "sw1", "sw2", "charge_sense"):
        line = switches.half_line(part, "p", parts[part]["p"], "vbank", "far", switches.gate_node(part, "p", False))
        assert line.split()[2] == "vdd" and line.split()[4] == "vdd"


def test_the_clamp_is_off_in_the_leakage_decks_and_counts_as_outflow(parts):
    deck, probes = switches.leakage_deck(parts)
    assert "clamp_n" in probes
    clamp = [line for line in deck.splitlines() if line.startswith("Xclamp_n")]
    assert clamp and all(line.split()[2] == "0" and line.split()[4] == "0" for line in clamp)
    assert "Vvss vss 0 0" in deck
    currents = {probe: 0.0 for probe in probes}
    currents["clamp_n"] = 1.5
    assert switches.outflow(currents) == pytest.approx(1.5)


def test_on_gates_do_not_depend_on_the_driver_supply():
    for part in ("charge", "discharge", "sw1", "sw2", "charge_sense"):
        assert switches.gate_node(part, "p", True) == "0"
    assert switches.gate_node("sw1", "n", True) == "vdd" and switches.gate_node("sw1", "n", False) == "0"


def test_the_leakage_decks_hold_the_off_gates_at_their_drivers(parts):
    deck, _ = switches.leakage_deck(parts, "vsrc_1p0_vdd_1p2")
    assert "Vsrc vsrc 0 1" in deck.splitlines() and "Vdd vdd 0 1.2" in deck.splitlines()
    gates = {line.split()[0]: line.split()[2] for line in deck.splitlines() if line.startswith("X")}
    assert gates["Xcharge_p"] == "vsrc"
    assert all(gates[f"X{part}_p"] == "vdd" for part in ("discharge", "sw1", "sw2", "charge_sense"))
    assert all(gate == "0" for name, gate in gates.items() if name.endswith("_n"))


def test_a_leakage_deck_at_an_unknown_supply_fails(parts):
    with pytest.raises(KeyError):
        switches.leakage_deck(parts, "vsrc_0p9_vdd_1p2")


def test_bench_wells(document, falling):
    lines = "\n".join(confirm.bench_parts(falling, document, "discharge_sense"))
    assert "Xdischarge vbank vout dsw dswb vddl discharge_gate" in lines
    assert "vsrc vsrc sg13_lv_pmos" in [line for line in lines.splitlines() if line.startswith("XCHARGE")][0]
    assert "XSINVP" not in lines


def test_a_missing_switch_file_fails(tmp_path):
    with pytest.raises(toml.SizingFileError, match="missing"):
        design.read_switches(tmp_path / "switches.toml")


def test_a_garbled_switch_file_fails(tmp_path):
    with pytest.raises(toml.SizingFileError):
        design.read_switches(garbled(tmp_path, 'role = "SW1 NMOS', 'role = "SW1 NMOS\n'))


def test_a_switch_file_without_a_half_fails(tmp_path):
    with pytest.raises(toml.SizingFileError, match="discharge.n"):
        design.read_switches(garbled(tmp_path, "[discharge.n]", "[discharge.m]"))


def test_a_width_that_is_no_number_fails(tmp_path):
    with pytest.raises(toml.SizingFileError, match="w_um"):
        design.read_switches(garbled(tmp_path, "w_um = 200.0", 'w_um = "200"'))


def test_a_zero_finger_count_fails(tmp_path):
    with pytest.raises(toml.SizingFileError, match="fingers"):
        design.read_switches(garbled(tmp_path, "fingers = 40", "fingers = 0"))


def test_a_pmos_half_on_the_discharge_sense_gate_fails(tmp_path):
    extra = ('[discharge_sense.p]\nmodel = "sg13_lv_pmos"\nw_um = 5.0\nl_um = 0.13\nfingers = 1\nrole = "x"\n\n'
             "[discharge_sense.n]")
    with pytest.raises(toml.SizingFileError, match="no half named p"):
        design.read_switches(garbled(tmp_path, "[discharge_sense.n]", extra))


def test_a_wrong_model_fails(tmp_path):
    text = '[discharge.p]\nmodel = "sg13_lv_pmos"'
    with pytest.raises(toml.SizingFileError, match="discharge.p"):
        design.read_switches(garbled(tmp_path, text, text.replace("pmos", "nmos")))


# ----------------------------------------------------------------- budget --
def test_outflow_leaves_out_the_charge_pmos_and_nets_no_inflow():
    assert switches.outflow({"charge_p": -8.0, "sw1_n": 5.0, "sw1_p": -2.0}) == pytest.approx(5.0)
    assert switches.inflow({"charge_p": -8.0, "sw1_n": 5.0}) == pytest.approx(8.0)
    assert switches.inflow({"charge_p": 0.5}) == 0.0


def test_outflow_just_past_the_budget():
    assert limits.hold_met([switches.outflow({"charge_p": -8.0, "a": 9.0, "b": 9.0})])
    assert not limits.hold_met([switches.outflow({"charge_p": -8.0, "a": 9.0, "b": 9.001})])


def test_droop_by_hand():
    # 18 nA for 10 us on 18 pF is 10 mV
    assert switches.droop_mv(18.0, 18e-12) == pytest.approx(10.0)


def supplies(nominal, low_source, low_vdd=50.0):
    return {"vsrc_1p2_vdd_1p2": {"charge_p": -8.0, "sw1_n": nominal},
            "vsrc_1p0_vdd_1p2": {"charge_p": 0.0, "sw1_n": low_source},
            "vsrc_1p2_vdd_1p08": {"charge_p": -8.0, "sw1_n": low_vdd}}


def test_held_outflow_takes_the_worst_held_supply_in_both_orders():
    assert switches.held_outflow(supplies(3.0, 7.0)) == pytest.approx(7.0)
    assert switches.held_outflow(supplies(7.0, 3.0)) == pytest.approx(7.0)
    reordered = dict(reversed(list(supplies(3.0, 7.0).items())))
    assert switches.held_outflow(reordered) == pytest.approx(7.0)


def test_the_low_vdd_supply_is_recorded_not_held():
    assert switches.held_outflow(supplies(3.0, 3.0, low_vdd=500.0)) == pytest.approx(3.0)


def test_held_outflow_just_past_the_budget_at_vsrc_1p0():
    assert limits.hold_met([switches.held_outflow(supplies(1.0, 18.0))])
    assert not limits.hold_met([switches.held_outflow(supplies(1.0, 18.001))])


def test_held_outflow_without_the_vsrc_1p0_run_fails():
    by_supply = supplies(1.0, 1.0)
    del by_supply["vsrc_1p0_vdd_1p2"]
    with pytest.raises(switches.SizingError, match="vsrc_1p0_vdd_1p2"):
        switches.held_outflow(by_supply)


def test_a_charge_current_that_is_no_figure_fails():
    with pytest.raises(ValueError):
        switches.inflow({"charge_p": float("nan")})


# ------------------------------------------------------------------- pick --
def rows(*widths, settled=0.43, at_trip=0.48, point=("ss", -40)):
    return [{"nmos_w_um": width, "corner": point[0], "temp_c": point[1], "settled_v": settled,
             "settled_at_trip_v": at_trip} for width in widths]


def leaks(*widths, current=1.0, low_source=1.0):
    return {width: supplies(current, low_source) for width in widths}


def test_pick_takes_the_narrowest_fit_in_both_orders():
    fits = rows(6.0, 8.0)
    misses = rows(2.0, 4.0, at_trip=0.51)
    assert switches.pick(misses + fits, leaks(2.0, 4.0, 6.0, 8.0)) == 6.0
    assert switches.pick(list(reversed(fits + misses)), leaks(2.0, 4.0, 6.0, 8.0)) == 6.0


def test_pick_just_past_the_settled_margin():
    high = limits.WINDOWS["falling"][1] - switches.SETTLED_MARGIN_V
    assert switches.pick(rows(4.0, settled=high), leaks(4.0)) == 4.0
    with pytest.raises(switches.SizingError):
        switches.pick(rows(4.0, settled=high + 0.0001), leaks(4.0))


def test_pick_just_past_the_window_from_the_sensor_trip():
    assert switches.pick(rows(4.0, at_trip=0.50), leaks(4.0)) == 4.0
    with pytest.raises(switches.SizingError):
        switches.pick(rows(4.0, at_trip=0.5001), leaks(4.0))


def test_pick_just_past_the_hold_budget():
    assert switches.pick(rows(4.0), leaks(4.0, current=18.0)) == 4.0
    with pytest.raises(switches.SizingError):
        switches.pick(rows(4.0), leaks(4.0, current=18.001))


def test_pick_just_past_the_hold_budget_at_vsrc_1p0():
    assert switches.pick(rows(4.0), leaks(4.0, low_source=18.0)) == 4.0
    with pytest.raises(switches.SizingError):
        switches.pick(rows(4.0), leaks(4.0, low_source=18.001))


def test_pick_skips_a_width_over_the_budget_at_vsrc_1p0_in_both_orders():
    by_width = {4.0: supplies(1.0, 18.001), 6.0: supplies(1.0, 2.0)}
    assert switches.pick(rows(4.0, 6.0), by_width) == 6.0
    assert switches.pick(rows(6.0, 4.0), by_width) == 6.0


def test_pick_reads_only_the_study_point():
    with pytest.raises(switches.SizingError):
        switches.pick(rows(4.0, point=("tt", 27)), leaks(4.0))


def test_pick_without_a_leakage_run_fails():
    with pytest.raises(switches.SizingError, match="leakage"):
        switches.pick(rows(4.0), leaks(6.0))


# ------------------------------------------------------------------ waves --
def bank_waves(bank, capb, times_ns):
    return {"time": numpy.asarray(times_ns, float) * 1e-9, "bank": numpy.asarray(bank, float),
            "capb1": numpy.asarray(capb, float), "capb2": numpy.asarray(capb, float)}


def test_reach_reads_the_capacitors_at_the_reading():
    waves = bank_waves([1.0, 0.5, 0.3], [1.0, 0.7, 0.5], [0.0, 10.0, 20.0])
    found = switches.reach_figures(waves, (0.40, 0.45))
    assert found["reach_ns"][0.40] == pytest.approx(15.0)
    assert found["reach_ns"][0.45] == pytest.approx(12.5)
    assert found["capb_v"] == pytest.approx(0.6)
    assert found["average_v"] == pytest.approx((0.4 + 1.2) / 3)


def test_a_bank_that_never_reads_the_level_fails():
    with pytest.raises(switches.SizingError, match="never"):
        switches.reach_figures(bank_waves([1.0, 0.6, 0.5], [1.0, 0.8, 0.7], [0.0, 10.0, 20.0]), (0.40,))


def test_settling_just_past_its_spread():
    spread = switches.SETTLED_SPREAD_V
    met = bank_waves([1.0, 0.4, 0.43], [1.0, 0.5, 0.43 + spread * 0.99], [0.0, 10.0, 100.0])
    assert switches.settled_figures(met, 10.0, 0.40) == pytest.approx(0.43)
    apart = bank_waves([1.0, 0.4, 0.43], [1.0, 0.5, 0.43 + spread * 1.01], [0.0, 10.0, 100.0])
    with pytest.raises(switches.SizingError, match="apart"):
        switches.settled_figures(apart, 10.0, 0.40)


def test_a_settling_run_that_does_not_repeat_the_first_fails():
    waves = bank_waves([1.0, 0.403, 0.43], [1.0, 0.5, 0.43], [0.0, 10.0, 100.0])
    with pytest.raises(switches.SizingError, match="not 0.4"):
        switches.settled_figures(waves, 10.0, 0.40)


def test_a_confirmation_report_without_a_spot_trip_fails(tmp_path):
    path = tmp_path / "confirm.toml"
    path.write_text('# generated by sizing/confirm.py; do not edit\n[[falling.dynamic]]\ncorner = "tt"\ntemp_c = 27\n'
                    'bank_pf = 60.0\nstart_v = 1.0\ntripped = true\ntrip_v = 0.43\n')
    with pytest.raises(switches.SizingError, match="ss -40 C"):
        switches.sensor_trips(path)


# ------------------------------------------------------------- hand check --
def test_agrees_just_past_its_tolerance():
    assert switches.agrees(1.299, 1.0) and switches.agrees(0.701, 1.0)
    assert not switches.agrees(1.301, 1.0) and not switches.agrees(0.699, 1.0)
    assert not switches.agrees(2.0, 1.0) and not switches.agrees(0.5, 1.0)


@pytest.mark.parametrize("hand, measured", [(float("nan"), 1.0), (1.0, float("inf")), ("9.0", 9.0), (1.0, 0.0),
                                            (None, 1.0)])
def test_a_garbled_figure_never_agrees(hand, measured):
    with pytest.raises(ValueError):
        switches.agrees(hand, measured)


# With VSRC at 1.0 V the charge PMOS carries nothing at the start and only
# refills the bank as it droops, so that case is also run with it in place.
@pytest.mark.parametrize("supply, with_charge", [("vsrc_1p2_vdd_1p2", False), ("vsrc_1p0_vdd_1p2", False),
                                                 ("vsrc_1p0_vdd_1p2", True)])
def test_hold_droop_by_hand_matches_a_transient(parts, supply, with_charge, tmp_path):
    _, deck, folder, read = switches.leakage_job("hold", parts, tmp_path / "leak", supply)
    currents = read(spice.run(deck, folder), folder)
    capacitance = switches.capacitor_f("ff")
    assert capacitance == pytest.approx(18e-12, rel=0.01)
    hand = switches.droop_mv(switches.outflow(currents), capacitance)
    held = {part: halves for part, halves in parts.items() if with_charge or part != "charge"}
    output = spice.run(switches.hold_deck(held, capacitance, supply), tmp_path / "hold")
    measured = spice.figures(output, ["droop_mv"])["droop_mv"]
    print(f"droop in 10 us, {supply}, charge PMOS {'in' if with_charge else 'out'}: "
          f"hand {hand:.3f} mV, ngspice {measured:.3f} mV")
    assert switches.agrees(hand, measured), (hand, measured)


@pytest.mark.parametrize("supply", list(switches.SUPPLIES))
def test_the_committed_leakage_is_that_of_the_committed_sizes(document, parts, supply, tmp_path):
    _, deck, folder, read = switches.leakage_job("budget", parts, tmp_path / "leak", supply)
    currents = read(spice.run(deck, folder), folder)
    assert all(value > 0 for probe, value in currents.items() if probe != "charge_p")
    for probe, value in currents.items():
        assert value == pytest.approx(document["leakage"][f"{supply}_na"][probe], abs=0.002)
    assert switches.outflow(currents) == pytest.approx(document["budget"][supply]["outflow_na"], abs=0.01)


def test_the_committed_file_meets_the_budget_at_every_held_supply(document):
    by_supply = switches.leakage_of(document)
    worst = switches.held_outflow(by_supply)
    assert worst == pytest.approx(document["budget"]["worst_held_outflow_na"], abs=0.002)
    assert limits.hold_met([worst])
    for supply in switches.SUPPLIES:
        assert document["budget"][supply]["held"] == (supply in switches.HELD_SUPPLIES)


@pytest.mark.parametrize("old, new", [("[leakage.vsrc_1p0_vdd_1p2_na]", "[leakage.vsrc_1p0_vdd_1p1_na]"),
                                      ("charge_sense_p = ", "charge_sense_p = 'x' #"),
                                      ("discharge_sense_n = ", "discharge_sense_m = ")])
def test_a_garbled_leakage_table_fails(tmp_path, old, new):
    with pytest.raises(switches.SizingError):
        switches.leakage_of(toml.read(garbled(tmp_path, old, new)))


def test_a_leakage_current_of_nan_fails(tmp_path):
    with pytest.raises(switches.SizingError, match="sw1_n"):
        switches.leakage_of(toml.read(garbled(tmp_path, "sw1_n = ", "sw1_n = nan #")))


@pytest.mark.parametrize("corner, temp", [
    ("tt", 27), ("ss", -40),
    # the gate drops 35 mV here, a third of the 100 mV of the resistance run
    pytest.param("ff", 85, marks=pytest.mark.xfail(strict=True, reason="hand drop reads 31 % high at a 7 % drop"))])
def test_drop_by_hand_matches_the_on_resistance(parts, corner, temp, tmp_path):
    ohm = spice.figures(spice.run(switches.resistance_deck(parts, corner, temp), tmp_path / "ohm"), ["ohm"])["ohm"]
    drop = spice.figures(spice.run(switches.drop_deck(parts, corner, temp), tmp_path / "drop"), ["drop_pct"])
    hand = switches.drop_from_resistance(ohm)
    print(f"drop at 0.5 V, {corner} {temp} C: {ohm:.0f} Ohm, hand {hand:.2f} %, ngspice {drop['drop_pct']:.2f} %")
    assert switches.agrees(hand, drop["drop_pct"]), (hand, drop["drop_pct"])
