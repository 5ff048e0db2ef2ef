# ============================================================================
# checks/tests/test_structure.py  guard-ring check on drawn cases
# ============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

from checks import structure
from checks.tests.cases import guard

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
    status, line = run("dummy", "--gds", guard.build(tmp_path / "closed.gds"), "--cell", guard.CELL)
    assert status != 0 and "invalid choice" in line
