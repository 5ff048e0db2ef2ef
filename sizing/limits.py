# ============================================================================
# sizing/limits.py         limits of the specification and the picks on them
# ============================================================================

BANK_PJ = 25.2
WINDOWS = {"rising": (0.90, 1.10), "falling": (0.30, 0.50)}
ENERGY_PCT = {"rising": 3.0, "falling": 5.0}
SIGMA_V = 0.020
HOLD_NA = 18.0
SHIFTER_POINT_V = 0.25
SHIFTER_HIGH_V = 1.0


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


def shifter_met(points, highs):
    points, highs = list(points), list(highs)
    if not points or not highs:
        raise ValueError("no shifter figure to judge")
    return max(points) < SHIFTER_POINT_V and min(highs) > SHIFTER_HIGH_V


def hold_used(currents):
    """Budget use in nA: outflow and inflow both count."""
    values = list(currents)
    if not values:
        raise ValueError("no device current to sum")
    return sum(abs(value) for value in values)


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
