# ============================================================================
# checks/tests/test_antenna.py  antenna reports and the kit's deck on cases
# ============================================================================

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

from checks import antenna

ROOT      = Path(__file__).resolve().parents[2]
GENERATOR = ROOT / "tests/cases/antenna_gate.py"
CASES     = ROOT / "build/cases/antenna"
SCRIPT    = Path(antenna.__file__)
CELL      = "case"


def run(*arguments):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                            capture_output=True, text=True, timeout=600)
    return result.returncode, (result.stdout + result.stderr).splitlines()


# ----------------------------------------------------------------- report --
def category(name):
    return (f"  <category>\n   <name>{name}</name>\n   <description>{name}</description>\n"
            f"   <categories>\n   </categories>\n  </category>\n")


def item(rule):
    return (f"  <item>\n   <tags/>\n   <category>'{rule}'</category>\n   <cell>{CELL}</cell>\n"
            f"   <visited>false</visited>\n   <multiplicity>1</multiplicity>\n   <values>\n"
            f"    <value>polygon: (0,0;0,1;1,1;1,0)</value>\n   </values>\n  </item>\n")


def report(rules=("Ant.a", "Ant.b_Metal1", "Ant.c"), items=(), deck=None, top=CELL):
    deck = deck or antenna.kit_file(antenna.DECK)
    return ("<?xml version=\"1.0\" encoding=\"utf-8\"?>\n<report-database>\n"
            " <description>DRC Run Report at</description>\n <original-file/>\n"
            f" <generator>drc: script='{deck}'</generator>\n <top-cell>{top}</top-cell>\n"
            " <tags>\n </tags>\n <categories>\n" + "".join(map(category, rules)) + " </categories>\n"
            f" <cells>\n  <cell>\n   <name>{CELL}</name>\n   <variant/>\n  </cell>\n </cells>\n"
            " <items>\n" + "".join(map(item, items)) + " </items>\n</report-database>\n")


def judge(tmp_path, text):
    path = tmp_path / "case.lyrdb"
    path.write_text(text)
    return run("report", "--report", path, "--cell", CELL)


def test_empty_clean_report_passes(tmp_path):
    assert judge(tmp_path, report()) == (0, ["antenna: PASS case"])


def test_report_with_one_violation_fails(tmp_path):
    status, lines = judge(tmp_path, report(items=["Ant.b_Metal1"]))
    assert (status, lines) == (1, ["antenna: FAIL case: 1 violation of Ant.b_Metal1 (1)"])


@pytest.mark.parametrize("items", [
    ["Ant.a", "Ant.a", "Ant.c"],
    ["Ant.c", "Ant.a", "Ant.a"],
])
def test_violations_are_counted_for_each_rule(tmp_path, items):
    status, lines = judge(tmp_path, report(items=items))
    assert (status, lines) == (1, ["antenna: FAIL case: 3 violations of Ant.a (2), Ant.c (1)"])


def test_missing_report_fails(tmp_path):
    status, lines = run("report", "--report", tmp_path / "none.lyrdb", "--cell", CELL)
    assert status == 1 and lines[0].startswith("antenna: FAIL case: no report")


@pytest.mark.parametrize("text, reason", [
    (report(items=["Ant.a"])[:-60],                       "garbled"),
    ("",                                                  "garbled"),
    ("<report>\n</report>\n",                             "no KLayout report database"),
    (report().replace(" <items>\n </items>\n", ""),       "no <categories> or no <items>"),
    (report(items=["Ant.z"]),                             "item of rule 'Ant.z'"),
    (report(rules=[""]),                                  "rule without a name"),
])
def test_garbled_report_fails(tmp_path, text, reason):
    status, lines = judge(tmp_path, text)
    assert status == 1 and lines[0].startswith("antenna: FAIL case: ") and reason in lines[0], lines


def test_report_without_rules_fails(tmp_path):
    status, lines = judge(tmp_path, report(rules=()))
    assert status == 1 and "holds no rule" in lines[0], lines


