# ============================================================================
# sizing/core.py           hand model of the threshold core and both sensors
# ============================================================================
"""Every current comes from the operating-point tables, and every node
voltage is found by bisection on them. The core is pRef (a PMOS stack from
VDD to X) and nRef (an NMOS from X to VSS), both gated by the core input,
with the first inverter on X."""

import math
from dataclasses import dataclass, field, replace

import numpy

from sizing import capacitors, limits, mismatch, spice
from sizing.model import Mos, bisect, inverter_output, switching_point

# ---------------------------------------------------------------- supplies --
VDD_V = 1.2
SUPPLY_CHECKS = (1.14, 1.26)
CROSSING_VDD = 1.08
SOURCE_V = 1.2

# ------------------------------------------------------------------ events --
# Bank slew near the trip at tt with 60 pF, V/ns, scaled to each process by
# its event time with hold-sized switches (pitchbank architecture, section
# 6). CapA alone slews three times as fast.
EDGES = {
    "rising": {"target": 1.0, "start": 0.4, "starts": (0.4, 0.85)},
    "falling": {"target": 0.4, "start": 1.0, "starts": (1.0, 0.35)},
}
SLEW_TT = {"rising": 6.7e-3, "falling": 4.4e-3}
EVENT_NS = {"rising": {"tt": 46.0, "ss": 62.0, "ff": 34.0}, "falling": {"tt": 122.0, "ss": 157.0, "ff": 97.0}}
BANKS_PF = (60.0, 20.0)
HOLD_NS = 5.0
SLOWEST_CHARGE_NS = 500.0

# -------------------------------------------------------------- parasitics --
# Estimates of the hand model, replaced by extraction once the sensors are
# drawn: wiring on each inner node, the sense line, the tap, the output
# port and the switched logic.
WIRE_F = 1.0e-15
LINE_F = 20e-15
TAP_F = 3e-15
OUT_F = 5e-15
LOGIC_F = 10e-15

FOLLOWER_N = Mos(0.3, 0.13, 1)
FOLLOWER_P = Mos(0.5, 0.13, 1)
INVERTERS = {"rising": 3, "falling": 2}


@dataclass(frozen=True)
class Core:
    pref: Mos
    nref: Mos
    n1: Mos
    p1: Mos

    def devices(self):
        return {"pref": self.pref, "nref": self.nref, "n1": self.n1, "p1": self.p1}

    def kind(self, name):
        return "pmos" if name in ("pref", "p1") else "nmos"


@dataclass(frozen=True)
class Divider:
    """cap_cmim divider of one unit size: top units from ChSL to the tap,
    bottom units from the tap to VSS."""
    unit_w: float
    unit_l: float
    top: int
    bottom: int

    def caps(self, corner):
        unit = capacitors.read(corner).unit(self.unit_w, self.unit_l)
        return self.top * unit, self.bottom * unit

    def area(self):
        return (self.top + self.bottom) * self.unit_w * self.unit_l


# ------------------------------------------------------------------- core --
def x_node(pref, nref, nmos, pmos, vin, vdd=VDD_V):
    """X where pRef and nRef carry the same current."""
    vin = numpy.asarray(vin, float)
    return bisect(lambda x: nref.id(nmos, vin, x) - pref.id(pmos, vdd - vin, vdd - x),
                  numpy.zeros_like(vin), numpy.full_like(vin, vdd), iterations=28)


VIN_GRID = numpy.arange(0.10, 0.90, 0.002)


@dataclass
class Crossing:
    vth: float      # core input at the static threshold
    gain: float     # dX/dVin there
    vm: float       # first inverter's switching point


def crossing(x_curve, vm, grid=VIN_GRID):
    """The one point where X falls through vm as the input rises, or None."""
    difference = x_curve - vm
    signs = numpy.sign(difference)
    found = numpy.nonzero(signs[:-1] * signs[1:] < 0)[0]
    if len(found) != 1 or difference[found[0]] < 0:
        return None
    at = found[0]
    step = grid[at + 1] - grid[at]
    vth = grid[at] + difference[at] / (difference[at] - difference[at + 1]) * step
    return Crossing(float(vth), float((x_curve[at + 1] - x_curve[at]) / step), float(vm))


