# ============================================================================
# checks/structure.py      structural checks of a drawn cell
# ============================================================================

import argparse
import json
import os
import sys
import xml.etree.ElementTree as ElementTree
from collections import Counter
from pathlib import Path

import klayout.db as db

KIT_NAME   = "ihp-sg13g2"
LAYER_FILE = "libs.tech/klayout/tech/sg13g2.lyp"
RULE_FILE  = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"

GUARD_LAYERS = ("Activ.drawing", "GatPoly.drawing", "pSD.drawing", "Cont.drawing", "Metal1.drawing")
WELL_LAYER   = "NWell.drawing"
GRID_LAYERS  = ("MIM.drawing", "Vmim.drawing", "TopMetal1.drawing", "TopVia1.drawing", "Metal5.drawing")


class Failure(Exception):
    pass


def one_line(text):
    return " ".join(str(text).split())


# -------------------------------------------------------------------- kit --
class Kit:
    def __init__(self, directory, layers, rules):
        self.directory = directory
        self.layers = layers
        self.rules = rules

    @classmethod
    def open(cls):
        root = os.environ.get("PDK_ROOT", "")
        if not root:
            raise Failure("PDK_ROOT is not set")
        directory = Path(root) / KIT_NAME
        if not directory.is_dir():
            raise Failure(f"no kit {KIT_NAME} under {root}")
        return cls(directory, read_layers(directory / LAYER_FILE), read_rules(directory / RULE_FILE))

    def layer(self, name):
        if name not in self.layers:
            raise Failure(f"the kit's layer file has no layer {name}")
        return self.layers[name]

    def rule(self, key):
        if key not in self.rules:
            raise Failure(f"the kit's techParams have no numeric rule {key}")
        return self.rules[key]


def read_text(path):
    if not path.is_file():
        raise Failure(f"kit file {path} is missing")
    return path.read_text()


def read_layers(path):
    try:
        document = ElementTree.fromstring(read_text(path))
    except ElementTree.ParseError as error:
        raise Failure(f"kit file {path} is garbled: {error}")
    layers = {}
    for node in document.iter("properties"):
        name, source = node.findtext("name"), node.findtext("source")
        if name is None or source is None:
            continue
        name, source = name.strip(), source.strip()
        number = source.split("@")[0]
        try:
            layer, datatype = (int(part) for part in number.split("/"))
        except ValueError:
            raise Failure(f"kit file {path} gives layer {name} the source '{source}'")
        layers[name] = (layer, datatype)
    if not layers:
        raise Failure(f"kit file {path} names no layer with a source")
    return layers


def read_rules(path):
    try:
        params = json.loads(read_text(path))["techParams"]
    except (ValueError, KeyError, TypeError) as error:
        raise Failure(f"kit file {path} has no readable techParams: {one_line(error)}")
    return {key: float(value) for key, value in params.items()
            if isinstance(value, (int, float)) and not isinstance(value, bool)}


# Tap-width rule: the ring's Activ holds one contact with its Activ enclosure
# on both sides, Cnt_a + 2 x Cnt_c, 0.16 + 2 x 0.07 = 0.30 um in this kit.
# Anything narrower cannot carry the contacts that make it a tap.
TAP_RULE = "Cnt_a + 2 x Cnt_c"


def min_tap_width(kit):
    return kit.rule("Cnt_a") + 2 * kit.rule("Cnt_c")


