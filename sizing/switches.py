# ============================================================================
# sizing/switches.py       bank switches against hold and the settled bank
# ============================================================================
"""Sizes the switches on VBANK and writes sizing/switches.toml.
Run: python3 -m sizing.switches"""

import argparse
import concurrent.futures
import math
import sys

from sizing import capacitors, confirm, design, limits, netlist, spice, toml
from sizing.model import Mos

FOLDER = spice.BUILD / "switches"
WORKERS = 3

# ------------------------------------------------------------------- bank --
SOURCE_V = 1.2
VDD_V = 1.2
BANK_V = 1.0
LOAD_OHM = 1500.0
LOAD_F = 1e-12
EVENT_F = 60e-12
UNITS = 64
UNIT_UM = 14.38
HOLD_S = 10e-6
LEAK_PVT = ("ff", 85)
SPOT_PVT = (("tt", 27), ("ss", -40), ("ff", 85))
CHARGE_EVENT = (0.4, 1.0)
DISCHARGE_EVENT = (1.0, 0.4)
DROP_BANK_V = 0.5

# ---------------------------------------------------------------- supplies --
# (VSRC, VDD) of the leakage runs. The hold budget holds at the first two.
# VDD 1.08 V is the low supply of the crossing study and is only recorded.
SUPPLIES = {
    "vsrc_1p2_vdd_1p2":  (1.2, 1.2),
    "vsrc_1p0_vdd_1p2":  (1.0, 1.2),
    "vsrc_1p2_vdd_1p08": (1.2, 1.08),
}
HELD_SUPPLIES = ("vsrc_1p2_vdd_1p2", "vsrc_1p0_vdd_1p2")
NOMINAL = "vsrc_1p2_vdd_1p2"
LOW_SOURCE = "vsrc_1p0_vdd_1p2"
LOW_VDD = "vsrc_1p2_vdd_1p08"

# ---------------------------------------------------------------- devices --
LENGTH_UM = 0.13
NMOS_FINGER_UM = 2.0
PMOS_FINGER_UM = 5.0
CHARGE_WIDTHS_UM = (4.0, 4.5, 5.0, 5.5, 6.0, 6.5, 7.0, 8.0)
CHARGE_EVENT_TT_NS = 46.0
# The discharge gate keeps the size that both sensors were confirmed with.
DISCHARGE_FINGERS = (3, 40)
SW_NMOS_FINGERS = (1, 2, 3, 4, 5, 6)
SW_PMOS_FINGERS = 8
SENSE_FINGERS = 1
# The empty-bank clamp: stacked NMOS halves from VBANK to VSS, gated by a
# NOR on VDD of VSRC and VBANK, so that VBANK is held at VSS while VDD comes
# up before VSRC, and is let go once either is high. 1 um halves held the
# VDD-first bank at 6.9 mV and 2 um at 6.5 mV (ff 85 C, extracted tile with
# the clamp added to the deck), for half the width of off NMOS on VBANK.
CLAMP_UM = 1.0
CHARGE_PROBE = "charge_p"

# Far node of each part with every switch off, the n-well of its PMOS half
# and the supply of the inverter that drives that PMOS gate. Only the charge
# PMOS has its well and driver on VSRC. A bank-range PMOS that is off has
# its gate at VDD, above every bank-range node whatever VSRC is.
SIDES = {
    "charge":          ("vsrc",   "vsrc", "vsrc"),
    "discharge":       ("vout",   "vdd",  "vdd"),
    "sw1":             ("capb1",  "vdd",  "vdd"),
    "sw2":             ("capb2",  "vdd",  "vdd"),
    "charge_sense":    ("chsl",   "vdd",  "vdd"),
    "discharge_sense": ("dschsl", None,   None),
    "clamp":           ("vss",    None,   None),
}
ROLES = {
    ("charge", "p"):          "charge switch, VSRC to VBANK, n-well on VSRC",
    ("discharge", "n"):       "discharge gate NMOS halves, VBANK to VOUT",
    ("discharge", "p"):       "discharge gate PMOS half, VBANK to VOUT, n-well on VDD",
    ("sw1", "n"):             "SW1 NMOS halves, VBANK to CapB1",
    ("sw1", "p"):             "SW1 PMOS half, VBANK to CapB1, n-well on VDD",
    ("sw2", "n"):             "SW2 NMOS halves, VBANK to CapB2",
    ("sw2", "p"):             "SW2 PMOS half, VBANK to CapB2, n-well on VDD",
    ("charge_sense", "n"):    "ChSen gate NMOS halves, VBANK to ChSL",
    ("charge_sense", "p"):    "ChSen gate PMOS half, VBANK to ChSL, n-well on VDD",
    ("discharge_sense", "n"): "DsChSen gate NMOS halves, VBANK to DsChSL, no PMOS half",
    ("clamp", "n"):           "empty-bank clamp NMOS halves, VBANK to VSS, on while VSRC and VBANK are both low",
}