def test_report_of_another_deck_or_cell_fails(tmp_path):
    status, lines = judge(tmp_path, report(deck="/elsewhere/antenna.drc"))
    assert status == 1 and "not written by the kit's antenna deck" in lines[0], lines
    status, lines = judge(tmp_path, report(top="other"))
    assert status == 1 and "for cell 'other'" in lines[0], lines


def test_no_kit_fails(tmp_path, monkeypatch):
    path = tmp_path / "case.lyrdb"
    path.write_text(report())
    monkeypatch.delenv("PDK_ROOT")
    status, lines = run("report", "--report", path, "--cell", CELL)
    assert (status, lines) == (1, ["antenna: FAIL case: PDK_ROOT is not set"])


# ------------------------------------------------------------------- deck --
@pytest.fixture(scope="module")
def cases():
    spec = importlib.util.spec_from_file_location("antenna_gate", GENERATOR)
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    return generator.build(CASES)


def test_deck_flags_the_long_wire_and_passes_the_short_one(cases, tmp_path):
    status, lines = run("cells", CASES, "--runs", tmp_path)
    assert status == 1
    assert sorted(lines) == sorted([
        "antenna: FAIL antenna_nested: 7 violations of Ant.b_Metal1 (1), Ant.b_Metal2 (1), Ant.b_Metal3 (1), "
        "Ant.b_Metal4 (1), Ant.b_Metal5 (1), Ant.b_TopMetal1 (1), Ant.b_TopMetal2 (1)",
        "antenna: FAIL antenna_over: 7 violations of Ant.b_Metal1 (1), Ant.b_Metal2 (1), Ant.b_Metal3 (1), "
        "Ant.b_Metal4 (1), Ant.b_Metal5 (1), Ant.b_TopMetal1 (1), Ant.b_TopMetal2 (1)",
        "antenna: PASS antenna_under",
    ])


def test_expected_cell_without_gds_fails(tmp_path):
    status, lines = run("cells", tmp_path / "empty", "--expect", "antenna_over")
    assert (status, lines) == (1, [f"antenna: FAIL antenna_over: no GDS file {tmp_path / 'empty/antenna_over.gds'}"])
    status, lines = run("cells", tmp_path / "empty")
    assert (status, lines) == (1, [f"antenna: FAIL {tmp_path / 'empty'}: no GDS file to check"])


def test_missing_gds_fails(tmp_path):
    status, lines = run("cell", "--gds", tmp_path / "none.gds", "--cell", CELL, "--runs", tmp_path)
    assert (status, lines) == (1, [f"antenna: FAIL case: no GDS file {tmp_path / 'none.gds'}"])


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "case.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58garbled")
    status, lines = run("cell", "--gds", path, "--cell", CELL, "--runs", tmp_path / "runs")
    assert status == 1 and "the kit's runner exited 1 without a report" in lines[0], lines


def test_absent_top_cell_fails(cases, tmp_path):
    status, lines = run("cell", "--gds", cases["antenna_over"], "--cell", "other", "--runs", tmp_path)
    assert status == 1 and lines[0].startswith("antenna: FAIL other: the kit's runner exited 1"), lines


# A runner that writes a clean report and still exits 1 stands for a deck
# that broke after its report was written.
def test_clean_report_from_a_failed_runner_fails(tmp_path, monkeypatch):
    runner = tmp_path / "runner.py"
    runner.write_text(
        "import sys\nfrom pathlib import Path\n"
        "options = dict(argument[2:].split('=', 1) for argument in sys.argv[1:] if '=' in argument)\n"
        f"text = {report(rules=('Ant.a',), top='__CELL__')!r}\n"
        "name = f\"{Path(options['path']).stem}_{options['topcell']}_antenna.lyrdb\"\n"
        "(Path(options['run_dir']) / name).write_text(text.replace('__CELL__', options['topcell']))\n"
        "sys.exit(1)\n")
    gds = tmp_path / "case.gds"
    gds.write_bytes(b"")
    real = antenna.kit_file
    monkeypatch.setattr(antenna, "kit_file", lambda name: runner if name == antenna.RUNNER else real(name))
    with pytest.raises(antenna.Failure, match="exited 1 with a clean report"):
        antenna.run(gds, CELL, tmp_path / "runs", 1)
