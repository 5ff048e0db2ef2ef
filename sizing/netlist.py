# ============================================================================
# sizing/netlist.py        transistor netlists of the sized sensors
# ============================================================================

from sizing import toml
from sizing.model import Mos

REQUIRED = ("edge", "trip_v", "sense", "devices.pref", "devices.n1", "devices.p1", "followers.n", "followers.p")


def mos_of(entry):
    fingers = int(entry["fingers"])
    return Mos(round(float(entry["w_um"]) / fingers, 4), float(entry["l_um"]), fingers, int(entry.get("series", 1)))


def read_design(path):
    document = toml.read(path, REQUIRED)
    if document["edge"] == "falling":
        toml.read(path, ("shifter.pull", "shifter.push", "shifter.mirror_in", "shifter.mirror_diode",
                         "shifter.mirror_out", "shifter.default", "shifter.out_n", "shifter.out_p"))
    return document


def sensor(document, name="sensor"):
    """Subcircuit of the sensor core with its followers, and for the falling
    sensor the level shifter. Ports: line out vdd vss."""
    devices = {key: mos_of(value) for key, value in document["devices"].items()}
    follower_n = mos_of(document["followers"]["n"])
    follower_p = mos_of(document["followers"]["p"])
    rises = document["sense"] == "vref_rises_through_switching_point"
    lines = [f".subckt {name} line out vdd vss"]
    lines.append(devices["pref"].spice("XPREF", "vref", "vss", "line", "line", "pmos"))
    if "nref" in devices:
        lines.append(devices["nref"].spice("XNREF", "vref", "line", "vss", "vss", "nmos"))
    if "diode" in devices:
        lines.append(devices["diode"].spice("XNDIO", "vref", "vref", "vss", "vss", "nmos"))
    lines.append(devices["n1"].spice("XN1", "o1", "vref", "vss", "vss", "nmos"))
    lines.append(devices["p1"].spice("XP1", "o1", "vref", "line", "line", "pmos"))
    lines.append(follower_n.spice("XN2", "o2", "o1", "vss", "vss", "nmos"))
    lines.append(follower_p.spice("XP2", "o2", "o1", "line", "line", "pmos"))
    if document["edge"] == "rising":
        # ChFin is high past the trip: o2 where Vref rises through the first
        # inverter's switching point, else o1 buffered once more
        if rises:
            lines.append("Rout o2 out 1")
        else:
            lines.append(follower_n.spice("XN3", "out", "o2", "vss", "vss", "nmos"))
            lines.append(follower_p.spice("XP3", "out", "o2", "line", "line", "pmos"))
    else:
        # pull is high above the trip, push below it
        above, below = ("o2", "o1") if rises else ("o1", "o2")
        lines += shifter_lines(document, above, below, "vss")
    lines.append(f".ends {name}")
    return "\n".join(lines)


def shifter_lines(document, pull, push, ground):
    """The level shifter from its two inputs to out, supplied from vdd, with
    its dead-line default gated by the node line."""
    shifter = {key: mos_of(value) for key, value in document["shifter"].items()}
    return [
        shifter["pull"].spice("XPULL", "lsout", pull, ground, ground, "nmos"),
        shifter["push"].spice("XPUSH", "lsx", push, ground, ground, "nmos"),
        shifter["mirror_in"].spice("XMIN", "lsx", "lsy", "vdd", "vdd", "pmos"),
        shifter["mirror_diode"].spice("XMDIO", "lsy", "lsy", "vdd", "vdd", "pmos"),
        shifter["mirror_out"].spice("XMOUT", "lsout", "lsx", "lsy", "vdd", "pmos"),
        shifter["default"].spice("XDEF", "lsout", "line", "vdd", "vdd", "pmos"),
        shifter["out_n"].spice("XON1", "lsb", "lsout", ground, ground, "nmos"),
        shifter["out_p"].spice("XOP1", "lsb", "lsout", "vdd", "vdd", "pmos"),
        shifter["out_n"].spice("XON2", "out", "lsb", ground, ground, "nmos"),
        shifter["out_p"].spice("XOP2", "out", "lsb", "vdd", "vdd", "pmos"),
    ]


def core_of(document):
    """The hand model's Core and Shifter of a sizing file."""
    from sizing import sensors

    devices = {key: mos_of(value) for key, value in document["devices"].items()}
    absent = Mos(0.3, 0.13, 0)
    core = sensors.Core(pref=devices["pref"], nref=devices.get("nref", absent), diode=devices.get("diode", absent),
                        n1=devices["n1"], p1=devices["p1"], follower=mos_of(document["followers"]["n"]).fingers)
    shifter = sensors.Shifter(**{key: mos_of(value) for key, value in document.get("shifter", {}).items()})
    return core, shifter
