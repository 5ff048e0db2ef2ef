# ============================================================================
# sizing/design.py         device entries of the sizing files
# ============================================================================

from sizing import core, spice, toml
from sizing.model import Mos

SWITCHES = spice.ROOT / "sizing" / "switches.toml"

# Parts of the switch file and the halves each one has
SWITCH_PARTS = {
    "charge":          ("p",),
    "discharge":       ("n", "p"),
    "sw1":             ("n", "p"),
    "sw2":             ("n", "p"),
    "charge_sense":    ("n", "p"),
    "discharge_sense": ("n",),
    "clamp":           ("n",),
}
ENTRY_KEYS = ("model", "w_um", "l_um", "fingers", "role")


# ---------------------------------------------------------------- entries --
def device_table(device, kind, role):
    table = {"model": f"sg13_lv_{kind}", "w_um": device.total_width(), "l_um": device.length,
             "fingers": device.fingers}
    if device.series > 1:
        table["series"] = device.series
    table["role"] = role
    return table


def vdd_coefficient(verdict):
    """Trip change per volt of VDD at tt 27 C, at the line."""
    point = next(one for one in verdict.points if (one.corner, one.temp) == ("tt", 27))
    high, low = core.SUPPLY_CHECKS[1], core.SUPPLY_CHECKS[0]
    return (point.supplies[high] - point.supplies[low]) / (high - low)


# ---------------------------------------------------------------- sensors --
# The set PMOS is long on purpose. A sub-nanosecond edge on DsChSL lets
# nRef's channel charge lift X past the 1.6 V limit of the lv devices.
CONTROL = {
    "falling": {"set": (Mos(0.3, 1.0, 1), "pmos", "set PMOS, VDD to DsChSL"),
                "idle": (Mos(0.3, 0.13, 1, series=2), "nmos", "idle pull-down of DsChSL, two in series")},
    "rising": {"reset": (Mos(2.0, 0.13, 2), "nmos", "ChSL reset"),
               "clamp": (Mos(2.0, 0.13, 1, series=2), "nmos", "tap clamp, two in series")},
}


def design_file(edge, candidate, notes):
    verdict = candidate.falling if edge == "falling" else candidate.rising
    chosen = candidate.core
    roles = {"pref": ("pmos", "pRef, VDD to X, gates on the core input"),
             "nref": ("nmos", "nRef, X to VSS, gate on the core input"),
             "n1": ("nmos", "first inverter, on X"), "p1": ("pmos", "first inverter, on X")}
    document = {
        "edge": edge,
        "trip_v": core.EDGES[edge]["target"],
        "search": dict(notes),
        "core": {name: device_table(device, *roles[name]) for name, device in chosen.devices().items()},
        "followers": {"n": device_table(core.FOLLOWER_N, "nmos", "later inverters"),
                      "p": device_table(core.FOLLOWER_P, "pmos", "later inverters")},
        "logic": {"n": device_table(core.FOLLOWER_N, "nmos", "control gates"),
                  "p": device_table(core.FOLLOWER_P, "pmos", "control gates")},
        "control": {name: device_table(device, kind, role) for name, (device, kind, role) in CONTROL[edge].items()},
    }
    if edge == "rising":
        divider = candidate.divider
        document["divider"] = {"unit_w_um": divider.unit_w, "unit_l_um": divider.unit_l,
                               "top_units": divider.top, "bottom_units": divider.bottom,
                               "mim_area_um2": divider.area()}
    document["model"] = {
        "worst_margin_v": round(verdict.margin(), 4),
        "budget_margin_v": round(verdict.budget_margin(), 4),
        "supply_margin_v": round(verdict.supply_margin(), 4),
        "static_spread_v": round(verdict.spread(), 4),
        "largest_shift_v": round(max(verdict.shifts(), key=abs), 4),
        "sigma_v": round(verdict.sigma_v, 4),
        "energy_pj": round(verdict.energy_pj, 4),
        "energy_pct": round(verdict.energy_pct, 3),
        "vdd_coefficient": round(vdd_coefficient(verdict), 3),
    }
    for side, terms in verdict.half_window().items():
        document["model"].update({f"half_window_{side}_{name}": round(value, 4) for name, value in terms.items()})
    document["points"] = [{
        "corner": point.corner, "temp_c": point.temp, "core_v": round(point.vth, 4), "static_v": round(point.static, 4),
        "static_vdd_1p14_v": round(point.supplies[1.14], 4), "static_vdd_1p26_v": round(point.supplies[1.26], 4),
        "static_vdd_1p08_v": round(point.supplies[1.08], 4),
        "dynamic_60pf_v": round(point.dynamic[60.0], 4), "dynamic_20pf_v": round(point.dynamic[20.0], 4),
        "delay_60pf_ns": round(point.delay_ns[60.0], 3), "delay_20pf_ns": round(point.delay_ns[20.0], 3),
        "energy_pj": round(point.energy_pj, 4), "peak_ua": round(point.peak_ua, 3)} for point in verdict.points]
    return document


# --------------------------------------------------------------- switches --
def read_switches(path=SWITCHES):
    """The switch file with every entry of every part; an entry whose width,
    length or finger count is no positive number raises."""
    required = [f"{part}.{half}.{key}" for part, halves in SWITCH_PARTS.items() for half in halves
                for key in ENTRY_KEYS]
    document = toml.read(path, required)
    for part, halves in SWITCH_PARTS.items():
        extra = set(document[part]) - set(halves)
        if extra:
            raise toml.SizingFileError(f"{path}: {part} has no half named {', '.join(sorted(extra))}")
        for half in halves:
            entry = document[part][half]
            kind = "nmos" if half == "n" else "pmos"
            if entry["model"] != f"sg13_lv_{kind}":
                raise toml.SizingFileError(f"{path}: {part}.{half} is {entry['model']!r}, not sg13_lv_{kind}")
            for key in ("w_um", "l_um", "fingers", "series"):
                value = entry.get(key, 1)
                if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
                    raise toml.SizingFileError(f"{path}: {part}.{half}.{key} is {value!r}, not a positive number")
    return document