# ------------------------------------------------------------------ study --
STUDY_PVT = ("ss", -40)
READING_V = 0.40
SETTLED_MARGIN_V = 0.02
# The sensor trips above 0.40 V, where CapB1 and CapB2 lag VBANK further,
# so the bank is also settled from the sensor's 60 pF bench trip plus the
# 5 ns hold, and held to the window without margin.
TRIP_BANK_PF = 60.0
TRIP_START_V = 1.0
OPEN_NS = 1.0
EDGE_NS = 0.1
REACH_STOP_NS = 1500.0
SETTLE_NS = 3000.0
SETTLED_SPREAD_V = 1e-3
REPEAT_TOLERANCE_V = 2e-3
HAND_TOLERANCE = 0.30
# 100 mV across the discharge gate, inside the 35 to 190 mV that it drops
# into the load over the nine PVT points
RESISTANCE_STEP_V = 0.1
BANK_WAVES = ("bank", "capb1", "capb2")


class SizingError(RuntimeError):
    pass


# ------------------------------------------------------------------ parts --
def nmos(fingers):
    return Mos(NMOS_FINGER_UM, LENGTH_UM, fingers, series=2)


def pmos(fingers):
    return Mos(PMOS_FINGER_UM, LENGTH_UM, fingers)


def make_parts(charge_um, sw_fingers, discharge=DISCHARGE_FINGERS):
    """{part: {half: Mos}} of every switch on VBANK."""
    return {
        "charge": {"p": Mos(charge_um, LENGTH_UM, 1)},
        "discharge": {"n": nmos(discharge[0]), "p": pmos(discharge[1])},
        "sw1": {"n": nmos(sw_fingers), "p": pmos(SW_PMOS_FINGERS)},
        "sw2": {"n": nmos(sw_fingers), "p": pmos(SW_PMOS_FINGERS)},
        "charge_sense": {"n": nmos(SENSE_FINGERS), "p": pmos(SENSE_FINGERS)},
        "discharge_sense": {"n": nmos(SENSE_FINGERS)},
        "clamp": {"n": Mos(CLAMP_UM, LENGTH_UM, 1, series=2)},
    }


def parts_of(document):
    """Parts from a switch file in the form of the sensor files."""
    return {part: {half: netlist.mos_of(document[part][half]) for half in halves}
            for part, halves in design.SWITCH_PARTS.items()}


# Gate drivers of the switch block: control gates, NMOS-gate drivers, the
# drivers of the 40 um and 200 um PMOS halves, and the clamp's NOR, whose
# long PMOS pull-up lets a VBANK input near the NMOS threshold pull it low.
DRIVERS = {
    "logic":       (Mos(0.3, LENGTH_UM, 1), Mos(0.5, LENGTH_UM, 1), "control gates"),
    "drive":       (Mos(0.5, LENGTH_UM, 1), Mos(1.0, LENGTH_UM, 1), "NMOS-gate and charge-gate drivers"),
    "drive_mid":   (Mos(1.0, LENGTH_UM, 1), Mos(2.0, LENGTH_UM, 1), "SW1 and SW2 PMOS-gate drivers"),
    "drive_large": (Mos(1.0, LENGTH_UM, 2), Mos(2.0, LENGTH_UM, 2), "discharge PMOS-gate driver"),
    "clamp_logic": (Mos(1.0, LENGTH_UM, 1), Mos(0.3, 1.0, 1), "empty-bank clamp NOR of VSRC and VBANK"),
}


