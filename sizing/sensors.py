# ============================================================================
# sizing/sensors.py        hand model of the two threshold sensors
# ============================================================================

import math
from dataclasses import dataclass, field, replace

import numpy

from sizing import limits, mismatch, spice
from sizing.model import Mos, bisect, inverter_output, switching_point

# ---------------------------------------------------------------- budgets --
EDGES = {
    "rising": {"target": 1.0, "window": limits.WINDOWS["rising"], "lines": (0.50, 1.30), "start": 0.4},
    "falling": {"target": 0.4, "window": limits.WINDOWS["falling"], "lines": (0.15, 1.05), "start": 1.0},
}
BANK_PJ = limits.BANK_PJ
ENERGY_PJ = {edge: limits.BANK_PJ * percent / 100 for edge, percent in limits.ENERGY_PCT.items()}
SIGMA_V = limits.SIGMA_V
ALLOWANCE_V = 0.030
SOURCE_V = 1.2
VDD_V = 1.2

# Bank slew near the trip at tt with 60 pF, V/ns, scaled to each process by
# its event time with hold-sized switches. CapA alone slews three times as
# fast, because SW1 and SW2 are user controls.
SLEW_TT = {"rising": 6.7e-3, "falling": 4.4e-3}
EVENT_NS = {"rising": {"tt": 46.0, "ss": 62.0, "ff": 34.0}, "falling": {"tt": 122.0, "ss": 157.0, "ff": 97.0}}
BANKS_PF = (60.0, 20.0)

# Wiring on each inner node, the sense line, and the time DsChSLSet holds the
# line at VDD before DsChSen takes over. These are estimates of the model.
WIRE_F = 1.0e-15
LINE_F = 100e-15
SET_NS = 5.0

# Second and third inverters on the sense line, and the level shifter.
FOLLOWER_N = Mos(0.3, 0.13, 1)
FOLLOWER_P = Mos(0.3, 0.13, 1)


def slew(edge, corner, bank_pf):
    """Slew near the target trip, V/ns."""
    return SLEW_TT[edge] * EVENT_NS[edge]["tt"] / EVENT_NS[edge][corner] * 60.0 / bank_pf


def line_tau(edge, rate):
    """Time constant of the exponential event whose slew at the target trip
    is rate (V/s): the line rises toward VSRC or decays toward 0 V."""
    target = EDGES[edge]["target"]
    return (SOURCE_V - target) / rate if edge == "rising" else target / rate


def slew_at(edge, tau, line):
    """Slew of that exponential event where the line is at line, V/s."""
    return (SOURCE_V - line) / tau if edge == "rising" else line / tau


@dataclass(frozen=True)
class Shifter:
    """Current-mirror level shifter into VDD. pull is the line-domain input
    that is high while the line is above the trip and holds OUT low; push is
    its complement, whose current a Wilson mirror copies onto OUT. A weak
    PMOS stack with its gate on the line holds OUT, and so DsChFin, high
    whenever the line is dead."""
    pull: Mos = Mos(1.0, 5.0, 4)
    push: Mos = Mos(1.0, 1.2, 4)
    mirror_in: Mos = Mos(1.0, 0.3, 1)
    mirror_diode: Mos = Mos(1.0, 0.3, 1)
    mirror_out: Mos = Mos(1.0, 0.3, 1)
    default: Mos = Mos(0.3, 10.0, 1, series=8)
    out_n: Mos = Mos(0.3, 0.13, 1)
    out_p: Mos = Mos(0.3, 0.13, 2)

    def ratio(self):
        # the Wilson mirror's output current runs through its diode, which
        # the input device copies
        return self.mirror_diode.fingers / self.mirror_in.fingers

    def up_current(self, nmos, pmos, line, push_level, out, vdd=VDD_V):
        mirrored = self.ratio() * self.push.id(nmos, push_level, vdd / 2)
        return self.default.id(pmos, vdd - line, vdd - out) + mirrored

    def output(self, nmos, pmos, line, pull_level, push_level, vdd=VDD_V):
        """OUT where the pull-down meets the default and the mirror."""
        return float(bisect(lambda out: self.pull.id(nmos, pull_level, out)
                            - self.up_current(nmos, pmos, line, push_level, out, vdd),
                            numpy.asarray(0.0), numpy.asarray(vdd)))

    def switching_point(self, nmos, pmos, line, vdd=VDD_V):
        """pull level at which OUT crosses VDD/2, with push its complement on the line."""
        return float(bisect(lambda u: vdd / 2 - self.output(nmos, pmos, line, u, line - u, vdd),
                            numpy.asarray(0.0), numpy.asarray(line)))

    def high_level(self, nmos, pmos, line, vdd=VDD_V):
        """OUT with pull at 0 V and push at the line."""
        return self.output(nmos, pmos, line, 0.0, line, vdd)

    def current_low(self, nmos, pmos, line, vdd=VDD_V):
        """Current from VDD while the line is above the trip (OUT held low)."""
        out = self.output(nmos, pmos, line, line, 0.0, vdd)
        return float(self.up_current(nmos, pmos, line, 0.0, out, vdd))

    def rise_time(self, nmos, pmos, line, vdd=VDD_V):
        """Seconds for OUT to rise to VDD/2 once the line has crossed."""
        current = float(self.up_current(nmos, pmos, line, line, vdd / 2, vdd))
        if current <= 0:
            return math.inf
        load = float(self.out_n.cgg(nmos, vdd / 2) + self.out_p.cgg(pmos, vdd / 2)) + WIRE_F
        return load * (vdd / 2) / current

    def devices(self):
        return {name: getattr(self, name) for name in
                ("pull", "push", "mirror_in", "mirror_diode", "mirror_out", "default", "out_n", "out_p")}


