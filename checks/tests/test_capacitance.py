# ============================================================================
# checks/tests/test_capacitance.py  grid capacitance against the hand value
# ============================================================================

import pytest

from checks import capacitance
from sizing import capacitors

UNIT = 10.0


def netlist(counts, wiring=(), size=UNIT, extra=""):
    lines = ["* grid, extracted", f".subckt grid {' '.join(counts)} VSS"]
    index = 0
    for name, count in counts.items():
        for _ in range(count):
            lines.append(f"X{index} {name} VSS cap_cmim w={size}u l={size}u")
            index += 1
    lines.append("X99 VSS VSS cap_cmim w=10u l=10u")
    lines += [f"Cw{index} {first} {second} {farads}" for index, (first, second, farads) in enumerate(wiring)]
    lines += [extra, ".ends grid", ""]
    return "\n".join(lines)


def run(tmp_path, text, caps="CapA:4,CapB:4"):
    path = tmp_path / "grid.spice"
    path.write_text(text)
    return capacitance.main(["--netlist", str(path), "--cell", "grid", "--unit-um", str(UNIT), "--caps", caps])


def unit_farads():
    return capacitors.read("tt").unit(UNIT, UNIT)


# ------------------------------------------------------------------ limit --
def test_matching_grid_passes(tmp_path, capsys):
    assert run(tmp_path, netlist({"CapA": 4, "CapB": 4})) == 0
    assert "within 2 %" in capsys.readouterr().out


def test_wiring_just_inside_and_just_past_two_percent(tmp_path):
    inside = 4 * unit_farads() * 0.0199
    outside = 4 * unit_farads() * 0.0201
    assert run(tmp_path, netlist({"CapA": 4, "CapB": 4}, [("CapA", "VSS", f"{inside:.6e}")])) == 0
    assert run(tmp_path, netlist({"CapA": 4, "CapB": 4}, [("CapA", "VSS", f"{outside:.6e}")])) == 1


def test_wiring_on_either_terminal_counts(tmp_path):
    outside = f"{4 * unit_farads() * 0.03:.6e}"
    assert run(tmp_path, netlist({"CapA": 4, "CapB": 4}, [("VSS", "CapB", outside)])) == 1


# ---------------------------------------------------------------- faults --
def test_a_missing_unit_fails(tmp_path, capsys):
    assert run(tmp_path, netlist({"CapA": 3, "CapB": 4})) == 1
    assert "3 units extracted, 4 expected" in capsys.readouterr().out


def test_a_doubled_capacitor_fails(tmp_path):
    assert run(tmp_path, netlist({"CapA": 8, "CapB": 4}), "CapA:4,CapB:4") == 1


def test_a_unit_of_another_size_fails(tmp_path, capsys):
    text = netlist({"CapA": 4, "CapB": 4}).replace("X0 CapA VSS cap_cmim w=10.0u l=10.0u",
                                                   "X0 CapA VSS cap_cmim w=10.0u l=20.0u")
    assert run(tmp_path, text) == 1
    assert "not 10 um square" in capsys.readouterr().out


def test_a_top_plate_on_an_unnamed_net_fails(tmp_path):
    assert run(tmp_path, netlist({"CapA": 4, "CapB": 4, "CapC": 1})) == 1


def test_a_missing_capacitor_fails(tmp_path):
    assert run(tmp_path, netlist({"CapA": 4}), "CapA:4,CapB:4") == 1


# ----------------------------------------------------------------- input --
def test_a_missing_netlist_fails(tmp_path, capsys):
    assert capacitance.main(["--netlist", str(tmp_path / "none.spice"), "--cell", "grid", "--unit-um", "10",
                             "--caps", "CapA:4"]) == 1
    assert "FAIL" in capsys.readouterr().out


def test_a_garbled_line_fails(tmp_path):
    assert run(tmp_path, netlist({"CapA": 4, "CapB": 4}, extra="Q1 a b c npn")) == 1


def test_a_garbled_number_fails(tmp_path):
    assert run(tmp_path, netlist({"CapA": 4, "CapB": 4}, [("CapA", "VSS", "1.0zz")])) == 1


def test_a_missing_subcircuit_fails(tmp_path):
    assert run(tmp_path, netlist({"CapA": 4, "CapB": 4}).replace(".subckt grid", ".subckt other")) == 1


def test_a_bad_caps_list_fails(tmp_path):
    assert run(tmp_path, netlist({"CapA": 4, "CapB": 4}), "CapA:4,CapB") == 1


def test_numbers_with_suffixes():
    assert capacitance.value("14.38u") == pytest.approx(14.38e-6)
    assert capacitance.value("2.5f") == pytest.approx(2.5e-15)
    assert capacitance.value("1e-15") == pytest.approx(1e-15)
    assert capacitance.value("3meg") == pytest.approx(3e6)
