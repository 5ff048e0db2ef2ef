# ============================================================================
# sizing/tests/test_capacitors.py  cap_cmim values from the kit
# ============================================================================

import pytest

from sizing import capacitors, spice


def test_unit_by_hand():
    # 5 x 5 um at 1.5 fF/um2 with 20 um of edge at 0.04 fF/um
    assert capacitors.read("tt").unit(5.0, 5.0) == pytest.approx(37.5e-15 + 0.8e-15)
    assert capacitors.read("ss").unit(5.0, 5.0) == pytest.approx(1.1 * 37.5e-15 + 0.8e-15)
    assert capacitors.read("ff").unit(5.0, 5.0) == pytest.approx(0.9 * 37.5e-15 + 0.8e-15)


def test_unit_against_ngspice(tmp_path):
    deck = "\n".join(["cmim unit", ".lib cornerCAP.lib cap_wcs", "V1 a 0 dc 0 ac 1", "X1 a 0 cap_cmim w=5u l=5u",
                      ".control", "ac lin 1 1meg 1meg", "let c = imag(-i(V1)) / (2 * 3.14159265 * 1e6)",
                      "echo capacitance_f = $&c", ".endc", ".end", ""])
    measured = spice.figures(spice.run(deck, tmp_path / "ac"), ["capacitance_f"])["capacitance_f"]
    assert measured == pytest.approx(capacitors.read("ss").unit(5.0, 5.0), rel=1e-3)


def test_an_unknown_corner_fails():
    with pytest.raises(capacitors.CapacitorError, match="sf"):
        capacitors.read("sf")


def test_a_corner_file_without_the_section_fails(tmp_path):
    path = tmp_path / "cornerCAP.lib"
    path.write_text(".LIB cap_typ\n.param cap_carea = 1.5E-15\n.ENDL cap_typ\n")
    with pytest.raises(capacitors.CapacitorError, match="cap_wcs"):
        capacitors.read("ss", corner_file=path)


def test_a_garbled_area_value_fails(tmp_path):
    path = tmp_path / "cornerCAP.lib"
    path.write_text(".LIB cap_typ\n.param cap_carea = one*1.5E-15\n.ENDL cap_typ\n")
    with pytest.raises(capacitors.CapacitorError, match="cannot read"):
        capacitors.read("tt", corner_file=path)


def test_a_model_file_without_cjsw_fails(tmp_path):
    path = tmp_path / "capacitors_mod.lib"
    path.write_text(".model cmim_core C (CJ=cap_carea)\n")
    with pytest.raises(capacitors.CapacitorError, match="CJSW"):
        capacitors.read("tt", model_file=path)
