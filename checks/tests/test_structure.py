# ============================================================================
# checks/tests/test_structure.py  guard and dummy ring checks on drawn cases
# ============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

from checks import structure
from checks.tests.cases import capgrid, guard

SCRIPT = Path(structure.__file__)


def run(*arguments):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                            capture_output=True, text=True, timeout=120)
    lines = (result.stdout + result.stderr).splitlines()
    assert len(lines) == 1, lines
    return result.returncode, lines[0]


def check(path, cell=guard.CELL):
    return run("guard", "--gds", path, "--cell", cell)


def nm(um):
    return round(um * 1000)


# --------------------------------------------------------------- tap rule --
# The ring's Activ is at least Cnt_a + 2 x Cnt_c wide: 0.16 + 2 x 0.07 um.
def test_tap_rule_is_read_from_the_kit():
    assert structure.min_tap_width(structure.Kit.open()) == pytest.approx(0.30)


def test_ring_at_the_tap_rule_passes(tmp_path):
    width = nm(structure.min_tap_width(structure.Kit.open()))
    status, line = check(guard.build(tmp_path / "rule.gds", narrow=width))
    assert status == 0, line


def test_ring_5_nm_under_the_tap_rule_fails(tmp_path):
    width = nm(structure.min_tap_width(structure.Kit.open())) - 5
    status, line = check(guard.build(tmp_path / "narrow.gds", narrow=width))
    assert status != 0
    assert "0.295 um wide" in line and "Cnt_a + 2 x Cnt_c" in line


# ------------------------------------------------------------------- ring --
def test_closed_ring_around_two_mos_passes(tmp_path):
    status, line = check(guard.build(tmp_path / "closed.gds"))
    assert (status, line) == (0, "structure: guard ring closed around 2 MOS in guard_case")


@pytest.mark.parametrize("options, reason", [
    ({"gap": True},                        "open"),
    ({"outside": True},                    "1 of 3 MOS"),
    ({"ring": False, "pmos": True},        "no guard ring"),
    ({"gates": False},                     "no MOS"),
    ({"skip": ("Metal1",)},                "Metal1.drawing"),
])
def test_broken_cases_fail(tmp_path, options, reason):
    status, line = check(guard.build(tmp_path / "case.gds", **options))
    assert status != 0
    assert line.startswith("structure: FAIL") and reason in line


# ------------------------------------------------------------------ input --
def test_missing_file_fails(tmp_path):
    status, line = check(tmp_path / "none.gds")
    assert status != 0 and "no GDS file" in line