# ----------------------------------------------------------------- layout --
def load(gds, name):
    path = Path(gds)
    if not path.is_file():
        raise Failure(f"no GDS file {gds}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Failure(f"cannot read {gds}: {one_line(error)}")
    cell = layout.cell(name)
    if cell is None:
        raise Failure(f"no cell {name} in {gds}")
    return layout, cell


# All shapes of a layer in the cell and below it, merged.
def flat(layout, cell, kit, name, required=True):
    layer, datatype = kit.layer(name)
    index = layout.find_layer(layer, datatype)
    region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    if required and region.is_empty():
        raise Failure(f"layer {name} ({layer}/{datatype}) is missing from {cell.name}")
    return region.merged()


def to_dbu(layout, um):
    units = um / layout.dbu
    if abs(units - round(units)) > 1e-6:
        raise Failure(f"{um} um is off the layout's {layout.dbu} um database grid")
    return round(units)


def at(layout, box):
    centre = box.center()
    return f"({centre.x * layout.dbu:.3f}, {centre.y * layout.dbu:.3f})"


def um(layout, units):
    return f"{units * layout.dbu:.3f}"


# ------------------------------------------------------------- guard ring --
def guard(layout, cell, kit):
    active, poly, implant, contacts, metal = (flat(layout, cell, kit, name) for name in GUARD_LAYERS)
    well = flat(layout, cell, kit, WELL_LAYER, required=False)
    limit = to_dbu(layout, min_tap_width(kit))

    gates = (poly & active).merged()
    if gates.is_empty():
        raise Failure(f"no MOS in {cell.name}: GatPoly crosses no Activ")

    # GatPoly across the ring
    whole = ((active & implant) - well).merged()
    for polygon in whole.each():
        loop = db.Region(polygon)
        crossings = loop & poly
        if polygon.holes() > 0 and not crossings.is_empty() and not gates.inside(loop.holes()).is_empty():
            crossing = next(iter(crossings.each())).bbox()
            raise Failure(f"guard ring of {cell.name} is crossed by GatPoly at {at(layout, crossing)}")

    # Device diffusion that touches a gate is never taken for the ring, so
    # the source of an enclosed PMOS cannot pass as its own guard.
    tap = (whole - poly).merged()
    loops = [db.Region(polygon) for polygon in tap.each() if polygon.holes() > 0]
    loops = [loop for loop in loops if loop.interacting(gates).is_empty()]
    if not loops:
        if tap.not_interacting(gates).is_empty():
            raise Failure(f"no guard ring in {cell.name}: no p+ tap (Activ AND pSD) outside the MOS")
        raise Failure(f"guard ring of {cell.name} is open: its p+ tap closes no loop")

    # ring holding the most gates
    held = [gates.inside(loop.holes()).count() for loop in loops]
    best = max(held)
    total = gates.count()
    if best < total:
        loop = loops[held.index(best)]
        outside = gates.not_inside(loop.holes())
        first = next(iter(outside.each())).bbox()
        raise Failure(f"{total - best} of {total} MOS of {cell.name} lie outside its guard ring, "
                      f"the first at {at(layout, first)}")

    reasons = [ring_fault(layout, loop, contacts, metal, limit) for loop, count in zip(loops, held) if count == total]
    if None in reasons:
        return f"guard ring closed around {total} MOS in {cell.name}"
    raise Failure(f"guard ring of {cell.name}: {reasons[0]}")


def ring_fault(layout, loop, contacts, metal, limit):
    narrow = loop.width_check(limit)
    if not narrow.is_empty():
        worst = min(narrow.each(), key=lambda pair: pair.distance())
        return (f"Activ is {worst.distance() * layout.dbu:.3f} um wide at {at(layout, worst.bbox())}, "
                f"under the contacted tap width {limit * layout.dbu:.3f} um ({TAP_RULE})")

    # Each side is the part of the ring beyond the hole's extent, corners
    # included.
    ring, hole = loop.bbox(), loop.holes().bbox()
    sides = {
        "bottom": db.Box(ring.left, ring.bottom, ring.right, hole.bottom),
        "top":    db.Box(ring.left, hole.top, ring.right, ring.top),
        "left":   db.Box(ring.left, ring.bottom, hole.left, ring.top),
        "right":  db.Box(hole.right, ring.bottom, ring.right, ring.top),
    }
    landed = contacts & loop
    for side, box in sides.items():
        if (landed & db.Region(box)).is_empty():
            return f"no contact on its {side} side"

    bare = loop - metal
    if not bare.is_empty():
        return f"Metal1 leaves it bare at {at(layout, bare.bbox())}"
    return None


# ------------------------------------------------------------- dummy ring --
def dummy(layout, cell, kit, rings, expect_active):
    mim, vmim, top, ties, sheet = (flat(layout, cell, kit, name) for name in GRID_LAYERS)
    grid = Grid(layout, unit_boxes(layout, mim))
    if min(grid.rows, grid.columns) <= 2 * rings:
        raise Failure(f"the {grid.columns} x {grid.rows} unit grid of {cell.name} leaves no active unit "
                      f"inside {rings} ring{'s' if rings > 1 else ''}")

    # bottom row first, left to right
    active = 0
    for row in range(grid.rows):
        for column in range(grid.columns):
            place = f"row {row + 1}, column {column + 1} {at(layout, grid.box(row, column))} of {cell.name}"
            box = grid.units.get((row, column))
            if box is None:
                raise Failure(f"no MIM unit at {place}")
            kind, reason = unit_kind(box, mim, vmim, top, ties, sheet)
            if kind is None:
                raise Failure(f"unit at {place} {reason}")

            depth = min(row, column, grid.rows - 1 - row, grid.columns - 1 - column)
            if depth < rings and kind == "active":
                raise Failure(f"unit at {place} is active, where ring {depth + 1} needs a dummy")
            if depth >= rings and kind == "dummy":
                raise Failure(f"unit at {place} is a dummy inside ring {rings}, where an active unit belongs")
            active += kind == "active"

    if active != expect_active:
        raise Failure(f"dummy ring of {rings} in {cell.name} is complete, but around {active} active units "
                      f"where {expect_active} are expected")
    return f"dummy ring of {rings} complete around {active} active units in {cell.name}"


def unit_boxes(layout, mim):
    polygons = sorted(mim.each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))
    boxes = [polygon.bbox() for polygon in polygons]
    for box, polygon in zip(boxes, polygons):
        if not polygon.is_box():
            raise Failure(f"MIM at {at(layout, box)} is not a rectangle")
        if box.width() != box.height():
            raise Failure(f"MIM unit at {at(layout, box)} is {um(layout, box.width())} x "
                          f"{um(layout, box.height())} um, not square")

    size, count = Counter(box.width() for box in boxes).most_common(1)[0]
    for box in boxes:
        if box.width() != size:
            raise Failure(f"MIM unit at {at(layout, box)} is {um(layout, box.width())} um square, "
                          f"unlike the {um(layout, size)} um of {count} other units")
    return boxes


