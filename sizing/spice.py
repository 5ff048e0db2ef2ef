# ============================================================================
# sizing/spice.py          ngspice runs, one folder and one thread each
# ============================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "sizing"
CORNERS = ("tt", "ss", "ff")
TEMPS = (-40, 27, 85)
PVT = tuple((corner, temp) for corner in CORNERS for temp in TEMPS)
MINUTES = 10

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SpiceError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise SpiceError(f"no ihp-sg13g2 under {root}")
    return kit


def model_file(name):
    path = pdk_root() / "libs.tech" / "ngspice" / "models" / name
    if not path.is_file():
        raise SpiceError(f"kit model file {path} is missing")
    return path


def run(deck, folder, minutes=MINUTES):
    """Runs one deck in its own folder and returns ngspice's standard output.

    A missing ngspice, a time-out, an error line or a non-zero exit raises.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = pdk_root() / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(init, folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not installed")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60, env=environment)
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"ngspice ran over {minutes} minutes in {folder}") from error
    output = done.stdout + done.stderr
    (folder / "ngspice.out").write_text(output)
    if done.returncode != 0:
        raise SpiceError(f"ngspice exited {done.returncode} in {folder}")
    for line in output.splitlines():
        words = line.strip()
        if words.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in words:
            raise SpiceError(f"ngspice error in {folder}: {words}")
    return output


def figures(output, names):
    """Values printed as 'name = number'. A name that was not printed raises."""
    found = {}
    for name in names:
        match = re.search(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", output, re.M)
        if not match:
            raise SpiceError(f"ngspice printed no value for {name}")
        found[name] = float(match.group(1))
    return found


def read_columns(path, count):
    """Rows of a wrdata file: every second column is a value."""
    rows = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * count:
            raise SpiceError(f"{path}: a row has {len(words)} columns, not {2 * count}")
        rows.append([float(words[2 * index + 1]) for index in range(count)] + [float(words[0])])
    if not rows:
        raise SpiceError(f"{path} holds no rows")
    return rows
