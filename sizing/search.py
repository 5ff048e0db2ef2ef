# ============================================================================
# sizing/search.py         size search of the sensors, written as TOML
# ============================================================================
"""Searches the divider, first inverter and level shifter over the finger
sizes of the tables with the hand model, and writes sensor_rising.toml and
sensor_falling.toml. Run: python3 -m sizing.search"""

import argparse
import itertools
import multiprocessing
import random
import sys
from dataclasses import replace

from sizing import limits, mismatch, sensors, spice, tables, toml
from sizing.model import Mos

WIDTHS = (0.3, 1.0)
LENGTHS = (0.13, 0.3, 0.6, 1.2, 2.5, 5.0, 10.0)
FINGERS = (1, 2, 3, 4, 6, 8, 12, 16)
FOLLOWERS = (1, 2, 4, 8)
SEEDS = 24
STEPS = 60
SHORTLIST = 6

# ---------------------------------------------------------------- shifter --
def shifter_check(shifter, table_set):
    """(switching points, high levels) at ss -40 C with a 0.30 V line and at
    ff 85 C with a 0.40 V line, and the high level of a dead line."""
    slow = table_set[("ss", -40)]
    fast = table_set[("ff", 85)]
    highs = {"ss_-40": shifter.high_level(*slow, 0.30), "ff_85": shifter.high_level(*fast, 0.40),
             "ff_85_dead": shifter.high_level(*fast, 0.0)}
    if min(highs.values()) <= limits.SHIFTER_HIGH_V:
        # a shifter that loses its high level fails whatever its switching point
        return {"ss_-40": 1.0, "ff_85": 1.0}, highs
    points = {"ss_-40": shifter.switching_point(*slow, 0.30), "ff_85": shifter.switching_point(*fast, 0.40)}
    return points, highs


def shifter_search(table_set):
    """The shifter that meets both limits with the least VDD current at
    ff 85 C, then the quickest rise at ss -40 C."""
    passing = []
    for pull_l, pull_f, push_l, push_f, ratio, series in itertools.product(
            (0.6, 1.2, 2.5, 5.0), (1, 2, 4, 8), (0.6, 1.2, 2.5, 5.0), (1, 2, 4), (1, 2, 4), (8, 16)):
        shifter = sensors.Shifter(pull=Mos(1.0, pull_l, pull_f), push=Mos(1.0, push_l, push_f),
                                  mirror_diode=Mos(1.0, 0.3, ratio), mirror_out=Mos(1.0, 0.3, ratio),
                                  default=Mos(0.3, 10.0, 1, series=series))
        points, highs = shifter_check(shifter, table_set)
        if limits.shifter_met(points.values(), highs.values()):
            current = shifter.current_low(*table_set[("ff", 85)], 1.0)
            gates = shifter.pull.area() + shifter.push.area()
            passing.append(((round(current * 1e9), gates), shifter))
    if not passing:
        raise RuntimeError("no level shifter meets the switching point and high level limits")
    # least VDD current to the nearest nA, then the least input gate area,
    # which the slow line-domain inverters must drive at ss and -40 C
    return limits.best(passing, key=lambda one: (-one[0][0], -one[0][1]))[1]


# ------------------------------------------------------------------- core --
def violation(verdict, edge):
    if verdict is None:
        return None
    excess = max(0.0, -verdict.margin_v) / 0.1
    shift = max(abs(point.dynamic[60.0] - point.static) for point in verdict.points)
    excess += max(0.0, shift / sensors.ALLOWANCE_V - 1)
    excess += max(0.0, verdict.sigma_v / limits.SIGMA_V - 1)
    excess += max(0.0, verdict.energy_pct / limits.ENERGY_PCT[edge] - 1)
    return excess


def score(verdict, edge):
    """Any design inside the window, the 30 mV delay allowance at 60 pF and
    both budgets beats any outside; among the former the larger trip margin
    wins."""
    excess = violation(verdict, edge)
    if excess is None:
        return -1e9
    return verdict.margin_v if excess == 0 else -1 - excess


def random_mos(rng, optional=False):
    fingers = rng.choice(((0,) if optional else ()) + FINGERS)
    return Mos(rng.choice(WIDTHS), rng.choice(LENGTHS), fingers)