def driver_entries():
    return {name: {"n": design.device_table(nmos_device, "nmos", role),
                   "p": design.device_table(pmos_device, "pmos", role)}
            for name, (nmos_device, pmos_device, role) in DRIVERS.items()}


def entries(parts):
    return {part: {half: design.device_table(device, "nmos" if half == "n" else "pmos", ROLES[(part, half)])
                   for half, device in halves.items()} for part, halves in parts.items()}


def capacitor_f(corner):
    """One of CapA, CapB1 and CapB2 at the cap corner of a process corner."""
    return UNITS * capacitors.read(corner).unit(UNIT_UM, UNIT_UM)


# ---------------------------------------------------------------- netlist --
def gate_node(part, half, on):
    """NMOS gates are driven from VDD, PMOS gates by inverters on the
    driver supply of their part."""
    if half == "n":
        return "vdd" if on else "0"
    return "0" if on else SIDES[part][2]


def half_line(part, half, device, bank, far, gate):
    if half == "n":
        return device.spice(f"X{part}_n", bank, gate, far, "0", "nmos")
    return device.spice(f"X{part}_p", bank, gate, far, SIDES[part][1], "pmos")


def part_lines(part, halves, far, on):
    return [half_line(part, half, device, "vbank", far, gate_node(part, half, on)) for half, device in halves.items()]


def header(title, corner, temp, source_v=SOURCE_V, vdd_v=VDD_V):
    return [title, f".lib cornerMOSlv.lib mos_{corner}", f".temp {temp}", f"Vsrc vsrc 0 {source_v:g}",
            f"Vdd vdd 0 {vdd_v:g}"]


def off_parts(parts, skip=()):
    """Every part that is off, far sides at 0 V except the charge PMOS's."""
    lines = []
    for part, halves in parts.items():
        if part in skip:
            continue
        far = SIDES[part][0]
        if far != "vsrc":
            lines.append(f"V{far} {far} 0 0")
        lines += part_lines(part, halves, far, False)
    return lines


def printing(names):
    return [f"echo {name} = $&{name}" for name in names]


# ---------------------------------------------------------------- leakage --
def leakage_deck(parts, supply=NOMINAL):
    """Every switch off at ff 85 C with VBANK at 1.0 V. Each device has its
    own 0 V source from VBANK, so its current reads positive out of VBANK."""
    lines = header("off currents out of VBANK", *LEAK_PVT, *SUPPLIES[supply]) + [f"Vbank vbank 0 {BANK_V:g}"]
    probes = []
    for part, halves in parts.items():
        far = SIDES[part][0]
        if far != "vsrc":
            lines.append(f"V{far} {far} 0 0")
        for half, device in halves.items():
            probe = f"{part}_{half}"
            lines += [f"Vm_{probe} vbank tap_{probe} 0",
                      half_line(part, half, device, f"tap_{probe}", far, gate_node(part, half, False))]
            probes.append(probe)
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"let {probe}_na = i(Vm_{probe}) * 1e9" for probe in probes]
    lines += printing(f"{probe}_na" for probe in probes) + [".endc", ".end", ""]
    return "\n".join(lines), probes


def leakage_job(key, parts, folder, supply=NOMINAL):
    deck, probes = leakage_deck(parts, supply)

    def read(output, where):
        values = spice.figures(output, [f"{probe}_na" for probe in probes])
        return {probe: values[f"{probe}_na"] for probe in probes}
    return key, deck, folder, read


def outflow(currents):
    """nA out of VBANK through every device but the charge PMOS. An inflow
    through any device nets nothing."""
    return limits.hold_used(value for probe, value in currents.items() if probe != CHARGE_PROBE)


