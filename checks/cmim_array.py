# ============================================================================
# checks/cmim_array.py     GDS size of the kit's cmim placed by reference
# ============================================================================
"""Places the kit's cmim PCell (library SG13_dev) on a grid of rows by
columns, each unit by its own reference, and writes the GDS that KLayout
makes of it, as a yardstick for the bank grid's GDS.
Run: python3 checks/cmim_array.py --rows 18 --columns 14 --side 14.38
--pitch 14.98 --out build/figures/cmim_array.gds"""

import argparse
import os
import sys
import time
from pathlib import Path

import klayout.db as db

KIT_NAME   = "ihp-sg13g2"
PCELL_PATH = ("libs.tech/klayout/python", "libs.tech/klayout/python/pycell4klayout-api/source/python")
LIBRARY    = "SG13_dev"
PCELL      = "cmim"
SIDE_MOST  = 32
TOP        = "cmim_array"


class Failure(Exception):
    pass


def one_line(text):
    return " ".join(str(text).split())


def count(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a whole number")
    if not 1 <= value <= SIDE_MOST:
        raise argparse.ArgumentTypeError(f"{value} is outside 1 to {SIDE_MOST}")
    return value


def micrometres(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a length in um")
    if not value > 0:
        raise argparse.ArgumentTypeError(f"{text} um is not a positive length")
    return value


# The kit's PCell code logs a warning on stderr for each drawing when the
# psutil package is missing. psutil only serves the code's conditional
# blocks, and the cmim code holds none.
def library():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise Failure("PDK_ROOT is not set")
    kit = Path(root) / KIT_NAME
    paths = [kit / path for path in PCELL_PATH]
    if not all(path.is_dir() for path in paths):
        raise Failure(f"no kit {KIT_NAME} with KLayout PCells under {root}")
    sys.path[:0] = [str(path) for path in paths if str(path) not in sys.path]
    import sg13g2_pycell_lib  # noqa: F401
    found = db.Library.library_by_name(LIBRARY)
    if found is None:
        raise Failure(f"the kit's PCell code registers no library {LIBRARY}")
    return found


def build(rows, columns, side, pitch):
    if pitch < side:
        raise Failure(f"pitch {pitch} um is below the side {side} um")
    library()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(TOP)
    unit = layout.create_cell(PCELL, LIBRARY, {"w": f"{side}u", "l": f"{side}u"})
    if unit is None or unit.bbox().empty():
        raise Failure(f"PCell {PCELL} of {LIBRARY} drew nothing at {side} um")
    step = round(pitch / layout.dbu)
    for row in range(rows):
        for column in range(columns):
            top.insert(db.CellInstArray(unit.cell_index(), db.Trans(column * step, row * step)))
    return layout, top


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cmim_array", description=__doc__.splitlines()[0])
    parser.add_argument("--rows", type=count, required=True)
    parser.add_argument("--columns", type=count, required=True)
    parser.add_argument("--side", type=micrometres, required=True, metavar="UM")
    parser.add_argument("--pitch", type=micrometres, required=True, metavar="UM")
    parser.add_argument("--out", required=True)
    try:
        arguments = parser.parse_args(argv)
    except SystemExit as error:
        if error.code == 0:
            return 0
        print("cmim_array: FAIL bad arguments", file=sys.stderr)
        return 2
    try:
        layout, top = build(arguments.rows, arguments.columns, arguments.side, arguments.pitch)
        out = Path(arguments.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        start = time.perf_counter()
        layout.write(str(out))
        elapsed = (time.perf_counter() - start) * 1e3
    except (Failure, RuntimeError, OSError) as failure:
        print(f"cmim_array: FAIL {one_line(failure)}", file=sys.stderr)
        return 1
    units = top.child_instances()
    print(f"cmim_array: {units} {PCELL} PCells of {arguments.side} um by reference, "
          f"{out.stat().st_size} B in {elapsed:.2f} ms, {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
