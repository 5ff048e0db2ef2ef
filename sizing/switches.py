# ============================================================================
# sizing/switches.py       bank switches against the hold budget
# ============================================================================
"""Sizes the switches on VBANK against the 18 nA hold budget, tables each
off device's current into VBANK at ff and 85 C, and gives the event times
and the discharge-switch drop those sizes make. Run: python3 -m sizing.switches"""

import argparse
import concurrent.futures
import sys
from dataclasses import dataclass

from sizing import limits, spice, toml

HOLD_BUDGET_NA = limits.HOLD_NA
BANK_V = 1.0
SOURCE_V = 1.2
LOAD_OHM = 1500.0
LOAD_F = 1e-12
BANK_F = 60e-12
DROP_BANK_V = 0.5
CHARGE_EVENT_TT_NS = 46.0
CHARGE_WIDTHS_UM = (4.0, 4.5, 5.0, 5.5, 6.0, 6.5, 7.0, 8.0)
NMOS_FINGER_UM = 2.0
PMOS_FINGER_UM = 5.0
CHARGE_EVENT = ((0.4, 1.0), ("tt", 27), ("ss", -40), ("ff", 85))
DISCHARGE_EVENT = ((1.0, 0.4), ("tt", 27), ("ss", -40), ("ff", 85))


@dataclass(frozen=True)
class Gate:
    """A switch: NMOS fingers (stacked two high where stack is 2) and PMOS
    fingers, both at minimum length."""
    name: str
    nmos_fingers: int
    pmos_fingers: int
    stack: int = 2

    def nmos_um(self):
        return self.nmos_fingers * NMOS_FINGER_UM

    def pmos_um(self):
        return self.pmos_fingers * PMOS_FINGER_UM


def gate_lines(gate, left, right, on, well):
    """Netlist lines of a transmission gate from left to right. on is the
    gate state; an off NMOS gate is at 0 V and an off PMOS gate at VSRC."""
    lines = []
    n_gate = "vdd" if on else "0"
    p_gate = "0" if on else "vsrc"
    if gate.nmos_fingers:
        width = gate.nmos_um()
        nodes = [left] + [f"{gate.name}_m{index}" for index in range(1, gate.stack)] + [right]
        for index in range(gate.stack):
            lines.append(f"X{gate.name}n{index} {nodes[index]} {n_gate} {nodes[index + 1]} 0 sg13_lv_nmos "
                         f"w={width:g}u l=0.13u ng={gate.nmos_fingers}")
    if gate.pmos_fingers:
        lines.append(f"X{gate.name}p {left} {p_gate} {right} {well} sg13_lv_pmos "
                     f"w={gate.pmos_um():g}u l=0.13u ng={gate.pmos_fingers}")
    return lines


@dataclass(frozen=True)
class Switches:
    charge_um: float        # charge PMOS, one finger from VSRC to VBANK
    discharge: Gate
    sw1: Gate
    sw2: Gate
    charge_sense: Gate
    discharge_sense: Gate

    def gates(self):
        return (self.discharge, self.sw1, self.sw2, self.charge_sense, self.discharge_sense)


# ---------------------------------------------------------------- leakage --
def leakage_deck(switches, vdd=1.2):
    """Every switch off, VBANK at 1.0 V, the far side of each gate at 0 V
    (load, empty CapB1 and CapB2, reset sense lines). Each device's current
    into VBANK is measured by its own 0 V source."""
    lines = ["off-state currents into VBANK", ".lib cornerMOSlv.lib mos_ff", ".temp 85",
             f"Vbank vbank 0 {BANK_V}", f"Vsrc vsrc 0 {SOURCE_V}", f"Vdd vdd 0 {vdd}"]
    probes = []
    lines.append("Vmcharge vbank tap_charge 0")
    lines.append(f"Xcharge tap_charge vsrc vsrc vsrc sg13_lv_pmos w={switches.charge_um:g}u l=0.13u ng=1")
    probes.append("charge")
    for gate in switches.gates():
        lines.append(f"Vm{gate.name} vbank tap_{gate.name} 0")
        lines += gate_lines(gate, f"tap_{gate.name}", f"far_{gate.name}", False, "vsrc")
        lines.append(f"Vfar{gate.name} far_{gate.name} 0 0")
        probes.append(gate.name)
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"let {name}_na = i(Vm{name}) * 1e9" for name in probes]
    lines += [f"echo {name}_na = $&{name}_na" for name in probes]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), probes


def leakage(switches, folder, vdd=1.2):
    """{device: nA}, positive out of VBANK."""
    deck, probes = leakage_deck(switches, vdd)
    output = spice.run(deck, folder)
    values = spice.figures(output, [f"{name}_na" for name in probes])
    return {name: values[f"{name}_na"] for name in probes}


def budget_total(currents):
    """Budget use: outflow and inflow both count, so the bank neither droops
    nor rises by more than the budget allows."""
    return limits.hold_used(currents.values())


