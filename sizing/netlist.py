# ============================================================================
# sizing/netlist.py        transistor netlists of the sized sensors
# ============================================================================

from sizing import toml
from sizing.model import Mos

CORE = ("core.pref", "core.nref", "core.n1", "core.p1", "followers.n", "followers.p", "logic.n", "logic.p")
REQUIRED = {
    "falling": ("edge", "trip_v") + CORE + ("control.set", "control.idle"),
    "rising": ("edge", "trip_v") + CORE + ("control.reset", "control.clamp", "divider.unit_w_um", "divider.unit_l_um",
                                           "divider.top_units", "divider.bottom_units"),
}
PORTS = {
    "falling": "DsChSL DsChSLSet DsChSen DsChFin VDD VSS",
    "rising": "ChSL ChSLRes ChSen ChFin ChSenEn VDD VSS",
}
NAMES = {"falling": "sensor_fall", "rising": "sensor_rise"}

# nref_long walks nRef through these lengths, um
NREF_LONG_LENGTHS = (24.0, 40.0)


def finger_of(entry):
    fingers = int(entry["fingers"])
    return round(float(entry["w_um"]) / fingers, 4), float(entry["l_um"])


def mos_of(entry):
    width, length = finger_of(entry)
    return Mos(width, length, int(entry["fingers"]), int(entry.get("series", 1)))


def device_entries(document):
    """Every MOS entry of a sizing file."""
    found = []
    for group in ("core", "followers", "logic", "control"):
        found += list(document.get(group, {}).values())
    return found


def read_design(path):
    document = toml.read(path, ("edge",))
    edge = document["edge"]
    if edge not in REQUIRED:
        raise toml.SizingFileError(f"{path}: unknown edge {edge!r}")
    return toml.read(path, REQUIRED[edge])


def core_of(document):
    from sizing import core

    devices = document["core"]
    return core.Core(pref=mos_of(devices["pref"]), nref=mos_of(devices["nref"]),
                     n1=mos_of(devices["n1"]), p1=mos_of(devices["p1"]))


def divider_of(document):
    from sizing import core

    entry = document["divider"]
    return core.Divider(float(entry["unit_w_um"]), float(entry["unit_l_um"]),
                        int(entry["top_units"]), int(entry["bottom_units"]))


# ------------------------------------------------------------------ gates --
def inverter(name, output, input, n, p):
    return [n.spice(f"X{name}N", output, input, "VSS", "VSS", "nmos"),
            p.spice(f"X{name}P", output, input, "VDD", "VDD", "pmos")]


def nor2(name, output, first, second, n, p):
    return [n.spice(f"X{name}NA", output, first, "VSS", "VSS", "nmos"),
            n.spice(f"X{name}NB", output, second, "VSS", "VSS", "nmos"),
            p.spice(f"X{name}PA", f"{name.lower()}_mid", first, "VDD", "VDD", "pmos"),
            p.spice(f"X{name}PB", output, second, f"{name.lower()}_mid", "VDD", "pmos")]


def nand2(name, output, first, second, n, p):
    return [n.spice(f"X{name}NA", output, first, f"{name.lower()}_mid", "VSS", "nmos"),
            n.spice(f"X{name}NB", f"{name.lower()}_mid", second, "VSS", "VSS", "nmos"),
            p.spice(f"X{name}PA", output, first, "VDD", "VDD", "pmos"),
            p.spice(f"X{name}PB", output, second, "VDD", "VDD", "pmos")]


def unit_caps(prefix, plus, minus, count, width, length):
    return [f"X{prefix}{index} {plus} {minus} cap_cmim w={width:g}u l={length:g}u" for index in range(count)]


# ---------------------------------------------------------------- sensors --
def core_lines(document, input):
    """The core on input: pRef stack from VDD to x, nRef from x to VSS,
    then the first inverter onto y1."""
    devices = document["core"]
    pref, nref = mos_of(devices["pref"]), mos_of(devices["nref"])
    return [pref.spice("XPREF", "x", input, "VDD", "VDD", "pmos"),
            nref.spice("XNREF", "x", input, "VSS", "VSS", "nmos")] + inverter(
                "I1", "y1", "x", mos_of(devices["n1"]), mos_of(devices["p1"]))


