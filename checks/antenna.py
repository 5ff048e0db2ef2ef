# ============================================================================
# checks/antenna.py        the kit's KLayout antenna deck on drawn cells
# ============================================================================

import argparse
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from collections import Counter
from pathlib import Path

KIT_NAME = "ihp-sg13g2"
RUNNER   = "libs.tech/klayout/tech/drc/run_drc.py"
DECK     = "libs.tech/klayout/tech/drc/rule_decks/antenna.drc"
RUNS     = Path("build/antenna")


class Failure(Exception):
    pass


def one_line(text):
    return " ".join(str(text).split())


def kit_file(name):
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise Failure("PDK_ROOT is not set")
    path = Path(root) / KIT_NAME / name
    if not path.is_file():
        raise Failure(f"the kit has no {path}")
    return path.resolve()


# ----------------------------------------------------------------- report --
# Rule names hold dots, so KLayout quotes them where an item names its
# category ('Ant.b_Metal1').
def category_name(text):
    text = (text or "").strip()
    quoted = re.fullmatch(r"'([^']*)'", text)
    return quoted.group(1) if quoted else text


def read_report(path, cell):
    path = Path(path)
    if not path.is_file():
        raise Failure(f"no report {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise Failure(f"report {path} is garbled: {one_line(error)}")
    if root.tag != "report-database":
        raise Failure(f"report {path} is no KLayout report database (root <{root.tag}>)")

    generator = root.findtext("generator") or ""
    deck = kit_file(DECK)
    if str(deck) not in generator:
        raise Failure(f"report {path} was not written by the kit's antenna deck {deck}")
    top = (root.findtext("top-cell") or "").strip()
    if top != cell:
        raise Failure(f"report {path} is for cell '{top}', not {cell}")

    categories = root.find("categories")
    items = root.find("items")
    if categories is None or items is None:
        raise Failure(f"report {path} has no <categories> or no <items>")
    rules = {category_name(node.findtext("name")) for node in categories.iter("category")}
    if not rules:
        raise Failure(f"report {path} holds no rule, so the deck checked nothing")
    if "" in rules:
        raise Failure(f"report {path} has a rule without a name")

    counts = Counter()
    for item in items.findall("item"):
        rule = category_name(item.findtext("category"))
        if rule not in rules:
            raise Failure(f"report {path} has an item of rule '{rule}', which it does not list")
        counts[rule] += 1
    return counts


def violations(counts):
    total = sum(counts.values())
    rules = ", ".join(f"{rule} ({count})" for rule, count in sorted(counts.items()))
    return f"{total} violation{'s' if total > 1 else ''} of {rules}"


# ------------------------------------------------------------------- run --
# The kit's runner with --antenna_only runs antenna.drc alone on the named
# top cell and exits 1 on a violation as on a crash, so its report decides
# which of the two it was.
def run(gds, cell, directory, threads):
    gds = Path(gds)
    if not gds.is_file():
        raise Failure(f"no GDS file {gds}")
    runner = kit_file(RUNNER)
    directory = Path(directory)
    shutil.rmtree(directory, ignore_errors=True)
    directory.mkdir(parents=True)

    # --density_thr is the runner's only thread setting, and it hands it to
    # every deck it runs, the antenna deck included.
    command = [sys.executable, str(runner), f"--path={gds.resolve()}", f"--topcell={cell}",
               "--antenna_only", f"--run_dir={directory.resolve()}", f"--density_thr={threads}"]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise Failure(f"the kit's runner did not start: {one_line(error)}")
    output = result.stdout + result.stderr
    (directory / "runner.log").write_text(output)

    report = directory / f"{gds.stem}_{cell}_antenna.lyrdb"
    if not report.is_file():
        last = output.strip().splitlines()[-1:] or ["no output"]
        raise Failure(f"the kit's runner exited {result.returncode} without a report: {one_line(last[0])}")
    counts = read_report(report, cell)
    if not counts and result.returncode != 0:
        raise Failure(f"the kit's runner exited {result.returncode} with a clean report, "
                      f"see {directory / 'runner.log'}")
    return counts


def verdict(cell, judge, *arguments):
    try:
        counts = judge(*arguments)
    except Failure as failure:
        return False, f"antenna: FAIL {cell}: {one_line(failure)}"
    if counts:
        return False, f"antenna: FAIL {cell}: {violations(counts)}"
    return True, f"antenna: PASS {cell}"


# ------------------------------------------------------------------ modes --
# Each mode yields one verdict for each cell as soon as it is known.
def cells_mode(arguments):
    folder = Path(arguments.folder)
    found = {path.stem: path for path in sorted(folder.glob("*.gds"))}
    if not found and not arguments.expect:
        yield False, f"antenna: FAIL {folder}: no GDS file to check"
    for cell in arguments.expect:
        if cell not in found:
            yield False, f"antenna: FAIL {cell}: no GDS file {folder / (cell + '.gds')}"
    for cell, gds in found.items():
        yield verdict(cell, run, gds, cell, Path(arguments.runs) / cell, arguments.threads)


def cell_mode(arguments):
    directory = Path(arguments.runs) / arguments.cell
    yield verdict(arguments.cell, run, arguments.gds, arguments.cell, directory, arguments.threads)


def report_mode(arguments):
    yield verdict(arguments.cell, read_report, arguments.report, arguments.cell)


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise Failure(message)


def thread_count(text):
    try:
        count = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a whole number of threads")
    if count < 1:
        raise argparse.ArgumentTypeError(f"{count} threads, at least 1 is needed")
    return count


def parser():
    top = Parser(prog="antenna", description="The kit's antenna deck on drawn cells.")
    modes = top.add_subparsers(dest="mode", metavar="MODE", required=True)

    many = modes.add_parser("cells", help="every GDS of a folder, each named after its top cell")
    many.add_argument("folder")
    many.add_argument("--expect", nargs="*", default=[], metavar="CELL")

    one = modes.add_parser("cell", help="one cell of a GDS file")
    one.add_argument("--gds", required=True)
    one.add_argument("--cell", required=True)

    for mode in (many, one):
        mode.add_argument("--runs", default=str(RUNS), metavar="DIR")
        mode.add_argument("--threads", type=thread_count, default=1)

    judged = modes.add_parser("report", help="a report database the deck has written")
    judged.add_argument("--report", required=True)
    judged.add_argument("--cell", required=True)
    return top


MODES = {
    "cells":  cells_mode,
    "cell":   cell_mode,
    "report": report_mode,
}


def main(argv=None):
    try:
        arguments = parser().parse_args(argv)
    except Failure as failure:
        print(f"antenna: FAIL {one_line(failure)}", file=sys.stderr)
        return 1
    failed = 0
    for passed, line in MODES[arguments.mode](arguments):
        print(line, flush=True)
        failed += not passed
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