def threshold(core, nmos, pmos, vdd=VDD_V):
    curve = x_node(core.pref, core.nref, nmos, pmos, VIN_GRID, vdd)
    return crossing(curve, float(switching_point(core.n1, core.p1, nmos, pmos, vdd)))


def input_capacitance(core, nmos, pmos, vin, vdd=VDD_V):
    vin = numpy.asarray(vin, float)
    return core.nref.cgg(nmos, vin) + core.pref.cgg(pmos, vdd - vin)


def gate_charge(core, nmos, pmos, vin, vdd=VDD_V, points=60):
    """Charge on the core input from 0 V to vin, C."""
    grid = numpy.linspace(0.0, float(vin), points)
    return float(numpy.trapezoid(input_capacitance(core, nmos, pmos, grid, vdd), grid))


def supply_current(core, nmos, pmos, vin, vdd=VDD_V):
    """Current from VDD: pRef, and the first inverter's crowbar."""
    vin = numpy.asarray(vin, float)
    x = x_node(core.pref, core.nref, nmos, pmos, vin, vdd)
    y = inverter_output(core.n1, core.p1, nmos, pmos, numpy.full_like(vin, vdd), x)
    return core.pref.id(pmos, vdd - vin, vdd - x) + core.p1.id(pmos, vdd - x, vdd - y)


# ------------------------------------------------------------------ delay --
def stage_delay(n, p, nmos, pmos, load, vdd=VDD_V):
    drive = min(float(n.id(nmos, vdd, vdd / 2)), float(p.id(pmos, vdd, vdd / 2)))
    return load * (vdd / 2) / drive


def follower_load(nmos, pmos, vdd=VDD_V):
    return float(FOLLOWER_N.cgg(nmos, vdd / 2) + FOLLOWER_P.cgg(pmos, vdd / 2)) + WIRE_F


def inverter_gain(core, nmos, pmos, vm, vdd=VDD_V):
    sample = numpy.array([vm - 0.005, vm + 0.005])
    out = inverter_output(core.n1, core.p1, nmos, pmos, numpy.full(2, vdd), sample)
    return abs(float(out[1] - out[0])) / 0.01


def x_capacitance(core, nmos, pmos, vth, vm, vdd=VDD_V):
    """X node: the first inverter's gates with their Miller overlap, the
    drains of pRef and nRef, and wiring."""
    gates = float(core.n1.cgg(nmos, vm) + core.p1.cgg(pmos, vdd - vm))
    drains = float(core.pref.cdd(pmos, vdd - vth) + core.nref.cdd(nmos, vth))
    return gates + drains + WIRE_F


def miller_capacitance(core, nmos, pmos, xs, vdd=VDD_V):
    """Extra capacitance on X from the first inverter's gate-drain overlap,
    which the output moves by its gain: the small-signal Miller effect at
    each X of the grid."""
    out = inverter_output(core.n1, core.p1, nmos, pmos, numpy.full_like(xs, vdd), xs)
    overlap = float(core.n1.cgd(nmos, vdd / 2) + core.p1.cgd(pmos, vdd / 2))
    return overlap * numpy.abs(numpy.gradient(out, xs))