def random_core(rng):
    core = sensors.Core(pref=random_mos(rng), nref=random_mos(rng, True), diode=random_mos(rng, True),
                        n1=random_mos(rng), p1=random_mos(rng))
    if not core.nref.fingers and not core.diode.fingers:
        core = core.replace(nref=replace(core.nref, fingers=1))
    return core


def neighbours(core):
    found = []
    for name, device in core.devices().items():
        optional = name in ("nref", "diode")
        for width in WIDTHS:
            if width != device.width:
                found.append(core.replace(**{name: replace(device, width=width)}))
        at = LENGTHS.index(device.length)
        for step in (-1, 1):
            if 0 <= at + step < len(LENGTHS):
                found.append(core.replace(**{name: replace(device, length=LENGTHS[at + step])}))
        choices = ((0,) if optional else ()) + FINGERS
        at = choices.index(device.fingers)
        for step in (-1, 1):
            if 0 <= at + step < len(choices):
                found.append(core.replace(**{name: replace(device, fingers=choices[at + step])}))
    for follower in (core.follower // 2, core.follower * 2):
        if follower in FOLLOWERS:
            found.append(core.replace(follower=follower))
    # joint moves keep the divider's ratio while its current or area changes
    divider = ("pref", "nref", "diode")
    for factor in (0.5, 2.0):
        moved = {}
        for name in divider:
            device = getattr(core, name)
            fingers = device.fingers * factor
            if device.fingers and fingers in FINGERS:
                moved[name] = replace(device, fingers=int(fingers))
            elif device.fingers:
                break
        else:
            found.append(core.replace(**moved))
    for step in (-1, 1):
        moved = {}
        for name, device in core.devices().items():
            at = LENGTHS.index(device.length) + step
            if not 0 <= at < len(LENGTHS):
                break
            moved[name] = replace(device, length=LENGTHS[at])
        else:
            found.append(core.replace(**moved))
    return [one for one in found if one.nref.fingers or one.diode.fingers]


def climb(job):
    edge, seed, shifter = job
    table_set = tables.pvt_tables()
    pelgrom = mismatch.read()
    rng = random.Random(seed)
    evaluate = lambda core: sensors.evaluate(core, edge, table_set, shifter, pelgrom)
    for _ in range(400):
        core = random_core(rng)
        rough = sensors.evaluate(core, edge, table_set, shifter, pelgrom, detail=False)
        if rough is not None and rough.margin_v > -0.3:
            break
    else:
        return None
    best = score(evaluate(core), edge)
    for _ in range(STEPS):
        moved = False
        candidates = neighbours(core)
        rng.shuffle(candidates)
        for candidate in candidates:
            rough = sensors.evaluate(candidate, edge, table_set, shifter, pelgrom, detail=False)
            if rough is None or rough.margin_v < -0.3:
                continue
            value = score(evaluate(candidate), edge)
            if value > best + 1e-5:
                core, best, moved = candidate, value, True
                break
        if not moved:
            break
    return best, seed, core


def search(edge, shifter, seeds=SEEDS, workers=4):
    jobs = [(edge, seed, shifter) for seed in range(seeds)]
    with multiprocessing.Pool(workers) as pool:
        found = [one for one in pool.map(climb, jobs) if one is not None]
    if not found:
        raise RuntimeError(f"no {edge} design trips once in the search range")
    found.sort(key=lambda one: one[1])
    return limits.best(found, key=lambda one: one[0])[2], found


# ----------------------------------------------------------------- output --
def device_table(device, kind, role):
    table = {"model": f"sg13_lv_{kind}", "w_um": device.total_width(), "l_um": device.length,
             "fingers": device.fingers, "role": role}
    if device.series > 1:
        table["series"] = device.series
    return table


def design_file(edge, core, verdict, shifter, seeds):
    roles = {"pref": ("pmos", "pRef, line to Vref, gate at VSS"),
             "nref": ("nmos", "nRef, Vref to VSS, gate on the line"),
             "diode": ("nmos", "nRef, Vref to VSS, gate on Vref"),
             "n1": ("nmos", "first inverter, on the line"), "p1": ("pmos", "first inverter, on the line")}
    sense = verdict.points[0].sense
    document = {
        "edge": edge,
        "trip_v": sensors.EDGES[edge]["target"],
        "sense": "vref_rises_through_switching_point" if sense > 0 else "vref_falls_through_switching_point",
        "search": {"seeds": seeds, "steps": STEPS, "met": violation(verdict, edge) == 0},
        "devices": {name: device_table(device, *roles[name]) for name, device in core.devices().items() if device.fingers},
        "followers": dict(zip(("n", "p"), (device_table(device, kind, "later inverters, on the line")
                                           for device, kind in zip(sensors.followers(core), ("nmos", "pmos"))))),
        "model": {"worst_margin_v": round(verdict.margin_v, 4), "sigma_v": round(verdict.sigma_v, 4),
                  "energy_pj": round(verdict.energy_pj, 4), "energy_pct": round(verdict.energy_pct, 3)},
        "points": [{"corner": point.corner, "temp_c": point.temp, "static_v": round(point.static, 4),
                    "dynamic_60pf_v": round(point.dynamic[60.0], 4), "dynamic_20pf_v": round(point.dynamic[20.0], 4),
                    "delay_60pf_ns": round(point.delay_ns[60.0], 3), "energy_pj": round(point.energy_pj, 4)}
                   for point in verdict.points],
    }
    if edge == "falling":
        kinds = {"pull": "nmos", "push": "nmos", "mirror_in": "pmos", "mirror_diode": "pmos", "mirror_out": "pmos",
                 "default": "pmos", "out_n": "nmos", "out_p": "pmos"}
        document["shifter"] = {name: device_table(device, kinds[name], name.replace("_", " "))
                               for name, device in shifter.devices().items()}
    return document


def shortlist(found, count):
    """The best distinct designs of the climbs, best first."""
    ranked = sorted(found, key=lambda one: (-one[0], one[1]))
    chosen = []
    for value, seed, core in ranked:
        if all(core != other for _, _, other in chosen):
            chosen.append((value, seed, core))
        if len(chosen) == count:
            break
    return chosen


def pick_by_ngspice(edge, chosen, shifter, table_set, workers):
    """Runs the transistor-level DC and transient checks on each shortlisted
    design and keeps the one with the largest real margin. The hand model
    ranks the shortlist only, because its delay is an estimate."""
    from sizing import confirm

    measured = []
    for rank, (value, seed, core) in enumerate(chosen):
        verdict = sensors.evaluate(core, edge, table_set, shifter)
        document = design_file(edge, core, verdict, shifter, 0)
        report = confirm.measure(document, spice.BUILD / "search" / edge / f"rank{rank}", workers, energy=False)
        measured.append((confirm.real_margin(report), -rank, core, verdict))
    best = limits.best(measured, key=lambda one: (one[0], one[1]))
    return best[2], best[3], best[0], [round(one[0], 4) for one in measured]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seeds", type=int, default=SEEDS)
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--edge", choices=("rising", "falling", "both"), default="both")
    arguments = parser.parse_args(argv)
    table_set = tables.pvt_tables()
    shifter = shifter_search(table_set)
    for edge in (("rising", "falling") if arguments.edge == "both" else (arguments.edge,)):
        _, found = search(edge, shifter, arguments.seeds, arguments.workers)
        chosen = shortlist(found, SHORTLIST)
        core, verdict, real, margins = pick_by_ngspice(edge, chosen, shifter, table_set, arguments.workers)
        document = design_file(edge, core, verdict, shifter, arguments.seeds)
        document["search"]["shortlist_ngspice_margins_v"] = ", ".join(f"{value:g}" for value in margins)
        document["search"]["ngspice_margin_v"] = round(real, 4)
        path = spice.ROOT / "sizing" / f"sensor_{edge}.toml"
        toml.write(path, document, "sizing/search.py")
        state = "meets" if violation(verdict, edge) == 0 else "does not meet"
        print(f"{edge}: the hand model {state} the window and budgets; hand margin {verdict.margin_v * 1000:.1f} mV, "
              f"ngspice margin {real * 1000:.1f} mV, sigma {verdict.sigma_v * 1000:.1f} mV, "
              f"energy {verdict.energy_pct:.2f} %; {path.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