@dataclass(frozen=True)
class Core:
    """Divider and first inverter. nRef is the part gated by the line, diode
    the part gated by Vref; either may be absent (fingers 0)."""
    pref: Mos
    nref: Mos
    diode: Mos
    n1: Mos
    p1: Mos
    follower: int = 1   # fingers of each later inverter device

    def devices(self):
        return {"pref": self.pref, "nref": self.nref, "diode": self.diode, "n1": self.n1, "p1": self.p1}

    def replace(self, **changes):
        values = self.devices()
        values["follower"] = self.follower
        values.update(changes)
        return Core(**values)


def vref(core, nmos, pmos, line):
    line = numpy.asarray(line, float)
    return bisect(lambda v: -excess(core, nmos, pmos, line, v), numpy.zeros_like(line), line)


def difference(core, nmos, pmos, line):
    """Vref less the first inverter's switching point; the trip is its zero."""
    return vref(core, nmos, pmos, line) - switching_point(core.n1, core.p1, nmos, pmos, line)


def static_trip(core, nmos, pmos, edge, step=0.004):
    """(trip, sense, slope): sense is +1 where Vref rises through the
    switching point as the line rises. None unless there is one crossing."""
    low, high = EDGES[edge]["lines"]
    line = numpy.arange(low, high + step / 2, step)
    values = difference(core, nmos, pmos, line)
    signs = numpy.sign(values)
    crossings = numpy.nonzero(signs[:-1] * signs[1:] < 0)[0]
    if len(crossings) != 1:
        return None
    at = crossings[0]
    trip = line[at] - values[at] * step / (values[at + 1] - values[at])
    slope = (values[at + 1] - values[at]) / step
    return float(trip), int(numpy.sign(slope)), float(abs(slope))


# ------------------------------------------------------------------ delay --
def exponential_line(edge, start, tau, seconds):
    """Line after seconds of the exponential event from start."""
    decay = math.exp(-min(max(seconds / tau, 0.0), 700.0))
    if edge == "rising":
        return SOURCE_V - (SOURCE_V - start) * decay
    return start * decay


def stage_delay(n, p, nmos, pmos, supply, load):
    drive = min(float(n.id(nmos, supply, supply / 2)), float(p.id(pmos, supply, supply / 2)))
    if drive <= 0:
        return math.inf
    return load * (supply / 2) / drive


