# ============================================================================
# checks/capacitance.py    extracted grid capacitance against the hand value
# ============================================================================
"""Sums each capacitor of an extracted cap_cmim grid (its units at the kit's
area and edge capacitance, and the wiring capacitance on its net) and
compares it with the hand value of its unit count and unit size.
Run: python3 checks/capacitance.py --netlist FILE --cell NAME --unit-um S
--caps CapA:64,CapB1:64,CapB2:64"""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sizing import capacitors  # noqa: E402

TOLERANCE = 0.02
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class CapacitanceError(ValueError):
    pass


def value(text):
    """A SPICE number with its scale suffix, in SI units."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise CapacitanceError(f"cannot read the number {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)


def subcircuit(text, cell):
    """Lines of one subcircuit, continuation lines joined."""
    lines, inside, found = [], False, False
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines and inside:
            lines[-1] += " " + line[1:]
            continue
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside, found = True, True
            continue
        if words[0].lower() == ".ends" and inside:
            inside = False
            continue
        if inside:
            lines.append(line)
    if not found:
        raise CapacitanceError(f"no subcircuit {cell}")
    if inside:
        raise CapacitanceError(f"subcircuit {cell} has no .ends")
    return lines


def extracted(text, cell, mim, unit_um=None):
    """{net: (units, farads)} of every net that holds a cap_cmim top plate,
    with the wiring capacitance that touches the net. With unit_um, a unit
    of any other size is an error."""
    units, farads, wiring = {}, {}, []
    for line in subcircuit(text, cell):
        words = line.split()
        name = words[0].lower()
        if name.startswith("x") and "cap_cmim" in [word.lower() for word in words]:
            at = [word.lower() for word in words].index("cap_cmim")
            if at < 3:
                raise CapacitanceError(f"cannot read the terminals of {line!r}")
            plus, minus = words[1], words[2]
            parameters = dict(word.lower().split("=", 1) for word in words[at + 1:] if "=" in word)
            if "w" not in parameters or "l" not in parameters:
                raise CapacitanceError(f"no w or l on {line!r}")
            width, length = value(parameters["w"]) * 1e6, value(parameters["l"]) * 1e6
            count = int(value(parameters.get("m", "1")))
            if unit_um is not None and (abs(width - unit_um) > 1e-3 or abs(length - unit_um) > 1e-3):
                raise CapacitanceError(f"a unit of {width:g} x {length:g} um on {plus}, not {unit_um:g} um square")
            if plus == minus:
                continue
            units[plus] = units.get(plus, 0) + count
            farads[plus] = farads.get(plus, 0.0) + count * mim.unit(width, length)
        elif name.startswith("c"):
            if len(words) < 4:
                raise CapacitanceError(f"cannot read {line!r}")
            wiring.append((words[1], words[2], value(words[3])))
        elif name.startswith(("x", "m", "r", "d")):
            continue
        else:
            raise CapacitanceError(f"unknown line {line!r}")
    for first, second, capacitance in wiring:
        for net in (first, second):
            if net in farads:
                farads[net] += capacitance
    return {net: (units[net], farads[net]) for net in units}


def compare(found, expected, unit_farads, tolerance=TOLERANCE):
    """Rows of (name, units, hand F, extracted F, error) and the faults."""
    rows, faults = [], []
    for name, count in expected.items():
        if name not in found:
            faults.append(f"{name}: no cap_cmim top plate on this net")
            continue
        units, farads = found[name]
        hand = count * unit_farads
        error = farads / hand - 1
        rows.append((name, units, hand, farads, error))
        if units != count:
            faults.append(f"{name}: {units} units extracted, {count} expected")
        if abs(error) > tolerance:
            faults.append(f"{name}: {farads * 1e12:.4f} pF extracted, {hand * 1e12:.4f} pF by hand, "
                          f"{error * 100:+.2f} % against {tolerance * 100:g} %")
    extra = sorted(set(found) - set(expected))
    if extra:
        faults.append(f"top plates on nets that no capacitor names: {', '.join(extra)}")
    return rows, faults


def parse_caps(text):
    expected = {}
    for part in text.split(","):
        name, _, count = part.partition(":")
        if not name or not count.isdigit() or int(count) < 1:
            raise CapacitanceError(f"cannot read the capacitor {part!r}; write NAME:UNITS")
        expected[name] = int(count)
    return expected


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--unit-um", type=float, required=True)
    parser.add_argument("--caps", required=True)
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args(argv)
    try:
        path = Path(arguments.netlist)
        if not path.is_file():
            raise CapacitanceError(f"no netlist {path}")
        mim = capacitors.read(arguments.corner)
        expected = parse_caps(arguments.caps)
        found = extracted(path.read_text(errors="replace"), arguments.cell, mim, arguments.unit_um)
        rows, faults = compare(found, expected, mim.unit(arguments.unit_um, arguments.unit_um))
    except (CapacitanceError, capacitors.CapacitorError, OSError) as error:
        print(f"capacitance: FAIL {error}")
        return 1
    for name, units, hand, farads, error in rows:
        print(f"{name}: {units} units, {farads * 1e12:.4f} pF extracted, {hand * 1e12:.4f} pF by hand, "
              f"{error * 100:+.2f} %")
    if faults:
        print("capacitance: FAIL " + "; ".join(faults))
        return 1
    print(f"capacitance: {len(rows)} capacitors within {TOLERANCE * 100:g} % of the hand value")
    return 0


if __name__ == "__main__":
    sys.exit(main())
