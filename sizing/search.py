# ============================================================================
# sizing/search.py         size search of the threshold core and both sensors
# ============================================================================
"""Searches one threshold core for both sensors, and the charge sensor's
divider, with the hand model, runs ngspice on a shortlist, and writes
sensor_rising.toml and sensor_falling.toml.
Run: python3 -m sizing.search"""

import argparse
import itertools
import multiprocessing
import sys
from dataclasses import dataclass

import numpy

from sizing import confirm, core, limits, mismatch, optables, spice, tables, toml
from sizing.design import design_file, vdd_coefficient
from sizing.model import Mos, switching_point

# ------------------------------------------------------------------- grid --
PREF_LENGTHS = (0.13, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0)
PREF_SERIES = (2, 3, 4)
NREF_WIDTHS = (0.3, 0.5, 1.0, 2.0)
NREF_LENGTHS = (0.5, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0, 10.0)
NREF_FINGERS = (1, 2, 3)
N1_WIDTHS = (0.3, 0.5, 1.0)
P1_WIDTHS = (0.3, 0.5, 1.0, 2.0)

# cap_cmim units of 5 x 5 um, in grids that fill a rectangle
UNIT_UM = 5.0
UNIT_TOTALS = (42, 45, 48, 49, 54, 56)
SUPPLIES = (core.VDD_V,) + core.SUPPLY_CHECKS
KEPT = 120
SHORTLIST = 6


def pairs():
    for length, series, width, nref_length, fingers in itertools.product(
            PREF_LENGTHS, PREF_SERIES, NREF_WIDTHS, NREF_LENGTHS, NREF_FINGERS):
        yield Mos(0.3, length, 1, series=series), Mos(width, nref_length, fingers)


def inverters():
    for n_width, p_width in itertools.product(N1_WIDTHS, P1_WIDTHS):
        yield Mos(n_width, 0.13, 1), Mos(p_width, 0.13, 1)


# ---------------------------------------------------------------- stage 1 --
def relative_range(thresholds):
    """Half the range of the thresholds over their mean: the part of a
    window that the static spread and the VDD checks use at any ratio."""
    values = numpy.asarray(thresholds)
    return float((values.max() - values.min()) / (values.max() + values.min()))


_switching = {}


def switching_points(table_set):
    """First-inverter switching points, the same for every pair."""
    if not _switching:
        for (corner, temp), (nmos, pmos) in table_set.items():
            for supply in SUPPLIES:
                for n1, p1 in inverters():
                    _switching[(n1, p1, corner, temp, supply)] = float(switching_point(n1, p1, nmos, pmos, supply))
    return _switching


def statics_of_pair(job):
    """Core thresholds at every PVT point and supply, for every first
    inverter, of one pRef and nRef pair."""
    pref, nref, folder = job
    table_set = tables.pvt_tables(folder)
    switching = switching_points(table_set)
    curves = {}
    for (corner, temp), (nmos, pmos) in table_set.items():
        for supply in SUPPLIES:
            curves[(corner, temp, supply)] = core.x_node(pref, nref, nmos, pmos, core.VIN_GRID, supply)
    found = []
    for n1, p1 in inverters():
        values = {}
        for key, curve in curves.items():
            crossing = core.crossing(curve, switching[(n1, p1) + key])
            if crossing is None:
                break
            values[key] = crossing.vth
        else:
            nominal = [value for (corner, temp, supply), value in values.items() if supply == core.VDD_V]
            if 0.33 <= min(nominal) and max(nominal) <= 0.47:
                found.append((relative_range(list(values.values())), core.Core(pref, nref, n1, p1)))
    return found


def stage_one(folder, workers):
    jobs = [(pref, nref, folder) for pref, nref in pairs()]
    with multiprocessing.Pool(workers) as pool:
        found = [one for part in pool.map(statics_of_pair, jobs, chunksize=8) for one in part]
    found.sort(key=lambda one: one[0])
    return found


# ---------------------------------------------------------------- stage 2 --
@dataclass
class Candidate:
    core: core.Core
    divider: core.Divider
    falling: core.Verdict
    rising: core.Verdict

    def margins(self):
        return {edge: verdict.budget_margin() for edge, verdict in (("falling", self.falling), ("rising", self.rising))}

    def violation(self):
        """Zero when both sensors meet every limit of the search."""
        excess = 0.0
        for edge, verdict in (("falling", self.falling), ("rising", self.rising)):
            excess += max(0.0, -verdict.budget_margin()) / 0.1
            excess += max(0.0, -half_window_slack(verdict)) / 0.1
            excess += max(0.0, -verdict.supply_margin()) / 0.1
            excess += max(0.0, verdict.sigma_v / limits.SIGMA_V - 1)
            excess += max(0.0, verdict.energy_pct / limits.ENERGY_PCT[edge] - 1)
        return excess

    def least_margin(self):
        """The tightest of both sensors' margins: with three sigma at 1.2 V,
        and at the VDD checks."""
        return min(list(self.margins().values()) + [self.falling.supply_margin(), self.rising.supply_margin(),
                                                    half_window_slack(self.falling), half_window_slack(self.rising)])

    def score(self):
        """Any candidate inside every limit beats any outside; among those
        inside, the larger least margin wins, then the lower VDD
        coefficient of the charge trip."""
        excess = self.violation()
        if excess > 0:
            return (-1.0 - excess, 0.0)
        return (round(self.least_margin(), 4), -vdd_coefficient(self.rising))


