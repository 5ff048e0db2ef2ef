# Generates antenna_over.gds, antenna_under.gds and antenna_nested.gds, the antenna cases of checks/tests.
# ============================================================================
# tests/cases/antenna_gate.py  Metal1 antenna on a MOS gate without a diode
# ============================================================================

import argparse
import json
import sys
from pathlib import Path

import klayout.db as db

# repository root, for the checks package
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from checks import structure  # noqa: E402

DECK_RULES = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
TECH_RULES = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json"

# Metal1 area against the Ant.b ratio, and whether the MOS is drawn in a
# cell of its own under the wire's cell.
CASES = {
    "antenna_over":   (1.05, False),
    "antenna_under":  (0.95, False),
    "antenna_nested": (1.05, True),
}

# Sizes in nm on a 1 nm database unit.
ACTIVE   = db.Box(0, 0, 600, 300)
GATE     = db.Box(235, -180, 365, 900)
POLY_PAD = db.Box(120, 540, 480, 900)
CUT      = db.Box(220, 640, 380, 800)
ENCLOSE  = 50
GRID     = 5


# The deck merges the kit's tech rules under its own default file, and the
# default file wins where both give a value, so it is read in that order.
def ant_b(kit):
    rules = {}
    for name in (TECH_RULES, DECK_RULES):
        path = kit.directory / name
        if path.is_file():
            rules.update(json.loads(path.read_text()).get("drc_rules", {}))
    if "Ant_b" not in rules:
        raise structure.Failure("neither rule file of the kit's DRC deck gives Ant_b")
    return float(rules["Ant_b"])


def gate_area_um2():
    width = ACTIVE.height()
    length = GATE.width()
    return width * length * 1e-6


# -------------------------------------------------------------- drawing --
# One NMOS with uncontacted source and drain, so no diffusion joins the gate
# net. The gate rises to a contacted poly pad, and one Metal1 strip of the
# pad's height runs from the cut to the right.
def draw(path, name, ratio, nested, kit):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    device = layout.create_cell(f"{name}_mos") if nested else top

    def shape(cell, layer_name, box):
        layer, datatype = kit.layer(f"{layer_name}.drawing")
        cell.shapes(layout.layer(layer, datatype)).insert(box)

    shape(device, "Activ", ACTIVE)
    shape(device, "GatPoly", GATE)
    shape(device, "GatPoly", POLY_PAD)
    shape(device, "Cont", CUT)
    if nested:
        top.insert(db.CellInstArray(device.cell_index(), db.Trans()))

    metal_um2 = ratio * gate_area_um2()
    height = CUT.height() + 2 * ENCLOSE
    length = round(metal_um2 * 1e6 / height / GRID) * GRID
    left = CUT.left - ENCLOSE
    bottom = CUT.bottom - ENCLOSE
    shape(top, "Metal1", db.Box(left, bottom, left + length, bottom + height))

    layout.write(str(path))
    return path


def build(folder):
    kit = structure.Kit.open()
    limit = ant_b(kit)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return {name: draw(folder / f"{name}.gds", name, factor * limit, nested, kit)
            for name, (factor, nested) in CASES.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draws the antenna cases.")
    parser.add_argument("folder")
    arguments = parser.parse_args(argv)
    try:
        paths = build(arguments.folder)
    except structure.Failure as failure:
        print(f"antenna_gate: {failure}", file=sys.stderr)
        return 1
    for path in paths.values():
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