def sensor_delay(core, nmos, pmos, edge, trip, slope, rate, shifter, sense, tau):
    """Seconds from the static trip to the output edge, with the line moving
    at rate V/s. The first inverter is charge-limited: its input overdrive
    grows as slope x rate x t, and its current as gm times that overdrive.
    On the falling sensor o1 and o2 also carry the shifter's input gates."""
    n2, p2 = followers(core)
    vm = float(switching_point(core.n1, core.p1, nmos, pmos, trip))
    vm2 = float(switching_point(n2, p2, nmos, pmos, trip))
    gm = float(core.n1.gm(nmos, vm, vm) + core.p1.gm(pmos, trip - vm, trip - vm))

    # Vref lags the line by the time constant of its own node
    node = float(core.n1.cgg(nmos, vm) + core.p1.cgg(pmos, trip - vm)) + WIRE_F
    node += 0.5 * sum(float(device.cgg(nmos if name != "pref" else pmos, trip))
                      for name, device in (("pref", core.pref), ("nref", core.nref), ("diode", core.diode))
                      if device.fingers)
    conductance = abs(float(excess(core, nmos, pmos, trip, vm + 0.005) - excess(core, nmos, pmos, trip, vm - 0.005))) / 0.01
    lag = node / max(conductance, 1e-12)

    # the first inverter's output runs on the device that pulls it, whose
    # current grows with the input overdrive up to its value 0.15 V past VM
    output_rises = (edge == "rising") == (sense < 0)
    if output_rises:
        ceiling = float(core.p1.id(pmos, trip - max(vm - 0.15, 0.0), trip / 2))
    else:
        ceiling = float(core.n1.id(nmos, min(vm + 0.15, trip), trip / 2))
    # followers' gates, and the first inverter's own drains and its
    # gate-drain (Miller) capacitance, taken as half its gate capacitance
    first_load = float(n2.cgg(nmos, vm) + p2.cgg(pmos, trip - vm)) + WIRE_F
    first_load += 0.5 * float(core.n1.cgg(nmos, vm) + core.p1.cgg(pmos, trip - vm))
    second_load = float(n2.cgg(nmos, trip / 2) + p2.cgg(pmos, trip / 2)) + WIRE_F
    if edge == "falling":
        on_o1, on_o2 = (shifter.push, shifter.pull) if sense > 0 else (shifter.pull, shifter.push)
        first_load += float(on_o1.cgg(nmos, trip))
        second_load = float(on_o2.cgg(nmos, trip)) + WIRE_F
    swing = abs(vm2 - vm) + 0.1 * trip
    charge = first_load * swing
    growth = gm * slope * rate
    linear = ceiling / growth
    if ceiling * linear / 2 >= charge:
        first = math.sqrt(2 * charge / growth)
    else:
        first = linear + (charge - ceiling * linear / 2) / ceiling
    if edge == "rising":
        return lag + first + 2 * stage_delay(n2, p2, nmos, pmos, trip, second_load)

    # On a falling line the later stages run on what is left of the line
    # when they start, which may be too little to switch at all.
    elapsed = lag + first
    supply = trip * math.exp(-elapsed / tau)
    elapsed += stage_delay(n2, p2, nmos, pmos, supply, second_load)
    supply = trip * math.exp(-elapsed / tau)
    return elapsed + shifter.rise_time(nmos, pmos, max(supply, 0.01))


def excess(core, nmos, pmos, line, v):
    """Current into the Vref node at Vref = v."""
    down = 0.0
    if core.nref.fingers:
        down = down + core.nref.id(nmos, line, v)
    if core.diode.fingers:
        down = down + core.diode.id(nmos, v, v)
    return core.pref.id(pmos, line, line - v) - down


def followers(core):
    return replace(FOLLOWER_N, fingers=core.follower), replace(FOLLOWER_P, fingers=core.follower)


# ----------------------------------------------------------------- energy --
def line_current(core, nmos, pmos, line):
    """Static current drawn from the line by the divider and both inverters."""
    line = numpy.asarray(line, float)
    v = vref(core, nmos, pmos, line)
    divider = core.pref.id(pmos, line, line - v)
    n2, p2 = followers(core)
    first = inverter_output(core.n1, core.p1, nmos, pmos, line, v)
    crowbar1 = core.p1.id(pmos, line - v, line - first)
    second = inverter_output(n2, p2, nmos, pmos, line, first)
    crowbar2 = p2.id(pmos, line - first, line - second)
    return divider + crowbar1 + crowbar2