def test_garbled_file_fails(tmp_path):
    whole = guard.build(tmp_path / "whole.gds").read_bytes()
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(whole[: len(whole) // 2])
    status, line = check(garbled)
    assert status != 0 and "cannot read" in line


def test_missing_cell_fails(tmp_path):
    status, line = check(guard.build(tmp_path / "closed.gds"), cell="sensor_fall")
    assert status != 0 and "no cell sensor_fall" in line


def test_unknown_mode_fails(tmp_path):
    status, line = run("fill", "--gds", guard.build(tmp_path / "closed.gds"), "--cell", guard.CELL)
    assert status != 0 and "invalid choice" in line


# ------------------------------------------------------------ dummy ring --
# The 5 x 4 case grid holds 6 active units inside one ring.
def dummy(path, *options, cell=capgrid.CELL, expect=6):
    count = () if expect is None else ("--expect-active", expect)
    return run("dummy", "--gds", path, "--cell", cell, *options, *count)


def test_complete_5_by_4_grid_with_one_ring_passes(tmp_path):
    status, line = dummy(capgrid.build(tmp_path / "grid.gds"))
    assert (status, line) == (0, "structure: dummy ring of 1 complete around 6 active units in capgrid_case")


def test_missing_dummy_unit_fails(tmp_path):
    status, line = dummy(capgrid.build(tmp_path / "gap.gds", missing=[(0, 2)]))
    assert status != 0
    assert line == "structure: FAIL no MIM unit at row 1, column 3 (17.000, 2.000) of capgrid_case"


# With the bottom row gone, the old second row is the outer one and holds
# active units between its two end dummies.
def test_dropped_dummy_row_fails(tmp_path):
    status, line = dummy(capgrid.drop_bottom_row(tmp_path / "dropped.gds"))
    assert status != 0
    assert line.startswith("structure: FAIL unit at row 1, column 2 ")
    assert line.endswith("is active, where ring 1 needs a dummy")


def test_dummy_drawn_inside_fails(tmp_path):
    status, line = dummy(capgrid.build(tmp_path / "inside.gds", swapped=[(1, 2)]))
    assert status != 0
    assert line.startswith("structure: FAIL unit at row 2, column 3 ")
    assert line.endswith("is a dummy inside ring 1, where an active unit belongs")


# ------------------------------------------------------- active count --
@pytest.mark.parametrize("expect", [5, 7])
def test_active_count_one_off_the_expected_fails(tmp_path, expect):
    status, line = dummy(capgrid.build(tmp_path / "grid.gds"), expect=expect)
    assert status != 0
    assert line == (f"structure: FAIL dummy ring of 1 in capgrid_case is complete, but around 6 active units "
                    f"where {expect} are expected")


def test_missing_active_count_fails(tmp_path):
    status, line = dummy(capgrid.build(tmp_path / "grid.gds"), expect=None)
    assert status != 0
    assert line == "structure: FAIL the following arguments are required: --expect-active"


def test_active_option_without_a_count_fails(tmp_path):
    status, line = dummy(capgrid.build(tmp_path / "grid.gds"), "--expect-active", expect=None)
    assert status != 0
    assert line.startswith("structure: FAIL argument --expect-active") and "expected one argument" in line


@pytest.mark.parametrize("count", [0, "six", "6.0"])
def test_bad_active_count_fails(tmp_path, count):
    status, line = dummy(capgrid.build(tmp_path / "grid.gds"), expect=count)
    assert status != 0 and line.startswith("structure: FAIL argument --expect-active")


# ------------------------------------------------------------- two rings --
def test_two_rings_pass_with_rings_2(tmp_path):
    status, line = dummy(capgrid.build(tmp_path / "two.gds", columns=6, rows=5, rings=2), "--rings", 2, expect=2)
    assert (status, line) == (0, "structure: dummy ring of 2 complete around 2 active units in capgrid_case")


# The second ring is read as dummies where active units belong.
def test_two_rings_fail_with_rings_1(tmp_path):
    status, line = dummy(capgrid.build(tmp_path / "two.gds", columns=6, rows=5, rings=2), "--rings", 1)
    assert status != 0
    assert line.startswith("structure: FAIL unit at row 2, column 2 ")
    assert line.endswith("is a dummy inside ring 1, where an active unit belongs")


def test_rings_beyond_the_grid_fail(tmp_path):
    status, line = dummy(capgrid.build(tmp_path / "grid.gds"), "--rings", 2)
    assert status != 0 and "leaves no active unit inside 2 rings" in line


@pytest.mark.parametrize("rings", [0, "one"])
def test_bad_ring_count_fails(tmp_path, rings):
    status, line = dummy(capgrid.build(tmp_path / "grid.gds"), "--rings", rings)
    assert status != 0 and line.startswith("structure: FAIL argument --rings")


# ------------------------------------------------------------------ units --
@pytest.mark.parametrize("options, reason", [
    ({"skip": ("MIM",)},                   "layer MIM.drawing (36/0) is missing"),
    ({"skip": ("TopVia1",)},               "layer TopVia1.drawing (125/0) is missing"),
    ({"skip": ("Metal5",)},                "layer Metal5.drawing (67/0) is missing"),
    ({"sizes": {(1, 1): 3900}},            "is 3.900 um square, unlike the 4.000 um of 19 other units"),
    ({"shifts": {(2, 3): (100, 0)}},       "(24.600, 17.000) is off the 7.500 um pitch in x"),
    ({"shifts": {(2, 3): (0, -100)}},      "(24.500, 16.900) is off the 7.500 um pitch in y"),
])
def test_broken_grids_fail(tmp_path, options, reason):
    status, line = dummy(capgrid.build(tmp_path / "case.gds", **options))
    assert status != 0
    assert line.startswith("structure: FAIL") and reason in line


# ------------------------------------------------------------------ input --
def test_dummy_missing_file_fails(tmp_path):
    status, line = dummy(tmp_path / "none.gds")
    assert status != 0 and "no GDS file" in line


def test_dummy_garbled_file_fails(tmp_path):
    whole = capgrid.build(tmp_path / "whole.gds").read_bytes()
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(whole[: len(whole) // 2])
    status, line = dummy(garbled)
    assert status != 0 and "cannot read" in line


def test_dummy_missing_cell_fails(tmp_path):
    status, line = dummy(capgrid.build(tmp_path / "grid.gds"), cell="capgrid")
    assert status != 0 and "no cell capgrid" in line