def core_delay(core, nmos, pmos, found, rate, edge, vdd=VDD_V, span=0.1, steps=4000):
    """Seconds from the static threshold to the sensor output edge, with
    the core input moving at rate V/s (signed). X is integrated by implicit
    Euler on a grid of its net current; the first inverter follows X, and
    the later inverters add one stage delay each."""
    sign = 1.0 if rate > 0 else -1.0
    vins = numpy.linspace(found.vth - sign * span, found.vth + sign * span, 101)
    xs = numpy.arange(0.0, vdd + 1e-9, 0.005)
    vin_grid, x_grid = numpy.meshgrid(vins, xs, indexing="ij")
    net = core.pref.id(pmos, vdd - vin_grid, vdd - x_grid) - core.nref.id(nmos, vin_grid, x_grid)
    capacitance = x_capacitance(core, nmos, pmos, found.vth, found.vm, vdd) + miller_capacitance(core, nmos, pmos, xs, vdd)
    injected = float(core.pref.cgd(pmos, vdd - found.vth) + core.nref.cgd(nmos, found.vth)) * rate
    total = 2 * span / abs(rate)
    dt = total / steps

    def root(values):
        # values fall with x; the root is where they change sign
        below = numpy.nonzero(values <= 0)[0]
        if len(below) == 0:
            return xs[-1]
        at = below[0]
        if at == 0:
            return xs[0]
        return xs[at - 1] + values[at - 1] / (values[at - 1] - values[at]) * (xs[at] - xs[at - 1])

    x = root(net[0])
    falling_x = rate > 0
    previous = x
    for step in range(1, steps + 1):
        position = step / steps * (len(vins) - 1)
        low = min(int(position), len(vins) - 2)
        part = position - low
        row = net[low] * (1 - part) + net[low + 1] * part + injected
        previous = x
        x = root(row - capacitance * (xs - previous) / dt)
        if (x < found.vm) if falling_x else (x > found.vm):
            moved = (found.vm - previous) / (x - previous)
            crossed = (step - 1 + moved) * dt
            slope = abs(x - previous) / dt
            break
    else:
        return math.inf
    lag = crossed - span / abs(rate)

    # the first inverter switches while X crosses its high-gain band
    band = vdd / max(inverter_gain(core, nmos, pmos, found.vm, vdd), 1.0)
    delay = lag + 0.5 * band / max(slope, 1e-3)
    loads = [follower_load(nmos, pmos, vdd)] * (INVERTERS[edge] - 1) + [OUT_F]
    delay += stage_delay(core.n1, core.p1, nmos, pmos, loads[0], vdd)
    for load in loads[1:]:
        delay += stage_delay(FOLLOWER_N, FOLLOWER_P, nmos, pmos, load, vdd)
    return delay


# ------------------------------------------------------------------ lines --
def line_slew(edge, corner, bank_pf):
    """Slew near the target trip, V/s."""
    return SLEW_TT[edge] * EVENT_NS[edge]["tt"] / EVENT_NS[edge][corner] * 60.0 / bank_pf * 1e9


def line_tau(edge, rate):
    target = EDGES[edge]["target"]
    return (SOURCE_V - target) / rate if edge == "rising" else target / rate


def slew_at(edge, tau, line):
    return (SOURCE_V - line) / tau if edge == "rising" else line / tau


def line_after(edge, line, tau, seconds):
    decay = math.exp(-min(max(seconds / tau, 0.0), 700.0))
    return SOURCE_V - (SOURCE_V - line) * decay if edge == "rising" else line * decay


def event_tau(edge, corner):
    start, end = EDGES[edge]["start"], EDGES[edge]["target"]
    seconds = EVENT_NS[edge][corner] * 1e-9
    if edge == "rising":
        return seconds / math.log((SOURCE_V - start) / (SOURCE_V - end))
    return seconds / math.log(start / end)


def tap_map(core, divider, nmos, pmos, corner, vdd=VDD_V, top_v=0.9, points=181):
    """ChSL against the tap on a grid, from the charge on the tap, which is
    zero when the gate opens."""
    top, bottom = divider.caps(corner)
    taps = numpy.linspace(0.0, top_v, points)
    load = input_capacitance(core, nmos, pmos, taps, vdd)
    charge = numpy.concatenate([[0.0], numpy.cumsum((load[1:] + load[:-1]) / 2 * numpy.diff(taps))])
    return taps, taps + ((bottom + TAP_F) * taps + charge) / top


def line_of_tap(core, divider, nmos, pmos, corner, tap, vdd=VDD_V):
    taps, lines = tap_map(core, divider, nmos, pmos, corner, vdd)
    return float(numpy.interp(tap, taps, lines))


def tap_of_line(core, divider, nmos, pmos, corner, line, vdd=VDD_V):
    taps, lines = tap_map(core, divider, nmos, pmos, corner, vdd)
    return numpy.interp(line, lines, taps)


def tap_ratio(core, divider, nmos, pmos, corner, tap, vdd=VDD_V):
    """dTap/dChSL at the tap voltage."""
    top, bottom = divider.caps(corner)
    return top / (top + bottom + TAP_F + float(input_capacitance(core, nmos, pmos, tap, vdd)))