def half_window_slack(verdict):
    """What the larger side of the half-window sum leaves of 100 mV."""
    return limits.HALF_WINDOW_V - max(sum(side.values()) for side in verdict.half_window().values())


def dividers():
    for total in UNIT_TOTALS:
        for top in range(12, total - 12):
            yield core.Divider(UNIT_UM, UNIT_UM, top, total - top)


def divider_margin(chosen, divider, table_set, delays, core_sigma):
    """Least of the charge window margins with three sigma and at the VDD
    checks, for a divider, with the delays of another divider of nearly
    the same ratio."""
    dynamic, supplies = [], []
    nmos, pmos = table_set[("tt", 27)]
    for (corner, temp), (vth, moved, times) in delays.items():
        nmos, pmos = table_set[(corner, temp)]
        static = core.line_of_tap(chosen, divider, nmos, pmos, corner, vth)
        for bank, delay in times.items():
            tau = core.line_tau("rising", core.line_slew("rising", corner, bank))
            trip = core.line_after("rising", static, tau, delay)
            dynamic.append(trip)
            for supply, supply_vth in moved.items():
                supply_static = core.line_of_tap(chosen, divider, nmos, pmos, corner, supply_vth, supply)
                supplies.append(supply_static + trip - static)
    nmos, pmos = table_set[("tt", 27)]
    sigma = core.line_sigma(chosen, divider, nmos, pmos, "tt", delays[("tt", 27)][0], core_sigma)
    low, high = limits.WINDOWS["rising"]
    with_sigma = min(min(dynamic) - 3 * sigma - low, high - max(dynamic) - 3 * sigma)
    return min(with_sigma, limits.worst_margin("rising", supplies))


def evaluate(job):
    """Both sensors of one core, with its best divider, or None."""
    chosen, folder = job
    table_set = tables.pvt_tables(folder)
    pelgrom = mismatch.read()
    falling = core.evaluate(chosen, "falling", table_set, pelgrom=pelgrom)
    if falling is None:
        return None
    first = core.Divider(UNIT_UM, UNIT_UM, 23, 25)
    rising = core.evaluate(chosen, "rising", table_set, first, pelgrom)
    if rising is None:
        return None
    nmos, pmos = table_set[("tt", 27)]
    core_sigma = core.input_sigma(chosen, nmos, pmos, pelgrom)
    delays = {}
    for point in rising.points:
        nmos, pmos = table_set[(point.corner, point.temp)]
        moved = {supply: core.threshold(chosen, nmos, pmos, supply).vth for supply in core.SUPPLY_CHECKS}
        delays[(point.corner, point.temp)] = (point.vth, moved, {bank: ns * 1e-9 for bank, ns in point.delay_ns.items()})
    divider = limits.best(list(dividers()), key=lambda one: divider_margin(chosen, one, table_set, delays, core_sigma))
    if divider != first:
        rising = core.evaluate(chosen, "rising", table_set, divider, pelgrom)
        if rising is None:
            return None
    return Candidate(chosen, divider, falling, rising)


def stage_two(cores, folder, workers):
    with multiprocessing.Pool(workers) as pool:
        found = [one for one in pool.map(evaluate, [(chosen, folder) for chosen in cores]) if one is not None]
    if not found:
        raise RuntimeError("no core of the search trips once at every PVT point")
    return sorted(found, key=lambda one: one.score(), reverse=True)


# ----------------------------------------------------------------- output --
def write(candidate, notes):
    for edge in ("rising", "falling"):
        path = spice.ROOT / "sizing" / f"sensor_{edge}.toml"
        toml.write(path, design_file(edge, candidate, notes), "sizing/search.py")


def summary(candidate):
    words = []
    for edge, verdict in (("charge", candidate.rising), ("discharge", candidate.falling)):
        trips = verdict.trips()
        words.append(f"{edge}: dynamic {min(trips):.3f} to {max(trips):.3f} V, sigma {verdict.sigma_v * 1000:.1f} mV, "
                     f"margin with 3 sigma {verdict.budget_margin() * 1000:.1f} mV, VDD checks "
                     f"{verdict.supply_margin() * 1000:.1f} mV, energy {verdict.energy_pct:.2f} %")
    return "; ".join(words)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--kept", type=int, default=KEPT)
    arguments = parser.parse_args(argv)
    folder = optables.SEARCH_TABLES
    tables.pvt_tables(folder)
    ranked = stage_one(folder, arguments.workers)
    print(f"stage 1: {len(ranked)} cores cross once at every point; best relative range {ranked[0][0]:.4f}")
    cores = [chosen for _, chosen in ranked[:arguments.kept]]
    candidates = stage_two(cores, folder, arguments.workers)
    shortlist = candidates[:SHORTLIST]
    measured = confirm.pick(shortlist, arguments.workers)
    chosen, real = measured[0]
    notes = {"cores_crossing_once": len(ranked), "cores_modelled": len(cores), "shortlist": len(shortlist),
             "met_in_hand_model": chosen.violation() == 0,
             "shortlist_ngspice_margins_v": ", ".join(f"{value:.4f}" for _, value in measured),
             "ngspice_margin_v": round(real, 4)}
    write(chosen, notes)
    print(summary(chosen))
    print(f"ngspice margin of the pick {real * 1000:.1f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