# ------------------------------------------------------------ event times --
def event_deck(switches, kind, corner, temp):
    start, end = (CHARGE_EVENT if kind == "charge" else DISCHARGE_EVENT)[0]
    lines = [f"{kind} event", f".lib cornerMOSlv.lib mos_{corner}", f".temp {temp}",
             f"Vsrc vsrc 0 {SOURCE_V}", "Vdd vdd 0 1.2", f"Cbank vbank 0 {BANK_F}", f".ic v(vbank)={start}"]
    if kind == "charge":
        lines.append(f"Xcharge vbank 0 vsrc vsrc sg13_lv_pmos w={switches.charge_um:g}u l=0.13u ng=1")
    else:
        lines += gate_lines(switches.discharge, "vbank", "vout", True, "vsrc")
        lines += [f"Rload vout 0 {LOAD_OHM}", f"Cload vout 0 {LOAD_F}"]
    edge = "rise" if kind == "charge" else "fall"
    lines += [".control", "set num_threads=1", "tran 0.1n 2u uic",
              f"meas tran event_ns trig at=0 targ v(vbank) val={end} {edge}=1",
              "let ns = event_ns * 1e9", "echo event_ns = $&ns", ".endc", ".end", ""]
    return "\n".join(lines)


def drop_deck(switches, corner):
    lines = ["discharge switch drop at 0.5 V", f".lib cornerMOSlv.lib mos_{corner}", ".temp 27",
             f"Vbank vbank 0 {DROP_BANK_V}", f"Vsrc vsrc 0 {SOURCE_V}", "Vdd vdd 0 1.2"]
    lines += gate_lines(switches.discharge, "vbank", "vout", True, "vsrc")
    lines += [f"Rload vout 0 {LOAD_OHM}", ".control", "set num_threads=1", "op",
              f"let drop = ({DROP_BANK_V} - v(vout)) / {DROP_BANK_V} * 100", "echo drop_pct = $&drop",
              ".endc", ".end", ""]
    return "\n".join(lines)


def figures_of(switches, build):
    jobs = []
    for kind, settings in (("charge", CHARGE_EVENT), ("discharge", DISCHARGE_EVENT)):
        for corner, temp in settings[1:]:
            jobs.append((f"{kind}_{corner}_{temp}", event_deck(switches, kind, corner, temp), "event_ns"))
    for corner in spice.CORNERS:
        jobs.append((f"drop_{corner}", drop_deck(switches, corner), "drop_pct"))

    def one(job):
        name, deck, figure = job
        return name, spice.figures(spice.run(deck, build / name), [figure])[figure]

    with concurrent.futures.ThreadPoolExecutor(4) as pool:
        return dict(pool.map(one, jobs))


# ----------------------------------------------------------------- sizing --
def event_time(switches, kind, corner, temp, folder):
    deck = event_deck(switches, kind, corner, temp)
    return spice.figures(spice.run(deck, folder), ["event_ns"])["event_ns"]


def choose(build):
    """The narrowest charge PMOS that charges 60 pF from 0.4 V to 1.0 V within
    the hold-sized event time at tt, then the widest stacked discharge NMOS
    that the budget leaves, with small fixed sense and capacitor gates."""
    fixed = dict(sw1=Gate("sw1", 1, 8), sw2=Gate("sw2", 1, 8),
                 charge_sense=Gate("chsen", 1, 1), discharge_sense=Gate("dschsen", 1, 1))
    probe = Gate("dsw", 1, 40)
    charge = None
    for width in CHARGE_WIDTHS_UM:
        trial = Switches(width, probe, **fixed)
        if event_time(trial, "charge", "tt", 27, build / f"charge_{width:g}") <= CHARGE_EVENT_TT_NS:
            charge = width
            break
    if charge is None:
        raise RuntimeError(f"no charge PMOS up to {CHARGE_WIDTHS_UM[-1]} um charges the bank in {CHARGE_EVENT_TT_NS} ns")
    best = None
    for nmos in range(1, 13):
        switches = Switches(charge, Gate("dsw", nmos, 40), **fixed)
        currents = leakage(switches, build / f"leak_n{nmos}")
        if limits.hold_met(currents.values()):
            best = (switches, currents)
    if best is None:
        raise RuntimeError("no switch set fits the hold budget")
    return best


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    build = spice.BUILD / "switches"
    switches, currents = choose(build)
    low_vdd = leakage(switches, build / "leak_vdd_1p08", vdd=1.08)
    figures = figures_of(switches, build)
    gate_table = lambda gate: {"nmos_w_um": gate.nmos_um(), "nmos_fingers": gate.nmos_fingers, "nmos_stack": gate.stack,
                               "pmos_w_um": gate.pmos_um(), "pmos_fingers": gate.pmos_fingers, "l_um": 0.13}
    document = {
        "hold_budget_na": HOLD_BUDGET_NA,
        "budget_used_na": round(budget_total(currents), 3),
        "budget_used_vdd_1p08_na": round(budget_total(low_vdd), 3),
        "charge": {"pmos_w_um": switches.charge_um, "pmos_fingers": 1, "l_um": 0.13},
        "discharge": gate_table(switches.discharge),
        "sw1": gate_table(switches.sw1),
        "sw2": gate_table(switches.sw2),
        "charge_sense": gate_table(switches.charge_sense),
        "discharge_sense": gate_table(switches.discharge_sense),
        "leakage_ff_85c_na": {name: round(value, 3) for name, value in currents.items()},
        "leakage_ff_85c_vdd_1p08_na": {name: round(value, 3) for name, value in low_vdd.items()},
        "event_ns": {name: round(value, 2) for name, value in figures.items() if name.endswith(("27", "40", "85"))},
        "drop_pct_at_0p5v": {name.split("_")[1]: round(value, 2) for name, value in figures.items() if name.startswith("drop")},
    }
    path = spice.ROOT / "sizing" / "switches.toml"
    toml.write(path, document, "sizing/switches.py")
    print(f"switches: {budget_total(currents):.2f} of {HOLD_BUDGET_NA} nA; drop at 0.5 V "
          f"{max(document['drop_pct_at_0p5v'].values()):.1f} %; {path.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