# ----------------------------------------------------------------- energy --
def discharge_energy(core, nmos, pmos, corner, vth, delay, vdd=VDD_V, start=1.0, points=80):
    """Joules from VDD per event: the set charges the line to VDD, the core
    draws while the line falls to the trip, and on until DsChSen closes."""
    tau = event_tau("falling", corner)
    energy = vdd * (gate_charge(core, nmos, pmos, vdd, vdd) + LINE_F * vdd)
    end = line_after("falling", vth, tau, delay + HOLD_NS * 1e-9)
    if start > end:
        line = numpy.linspace(end, start, points)
        power = vdd * supply_current(core, nmos, pmos, line, vdd)
        energy += float(numpy.trapezoid(power * tau / line, line))
    return energy + LOGIC_F * vdd ** 2


def charge_energy(core, divider, nmos, pmos, corner, trip, delay, vdd=VDD_V, start=0.4, points=80):
    """Joules per event from the bank side of the sense gate and from VDD:
    the line jumps to the bank at the open, then follows it past the trip
    until the gate closes."""
    tau = event_tau("rising", corner)
    top, _ = divider.caps(corner)
    end = max(min(line_after("rising", trip, tau, delay + HOLD_NS * 1e-9), SOURCE_V - 0.01), start)
    lines = numpy.linspace(start, end, points)
    taps = tap_of_line(core, divider, nmos, pmos, corner, lines, vdd)
    charge = top * (lines - taps) + LINE_F * lines
    energy = start * charge[0] + float(numpy.trapezoid(lines, charge))
    power = vdd * supply_current(core, nmos, pmos, taps, vdd)
    energy += float(numpy.trapezoid(power * tau / (SOURCE_V - lines), lines))
    return energy + LOGIC_F * vdd ** 2


# -------------------------------------------------------------- mismatch --
def input_sigma(core, nmos, pmos, pelgrom, vdd=VDD_V):
    """Sigma of the core threshold from threshold and current-factor
    mismatch of pRef, nRef and the first inverter."""
    base = threshold(core, nmos, pmos, vdd)
    total = 0.0
    for name, device in core.devices().items():
        coefficient = pelgrom[core.kind(name)]
        root = math.sqrt(device.area())
        for moved in (device.offset(coefficient.vth / root, 1.0), device.offset(0.0, 1.0 + coefficient.beta / root)):
            found = threshold(replace(core, **{name: moved}), nmos, pmos, vdd)
            if found is None:
                return math.inf
            total += (found.vth - base.vth) ** 2
    return math.sqrt(total)


def line_sigma(core, divider, nmos, pmos, corner, vth, core_sigma, vdd=VDD_V):
    """Sigma at ChSL: the core's through the divider, and the unit mismatch
    of the two capacitors."""
    ratio = tap_ratio(core, divider, nmos, pmos, corner, vth, vdd)
    mim = capacitors.read(corner)
    top, bottom = divider.caps(corner)
    unit_area = divider.unit_w * divider.unit_l
    line = line_of_tap(core, divider, nmos, pmos, corner, vth, vdd)
    charge = line - vth
    # line = vth + (bottom vth + ...) / top: moving top or bottom by d
    top_term = charge * mim.mismatch / math.sqrt(divider.top * unit_area)
    bottom_term = bottom * vth / top * mim.mismatch / math.sqrt(divider.bottom * unit_area)
    return math.sqrt((core_sigma / ratio) ** 2 + top_term ** 2 + bottom_term ** 2)


# ------------------------------------------------------------- evaluation --
@dataclass
class Point:
    corner: str
    temp: int
    vth: float
    static: float                                   # at the line
    supplies: dict = field(default_factory=dict)    # VDD -> static at the line
    delay_ns: dict = field(default_factory=dict)    # bank -> ns
    dynamic: dict = field(default_factory=dict)     # bank -> V at the line
    energy_pj: float = 0.0
    peak_ua: float = 0.0