def inflow(currents):
    value = currents[CHARGE_PROBE]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{value!r} is no charge PMOS current")
    return max(0.0, -value)


def held_outflow(by_supply):
    """Greatest outflow over the supplies at which the budget holds; a
    missing supply raises."""
    missing = [supply for supply in HELD_SUPPLIES if supply not in by_supply]
    if missing:
        raise SizingError(f"no leakage run at {', '.join(missing)}")
    return max(outflow(by_supply[supply]) for supply in HELD_SUPPLIES)


def leakage_of(document, path=design.SWITCHES):
    """{supply: {probe: nA}} from the leakage tables of a switch file. A
    missing table or probe, or a current that is no finite number, raises."""
    tables = document.get("leakage", {})
    probes = [f"{part}_{half}" for part, halves in design.SWITCH_PARTS.items() for half in halves]
    found = {}
    for supply in SUPPLIES:
        table = tables.get(f"{supply}_na")
        if not isinstance(table, dict):
            raise SizingError(f"{path} has no leakage at {supply}")
        for probe in probes:
            value = table.get(probe)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SizingError(f"{path}: leakage {supply} {probe} is {value!r}, not a current")
        found[supply] = {probe: float(table[probe]) for probe in probes}
    return found


def droop_mv(current_na, capacitance_f, seconds=HOLD_S):
    """I t / C of a current drawn from the bank."""
    return current_na * 1e-9 * seconds / capacitance_f * 1e3


# ------------------------------------------------------------ event times --
def event_deck(parts, kind, corner, temp):
    start, end = CHARGE_EVENT if kind == "charge" else DISCHARGE_EVENT
    lines = header(f"{kind} event of 60 pF", corner, temp) + [f"Cbank vbank 0 {EVENT_F:g}", f".ic v(vbank)={start:g}"]
    if kind == "charge":
        lines += part_lines("charge", parts["charge"], "vsrc", True)
    else:
        lines += part_lines("discharge", parts["discharge"], "vout", True)
        lines += [f"Rload vout 0 {LOAD_OHM:g}", f"Cload vout 0 {LOAD_F:g}"]
    edge = "rise" if kind == "charge" else "fall"
    lines += [".control", "set num_threads=1", "tran 0.1n 2u uic",
              f"meas tran event_s trig at=0 targ v(vbank) val={end:g} {edge}=1",
              "let event_ns = event_s * 1e9"] + printing(["event_ns"]) + [".endc", ".end", ""]
    return "\n".join(lines)


def drop_deck(parts, corner, temp):
    lines = header("discharge gate drop at 0.5 V", corner, temp) + [f"Vbank vbank 0 {DROP_BANK_V:g}"]
    lines += part_lines("discharge", parts["discharge"], "vout", True)
    lines += [f"Rload vout 0 {LOAD_OHM:g}", ".control", "set num_threads=1", "op",
              f"let drop_pct = ({DROP_BANK_V:g} - v(vout)) / {DROP_BANK_V:g} * 100"] + printing(["drop_pct"])
    return "\n".join(lines + [".endc", ".end", ""])


def figure_job(key, deck, folder, name):
    return key, deck, folder, lambda output, where: spice.figures(output, [name])[name]


# ------------------------------------------------------------- hand check --
def hold_deck(parts, capacitance_f, supply=NOMINAL, seconds=HOLD_S):
    """CapA alone from 1.0 V with the given parts off, at ff 85 C. The
    operating point starts every node in the switches where the bank at
    1.0 V puts it, so no junction charge moves at the start."""
    lines = header("hold droop", *LEAK_PVT, *SUPPLIES[supply])
    lines += [f"Ccapa vbank 0 {capacitance_f:g}", f".ic v(vbank)={BANK_V:g}"]
    lines += off_parts(parts)
    lines += [".control", "set num_threads=1", f"tran 10n {seconds:g}",
              "meas tran start_v find v(vbank) at=0", f"meas tran end_v find v(vbank) at={seconds:g}",
              "let droop_mv = (start_v - end_v) * 1e3"] + printing(["droop_mv"])
    return "\n".join(lines + [".endc", ".end", ""])


