# ============================================================================
# sizing/confirm.py        transistor-level ngspice checks of the sized sensors
# ============================================================================

import argparse
import concurrent.futures
import math
import re
import shutil
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from sizing import core, design, limits, netlist, spice, toml

DESIGNS = {edge: spice.ROOT / "sizing" / f"sensor_{edge}.toml" for edge in ("rising", "falling")}
REPORT = spice.ROOT / "sizing" / "confirm.toml"
FOLDER = spice.BUILD / "confirm"
WAVES = "waves.txt"
WORKERS = 6
CASES = ("reset", "transients", "statics", "supplies", "dead_line", "handshake", "interlock", "mismatch", "clamp",
         "idle")
LABELS = {"rising": "charge", "falling": "discharge"}

# ------------------------------------------------------------------ bench --
VDD_V = core.VDD_V
SOURCE_V = 1.2
BANKS_PF = (60.0, 20.0)
STARTS_V = {"rising": (0.4, 0.85), "falling": (1.0, 0.35)}
LOAD_OHM = 1500.0
LOAD_PF = 1.0
CAP_CORNER = {"tt": "cap_typ", "ss": "cap_wcs", "ff": "cap_bcs"}
SPOT_PVT = (("ss", -40), ("tt", 27), ("ff", 85))

# ----------------------------------------------------------------- timing --
EDGE_NS = 0.1
HOLD_NS = 5.0
# The delay line is 0.125 ns short of 5 ns to make up for the bridge, gates,
# latch and half a DAC edge on the stop path.
LOGIC_NS = 0.125
CHARGE_WINDOW_NS = 200.0
SET_AT_NS = 10.0
SET_TO_SENSE_NS = 20.0
SENSE_TO_RELEASE_NS = 3.0
DISCHARGE_WINDOW_NS = 300.0
# The bridges see ChFin only at time points: at a 0.5 ns step the trips
# moved by up to 4 mV, at 0.05 ns by under 0.1 mV from a 0.02 ns run.
STEP_NS = 0.05
LONGEST_STEP_NS = 0.05

# ----------------------------------------------------------------- checks --
LOW_FRACTION = 0.1
GATE_OPEN_NS = 20.0
RAMP_FROM_V = 0.75
RAMP_TO_V = 1.2
RAMP_V_PER_NS = 1e-4
DC_STEP_V = 0.5e-3
DEAD_NS = 200.0
POWER_UP_NS = 1000.0
HANDSHAKE_GAP_NS = 200.0
AFTER_GAP_NS = 50.0
INTERLOCK_NS = 20.0
RESET_PVT = ("ss", -40)
RESET_OPEN_NS = 5.0
RESETS_NS = (5.0, 10.0, 20.0, 40.0, 80.0)
LONG_RESET_NS = 500.0
RESET_TOLERANCE_V = 0.005
RESET_ROUNDING_NS = 10.0
FINISHED_V = 1.05
FINISHED_NS = 30.0
MISMATCH_PVT = ("tt", 27)
SEEDS = tuple(range(1, 41))
CLAMP_PVT = ("ff", 85)
CLAMP_TAP_V = 0.42
CLAMP_LINE_V = 1.0
DRIFT_NS = 500.0
IDLE_PVT = ("ff", 85)
IDLE_NS = 1000.0
IDLE_SETTLE_NS = 10.0
UNIT_F_PER_UM2 = 1.5e-15
UNIT_F_PER_UM = 0.04e-15