@dataclass
class Verdict:
    edge: str
    points: list
    sigma_v: float
    energy_pj: float
    drift_mv: float = 0.0

    @property
    def energy_pct(self):
        return limits.sensor_pct(self.energy_pj)

    def trips(self):
        return [value for point in self.points for value in point.dynamic.values()]

    def margin(self):
        """Least window margin of every dynamic trip."""
        return limits.worst_margin(self.edge, self.trips())

    def budget_margin(self):
        """Least margin with three sigma of mismatch on each side
        (finding R20)."""
        low, high = limits.WINDOWS[self.edge]
        trips = self.trips()
        return min(min(trips) - 3 * self.sigma_v - low, high - max(trips) - 3 * self.sigma_v)

    def supply_trips(self):
        """Dynamic trips at the VDD checks: the static trip at that VDD plus
        the 1.2 V delay shift of the same point and bank."""
        found = []
        for point in self.points:
            for supply, static in point.supplies.items():
                for bank, dynamic in point.dynamic.items():
                    found.append((supply, point, bank, static + dynamic - point.static))
        return found

    def supply_margin(self):
        return limits.worst_margin(self.edge, [trip for supply, _, _, trip in self.supply_trips()
                                               if supply in SUPPLY_CHECKS])

    def spread(self):
        statics = [point.static for point in self.points]
        return max(statics) - min(statics)

    def half_window(self):
        """Terms of the half-window budget with the 20 pF shifts."""
        return limits.half_window(self.edge, [point.static for point in self.points],
                                  [point.dynamic[20.0] - point.static for point in self.points], self.sigma_v)

    def shifts(self):
        return [dynamic - point.static for point in self.points for dynamic in point.dynamic.values()]


def statics(core, edge, tables, divider=None, supplies=SUPPLY_CHECKS + (CROSSING_VDD,)):
    """Static trips at the line at every PVT point, or None where the core
    does not cross once."""
    points = []
    for corner, temp in spice.PVT:
        nmos, pmos = tables[(corner, temp)]
        found = threshold(core, nmos, pmos)
        if found is None:
            return None
        line = found.vth if edge == "falling" else line_of_tap(core, divider, nmos, pmos, corner, found.vth)
        point = Point(corner, temp, found.vth, line)
        for supply in supplies:
            moved = threshold(core, nmos, pmos, supply)
            if moved is None:
                return None
            point.supplies[supply] = (moved.vth if edge == "falling"
                                      else line_of_tap(core, divider, nmos, pmos, corner, moved.vth, supply))
        points.append(point)
    return points


def evaluate(core, edge, tables, divider=None, pelgrom=None, points=None):
    """The sensor at every PVT point and bank, or None where it does not
    trip once."""
    points = points or statics(core, edge, tables, divider)
    if points is None:
        return None
    for point in points:
        nmos, pmos = tables[(point.corner, point.temp)]
        found = threshold(core, nmos, pmos)
        for bank in BANKS_PF:
            tau = line_tau(edge, line_slew(edge, point.corner, bank))
            rate = slew_at(edge, tau, point.static)
            if edge == "rising":
                rate_in = rate * tap_ratio(core, divider, nmos, pmos, point.corner, found.vth)
            else:
                rate_in = -rate
            delay = core_delay(core, nmos, pmos, found, rate_in, edge)
            point.delay_ns[bank] = delay * 1e9
            point.dynamic[bank] = line_after(edge, point.static, tau, delay) if math.isfinite(delay) else (
                SOURCE_V + 0.1 if edge == "rising" else -0.1)
        delay = point.delay_ns[60.0] * 1e-9
        if edge == "falling":
            spent = discharge_energy(core, nmos, pmos, point.corner, point.static, delay)
        else:
            spent = max(charge_energy(core, divider, nmos, pmos, point.corner, point.static, delay, start=start)
                        for start in EDGES["rising"]["starts"])
        point.energy_pj = spent * 1e12
        point.peak_ua = float(numpy.max(supply_current(core, nmos, pmos, VIN_GRID))) * 1e6
    pelgrom = pelgrom or mismatch.read()
    nmos, pmos = tables[("tt", 27)]
    sigma = input_sigma(core, nmos, pmos, pelgrom)
    typical = next(point for point in points if (point.corner, point.temp) == ("tt", 27))
    if edge == "rising" and math.isfinite(sigma):
        sigma = line_sigma(core, divider, nmos, pmos, "tt", typical.vth, sigma)
    return Verdict(edge, points, sigma, max(point.energy_pj for point in points))
