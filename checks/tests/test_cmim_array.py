# ============================================================================
# checks/tests/test_cmim_array.py  kit cmim placed by reference
# ============================================================================

import klayout.db as db
import pytest

from checks import cmim_array


def run(tmp_path, rows="2", columns="3", side="5.0", pitch="5.6"):
    out = tmp_path / "array.gds"
    code = cmim_array.main(["--rows", rows, "--columns", columns, "--side", side, "--pitch", pitch, "--out", str(out)])
    return code, out


def test_units_are_placed_by_reference(tmp_path, capsys):
    code, out = run(tmp_path)
    assert code == 0
    assert "6 cmim PCells of 5.0 um by reference" in capsys.readouterr().out
    layout = db.Layout()
    layout.read(str(out))
    top = layout.cell(cmim_array.TOP)
    assert top.child_instances() == 6
    origins = sorted((instance.trans.disp.x, instance.trans.disp.y) for instance in top.each_inst())
    assert origins[:2] == [(0, 0), (0, 5600)]
    assert origins[-1] == (11200, 5600)


@pytest.mark.parametrize("rows", ["1", "32"])
def test_rows_at_each_end_of_the_range_pass(tmp_path, rows):
    assert run(tmp_path, rows=rows, columns="1")[0] == 0


@pytest.mark.parametrize("rows", ["0", "33", "two"])
def test_rows_past_the_range_or_garbled_fail(tmp_path, rows, capsys):
    assert run(tmp_path, rows=rows)[0] != 0
    assert "FAIL" in capsys.readouterr().err


@pytest.mark.parametrize("side", ["abc", "0", "-5"])
def test_garbled_side_fails(tmp_path, side, capsys):
    assert run(tmp_path, side=side)[0] != 0
    assert "FAIL" in capsys.readouterr().err


def test_pitch_equal_to_the_side_passes(tmp_path):
    assert run(tmp_path, pitch="5.0")[0] == 0


def test_pitch_just_below_the_side_fails(tmp_path, capsys):
    assert run(tmp_path, pitch="4.999")[0] == 1
    assert "below the side" in capsys.readouterr().err


def test_missing_kit_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert run(tmp_path)[0] == 1
    assert "no kit ihp-sg13g2" in capsys.readouterr().err


def test_missing_pdk_root_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert run(tmp_path)[0] == 1
    assert "PDK_ROOT is not set" in capsys.readouterr().err