def event_energy(core, nmos, pmos, edge, corner, trip, shifter, points=60):
    """Joules drawn by the sensor over the event, at the event time of the
    corner: from every supply, the line and for the falling sensor VDD."""
    duration = EVENT_NS[edge][corner] * 1e-9
    start = EDGES[edge]["start"]
    end = EDGES[edge]["target"]
    if edge == "rising":
        tau = duration / math.log((SOURCE_V - start) / (SOURCE_V - end))
        line = numpy.linspace(start, min(trip, SOURCE_V - 0.01), points)
        seconds_per_volt = tau / (SOURCE_V - line)
    else:
        tau = duration / math.log(start / end)
        line = numpy.linspace(max(trip, 0.05), start, points)
        seconds_per_volt = tau / line
    power = line * line_current(core, nmos, pmos, line)
    energy = float(numpy.trapezoid(power * seconds_per_volt, line))
    if edge == "falling":
        elapsed = float(numpy.trapezoid(seconds_per_volt, line))
        energy += shifter.current_low(nmos, pmos, start) * VDD_V * elapsed
        held = numpy.asarray(VDD_V)
        energy += LINE_F * (VDD_V - start) * VDD_V
        energy += float(line_current(core, nmos, pmos, held)) * VDD_V * SET_NS * 1e-9
    return energy


# -------------------------------------------------------------- mismatch --
def trip_sigma(core, nmos, pmos, trip, slope, pelgrom):
    """Sigma of the static trip from threshold and current-factor mismatch."""
    base = float(difference(core, nmos, pmos, trip))
    total = 0.0
    for name, device in core.devices().items():
        if not device.fingers:
            continue
        kind = "pmos" if name in ("pref", "p1") else "nmos"
        area = device.area()
        for shift, gain in ((pelgrom[kind].vth / math.sqrt(area), 1.0), (0.0, 1.0 + pelgrom[kind].beta / math.sqrt(area))):
            moved = core.replace(**{name: device.offset(shift, gain)})
            change = float(difference(moved, nmos, pmos, trip)) - base
            total += (change / slope) ** 2
    return math.sqrt(total)


# ------------------------------------------------------------- evaluation --
@dataclass
class Point:
    corner: str
    temp: int
    static: float
    sense: int
    slope: float
    delay_ns: dict = field(default_factory=dict)
    dynamic: dict = field(default_factory=dict)
    energy_pj: float = 0.0


@dataclass
class Verdict:
    edge: str
    points: list
    sigma_v: float
    margin_v: float
    energy_pj: float

    @property
    def energy_pct(self):
        return limits.sensor_pct(self.energy_pj)


def evaluate(core, edge, tables, shifter=Shifter(), pelgrom=None, detail=True):
    """The sensor at every PVT point, or None where it does not trip once
    with one sense everywhere."""
    points = []
    for corner, temp in spice.PVT:
        nmos, pmos = tables[(corner, temp)]
        found = static_trip(core, nmos, pmos, edge)
        if found is None:
            return None
        points.append(Point(corner, temp, *found))
    if len({point.sense for point in points}) != 1:
        return None
    if not detail:
        return Verdict(edge, points, 0.0, limits.worst_margin(edge, [point.static for point in points]), 0.0)
    for point in points:
        nmos, pmos = tables[(point.corner, point.temp)]
        for bank in BANKS_PF:
            tau = line_tau(edge, slew(edge, point.corner, bank) * 1e9)
            if edge == "rising" and point.static >= SOURCE_V - 0.005:
                # a charging bank never reaches a trip at the source voltage
                point.delay_ns[bank] = math.inf
                point.dynamic[bank] = SOURCE_V + 0.1
                continue
            rate = slew_at(edge, tau, point.static)
            delay = sensor_delay(core, nmos, pmos, edge, point.static, point.slope, rate, shifter, point.sense, tau)
            point.delay_ns[bank] = delay * 1e9
            point.dynamic[bank] = exponential_line(edge, point.static, tau, delay)
        point.energy_pj = event_energy(core, nmos, pmos, edge, point.corner, point.static, shifter) * 1e12
    pelgrom = pelgrom or mismatch.read()
    nmos, pmos = tables[("tt", 27)]
    typical = next(point for point in points if (point.corner, point.temp) == ("tt", 27))
    sigma = trip_sigma(core, nmos, pmos, typical.static, typical.slope, pelgrom)
    worst = limits.worst_margin(edge, [value for point in points for value in point.dynamic.values()])
    return Verdict(edge, points, sigma, worst, max(point.energy_pj for point in points))