def resistance_deck(parts, corner, temp, step_v=RESISTANCE_STEP_V):
    """On-resistance of the discharge gate from a bank at 0.5 V to a source
    step_v below it."""
    lines = header("discharge gate on-resistance", corner, temp)
    lines += [f"Vbank vbank 0 {DROP_BANK_V:g}", f"Vout vout 0 {DROP_BANK_V - step_v:g}"]
    lines += part_lines("discharge", parts["discharge"], "vout", True)
    lines += [".control", "set num_threads=1", "op", f"let ohm = {step_v:g} / i(Vout)"] + printing(["ohm"])
    return "\n".join(lines + [".endc", ".end", ""])


def drop_from_resistance(ohm, load_ohm=LOAD_OHM):
    return 100.0 * ohm / (ohm + load_ohm)


def agrees(hand, measured, tolerance=HAND_TOLERANCE):
    """Hand figure within tolerance of the measured one, relative to it. A
    figure that is no finite number, or a measured zero, raises."""
    for value in (hand, measured):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{value!r} is no figure to compare")
    if measured == 0:
        raise ValueError("a measured zero cannot be compared")
    return abs(hand - measured) <= tolerance * abs(measured)


# ------------------------------------------------------------------ study --
def gate_drive(release_ns):
    """Discharge gate controls: on at OPEN_NS, off at release_ns if given."""
    def pwl(low, high):
        points = [(0.0, low), (OPEN_NS, low), (OPEN_NS + EDGE_NS, high)]
        if release_ns is not None:
            points += [(release_ns, high), (release_ns + EDGE_NS, low)]
        return "PWL(" + " ".join(f"{at:.6g}n {value:g}" for at, value in points) + ")"
    return [f"Vdsw dsw 0 {pwl(0.0, VDD_V)}", f"Vdswb dswb 0 {pwl(VDD_V, 0.0)}"]


def study_deck(parts, corner, temp, release_ns=None):
    """CapA, CapB1 and CapB2 from 1.0 V through SW1 and SW2 and the
    discharge gate into the load, the other switches off. With release_ns
    the discharge gate opens again at that time and the bank settles."""
    capacitance = capacitor_f(corner)
    lines = header("SW1 and SW2 on a discharge", corner, temp)
    lines += [f"Ccapa vbank 0 {capacitance:g}", f"Ccapb1 capb1 0 {capacitance:g}", f"Ccapb2 capb2 0 {capacitance:g}",
              f".ic v(vbank)={BANK_V:g} v(capb1)={BANK_V:g} v(capb2)={BANK_V:g}",
              f"Rload vout 0 {LOAD_OHM:g}", f"Cload vout 0 {LOAD_F:g}"] + gate_drive(release_ns)
    discharge = parts["discharge"]
    lines += [half_line("discharge", half, device, "vbank", "vout", "dsw" if half == "n" else "dswb")
              for half, device in discharge.items()]
    for part in ("sw1", "sw2"):
        lines += part_lines(part, parts[part], SIDES[part][0], True)
    lines += off_parts(parts, skip=("discharge", "sw1", "sw2"))
    if release_ns is None:
        stop, analysis = REACH_STOP_NS, f"tran 0.1n {REACH_STOP_NS:g}n 0 0.2n"
    else:
        stop = release_ns + SETTLE_NS
        analysis = f"tran 0.1n {stop:.6g}n 0 1n"
    vectors = [("bank", "v(vbank)"), ("capb1", "v(capb1)"), ("capb2", "v(capb2)")]
    return "\n".join(lines + confirm.control(stop, vectors, analysis))