# -------------------------------------------------------------- waveforms --
def read_waves(folder, names):
    """Columns of the run's wrdata file by name; a missing name raises."""
    path = Path(folder) / WAVES
    if not path.is_file():
        raise spice.SpiceError(f"ngspice wrote no {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise spice.SpiceError(f"{path} is empty")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise spice.SpiceError(f"{path} has no column {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(header):
            raise spice.SpiceError(f"{path} line {number}: {len(words)} columns, not {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError as error:
            raise spice.SpiceError(f"{path} line {number}: {error}") from error
    if len(rows) < 2:
        raise spice.SpiceError(f"{path} holds fewer than two rows")
    table = numpy.array(rows)
    return {name: table[:, index] for index, name in enumerate(header)}


def crossing(times, values, level, rising=True, after=None, before=None):
    """First time the values pass level in the given sense between after
    and before, by linear interpolation; None when they do not."""
    times, values = numpy.asarray(times, float), numpy.asarray(values, float)
    below = values < level
    if rising:
        found = numpy.nonzero(below[:-1] & ~below[1:])[0]
    else:
        found = numpy.nonzero(~below[:-1] & below[1:])[0]
    for index in found:
        step = values[index + 1] - values[index]
        fraction = (level - values[index]) / step if step else 0.0
        at = times[index] + fraction * (times[index + 1] - times[index])
        if before is not None and at > before:
            return None
        if after is None or at >= after:
            return float(at)
    return None


def value_at(times, values, at):
    return float(numpy.interp(at, times, values))


def integral(times, values, start, end):
    times, values = numpy.asarray(times, float), numpy.asarray(values, float)
    inside = (times > start) & (times < end)
    grid = numpy.concatenate(([start], times[inside], [end]))
    points = numpy.interp(grid, times, values)
    return float(numpy.sum((points[1:] + points[:-1]) * numpy.diff(grid)) / 2)


def highest(times, values, start, end):
    times, values = numpy.asarray(times, float), numpy.asarray(values, float)
    inside = (times >= start) & (times <= end)
    edges = numpy.interp([start, end], times, values)
    return float(max(numpy.max(values[inside], initial=-numpy.inf), *edges))


# ---------------------------------------------------------------- judging --
def row_margins(edge, row):
    """Window margin of each event in a row; a miss is a whole window out."""
    low, high = limits.WINDOWS[edge]
    found = []
    for tripped, trip in (("tripped", "trip_v"), ("tripped2", "trip2_v")):
        if tripped in row:
            found.append(limits.margin(edge, row[trip]) if row[tripped] else -(high - low))
    return found


def window_margin(edge, rows):
    """Least window margin of the rows; a stale-bank row answers at its own
    level and is judged apart."""
    margins = [value for row in rows if not row.get("stale") for value in row_margins(edge, row)]
    if not margins:
        raise ValueError(f"no {edge} trip to judge")
    return min(margins)


def real_margin(section):
    """Least margin of the static and transient trips of one sensor."""
    return window_margin(section["edge"], list(section["static"]) + list(section["dynamic"]))


def ranked(candidates, margins):
    """(candidate, margin) best first; ties keep the earlier candidate first."""
    pairs = list(zip(candidates, margins))
    return [pairs[index] for index in sorted(range(len(pairs)), key=lambda index: -pairs[index][1])]


def spread(samples):
    """Mean and sample sigma; a missing sample raises."""
    values = list(samples)
    if len(values) < 2 or any(value is None for value in values):
        raise ValueError("sigma needs two or more measured samples")
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def minimum_reset(trips, reference, tolerance=RESET_TOLERANCE_V):
    """Shortest reset from which every longer reset on the list trips within
    tolerance of the reference; None when none does."""
    if reference is None:
        return None
    chosen = None
    for reset, trip in sorted(trips, reverse=True):
        if trip is None or abs(trip - reference) > tolerance:
            break
        chosen = reset
    return chosen


def rounded_up(value, step=RESET_ROUNDING_NS):
    return step * math.ceil(value / step - 1e-9)


def supply_points(rows):
    """PVT points of the lowest and the highest tripped row."""
    tripped = [row for row in rows if row["tripped"]]
    if not tripped:
        return ()
    low = min(tripped, key=lambda row: row["trip_v"])
    high = max(tripped, key=lambda row: row["trip_v"])
    points = [(low["corner"], low["temp_c"]), (high["corner"], high["temp_c"])]
    return tuple(dict.fromkeys(points))


# ------------------------------------------------------------------ decks --
def header(title, corner, temp, seed=None):
    mismatch = "_mismatch" if seed is not None else ""
    lines = [title]
    if seed is not None:
        lines.append(f".option seed={seed}")
    return lines + [f".lib cornerMOSlv.lib mos_{corner}{mismatch}", f".lib cornerCAP.lib {CAP_CORNER[corner]}{mismatch}",
                    f".temp {temp}"]


def pwl(windows, high, edge=EDGE_NS):
    """A source that is high inside each (begin, end) window, in ns."""
    points = [(0.0, 0.0)]
    for begin, end in windows:
        if begin <= 0:
            points = [(0.0, high)]
        else:
            points += [(begin, 0.0), (begin + edge, high)]
        points += [(end, high), (end + edge, 0.0)]
    return "PWL(" + " ".join(f"{at:.6g}n {value:.6g}" for at, value in points) + ")"


def gate_subckt(name, part):
    """Switch from a to b with its NMOS halves stacked as the sizing file
    gives them. A PMOS half, where the part has one, has its n-well on port
    well."""
    lines = [f".subckt {name} a b on off well"]
    if "n" in part:
        lines.append(netlist.mos_of(part["n"]).spice("XN", "a", "on", "b", "0", "nmos"))
    if "p" in part:
        lines.append(netlist.mos_of(part["p"]).spice("XP", "a", "off", "b", "well", "pmos"))
    return "\n".join(lines + [f".ends {name}"])


def sense_lines(document, part, bank, line, on):
    """The sense gate from bank to line, with the VSRC inverter that drives
    its PMOS half where it has one."""
    if "p" not in part:
        return [f"Xsense {bank} {line} {on} 0 0 sense_gate"]
    logic_n, logic_p = netlist.mos_of(document["logic"]["n"]), netlist.mos_of(document["logic"]["p"])
    return [f"Xsense {bank} {line} {on} sense_off vddl sense_gate",
            logic_n.spice("XSINVN", "sense_off", on, "0", "0", "nmos"),
            logic_p.spice("XSINVP", "sense_off", on, "vsrc", "vsrc", "pmos")]


def bench_parts(document, switches, sense):
    """Switch subcircuits, the load, the sense gate and its driver, shared
    by both benches. Bank-range PMOS wells are on VDD (vddl)."""
    charge = netlist.mos_of(switches["charge"]["p"])
    return [gate_subckt("discharge_gate", switches["discharge"]), gate_subckt("sense_gate", switches[sense]),
            f"Vsrc vsrc 0 {SOURCE_V}",
            f"Rload vout 0 {LOAD_OHM:g}", f"Cload vout 0 {LOAD_PF:g}p",
            "Xdischarge vbank vout dsw dswb vddl discharge_gate",
            charge.spice("XCHARGE", "vbank", "chg", "vsrc", "vsrc", "pmos"),
            "Vsense vbank sense_in 0"] + sense_lines(document, switches[sense], "sense_in", "line", "sense_on")


def digital_models(vdd):
    half = vdd / 2
    late = HOLD_NS - LOGIC_NS
    return [f".model adc adc_bridge(in_low={half:g} in_high={half:g} rise_delay=10p fall_delay=10p)",
            f".model dac_logic dac_bridge(out_low=0 out_high={vdd:g} t_rise=0.1n t_fall=0.1n)",
            f".model dac_source dac_bridge(out_low=0 out_high={SOURCE_V:g} t_rise=0.1n t_fall=0.1n)",
            f".model late d_buffer(rise_delay={late:g}n fall_delay=10p)",
            ".model and2 d_and(rise_delay=10p fall_delay=10p)",
            ".model nand2 d_nand(rise_delay=10p fall_delay=10p)",
            ".model or2 d_or(rise_delay=10p fall_delay=10p)",
            ".model latch d_srlatch(sr_delay=10p enable_delay=10p set_delay=10p reset_delay=10p "
            "rise_delay=10p fall_delay=10p ic=0)",
            ".model ideal sw vt=0.5 vh=0.1 ron=1 roff=1e12"]


def bank_lines(bank_pf, start_v, vdd):
    return [f"Cbank bank_cap 0 {bank_pf:g}p", "Vbank vbank bank_cap 0", f".ic v(vbank)={start_v:g} v(bank_cap)={start_v:g}",
            f"Vsensor vdds 0 {vdd:g}", f"Vlogic vddl 0 {vdd:g}"]


def control(stop_ns, vectors, analysis=None):
    analysis = analysis or f"tran {STEP_NS:g}n {stop_ns:.6g}n 0 {LONGEST_STEP_NS:g}n"
    return [".control", "set num_threads=1", analysis] + [f"let {name} = {expression}" for name, expression in vectors] + [
        "set wr_singlescale", "set wr_vecnames", f"wrdata {WAVES} " + " ".join(name for name, _ in vectors),
        ".endc", ".end", ""]


EVENT_VECTORS = [("bank", "v(vbank)"), ("fin", "v(fin)"), ("enable", "v(enable)"), ("control", "v(sense_control)"),
                 ("supply", "-i(Vsensor)"), ("sense", "i(Vsense)"), ("into_bank", "i(Vbank)")]


# ----------------------------------------------------------- charge bench --
@dataclass
class ChargePlan:
    """Windows in ns of the charge bench's controls. sense and charge are
    closed by the latch 5 ns after ChFin rises; hold is not."""
    start_v: float
    bank_pf: float
    opens: tuple
    reset: tuple
    sense: tuple
    charge: tuple
    stop_ns: float
    hold: tuple = ()
    clear: tuple = ()
    restore: tuple = ()
    restore_v: float = 0.4
    vdd: float = VDD_V


def charge_events(start_v, bank_pf, reset_ns, vdd=VDD_V, events=2):
    """Events from start_v, each after a reset of reset_ns; between events
    an ideal switch puts the bank back at start_v."""
    opens, reset, windows, clear, restore = [], [(0.0, reset_ns)], [], [], []
    at = reset_ns
    for index in range(events):
        opens.append(at)
        windows.append((at, at + CHARGE_WINDOW_NS))
        at += CHARGE_WINDOW_NS
        if index < events - 1:
            reset.append((at, at + reset_ns))
            clear.append((at, at + min(1.0, reset_ns / 4)))
            restore.append((at + EDGE_NS * 2, at + reset_ns - EDGE_NS * 2))
            at += reset_ns
    return ChargePlan(start_v, bank_pf, tuple(opens), tuple(reset), tuple(windows), tuple(windows), at + 10.0,
                      clear=tuple(clear), restore=tuple(restore), restore_v=start_v, vdd=vdd)


def interlock_plan(start_v, bank_pf, reset_ns):
    """ChSen raised INTERLOCK_NS before ChSLRes falls; the charge switch
    waits for ChSLRes."""
    release = reset_ns + INTERLOCK_NS
    window = (release, release + CHARGE_WINDOW_NS)
    return ChargePlan(start_v, bank_pf, (release,), ((0.0, release),), ((reset_ns, window[1]),), (window,),
                      window[1] + 10.0)


def reset_plan(reset_ns, start_v, bank_pf):
    """A finished event (the gate open onto a bank at FINISHED_V) reset for
    reset_ns while the bank is put at start_v, then an event."""
    finish = RESET_OPEN_NS + FINISHED_NS
    open_at = finish + reset_ns
    window = (open_at, open_at + CHARGE_WINDOW_NS)
    return ChargePlan(FINISHED_V, bank_pf, (open_at,), ((0.0, RESET_OPEN_NS), (finish, open_at)), (window,), (window,),
                      window[1] + 10.0, hold=((RESET_OPEN_NS, finish),),
                      restore=((finish + EDGE_NS * 2, open_at - EDGE_NS * 2),), restore_v=start_v)


def charge_deck(document, switches, corner, temp, plan, seed=None):
    vdd = plan.vdd
    lines = header("charge bench", corner, temp, seed) + [netlist.drawn(document)]
    lines += bench_parts(document, switches, "charge_sense") + bank_lines(plan.bank_pf, plan.start_v, vdd)
    lines += digital_models(vdd)
    lines += ["Xs line chslres chsen fin enable vdds 0 sensor_rise",
              "Vsenseon sense_on enable 0", "Vcontrol sense_control chsen 0",
              f"Vres chslres 0 {pwl(plan.reset, vdd)}",
              f"Vone one_a 0 {vdd:g}",
              f"Vsenserun sense_run_a 0 {pwl(plan.sense, vdd)}",
              f"Vchargerun charge_run_a 0 {pwl(plan.charge, vdd)}",
              f"Vhold hold_a 0 {pwl(plan.hold, vdd)}",
              f"Vclear clear_a 0 {pwl(plan.clear, vdd)}",
              "Aadc [one_a sense_run_a charge_run_a hold_a clear_a fin] [one sense_run charge_run hold clear fin_d] adc",
              "Alate fin_d fin_late late",
              "Aset [fin_late sense_run] stop_set and2",
              "Alatch stop_set clear one NULL NULL stop stopb latch",
              "Agosense [sense_run stopb] sense_go and2",
              "Aorsense [sense_go hold] sense_d or2",
              "Agocharge [charge_run stopb] charge_d nand2",
              "Adac_logic [sense_d] [chsen] dac_logic",
              "Adac_source [charge_d] [chg] dac_source",
              "Vdsw dsw 0 0", f"Vdswb dswb 0 {SOURCE_V:g}",
              f"Vrestore restore 0 {pwl(plan.restore, 1.0)}",
              f"Vrest rest 0 {plan.restore_v:g}",
              "Srestore vbank rest restore 0 ideal"]
    return "\n".join(lines + control(plan.stop_ns, EVENT_VECTORS))


def charge_result(waves, plan):
    """Trip and energy of each event; an event without a rise of ChFin is a miss."""
    times = waves["time"] * 1e9
    level = plan.vdd / 2
    results = []
    for open_at, (_, close) in zip(plan.opens, plan.sense):
        at = crossing(times, waves["fin"], level, True, open_at, close)
        results.append(event_figures(waves, times, plan.vdd, open_at, open_at, at))
    return results


def event_figures(waves, times, vdd, start, opened, at):
    if at is None:
        return {"tripped": False}
    end = at + HOLD_NS
    if end > times[-1]:
        return {"tripped": False}
    supply = integral(times, vdd * waves["supply"], start, end) * 1e3
    sense = integral(times, waves["bank"] * waves["sense"], start, end) * 1e3
    energy = supply + sense
    found = {"tripped": True, "trip_v": value_at(times, waves["bank"], at), "delay_ns": at - opened,
             "supply_pj": supply, "sense_pj": sense, "energy_pj": energy, "sensor_pct": limits.sensor_pct(energy),
             "bank_pj": integral(times, waves["bank"] * waves["into_bank"], start, end) * 1e3}
    closed = crossing(times, waves["control"], vdd / 2, False, at)
    if closed is not None:
        found["hold_ns"] = closed - at
    return found


# -------------------------------------------------------- discharge bench --
@dataclass
class DischargePlan:
    start_v: float
    bank_pf: float
    set: tuple
    sense: tuple
    discharge: tuple
    stop_ns: float
    vdd: float = VDD_V
    set_at: float = SET_AT_NS
    sense_at: float = SET_AT_NS + SET_TO_SENSE_NS


def discharge_event(start_v, bank_pf, vdd=VDD_V):
    sense_at = SET_AT_NS + SET_TO_SENSE_NS
    release = sense_at + SENSE_TO_RELEASE_NS
    end = sense_at + DISCHARGE_WINDOW_NS
    return DischargePlan(start_v, bank_pf, ((SET_AT_NS, release),), ((sense_at, end),), ((release, end),),
                         end + 10.0, vdd)


def handshake_plan(order):
    """Order sense_first raises DsChSen HANDSHAKE_GAP_NS before DsChSLSet is
    released; release_first does the reverse. No discharge switch."""
    first = SET_AT_NS + SET_TO_SENSE_NS
    second = first + HANDSHAKE_GAP_NS
    end = second + AFTER_GAP_NS
    if order == "sense_first":
        set_window, sense_window = (SET_AT_NS, second), (first, end)
    else:
        set_window, sense_window = (SET_AT_NS, first), (second, end)
    return DischargePlan(1.0, BANKS_PF[0], (set_window,), (sense_window,), (), end + 10.0), (first, second)


def discharge_deck(document, switches, corner, temp, plan):
    vdd = plan.vdd
    lines = header("discharge bench", corner, temp) + [netlist.drawn(document)]
    lines += bench_parts(document, switches, "discharge_sense") + bank_lines(plan.bank_pf, plan.start_v, vdd)
    # With both controls low the idle line holds either level, so the line
    # starts where the last event left it: at VSS with DsChFin high.
    lines += [".ic v(line)=0"] + digital_models(vdd)
    lines += ["Xs line dschslset dschsen fin vdds 0 sensor_fall",
              "Vsenseon sense_on dschsen 0", "Venable enable dschsen 0", "Vcontrol sense_control dschsen 0",
              f"Vset dschslset 0 {pwl(plan.set, vdd)}",
              f"Vone one_a 0 {vdd:g}",
              f"Vsenserun sense_run_a 0 {pwl(plan.sense, vdd)}",
              f"Vdischargerun discharge_run_a 0 {pwl(plan.discharge, vdd)}",
              "Aadc [one_a sense_run_a discharge_run_a fin] [one sense_run discharge_run fin_d] adc",
              "Alate fin_d fin_late late",
              "Aset [fin_late sense_run] stop_set and2",
              "Alatch stop_set zero one NULL NULL stop stopb latch",
              "Azero [zero_a] [zero] adc", "Vzero zero_a 0 0",
              "Agosense [sense_run stopb] sense_d and2",
              "Agodischarge [discharge_run stopb] dsw_d and2",
              "Agodischargeb [discharge_run stopb] dswb_d nand2",
              "Adac_logic [sense_d dsw_d dswb_d] [dschsen dsw dswb] dac_logic",
              f"Vchg chg 0 {SOURCE_V:g}"]
    return "\n".join(lines + control(plan.stop_ns, EVENT_VECTORS))


def discharge_result(waves, plan):
    """Trip at the rise of DsChFin after its acknowledging fall; no
    acknowledgement or no rise is a miss."""
    times = waves["time"] * 1e9
    level = plan.vdd / 2
    acknowledged = crossing(times, waves["fin"], level, False, plan.set_at)
    if acknowledged is None:
        return {"tripped": False, "acknowledged": False}
    at = crossing(times, waves["fin"], level, True, acknowledged, plan.sense[0][1])
    result = event_figures(waves, times, plan.vdd, plan.set_at, plan.sense_at, at)
    return {"acknowledged": True, **result}


# --------------------------------------------------------- static benches --
def ramp_deck(document, switches, corner, temp, seed=None):
    """The gate opens from a reset line onto a source that ramps slowly."""
    stop = GATE_OPEN_NS + (RAMP_TO_V - RAMP_FROM_V) / RAMP_V_PER_NS
    lines = header("charge sensor static trip", corner, temp, seed) + [netlist.drawn(document)]
    lines += [gate_subckt("sense_gate", switches["charge_sense"]), f"Vsrc vsrc 0 {SOURCE_V}",
              f"Vbank vbank 0 PWL(0 {RAMP_FROM_V:g} {GATE_OPEN_NS:g}n {RAMP_FROM_V:g} {stop:g}n {RAMP_TO_V:g})",
              f"Vsensor vdds 0 {VDD_V:g}", f"Vlogic vddl 0 {VDD_V:g}"]
    lines += sense_lines(document, switches["charge_sense"], "vbank", "line", "enable")
    lines += [f"Vres chslres 0 {pwl([(0.0, GATE_OPEN_NS)], VDD_V)}", f"Vsen chsen 0 {VDD_V:g}",
              "Xs line chslres chsen fin enable vdds 0 sensor_rise"]
    analysis = f"tran 1n {stop + 10.0:g}n 0 2n"
    return "\n".join(lines + control(stop + 10.0, [("bank", "v(vbank)"), ("fin", "v(fin)")], analysis))


def ramp_result(waves):
    times = waves["time"] * 1e9
    at = crossing(times, waves["fin"], VDD_V / 2, True, GATE_OPEN_NS)
    if at is None:
        return {"tripped": False}
    return {"tripped": True, "trip_v": value_at(times, waves["bank"], at)}


def sweep_deck(document, corner, temp, seed=None):
    """DsChSL swept with DsChSen high and DsChSLSet low, which keep the set
    PMOS and the idle pull-down off."""
    lines = header("discharge sensor static trip", corner, temp, seed) + [netlist.drawn(document)]
    lines += ["Vin in 0 0", f"Vsensor vdds 0 {VDD_V:g}", f"Vsen dschsen 0 {VDD_V:g}", "Vset dschslset 0 0",
              "Xs in dschslset dschsen out vdds 0 sensor_fall"]
    analysis = f"dc Vin 0 {VDD_V:g} {DC_STEP_V:g}"
    return "\n".join(lines + control(0, [("line", "v(in)"), ("out", "v(out)")], analysis))


def sweep_result(waves):
    """The line falls through the trip, so the crossing nearest the top of
    the sweep is the one the line meets first."""
    line, out = waves["line"], waves["out"]
    at = crossing(line[::-1], out[::-1], VDD_V / 2, True)
    if at is None:
        return {"tripped": False}
    count = int(numpy.count_nonzero(numpy.diff(numpy.sign(out - VDD_V / 2)) != 0))
    return {"tripped": True, "trip_v": at, "crossings": count}


# ------------------------------------------------------ dead line benches --
def dead_deck(document, switches, corner, temp, power_up):
    """Bank at 0 V with the gate open; power_up ramps every supply from 0 V."""
    edge = document["edge"]
    vdd = f"PWL(0 0 {POWER_UP_NS:g}n {VDD_V:g})" if power_up else f"{VDD_V:g}"
    stop = (POWER_UP_NS if power_up else 0.0) + DEAD_NS
    lines = header(f"{LABELS[edge]} sensor on a dead line", corner, temp) + [netlist.drawn(document)]
    sense = "charge_sense" if edge == "rising" else "discharge_sense"
    lines += [gate_subckt("sense_gate", switches[sense]), f"Vsrc vsrc 0 {SOURCE_V}",
              "Cbank vbank 0 60p", ".ic v(vbank)=0", f"Vsensor vdds 0 {vdd}", "Vlogic vddl vdds 0"]
    lines += sense_lines(document, switches[sense], "vbank", "line", "enable")
    if edge == "rising":
        lines += [f"Vres chslres 0 {pwl([(0.0, GATE_OPEN_NS)], VDD_V)}" if not power_up else "Vres chslres 0 0",
                  "Vsen chsen vddl 0", "Xs line chslres chsen fin enable vdds 0 sensor_rise"]
    else:
        lines += ["Vset dschslset 0 0", "Vsen enable vddl 0", "Xs line dschslset enable fin vdds 0 sensor_fall"]
    analysis = f"tran 0.1n {stop:g}n 0 1n"
    return "\n".join(lines + control(stop, [("supply_v", "v(vdds)"), ("fin", "v(fin)"), ("line", "v(line)")], analysis))


def dead_result(waves, edge):
    """Worst output level as a fraction of the supply, once the supply has
    reached half of VDD; below that no gate holds a level."""
    supply, fin = waves["supply_v"], waves["fin"]
    awake = supply >= VDD_V / 2
    if not numpy.any(awake):
        raise ValueError("the supply never reached half of VDD")
    fraction = fin[awake] / supply[awake]
    peak = int(numpy.argmax(fin))
    if edge == "falling":
        worst = float(numpy.min(fraction))
        passed = worst > 1 - LOW_FRACTION
    else:
        worst = float(numpy.max(fraction))
        passed = worst < LOW_FRACTION
    return {"fin_end_v": float(fin[-1]), "worst_fraction": worst, "passed": bool(passed),
            "fin_highest_v": float(fin[peak]), "supply_at_highest_v": float(supply[peak]),
            "line_end_v": float(waves["line"][-1])}


# ------------------------------------------------------------ clamp bench --
def clamp_deck(document, corner, temp):
    """The tap brought out as a port and held at CLAMP_TAP_V with the clamp
    off and ChSL at CLAMP_LINE_V."""
    text = netlist.drawn(document)
    text = re.sub(r"^(\.subckt\s+)sensor_rise(.*)$", r"\1sensor_tap\2 tap", text, count=1, flags=re.M | re.I)
    text = re.sub(r"^(\.ends\s+)sensor_rise\b", r"\1sensor_tap", text, flags=re.M | re.I)
    if "sensor_tap" not in text:
        raise spice.SpiceError("the drawn charge sensor has no subcircuit sensor_rise")
    lines = header("tap leakage with the clamp off", corner, temp) + [text]
    lines += [f"Vline line 0 {CLAMP_LINE_V:g}", f"Vtap tap 0 {CLAMP_TAP_V:g}", f"Vsensor vdds 0 {VDD_V:g}",
              "Vres chslres 0 0", f"Vsen chsen 0 {VDD_V:g}", "Xs line chslres chsen fin enable vdds 0 tap sensor_tap"]
    return "\n".join(lines + [".control", "set num_threads=1", "op", "let out_of_tap = -i(Vtap)",
                              "let enable_v = v(enable)", "echo out_of_tap = $&out_of_tap", "echo enable_v = $&enable_v",
                              ".endc", ".end", ""])


def tap_capacitance(document):
    divider = document["divider"]
    width, length = float(divider["unit_w_um"]), float(divider["unit_l_um"])
    unit = UNIT_F_PER_UM2 * width * length + UNIT_F_PER_UM * 2 * (width + length)
    return unit * (int(divider["top_units"]) + int(divider["bottom_units"]))


# ------------------------------------------------------------------- runs --
@dataclass
class Job:
    key: tuple
    folder: Path
    deck: str
    judge: object
    point: dict = field(default_factory=dict)


def execute(job):
    """One ngspice run; a crash or an unreadable result is a miss with its error."""
    if job.folder.exists():
        shutil.rmtree(job.folder)
    try:
        found = job.judge(job.folder, spice.run(job.deck, job.folder))
    except (spice.SpiceError, ValueError, KeyError) as error:
        return job, {**job.point, "tripped": False, "error": str(error)}
    return job, {**job.point, **found}


def run_all(jobs, workers):
    with concurrent.futures.ThreadPoolExecutor(max(1, min(workers, WORKERS))) as pool:
        return list(pool.map(execute, jobs))


def clean(row):
    """Plain Python values, rounded for the report."""
    done = {}
    for key, value in row.items():
        if isinstance(value, (bool, numpy.bool_)):
            done[key] = bool(value)
        elif isinstance(value, (int, numpy.integer)):
            done[key] = int(value)
        elif isinstance(value, (float, numpy.floating)):
            digits = 3 if key.endswith(("_ns", "_mv", "_pct", "_na")) else 4 if key.endswith("_pj") else 5
            done[key] = round(float(value), digits)
        else:
            done[key] = value
    return done


def run_name(*parts):
    words = []
    for part in parts:
        if isinstance(part, float):
            part = f"{part:g}"
        words.append(str(part).replace(".", "p").replace("-", "m"))
    return "_".join(words)


# ------------------------------------------------------------------- jobs --
EVENT_NAMES = tuple(name for name, _ in EVENT_VECTORS)


def transient_job(case, document, switches, corner, temp, bank_pf, start_v, folder, reset_ns=None, vdd=VDD_V):
    edge = document["edge"]
    key = (case, edge, corner, temp, bank_pf, start_v, vdd)
    path = folder / run_name(case, LABELS[edge], corner, temp, f"{bank_pf:g}pf", f"from_{start_v:g}v", f"vdd_{vdd:g}")
    point = {"corner": corner, "temp_c": temp, "bank_pf": bank_pf, "start_v": start_v, "vdd_v": vdd}
    if edge == "rising":
        if reset_ns is None:
            raise ValueError("the charge bench needs its reset time")
        plan = charge_events(start_v, bank_pf, reset_ns, vdd)

        def judge(where, output):
            first, second = charge_result(read_waves(where, EVENT_NAMES), plan)
            row = {**first, "tripped2": second["tripped"]}
            if second["tripped"]:
                row.update(trip2_v=second["trip_v"], delay2_ns=second["delay_ns"])
            return row
        return Job(key, path, charge_deck(document, switches, corner, temp, plan), judge, point)

    plan = discharge_event(start_v, bank_pf, vdd)
    point["stale"] = start_v < limits.WINDOWS[edge][1]

    def judge(where, output):
        row = discharge_result(read_waves(where, EVENT_NAMES), plan)
        if point["stale"]:
            row["answered"] = row["tripped"] and limits.margin(edge, row["trip_v"]) >= 0
        return row
    return Job(key, path, discharge_deck(document, switches, corner, temp, plan), judge, point)


def static_job(case, document, switches, corner, temp, folder, seed=None):
    edge = document["edge"]
    key = (case, edge, corner, temp, seed)
    path = folder / run_name(case, LABELS[edge], corner, temp, *(() if seed is None else (f"seed_{seed}",)))
    point = {"corner": corner, "temp_c": temp} if seed is None else {"seed": seed}
    if edge == "rising":
        return Job(key, path, ramp_deck(document, switches, corner, temp, seed),
                   lambda where, output: ramp_result(read_waves(where, ("bank", "fin"))), point)
    return Job(key, path, sweep_deck(document, corner, temp, seed),
               lambda where, output: sweep_result(read_waves(where, ("line", "out"))), point)


def reset_job(document, switches, reset_ns, folder):
    plan = reset_plan(reset_ns, STARTS_V["rising"][0], BANKS_PF[0])
    return Job(("reset", reset_ns), folder / run_name("reset", f"{reset_ns:g}ns"),
               charge_deck(document, switches, *RESET_PVT, plan),
               lambda where, output: charge_result(read_waves(where, EVENT_NAMES), plan)[0], {"reset_ns": reset_ns})


def interlock_job(document, switches, corner, temp, reset_ns, folder):
    plan = interlock_plan(STARTS_V["rising"][0], BANKS_PF[0], reset_ns)
    raised, released = plan.sense[0][0], plan.opens[0]

    def judge(where, output):
        waves = read_waves(where, EVENT_NAMES)
        early = highest(waves["time"] * 1e9, waves["enable"], raised, released)
        row = {"enable_before_release_v": early, **charge_result(waves, plan)[0]}
        row["passed"] = bool(early < LOW_FRACTION * VDD_V and row["tripped"]
                             and limits.margin("rising", row["trip_v"]) >= 0)
        return row
    return Job(("interlock", corner, temp), folder / run_name("interlock", corner, temp),
               charge_deck(document, switches, corner, temp, plan), judge,
               {"corner": corner, "temp_c": temp, "early_ns": INTERLOCK_NS})


def handshake_job(document, switches, corner, temp, order, folder):
    plan, (first, second) = handshake_plan(order)

    def judge(where, output):
        waves = read_waves(where, EVENT_NAMES)
        top = highest(waves["time"] * 1e9, waves["fin"], first, second + AFTER_GAP_NS)
        return {"highest_fin_v": top, "passed": top < LOW_FRACTION * VDD_V}
    return Job(("handshake", corner, temp, order), folder / run_name("handshake", order, corner, temp),
               discharge_deck(document, switches, corner, temp, plan), judge,
               {"order": order, "corner": corner, "temp_c": temp, "gap_ns": HANDSHAKE_GAP_NS})


def dead_job(document, switches, corner, temp, power_up, folder):
    edge = document["edge"]
    kind = "power_up" if power_up else "steady"
    return Job(("dead_line", edge, corner, temp, kind), folder / run_name("dead", LABELS[edge], kind, corner, temp),
               dead_deck(document, switches, corner, temp, power_up),
               lambda where, output: dead_result(read_waves(where, ("supply_v", "fin", "line")), edge),
               {"corner": corner, "temp_c": temp, "supply": kind})


def clamp_job(document, folder):
    capacitance = tap_capacitance(document)

    def judge(where, output):
        found = spice.figures(output, ["out_of_tap", "enable_v"])
        if found["enable_v"] < VDD_V - LOW_FRACTION * VDD_V:
            raise spice.SpiceError(f"the clamp is not off: ChSenEn at {found['enable_v']:.3f} V")
        current = found["out_of_tap"]
        return {"out_of_tap_na": current * 1e9, "tap_pf": capacitance * 1e12,
                "drift_mv": -current * DRIFT_NS * 1e-9 / capacitance * 1e3}
    return Job(("clamp",), folder / "clamp", clamp_deck(document, *CLAMP_PVT), judge,
               {"corner": CLAMP_PVT[0], "temp_c": CLAMP_PVT[1], "tap_v": CLAMP_TAP_V, "line_v": CLAMP_LINE_V,
                "drift_ns": DRIFT_NS})


def idle_job(document, switches, reset_ns, folder):
    """One event at ff 85 C, then the gate closed for IDLE_NS: the sensor's
    mean VDD current over that time, from IDLE_SETTLE_NS after the close
    (finding R16)."""
    edge = document["edge"]
    start = STARTS_V[edge][0]
    if edge == "rising":
        plan = charge_events(start, BANKS_PF[0], reset_ns, events=1)
        deck_of = charge_deck
    else:
        plan = discharge_event(start, BANKS_PF[0])
        deck_of = discharge_deck
    plan.stop_ns += IDLE_NS

    def judge(where, output):
        waves = read_waves(where, EVENT_NAMES)
        times = waves["time"] * 1e9
        event = (charge_result(waves, plan)[0] if edge == "rising" else discharge_result(waves, plan))
        if not event["tripped"]:
            raise ValueError("the event before the idle time did not trip")
        closed = crossing(times, waves["control"], plan.vdd / 2, False, times[0] + 1.0)
        if closed is None or closed + IDLE_SETTLE_NS + IDLE_NS > times[-1] + 1e-6:
            raise ValueError("the gate did not close in time for the idle window")
        begin, end = closed + IDLE_SETTLE_NS, closed + IDLE_NS
        mean = integral(times, waves["supply"], begin, end) / (end - begin)
        row = {"closed_ns": closed, "mean_na": mean * 1e9,
               "idle_pj": integral(times, plan.vdd * waves["supply"], closed, end) * 1e3}
        row["passed"] = limits.idle_met(row["mean_na"])
        return row
    return Job(("idle", edge), folder / run_name("idle", LABELS[edge]), deck_of(document, switches, *IDLE_PVT, plan),
               judge, {"corner": IDLE_PVT[0], "temp_c": IDLE_PVT[1], "bank_pf": BANKS_PF[0], "start_v": start,
                       "window_ns": IDLE_NS - IDLE_SETTLE_NS})


# ----------------------------------------------------------------- report --
def describe(row):
    words = [f"{row['corner']} {row['temp_c']} C"] if "corner" in row else []
    if "bank_pf" in row:
        words.append(f"{row['bank_pf']:g} pF from {row['start_v']:g} V")
    if row.get("vdd_v", VDD_V) != VDD_V:
        words.append(f"VDD {row['vdd_v']:g} V")
    if "seed" in row:
        words.append(f"seed {row['seed']}")
    return ", ".join(words)


def trip_findings(edge, row, names=(("tripped", "trip_v", "trip"), ("tripped2", "trip2_v", "second trip"))):
    low, high = limits.WINDOWS[edge]
    found = []
    for tripped, trip, label in names:
        if tripped not in row:
            continue
        if not row[tripped]:
            found.append(f"no {label}" + (f" ({row['error']})" if "error" in row else ""))
        elif limits.margin(edge, row[trip]) < 0:
            found.append(f"{label} {row[trip]:.4f} V outside {low:g} to {high:g} V")
    return found


def transient_findings(edge, row):
    if row.get("stale"):
        if not row["tripped"]:
            return ["the stale bank gave no answer" + (f" ({row['error']})" if "error" in row else "")]
        found = [] if row["answered"] else [f"the stale bank stopped at {row['trip_v']:.4f} V, outside the window"]
    else:
        found = trip_findings(edge, row)
    if row["tripped"] and not limits.energy_met(edge, row["energy_pj"]):
        found.append(f"energy {row['sensor_pct']:.2f} % over {limits.ENERGY_PCT[edge]:g} %")
    return found


class Findings:
    def __init__(self):
        self.misses, self.listed = [], []

    def add(self, case, edge, where, texts, listed=False):
        for text in texts:
            (self.listed if listed else self.misses).append(
                {"case": case, "sensor": LABELS[edge], "point": where, "finding": text})


def measure(rising, falling, workers=WORKERS, cases=CASES, folder=FOLDER, switches=None):
    """Runs the named cases and returns the report document."""
    cases = tuple(cases)
    unknown = set(cases) - set(CASES)
    if unknown:
        raise ValueError(f"unknown cases {sorted(unknown)}")
    if "supplies" in cases and "transients" not in cases:
        raise ValueError("the supply points come from the transients")
    switches = switches or design.read_switches()
    documents = {"rising": rising, "falling": falling}
    for edge, document in documents.items():
        if document["edge"] != edge:
            raise ValueError(f"the {edge} design says it is {document['edge']}")
    done, runs = {}, []

    def launch(pool, jobs):
        runs.extend(jobs)
        return [pool.submit(execute, job) for job in jobs]

    def collect(futures):
        for future in futures:
            job, found = future.result()
            done[job.key] = found

    with concurrent.futures.ThreadPoolExecutor(max(1, min(workers, WORKERS))) as pool:
        # reset study, then the charge bench that depends on it
        resets = []
        if "reset" in cases:
            resets = launch(pool, [reset_job(rising, switches, reset_ns, folder)
                                   for reset_ns in RESETS_NS + (LONG_RESET_NS,)])
        others = []
        if "transients" in cases:
            others += launch(pool, [transient_job("transients", falling, switches, corner, temp, bank, start, folder)
                                    for corner, temp in spice.PVT for bank in BANKS_PF for start in STARTS_V["falling"]])
        if "statics" in cases:
            others += launch(pool, [static_job("statics", documents[edge], switches, corner, temp, folder)
                                    for edge in documents for corner, temp in spice.PVT])
        if "dead_line" in cases:
            others += launch(pool, [dead_job(documents[edge], switches, corner, temp, power_up, folder)
                                    for edge in documents for corner, temp in spice.PVT for power_up in (False, True)])
        if "handshake" in cases:
            others += launch(pool, [handshake_job(falling, switches, corner, temp, order, folder)
                                    for corner, temp in SPOT_PVT for order in ("sense_first", "release_first")])
        if "mismatch" in cases:
            others += launch(pool, [static_job("mismatch", documents[edge], switches, *MISMATCH_PVT, folder, seed)
                                    for edge in documents for seed in SEEDS])
        if "clamp" in cases:
            others += launch(pool, [clamp_job(rising, folder)])

        collect(resets)
        rule = reset_rule(done) if "reset" in cases else None
        reset_ns = rule["bench_reset_ns"] if rule else LONG_RESET_NS
        charging = []
        if "transients" in cases:
            charging += launch(pool, [transient_job("transients", rising, switches, corner, temp, bank, start, folder,
                                                    reset_ns)
                                      for corner, temp in spice.PVT for bank in BANKS_PF for start in STARTS_V["rising"]])
        if "interlock" in cases:
            charging += launch(pool, [interlock_job(rising, switches, corner, temp, reset_ns, folder)
                                      for corner, temp in SPOT_PVT])
        if "idle" in cases:
            charging += launch(pool, [idle_job(documents[edge], switches, reset_ns, folder) for edge in documents])
        collect(others + charging)

        supplies = []
        if "supplies" in cases:
            for edge, document in documents.items():
                rows = [done[key] for key in done if key[:2] == ("transients", edge)
                        and key[5] == STARTS_V[edge][0]]
                for corner, temp in supply_points(rows):
                    supplies += launch(pool, [transient_job("supplies", document, switches, corner, temp, bank,
                                                            STARTS_V[edge][0], folder, reset_ns, vdd)
                                              for vdd in core.SUPPLY_CHECKS + (core.CROSSING_VDD,) for bank in BANKS_PF])
        collect(supplies)
    return report(done, runs, cases, rule, reset_ns, documents)


def reset_rule(done):
    rows = [done[("reset", reset_ns)] for reset_ns in RESETS_NS]
    long = done[("reset", LONG_RESET_NS)]
    reference = long["trip_v"] if long["tripped"] else None
    minimum = minimum_reset([(row["reset_ns"], row["trip_v"] if row["tripped"] else None) for row in rows], reference)
    rule = {"corner": RESET_PVT[0], "temp_c": RESET_PVT[1], "finished_v": FINISHED_V, "start_v": STARTS_V["rising"][0],
            "bank_pf": BANKS_PF[0], "tolerance_mv": RESET_TOLERANCE_V * 1e3, "reference_ns": LONG_RESET_NS,
            "reference_tripped": long["tripped"], "found": minimum is not None}
    if reference is not None:
        rule["reference_v"] = reference
    if minimum is not None:
        rule["minimum_ns"] = minimum
    # without a minimum the bench keeps the long reset
    rule["bench_reset_ns"] = rounded_up(minimum) if minimum is not None else LONG_RESET_NS
    return rule


def report(done, runs, cases, rule, reset_ns, documents):
    findings = Findings()
    errors = [{"run": job.folder.name, "error": done[job.key]["error"]} for job in runs if "error" in done[job.key]]
    document = {"cases": ", ".join(cases), "ngspice_runs": len(runs), "failed_runs": len(errors),
                "charge_reset_ns": reset_ns}
    for edge in documents:
        section = {"edge": edge}
        rows = lambda case: [done[key] for key in done if key[:2] == (case, edge)]
        statics = {}
        if "statics" in cases:
            section["static"] = static_rows(edge, rows("statics"), findings)
            statics = {(row["corner"], row["temp_c"]): row["trip_v"] for row in section["static"] if row["tripped"]}
        if "transients" in cases:
            section["dynamic"] = transient_rows(edge, rows("transients"), statics, findings)
            energies = [row["sensor_pct"] for row in section["dynamic"] if row["tripped"]]
            if energies:
                section["largest_energy_pct"] = max(energies)
            section["worst_transient_margin_v"] = round(window_margin(edge, section["dynamic"]), 5)
        if "statics" in cases and "transients" in cases:
            section["worst_margin_v"] = round(real_margin(section), 5)
        if "supplies" in cases:
            section["supply"] = supply_rows(edge, rows("supplies"), findings)
            if not section["supply"]:
                findings.add("supplies", edge, "", ["no trip at 1.2 V to choose the points from"])
        if "dead_line" in cases:
            section["dead_line"] = dead_rows(edge, rows("dead_line"), findings)
        if "mismatch" in cases:
            section["mismatch"] = mismatch_section(edge, rows("mismatch"), findings)
        document[edge] = section

    rising, falling = document["rising"], document["falling"]
    if "reset" in cases:
        rising["reset"] = clean(rule)
        rising["resets"] = reset_rows(done, rule, findings)
    if "interlock" in cases:
        rising["interlock"] = checked_rows("interlock", "rising", rows_of(done, "interlock"), findings, interlock_texts)
    if "clamp" in cases:
        row = done[("clamp",)]
        if "error" in row:
            findings.add("clamp", "rising", describe(row), [row["error"]])
        rising["clamp"] = clean(row)
    if "idle" in cases:
        for edge in documents:
            document[edge]["idle"] = checked_rows(
                "idle", edge, [done[("idle", edge)]], findings,
                lambda row: [f"mean VDD current {row['mean_na']:.1f} nA over {limits.IDLE_NA:g} nA with the gate closed"])[0]
    if "handshake" in cases:
        falling["handshake"] = checked_rows("handshake", "falling", rows_of(done, "handshake"), findings,
                                            lambda row: [f"DsChFin reached {row['highest_fin_v']:.3f} V in the gap"])
    document["misses"] = findings.misses
    document["listed"] = findings.listed
    document["errors"] = errors
    return document


def rows_of(done, case):
    return [done[key] for key in done if key[0] == case]


def static_rows(edge, rows, findings):
    for row in rows:
        findings.add("statics", edge, describe(row), trip_findings(edge, row, (("tripped", "trip_v", "static trip"),)))
    return [clean(row) for row in rows]


def transient_rows(edge, rows, statics, findings):
    """Rows at 1.2 V with the shift from the static trip at the same point."""
    done = []
    for row in rows:
        row = dict(row)
        static = statics.get((row["corner"], row["temp_c"]))
        if static is not None and row["tripped"] and not row.get("stale"):
            row["shift_mv"] = (row["trip_v"] - static) * 1e3
        if static is not None and row.get("tripped2"):
            row["shift2_mv"] = (row["trip2_v"] - static) * 1e3
        findings.add("transients", edge, describe(row), transient_findings(edge, row))
        done.append(clean(row))
    return done


def supply_rows(edge, rows, findings):
    """Rows at 1.14 V and 1.26 V are judged; a trip outside the window at
    1.08 V is listed (finding R19)."""
    done = []
    for row in rows:
        row = dict(row, judged=row["vdd_v"] != core.CROSSING_VDD)
        findings.add("supplies", edge, describe(row), trip_findings(edge, row, (("tripped", "trip_v", "trip"),)),
                     listed=not row["judged"] and "error" not in row)
        done.append(clean(row))
    return done


def dead_rows(edge, rows, findings):
    what = "DsChFin not high" if edge == "falling" else "ChFin not low"
    return checked_rows("dead_line", edge, rows, findings,
                        lambda row: [f"{what}, {row['worst_fraction']:.3f} of the supply at worst"],
                        lambda row: f"{describe(row)}, {row['supply'].replace('_', ' ')}")


def interlock_texts(row):
    texts = trip_findings("rising", row, (("tripped", "trip_v", "trip"),))
    if row["enable_before_release_v"] >= LOW_FRACTION * VDD_V:
        texts.append(f"ChSenEn reached {row['enable_before_release_v']:.3f} V before ChSLRes fell")
    return texts


def checked_rows(case, edge, rows, findings, texts, where=describe):
    """Rows that carry passed; a failed run is a miss with its error."""
    for row in rows:
        if "error" in row:
            findings.add(case, edge, where(row), [row["error"]])
        elif not row["passed"]:
            findings.add(case, edge, where(row), texts(row))
    return [clean(row) for row in rows]


def reset_rows(done, rule, findings):
    rows = []
    for reset_ns in RESETS_NS + (LONG_RESET_NS,):
        row = done[("reset", reset_ns)]
        kept = {key: row[key] for key in ("reset_ns", "tripped", "trip_v", "delay_ns", "error") if key in row}
        if row["tripped"] and "reference_v" in rule:
            kept["difference_mv"] = (row["trip_v"] - rule["reference_v"]) * 1e3
        rows.append(clean(kept))
    if not rule["found"]:
        findings.add("reset", "rising", f"{RESET_PVT[0]} {RESET_PVT[1]} C",
                     [f"no reset up to {RESETS_NS[-1]:g} ns trips within {RESET_TOLERANCE_V * 1e3:g} mV of the "
                      f"{LONG_RESET_NS:g} ns reset"])
    return rows


def mismatch_section(edge, samples, findings):
    section = {"corner": MISMATCH_PVT[0], "temp_c": MISMATCH_PVT[1], "seeds": len(samples)}
    missing = [row for row in samples if not row["tripped"]]
    for row in missing:
        findings.add("mismatch", edge, describe(row), ["no static trip" + (f" ({row['error']})" if "error" in row else "")])
    if not missing:
        mean, sigma = spread(row["trip_v"] for row in samples)
        section.update(mean_v=round(mean, 5), sigma_v=round(sigma, 5), sigma_met=limits.sigma_met(sigma))
        if not limits.sigma_met(sigma):
            findings.add("mismatch", edge, f"{MISMATCH_PVT[0]} {MISMATCH_PVT[1]} C",
                         [f"sigma {sigma * 1e3:.1f} mV over {limits.SIGMA_V * 1e3:g} mV"])
    section["samples"] = [clean(row) for row in sorted(samples, key=lambda row: row["seed"])]
    return section


# ------------------------------------------------------------------- pick --
def pick(candidates, workers, folder=FOLDER / "pick"):
    """Candidates by their least ngspice window margin over both sensors at
    1.2 V, best first. The pick runs no reset study, so its second charge
    event follows the long reset."""
    candidates = list(candidates)
    switches = design.read_switches()
    jobs = []
    for index, candidate in enumerate(candidates):
        for edge in ("rising", "falling"):
            document = design.design_file(edge, candidate, {})
            for corner, temp in spice.PVT:
                for bank in BANKS_PF:
                    job = transient_job("pick", document, switches, corner, temp, bank, STARTS_V[edge][0],
                                        folder / f"candidate_{index}", LONG_RESET_NS)
                    job.key = (index,) + job.key
                    jobs.append(job)
    rows = {}
    for job, found in run_all(jobs, workers):
        rows.setdefault((job.key[0], job.key[2]), []).append(found)
    margins = [min(window_margin(edge, rows[(index, edge)]) for edge in ("rising", "falling"))
               for index in range(len(candidates))]
    return ranked(candidates, margins)


# ------------------------------------------------------------------- main --
def summary(document):
    lines = []
    for edge in ("rising", "falling"):
        section = document.get(edge, {})
        words = [f"{LABELS[edge]} sensor:"]
        if "worst_margin_v" in section:
            words.append(f"worst window margin {section['worst_margin_v'] * 1e3:.1f} mV at {VDD_V:g} V,")
        if "sigma_v" in section.get("mismatch", {}):
            words.append(f"trip sigma {section['mismatch']['sigma_v'] * 1e3:.1f} mV,")
        if "largest_energy_pct" in section:
            words.append(f"largest energy {section['largest_energy_pct']:.2f} % of {limits.BANK_PJ:g} pJ")
        lines.append(" ".join(words).rstrip(","))
    lines.append(f"charge bench reset {document['charge_reset_ns']:g} ns")
    lines.append(f"misses: {len(document['misses'])}")
    lines += [f"  {row['case']}, {row['sensor']}, {row['point']}: {row['finding']}" for row in document["misses"]]
    if document["listed"]:
        lines.append(f"listed at VDD {core.CROSSING_VDD:g} V: {len(document['listed'])}")
        lines += [f"  {row['sensor']}, {row['point']}: {row['finding']}" for row in document["listed"]]
    lines.append(f"ngspice runs: {document['ngspice_runs']}, failed: {document['failed_runs']}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="ngspice confirmation of the sized sensors")
    parser.add_argument("--workers", type=int, default=WORKERS)
    arguments = parser.parse_args(argv)
    if not 1 <= arguments.workers <= WORKERS:
        parser.error(f"--workers takes 1 to {WORKERS}")
    documents = {edge: netlist.read_design(path) for edge, path in DESIGNS.items()}
    began = time.monotonic()
    document = measure(documents["rising"], documents["falling"], arguments.workers)
    toml.write(REPORT, document, "sizing/confirm.py")
    for line in summary(document):
        print(line)
    print(f"{time.monotonic() - began:.0f} s with {arguments.workers} workers")
    return 1 if document["failed_runs"] else 0


if __name__ == "__main__":
    sys.exit(main())