def sensor(document, name=None):
    """Subcircuit of a sized sensor with its control logic."""
    edge = document["edge"]
    name = name or NAMES[edge]
    follower_n, follower_p = mos_of(document["followers"]["n"]), mos_of(document["followers"]["p"])
    logic_n, logic_p = mos_of(document["logic"]["n"]), mos_of(document["logic"]["p"])
    control = {key: mos_of(value) for key, value in document["control"].items()}
    lines = [f".subckt {name} {PORTS[edge]}"]
    if edge == "falling":
        # core on the line, two inverters: DsChFin follows X
        lines += core_lines(document, "DsChSL")
        lines += inverter("I2", "DsChFin", "y1", follower_n, follower_p)
        # the set PMOS is enabled only while DsChSen is low
        lines += inverter("LSEN", "senb", "DsChSen", logic_n, logic_p)
        lines += nand2("LSET", "setb", "DsChSLSet", "senb", logic_n, logic_p)
        lines.append(control["set"].spice("XSET", "DsChSL", "setb", "VDD", "VDD", "pmos"))
        # idle pull-down: both controls low, and only once DsChFin reads
        # discharged, so a line preset by DsChSLSet keeps its level
        lines += nor2("LIDLE", "idle", "DsChSen", "DsChSLSet", logic_n, logic_p)
        idle = control["idle"]
        lines.append(Mos(idle.width, idle.length, idle.fingers).spice("XIDLEA", "DsChSL", "idle", "idle_mid", "VSS", "nmos"))
        lines.append(Mos(idle.width, idle.length, idle.fingers).spice("XIDLEB", "idle_mid", "DsChFin", "VSS", "VSS", "nmos"))
    else:
        divider = document["divider"]
        width, length = float(divider["unit_w_um"]), float(divider["unit_l_um"])
        # the gate opens only while ChSen is high and ChSLRes is low
        lines += inverter("LSEN", "senb", "ChSen", logic_n, logic_p)
        lines += nor2("LEN", "ChSenEn", "senb", "ChSLRes", logic_n, logic_p)
        lines += inverter("LENB", "enb", "ChSenEn", logic_n, logic_p)
        lines.append(control["reset"].spice("XRES", "ChSL", "enb", "VSS", "VSS", "nmos"))
        lines.append(control["clamp"].spice("XCLAMP", "tap", "enb", "VSS", "VSS", "nmos"))
        # top plates on the tap, so no bottom-plate parasitic loads it
        lines += unit_caps("CTOP", "tap", "ChSL", int(divider["top_units"]), width, length)
        lines += unit_caps("CBOT", "tap", "VSS", int(divider["bottom_units"]), width, length)
        # core on the tap, three inverters: ChFin is the complement of X
        lines += core_lines(document, "tap")
        lines += inverter("I2", "y2", "y1", follower_n, follower_p)
        lines += inverter("I3", "ChFin", "y2", follower_n, follower_p)
    lines.append(f".ends {name}")
    return "\n".join(lines)


def core_only(document, name="core"):
    """The core with the sensor's own inverters, for ramp and DC runs.
    Ports: in out VDD VSS."""
    edge = document["edge"]
    follower_n, follower_p = mos_of(document["followers"]["n"]), mos_of(document["followers"]["p"])
    lines = [f".subckt {name} in out VDD VSS"] + core_lines(document, "in")
    if edge == "falling":
        lines += inverter("I2", "out", "y1", follower_n, follower_p)
    else:
        lines += inverter("I2", "y2", "y1", follower_n, follower_p)
        lines += inverter("I3", "out", "y2", follower_n, follower_p)
    lines.append(f".ends {name}")
    return "\n".join(lines)


# ------------------------------------------------------------ drawn views --
def binary():
    from sizing import spice

    path = spice.ROOT / "target" / "release" / "pitchbank"
    if not path.is_file():
        raise toml.SizingFileError(f"{path} is missing; run make")
    return path


_drawn = {}


def drawn(document):
    """The SPICE view that pitchbank writes for a sizing document, the one
    netlist of the sensor that the layout is also held to."""
    import subprocess
    import tempfile
    from pathlib import Path

    text = toml.dumps(document, "sizing/search.py")
    if text not in _drawn:
        edge = document["edge"]
        with tempfile.TemporaryDirectory() as folder:
            sizing = Path(folder) / f"sensor_{edge}.toml"
            sizing.write_text(text)
            command = [str(binary()), "block", "sensor", "--edge", edge, "--trip", f"{document['trip_v']:g}",
                       "--sizing", str(sizing), "--out", folder]
            if edge == "rising":
                command += ["--reset", "yes"]
            done = subprocess.run(command, capture_output=True, text=True)
            if done.returncode != 0:
                raise toml.SizingFileError(f"pitchbank could not draw the {edge} sensor: {done.stderr.strip()}")
            view = Path(folder) / f"{NAMES[edge]}.spice"
            if not view.is_file():
                raise toml.SizingFileError(f"pitchbank wrote no {view.name}")
            _drawn[text] = view.read_text()
    return _drawn[text]