def sensor_trips(path=confirm.REPORT):
    """{(corner, temp): V} of the discharge sensor's bench trip from full
    60 pF banks at each spot point, from the confirmation report."""
    document = toml.read(path, ("falling.dynamic",))
    trips = {}
    for row in document["falling"]["dynamic"]:
        if row.get("bank_pf") == TRIP_BANK_PF and row.get("start_v") == TRIP_START_V and row.get("tripped"):
            trips[(row["corner"], row["temp_c"])] = float(row["trip_v"])
    missing = [f"{corner} {temp} C" for corner, temp in SPOT_PVT if (corner, temp) not in trips]
    if missing:
        raise SizingError(f"{path} has no {TRIP_BANK_PF:g} pF discharge trip at {', '.join(missing)}")
    return trips


def reach_figures(waves, readings):
    """When VBANK first reads each of the readings, and the three
    capacitors at the first."""
    times = waves["time"] * 1e9
    found = {}
    for reading in readings:
        at = confirm.crossing(times, waves["bank"], reading, rising=False)
        if at is None:
            raise SizingError(f"VBANK never read {reading:g} V")
        found[reading] = at
    at = found[readings[0]]
    values = [confirm.value_at(times, waves[name], at) for name in BANK_WAVES]
    return {"reach_ns": found, "capb_v": (values[1] + values[2]) / 2, "average_v": sum(values) / len(values)}


def settled_figures(waves, reach_ns, reading):
    """Bank at the end of a settling run. The run must repeat the first up
    to the reading, and the three capacitors must have met."""
    times = waves["time"] * 1e9
    repeated = confirm.value_at(times, waves["bank"], reach_ns)
    if abs(repeated - reading) > REPEAT_TOLERANCE_V:
        raise SizingError(f"VBANK read {repeated:.4f} V at {reach_ns:.2f} ns, not {reading:g} V")
    ends = [float(waves[name][-1]) for name in BANK_WAVES]
    if max(ends) - min(ends) > SETTLED_SPREAD_V:
        raise SizingError(f"the capacitors are still {(max(ends) - min(ends)) * 1e3:.1f} mV apart "
                          f"{SETTLE_NS:g} ns after the release")
    return float(waves["bank"][-1])


def settled_met(settled_v, margin):
    low, high = limits.WINDOWS["falling"]
    return low + margin <= settled_v <= high - margin


def pick(rows, leaks, point=STUDY_PVT):
    """Narrowest SW NMOS whose bank at the study point settles inside the
    window, with its margin from the 0.40 V reading and without one from the
    sensor's trip, and whose set of switches stays within the hold budget
    at every held supply."""
    fitting = []
    for row in rows:
        if (row["corner"], row["temp_c"]) != point:
            continue
        width = row["nmos_w_um"]
        if width not in leaks:
            raise SizingError(f"no leakage run for {width:g} um")
        if (settled_met(row["settled_v"], SETTLED_MARGIN_V) and settled_met(row["settled_at_trip_v"], 0.0)
                and limits.hold_met([held_outflow(leaks[width])])):
            fitting.append(width)
    if not fitting:
        raise SizingError("no SW1 and SW2 width settles the bank inside the discharge window within the hold budget")
    return min(fitting)


# ------------------------------------------------------------------- runs --
def run_jobs(jobs, workers):
    """{key: result} of (key, deck, folder, read) jobs; a failed run raises."""
    def one(job):
        key, deck, folder, read = job
        return key, read(spice.run(deck, folder), folder)

    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        return dict(pool.map(one, jobs))


def waves_job(key, deck, folder, read):
    return key, deck, folder, lambda output, where: read(confirm.read_waves(where, BANK_WAVES))


def settle_job(key, parts, corner, temp, release_ns, reach_ns, reading, folder):
    return waves_job(key, study_deck(parts, corner, temp, release_ns), folder,
                     lambda waves: settled_figures(waves, reach_ns, reading))


