# ============================================================================
# checks/tests/cases/capgrid.py  cap_cmim unit grids drawn for the checks
# ============================================================================

import klayout.db as db

from checks import structure

CELL = "capgrid_case"

# Sizes in nm on a 1 nm database unit.
UNIT        = 4000
PITCH       = 7500
CUT         = 420
CUT_SPACE   = 840
CUT_MARGIN  = 360
PLATE_INSET = 110
TAB         = (1600, 1640)
TIE         = (700, 420)
SHEET       = 2000


class Case:
    def __init__(self, skip=()):
        self.kit = structure.Kit.open()
        self.skip = set(skip)
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(CELL)
        self.cells = {}

    def draw(self, cell, name, box):
        if name in self.skip:
            return
        layer, datatype = self.kit.layer(f"{name}.drawing")
        cell.shapes(self.layout.layer(layer, datatype)).insert(box)

    # -------------------------------------------------------------- unit --
    # MIM with a square array of Vmim under a TopMetal1 plate; a dummy's
    # plate runs out to the right onto one TopVia1 beside the MIM.
    def unit(self, kind, size=UNIT):
        if (kind, size) in self.cells:
            return self.cells[kind, size]
        cell = self.layout.create_cell(f"{kind}_{size}")
        self.draw(cell, "MIM", db.Box(0, 0, size, size))

        count = (size - 2 * CUT_MARGIN + CUT_SPACE) // (CUT + CUT_SPACE)
        start = (size - count * (CUT + CUT_SPACE) + CUT_SPACE) // 2
        for row in range(count):
            for column in range(count):
                left = start + column * (CUT + CUT_SPACE)
                bottom = start + row * (CUT + CUT_SPACE)
                self.draw(cell, "Vmim", db.Box(left, bottom, left + CUT, bottom + CUT))
        self.draw(cell, "TopMetal1", db.Box(PLATE_INSET, PLATE_INSET, size - PLATE_INSET, size - PLATE_INSET))

        if kind == "dummy":
            reach, width = TAB
            offset, cut = TIE
            middle = size // 2
            tab = db.Box(size - PLATE_INSET, middle - width // 2, size + reach, middle + width // 2)
            self.draw(cell, "TopMetal1", tab)
            self.draw(cell, "TopVia1", db.Box(size + offset, middle - cut // 2, size + offset + cut, middle + cut // 2))
        self.cells[kind, size] = cell
        return cell

    def place(self, cell, row, column, shift=(0, 0)):
        x, y = column * PITCH + shift[0], row * PITCH + shift[1]
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, y)))

    def sheet(self, rows, columns):
        box = db.Box(0, 0, (columns - 1) * PITCH + UNIT, (rows - 1) * PITCH + UNIT)
        self.draw(self.top, "Metal5", box.enlarged(SHEET, SHEET))

    def write(self, path):
        self.layout.write(str(path))
        return path


# ------------------------------------------------------------------ cases --
# Rows count from the bottom and columns from the left, both from 0. The
# outer rings of the grid are dummies; swapped positions get the other kind,
# and sizes and shifts redraw or move single units.
def build(path, columns=5, rows=4, rings=1, missing=(), swapped=(), sizes=None, shifts=None, skip=()):
    case = Case(skip)
    sizes, shifts = sizes or {}, shifts or {}
    for row in range(rows):
        for column in range(columns):
            if (row, column) in missing:
                continue
            depth = min(row, column, rows - 1 - row, columns - 1 - column)
            dummy = (depth < rings) != ((row, column) in swapped)
            cell = case.unit("dummy" if dummy else "active", sizes.get((row, column), UNIT))
            case.place(cell, row, column, shifts.get((row, column), (0, 0)))
    case.sheet(rows, columns)
    return case.write(path)


def drop_bottom_row(path, columns=5, rows=4, rings=1):
    return build(path, columns, rows, rings, missing=[(0, column) for column in range(columns)])
