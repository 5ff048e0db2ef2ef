# ============================================================================
# sizing/model.py          devices and circuit equations of the hand model
# ============================================================================
"""Every current here comes from the operating-point tables. Node voltages
are found by bisection on the tabulated currents, and nothing is fitted."""

from dataclasses import dataclass, replace

import numpy


@dataclass(frozen=True)
class Mos:
    width: float        # one finger, um
    length: float       # um
    fingers: int = 1
    series: int = 1     # identical devices in a stack, taken as one of series x length
    shift: float = 0.0  # threshold offset, V, for mismatch
    gain: float = 1.0   # current factor, for mismatch

    def id(self, table, vgs, vds):
        scale = self.fingers * self.gain / self.series
        return scale * table.id(self.width, self.length, numpy.asarray(vgs) - self.shift, vds)

    def gm(self, table, vgs, vds):
        return self.id(table, vgs, vds) * table.gm_over_id(self.width, self.length, numpy.asarray(vgs) - self.shift)

    def cgg(self, table, vgs):
        return self.fingers * self.series * table.gate_capacitance(self.width, self.length, vgs)

    def cdd(self, table, vgs):
        """Capacitance on the drain of the device that ends a stack."""
        return self.fingers * table.drain_capacitance(self.width, self.length, vgs)

    def cgd(self, table, vgs):
        """Gate-drain overlap of the device that ends a stack."""
        return self.fingers * table.overlap(self.width, self.length, vgs)

    def area(self):
        return self.width * self.length * self.fingers * self.series

    def total_width(self):
        return round(self.width * self.fingers, 4)

    def offset(self, shift=0.0, gain=1.0):
        return replace(self, shift=self.shift + shift, gain=self.gain * gain)

    def spice(self, name, drain, gate, source, bulk, device):
        """Instance lines; a stack is written device by device from drain to source."""
        nodes = [drain] + [f"{name}_s{index}" for index in range(1, self.series)] + [source]
        return "\n".join(
            f"{name}{'' if self.series == 1 else f'_{index}'} {nodes[index]} {gate} {nodes[index + 1]} {bulk} "
            f"sg13_lv_{device} w={self.total_width():g}u l={self.length:g}u ng={self.fingers}"
            for index in range(self.series))


def bisect(function, low, high, iterations=32):
    """Root of an increasing function, element by element, inside [low, high]."""
    low = numpy.array(low, float)
    high = numpy.array(high, float)
    for _ in range(iterations):
        middle = (low + high) / 2
        above = function(middle) > 0
        high = numpy.where(above, middle, high)
        low = numpy.where(above, low, middle)
    return (low + high) / 2


def inverter_output(n, p, nmos, pmos, supply, vin):
    """Output of an inverter on supply at input vin, where both currents meet."""
    supply, vin = numpy.broadcast_arrays(numpy.asarray(supply, float), numpy.asarray(vin, float))

    def excess(out):
        return n.id(nmos, vin, out) - p.id(pmos, supply - vin, supply - out)

    return bisect(excess, numpy.zeros_like(supply), supply)


def switching_point(n, p, nmos, pmos, supply):
    """Input that equals the output of an inverter on supply."""
    supply = numpy.asarray(supply, float)

    def excess(v):
        return n.id(nmos, v, v) - p.id(pmos, supply - v, supply - v)

    return bisect(excess, numpy.zeros_like(supply), supply)