def charge_width(workers, folder):
    """Narrowest charge PMOS that charges 60 pF from 0.4 V to 1.0 V within
    CHARGE_EVENT_TT_NS at tt 27 C."""
    jobs = [figure_job(width, event_deck(make_parts(width, 1), "charge", "tt", 27),
                       folder / confirm.run_name("charge", width), "event_ns") for width in CHARGE_WIDTHS_UM]
    times = run_jobs(jobs, workers)
    for width in CHARGE_WIDTHS_UM:
        if times[width] <= CHARGE_EVENT_TT_NS:
            return width, times[width]
    raise SizingError(f"no charge PMOS up to {CHARGE_WIDTHS_UM[-1]:g} um charges 60 pF in {CHARGE_EVENT_TT_NS:g} ns")


def study(charge_um, trips, workers, folder):
    """Leakage and the discharge of every SW width, at the spot points."""
    sets = {fingers * NMOS_FINGER_UM: make_parts(charge_um, fingers) for fingers in SW_NMOS_FINGERS}
    currents = run_jobs([leakage_job((width, supply), parts, folder / confirm.run_name("leak", width, supply), supply)
                         for width, parts in sets.items() for supply in SUPPLIES], workers)
    leaks = {width: {supply: currents[(width, supply)] for supply in SUPPLIES} for width in sets}
    points = [(width, corner, temp) for width in sets for corner, temp in SPOT_PVT]
    reached = run_jobs([waves_job(point, study_deck(sets[point[0]], *point[1:]),
                                  folder / confirm.run_name("reach", *point),
                                  lambda waves, trip=trips[point[1:]]: reach_figures(waves, (READING_V, trip)))
                        for point in points], workers)
    jobs = []
    for point in points:
        width, corner, temp = point
        trip = trips[(corner, temp)]
        at_reading, at_trip = reached[point]["reach_ns"][READING_V], reached[point]["reach_ns"][trip]
        jobs.append(settle_job((point, "reading"), sets[width], corner, temp, at_reading, at_reading, READING_V,
                               folder / confirm.run_name("settle", *point)))
        jobs.append(settle_job((point, "trip"), sets[width], corner, temp, at_trip + confirm.HOLD_NS, at_trip, trip,
                               folder / confirm.run_name("settle_trip", *point)))
    settled = run_jobs(jobs, workers)
    rows = []
    for point in points:
        width, corner, temp = point
        rows.append({"nmos_w_um": width, "corner": corner, "temp_c": temp,
                     "cap_pf": round(capacitor_f(corner) * 1e12, 3),
                     "reach_ns": round(reached[point]["reach_ns"][READING_V], 2),
                     "capb_v": round(reached[point]["capb_v"], 4),
                     "average_v": round(reached[point]["average_v"], 4),
                     "settled_v": round(settled[(point, "reading")], 4),
                     "trip_v": trips[(corner, temp)],
                     "settled_at_trip_v": round(settled[(point, "trip")], 4),
                     "outflow_na": round(outflow(leaks[width][NOMINAL]), 3),
                     "outflow_vsrc_1p0_na": round(outflow(leaks[width][LOW_SOURCE]), 3),
                     "outflow_vdd_1p08_na": round(outflow(leaks[width][LOW_VDD]), 3)})
    return rows, leaks


def figures(parts, workers, folder):
    jobs = []
    for kind in ("charge", "discharge"):
        for corner, temp in SPOT_PVT:
            jobs.append(figure_job(f"{kind}_{corner}_{temp}", event_deck(parts, kind, corner, temp),
                                   folder / confirm.run_name(kind, corner, temp), "event_ns"))
    for corner, temp in spice.PVT:
        jobs.append(figure_job(f"drop_{corner}_{temp}", drop_deck(parts, corner, temp),
                               folder / confirm.run_name("drop", corner, temp), "drop_pct"))
    return run_jobs(jobs, workers)


# ------------------------------------------------------------------- file --
def rounded(currents):
    return {probe: round(value, 3) for probe, value in currents.items()}


