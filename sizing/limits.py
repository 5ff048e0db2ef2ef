# ============================================================================
# sizing/limits.py         limits of the specification and the picks on them
# ============================================================================

import math

BANK_PJ = 25.2
WINDOWS = {"rising": (0.90, 1.10), "falling": (0.30, 0.50)}
ENERGY_PCT = {"rising": 3.0, "falling": 5.0}
SIGMA_V = 0.020
HOLD_NA = 18.0
IDLE_NA = 50.0


def sensor_pct(energy_pj):
    """Energy over the fixed bank energy, never over the event's own."""
    return 100.0 * energy_pj / BANK_PJ


def energy_met(edge, energy_pj):
    return sensor_pct(energy_pj) <= ENERGY_PCT[edge]


def margin(edge, trip):
    low, high = WINDOWS[edge]
    return min(trip - low, high - trip)


def worst_margin(edge, trips):
    """The least margin of any trip; negative when one is outside."""
    trips = list(trips)
    if not trips:
        raise ValueError("no trip to judge")
    return min(margin(edge, trip) for trip in trips)


def sigma_met(sigma_v):
    return sigma_v <= SIGMA_V


def idle_met(mean_na):
    """VDD current of a sensor with its gate closed after an event."""
    return mean_na <= IDLE_NA


def hold_used(currents):
    """Budget use in nA: the currents out of VBANK. An inflow is bounded
    apart and nets nothing here."""
    values = list(currents)
    if not values:
        raise ValueError("no device current to sum")
    # max() would count a NaN as no outflow, so every value is checked first.
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{value!r} is no device current")
    return sum(max(0.0, value) for value in values)


def hold_met(currents):
    return hold_used(currents) <= HOLD_NA


def best(candidates, key):
    """The candidate with the greatest key; ties go to the earlier one."""
    chosen = None
    for candidate in candidates:
        if chosen is None or key(candidate) > key(chosen):
            chosen = candidate
    if chosen is None:
        raise ValueError("no candidate to choose from")
    return chosen


# ------------------------------------------------------------ half window --
TARGETS = {"rising": 1.0, "falling": 0.4}
HALF_WINDOW_V = 0.100


def half_window(edge, statics, shifts, sigma):
    """The three terms on each side of the window (finding R20): how far
    the static trips reach from the target, the delay shift toward that
    side at the 20 pF slew, and three sigma of mismatch."""
    statics, shifts = list(statics), list(shifts)
    if not statics or not shifts:
        raise ValueError("no trip or shift to judge")
    target = TARGETS[edge]
    return {
        "high": {"static_v": max(statics) - target, "delay_v": max(0.0, max(shifts)), "sigma_v": 3 * sigma},
        "low": {"static_v": target - min(statics), "delay_v": max(0.0, -min(shifts)), "sigma_v": 3 * sigma},
    }


def half_window_met(terms):
    return all(sum(side.values()) <= HALF_WINDOW_V + 1e-12 for side in terms.values())