# The pitch on each axis is the commonest step between neighbouring unit
# columns (or rows), and the lattice is anchored on the line holding the
# most units. A single stray unit then shows up as off the pitch instead of
# shrinking the pitch down to its own offset.
class Grid:
    def __init__(self, layout, boxes):
        self.layout = layout
        self.size = boxes[0].width()
        self.left, self.pitch_x, self.columns = self.axis(boxes, "x", lambda box: box.left)
        self.bottom, self.pitch_y, self.rows = self.axis(boxes, "y", lambda box: box.bottom)
        self.units = {((box.bottom - self.bottom) // self.pitch_y, (box.left - self.left) // self.pitch_x): box
                      for box in boxes}

    def axis(self, boxes, name, corner):
        held = Counter(corner(box) for box in boxes)
        lines = sorted(held)
        if len(lines) == 1:
            return lines[0], 1, 1

        steps = Counter(upper - lower for lower, upper in zip(lines, lines[1:]))
        pitch = max(steps, key=lambda step: (steps[step], step))
        anchor = max(lines, key=lambda line: (held[line], -line))
        for box in boxes:
            if (corner(box) - anchor) % pitch:
                raise Failure(f"MIM unit at {at(self.layout, box)} is off the {um(self.layout, pitch)} um "
                              f"pitch in {name} of the other units")
        return lines[0], pitch, (lines[-1] - lines[0]) // pitch + 1

    def box(self, row, column):
        left = self.left + column * self.pitch_x
        bottom = self.bottom + row * self.pitch_y
        return db.Box(left, bottom, left + self.size, bottom + self.size)


# Active: Vmim up to TopMetal1 and no TopVia1 on that TopMetal1. Dummy: the
# same TopMetal1 also carries TopVia1 off the MIM down to the unit's own
# Metal5, so both plates sit on one net. Anything else is neither.
def unit_kind(box, mim, vmim, top, ties, sheet):
    unit = db.Region(box)
    if not unit.not_inside(sheet).is_empty():
        return None, "is not over the Metal5 sheet"
    cuts = vmim.interacting(unit)
    if cuts.is_empty():
        return None, "has no Vmim cut"
    plate = top.interacting(cuts)
    if plate.is_empty():
        return None, "has Vmim that reaches no TopMetal1"

    touching = ties.interacting(plate)
    if touching.is_empty():
        return "active", None
    landed = touching.not_interacting(mim).inside(sheet.interacting(unit))
    if landed.is_empty():
        return None, "has TopVia1 on its TopMetal1, but none off the MIM and on its Metal5"
    return "dummy", None


# ------------------------------------------------------------------ modes --
# Each mode takes the loaded cell, the kit and its own options, and returns
# its pass line.
MODES = {
    "guard": guard,
    "dummy": dummy,
}


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise Failure(message)


def ring_count(text):
    try:
        count = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a whole number of rings")
    if count < 1:
        raise argparse.ArgumentTypeError(f"{count} rings, at least 1 is needed")
    return count


def unit_count(text):
    try:
        count = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a whole number of units")
    if count < 1:
        raise argparse.ArgumentTypeError(f"{count} units, at least 1 is needed")
    return count


def parser():
    top = Parser(prog="structure", description="Structural checks of a drawn cell.")
    modes = top.add_subparsers(dest="mode", metavar="MODE", required=True)
    ring = modes.add_parser("guard", help="closed substrate guard ring around every MOS")
    ring.add_argument("--gds", required=True)
    ring.add_argument("--cell", required=True)
    grid = modes.add_parser("dummy", help="complete dummy ring around a cap_cmim unit grid")
    grid.add_argument("--gds", required=True)
    grid.add_argument("--cell", required=True)
    grid.add_argument("--rings", type=ring_count, default=1)
    grid.add_argument("--expect-active", type=unit_count, required=True, metavar="COUNT")
    return top


def main(argv=None):
    try:
        arguments = parser().parse_args(argv)
        kit = Kit.open()
        layout, cell = load(arguments.gds, arguments.cell)
        options = {key: value for key, value in vars(arguments).items() if key not in ("mode", "gds", "cell")}
        line = MODES[arguments.mode](layout, cell, kit, **options)
    except Failure as failure:
        print(f"structure: FAIL {one_line(failure)}", file=sys.stderr)
        return 1
    print(f"structure: {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
