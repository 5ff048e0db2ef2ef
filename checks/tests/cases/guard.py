# ============================================================================
# checks/tests/cases/guard.py  guard-ring cases drawn for the checks
# ============================================================================

import klayout.db as db

from checks import structure

CELL = "guard_case"

# Sizes in nm on a 1 nm database unit.
RING_BOX   = db.Box(-1500, -1500, 4500, 2000)
RING_WIDTH = 500
GAP        = (1000, 1500)
IMPLANT    = 100
CUT        = 160
CUT_PITCH  = 340
INSIDE     = ((0, 0), (2000, 0))
OUTSIDE    = (6000, 0)


class Case:
    def __init__(self, skip=()):
        self.kit = structure.Kit.open()
        self.skip = set(skip)
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(CELL)
        self.nmos = self.device("nmos", pmos=False)
        self.pmos = self.device("pmos", pmos=True)

    def draw(self, cell, name, box):
        if name in self.skip:
            return
        layer, datatype = self.kit.layer(f"{name}.drawing")
        cell.shapes(self.layout.layer(layer, datatype)).insert(box)

    # --------------------------------------------------------------- MOS --
    # One finger, 0.5 um wide and 0.13 um long, with a contacted source and
    # drain.
    def device(self, name, pmos):
        cell = self.layout.create_cell(name)
        self.draw(cell, "Activ", db.Box(0, 0, 1000, 500))
        self.draw(cell, "GatPoly", db.Box(435, -180, 565, 680))
        for left in (90, 750):
            self.draw(cell, "Cont", db.Box(left, 170, left + CUT, 330))
            self.draw(cell, "Metal1", db.Box(left - 30, 140, left + CUT + 30, 360))
        if pmos:
            self.draw(cell, "pSD", db.Box(-300, -300, 1300, 800))
        return cell

    def place(self, device, x, y):
        self.top.insert(db.CellInstArray(device.cell_index(), db.Trans(x, y)))

    # -------------------------------------------------------------- ring --
    # Four overlapping rows; narrow sets the width of the right-hand one and
    # gap cuts the bottom one.
    def ring(self, narrow=None, gap=False):
        box, width = RING_BOX, RING_WIDTH
        right = narrow or width
        rows = [
            db.Box(box.left, box.bottom, box.right, box.bottom + width),
            db.Box(box.left, box.top - width, box.right, box.top),
            db.Box(box.left, box.bottom, box.left + width, box.top),
            db.Box(box.right - right, box.bottom, box.right, box.top),
        ]
        if gap:
            bottom = rows.pop(0)
            rows[:0] = [db.Box(bottom.left, bottom.bottom, GAP[0], bottom.top),
                        db.Box(GAP[1], bottom.bottom, bottom.right, bottom.top)]
        for row in rows:
            self.draw(self.top, "Activ", row)
            self.draw(self.top, "pSD", row.enlarged(IMPLANT, IMPLANT))
            self.draw(self.top, "Metal1", row)
            self.contacts(row)

    def contacts(self, row):
        horizontal = row.width() > row.height()
        length, across = (row.width(), row.height()) if horizontal else (row.height(), row.width())
        count = (length - 2 * RING_WIDTH - CUT) // CUT_PITCH + 1
        start = (length - (count - 1) * CUT_PITCH - CUT) // 2
        offset = (across - CUT) // 2
        for index in range(max(count, 0)):
            along = start + index * CUT_PITCH
            if horizontal:
                box = db.Box(row.left + along, row.bottom + offset, row.left + along + CUT, row.bottom + offset + CUT)
            else:
                box = db.Box(row.left + offset, row.bottom + along, row.left + offset + CUT, row.bottom + along + CUT)
            self.draw(self.top, "Cont", box)

    def write(self, path):
        self.layout.write(str(path))
        return path


# ------------------------------------------------------------------ cases --
def build(path, ring=True, narrow=None, gap=False, outside=False, pmos=False, gates=True, skip=()):
    case = Case(skip)
    if gates:
        for x, y in INSIDE:
            case.place(case.pmos if pmos and x == INSIDE[0][0] else case.nmos, x, y)
    else:
        case.draw(case.top, "GatPoly", db.Box(0, -180, 130, 680))
    if outside:
        case.place(case.nmos, *OUTSIDE)
    if ring:
        case.ring(narrow=narrow, gap=gap)
    return case.write(path)