def budget_of(by_supply, hold_f):
    """Outflow, headroom, droop and charge inflow at each supply."""
    budget = {"hold_na": limits.HOLD_NA, "hold_pf": round(hold_f * 1e12, 3), "hold_us": HOLD_S * 1e6,
              "worst_held_outflow_na": round(held_outflow(by_supply), 3)}
    for supply, (source_v, vdd_v) in SUPPLIES.items():
        used = outflow(by_supply[supply])
        budget[supply] = {"vsrc_v": source_v, "vdd_v": vdd_v, "held": supply in HELD_SUPPLIES,
                          "outflow_na": round(used, 3), "headroom_na": round(limits.HOLD_NA - used, 3),
                          "droop_mv": round(droop_mv(used, hold_f), 3),
                          "charge_inflow_na": round(inflow(by_supply[supply]), 3)}
    return budget


def document_of(parts, chosen_um, rows, leaks, found):
    by_supply = leaks[chosen_um]
    return {
        "budget": budget_of(by_supply, capacitor_f(LEAK_PVT[0])),
        "supplies": {"nmos_gate_on": "VDD", "charge_pmos_driver": "VSRC", "bank_pmos_driver": "VDD"},
        **entries(parts),
        **driver_entries(),
        "leakage": {
            "corner": LEAK_PVT[0], "temp_c": LEAK_PVT[1], "bank_v": BANK_V, "far_v": 0.0,
            "sign": "positive out of VBANK",
            **{f"{supply}_na": rounded(by_supply[supply]) for supply in SUPPLIES},
        },
        "event_ns": {key: round(found[key], 2) for kind in ("charge", "discharge")
                     for key in (f"{kind}_{corner}_{temp}" for corner, temp in SPOT_PVT)},
        "drop_pct_at_0p5v": {f"{corner}_{temp}": round(found[f"drop_{corner}_{temp}"], 2)
                             for corner, temp in spice.PVT},
        "study": {
            "corner": STUDY_PVT[0], "temp_c": STUDY_PVT[1], "reading_v": READING_V,
            "margin_v": SETTLED_MARGIN_V, "hold_after_trip_ns": confirm.HOLD_NS, "sw_nmos_w_um": chosen_um,
            "sw_pmos_w_um": SW_PMOS_FINGERS * PMOS_FINGER_UM,
            "rows": rows,
        },
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=WORKERS)
    arguments = parser.parse_args(argv)
    if not 1 <= arguments.workers <= WORKERS:
        parser.error(f"--workers takes 1 to {WORKERS}")
    folder = FOLDER
    charge_um, charge_ns = charge_width(arguments.workers, folder)
    rows, leaks = study(charge_um, sensor_trips(), arguments.workers, folder)
    chosen_um = pick(rows, leaks)
    parts = make_parts(charge_um, int(round(chosen_um / NMOS_FINGER_UM)))
    found = figures(parts, arguments.workers, folder)
    document = document_of(parts, chosen_um, rows, leaks, found)
    toml.write(design.SWITCHES, document, "sizing/switches.py")

    budget = document["budget"]
    print(f"charge PMOS {charge_um:g} um ({charge_ns:.1f} ns at tt 27 C); SW1 and SW2 NMOS {chosen_um:g} um")
    for row in rows:
        print(f"  SW {row['nmos_w_um']:g} um, {row['corner']} {row['temp_c']} C: average {row['average_v']:.4f} V, "
              f"settled {row['settled_v']:.4f} V, from the trip {row['settled_at_trip_v']:.4f} V, "
              f"outflow {row['outflow_na']:.2f}, {row['outflow_vsrc_1p0_na']:.2f} and "
              f"{row['outflow_vdd_1p08_na']:.2f} nA")
    for supply, (source_v, vdd_v) in SUPPLIES.items():
        print(f"VSRC {source_v:g} V, VDD {vdd_v:g} V: outflow {budget[supply]['outflow_na']:.3f} of "
              f"{limits.HOLD_NA:g} nA, charge inflow {budget[supply]['charge_inflow_na']:.3f} nA")
    print(f"drop at {DROP_BANK_V:g} V {min(document['drop_pct_at_0p5v'].values()):.1f} to "
          f"{max(document['drop_pct_at_0p5v'].values()):.1f} %; {design.SWITCHES.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
