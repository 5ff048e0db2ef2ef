# ============================================================================
# sizing/confirm.py        transistor-level confirmation of the sized sensors
# ============================================================================
"""Runs ngspice on the sized sensors: DC sweeps of the static trip at every
PVT point, transients at the bench slew with 60 pF and 20 pF at ss -40 C,
tt 27 C and ff 85 C, the event energy at tt 27 C, and the level shifter's
DC sweep. Writes sizing/confirm.toml. Run: python3 -m sizing.confirm"""

import argparse
import concurrent.futures
import math
import sys

from sizing import limits, netlist, sensors, spice, toml

DESIGNS = {edge: spice.ROOT / "sizing" / f"sensor_{edge}.toml" for edge in ("rising", "falling")}
TRANSIENT_PVT = (("ss", -40), ("tt", 27), ("ff", 85))


def header(corner, temp, title):
    return [title, f".lib cornerMOSlv.lib mos_{corner}", f".temp {temp}"]


def output_level(document, line):
    """Half of the output's own supply, as a node expression."""
    return f"0.5*v({line})" if document["edge"] == "rising" else "0.6"


# ------------------------------------------------------------------- trip --
def dc_deck(document, corner, temp):
    low, high = sensors.EDGES[document["edge"]]["lines"]
    direction = "rise" if document["edge"] == "rising" else "fall"
    lines = header(corner, temp, f"{document['edge']} sensor DC trip") + [netlist.sensor(document)]
    lines += ["Vline line 0 0.5", "Vdd vdd 0 1.2", "Xs line out vdd 0 sensor", f"Bhalf half 0 V={output_level(document, 'line')}",
              ".control", "set num_threads=1"]
    # the falling sensor's output rises as the line falls, so sweep downwards
    if document["edge"] == "rising":
        lines.append(f"dc Vline {low} {high} 1m")
        lines.append(f"meas dc trip_v find v(line) when v(out)=v(half) {direction}=1")
    else:
        lines.append(f"dc Vline {high} {low} -1m")
        lines.append("meas dc trip_v find v(line) when v(out)=v(half) rise=1")
    lines += ["echo trip_v = $&trip_v", ".endc", ".end", ""]
    return "\n".join(lines)


def line_source(edge, tau):
    if edge == "rising":
        start = sensors.EDGES[edge]["start"]
        return f"Bline linesrc 0 V={sensors.SOURCE_V}-({sensors.SOURCE_V - start})*exp(-time/{tau:.6g})"
    return f"Bline linesrc 0 V={sensors.EDGES[edge]['start']}*exp(-time/{tau:.6g})"


def transient_deck(document, corner, temp, tau, stop):
    lines = header(corner, temp, f"{document['edge']} sensor transient") + [netlist.sensor(document)]
    lines += [line_source(document["edge"], tau), "Vmline linesrc line 0", "Vdd vdd 0 1.2",
              "Xs line out vdd 0 sensor", f"Bhalf half 0 V={output_level(document, 'line')}",
              ".control", "set num_threads=1", f"tran 20p {stop:.6g}",
              "meas tran crossing when v(out)=v(half) rise=1",
              "meas tran trip_v find v(line) at=crossing",
              "let pline = v(line) * i(Vmline)",
              "let pdd = -1.2 * i(Vdd)",
              "meas tran eline integ pline from=0 to=crossing",
              "meas tran edd integ pdd from=0 to=crossing",
              "let energy = (eline + edd) * 1e12",
              "echo trip_v = $&trip_v", "echo energy_pj = $&energy", ".endc", ".end", ""]
    return "\n".join(lines)


def transient(document, corner, temp, rate, folder):
    """Dynamic trip and energy; trip_v is None where the output never
    crossed within six time constants of the line, which counts as a miss."""
    tau = sensors.line_tau(document["edge"], rate)
    stop = 6 * tau
    try:
        output = spice.run(transient_deck(document, corner, temp, tau, stop), folder)
    except spice.SpiceError as error:
        if "crossing" in str(error) and "out of interval" in str(error):
            return {"trip_v": None, "energy_pj": None}
        raise
    return spice.figures(output, ["trip_v", "energy_pj"])


def energy_tau(edge, corner):
    start, end = sensors.EDGES[edge]["start"], sensors.EDGES[edge]["target"]
    duration = sensors.EVENT_NS[edge][corner] * 1e-9
    if edge == "rising":
        return duration / math.log((sensors.SOURCE_V - start) / (sensors.SOURCE_V - end))
    return duration / math.log(start / end)


# ---------------------------------------------------------------- shifter --
def shifter_deck(document, corner, temp, line):
    """pull swept from 0 to the line with push its complement; DsChFin is the
    shifter output through its two VDD inverters."""
    lines = header(corner, temp, "level shifter DC sweep")
    lines += [f"Vline line 0 {line}", "Vdd vdd 0 1.2", "Vpull pull 0 0", f"Bpush push 0 V={line}-v(pull)"]
    lines += netlist.shifter_lines(document, "pull", "push", "0")
    top = max(line, 0.001)
    lines += [".control", "set num_threads=1", f"dc Vpull 0 {top:g} {top / 400:.4g}",
              "meas dc high_v find v(out) at=0"]
    if line > 0:
        lines += ["meas dc point_v find v(pull) when v(out)=0.6 fall=1", "echo point_v = $&point_v"]
    lines += ["echo high_v = $&high_v", ".endc", ".end", ""]
    return "\n".join(lines)


def shifter_dc(document, corner, temp, line, folder):
    output = spice.run(shifter_deck(document, corner, temp, line), folder)
    return spice.figures(output, ["point_v", "high_v"] if line > 0 else ["high_v"])


# ------------------------------------------------------------------- main --
def confirm(edge, workers=4):
    document = netlist.read_design(DESIGNS[edge])
    return measure(document, spice.BUILD / "confirm" / edge, workers)


def real_margin(report):
    """The least window margin of every DC and transient trip; a transient
    that never tripped counts as a full window out."""
    edge = report["edge"]
    rows = report["static"] + report["dynamic"]
    trips = [row["trip_v"] for row in rows if row["tripped"]]
    worst = limits.worst_margin(edge, trips) if trips else -1.0
    if not all(row["tripped"] for row in rows):
        low, high = limits.WINDOWS[edge]
        worst = min(worst, -(high - low))
    return worst


def measure(document, build, workers=4, energy=True):
    edge = document["edge"]
    jobs = [("dc", corner, temp, None) for corner, temp in spice.PVT]
    jobs += [("tran", corner, temp, bank) for corner, temp in TRANSIENT_PVT for bank in sensors.BANKS_PF]
    if energy:
        jobs += [("energy", "tt", 27, None)]

    def one(job):
        kind, corner, temp, bank = job
        folder = build / (f"{kind}_{corner}_{temp}" + (f"_{bank:g}pf" if bank else ""))
        if kind == "dc":
            try:
                output = spice.run(dc_deck(document, corner, temp), folder)
            except spice.SpiceError as error:
                if "trip_v" in str(error) and "out of interval" in str(error):
                    return job, {"trip_v": None}
                raise
            return job, spice.figures(output, ["trip_v"])
        if kind == "tran":
            return job, transient(document, corner, temp, sensors.slew(edge, corner, bank) * 1e9, folder)
        tau = energy_tau(edge, corner)
        output = spice.run(transient_deck(document, corner, temp, tau, 8 * tau), folder)
        return job, spice.figures(output, ["trip_v", "energy_pj"])


    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        results = dict(pool.map(one, jobs))
    statics = {(corner, temp): values["trip_v"] for (kind, corner, temp, _), values in results.items() if kind == "dc"}
    report = {"edge": edge, "static": [], "dynamic": []}
    for (corner, temp), value in statics.items():
        row = {"corner": corner, "temp_c": temp, "tripped": value is not None}
        if value is not None:
            row["trip_v"] = round(value, 4)
        report["static"].append(row)
    for (kind, corner, temp, bank), values in results.items():
        if kind != "tran":
            continue
        row = {"corner": corner, "temp_c": temp, "bank_pf": bank}
        if values["trip_v"] is None or statics[(corner, temp)] is None:
            row.update(tripped=values["trip_v"] is not None, within_allowance=False, within_window=False)
            if values["trip_v"] is not None:
                row["trip_v"] = round(values["trip_v"], 4)
        else:
            shift = values["trip_v"] - statics[(corner, temp)]
            row.update(tripped=True, trip_v=round(values["trip_v"], 4), shift_mv=round(shift * 1000, 1),
                       within_allowance=abs(shift) <= sensors.ALLOWANCE_V,
                       within_window=limits.worst_margin(edge, [values["trip_v"]]) >= 0)
        report["dynamic"].append(row)
    if energy:
        spent = results[("energy", "tt", 27, None)]
        report["energy_tt_27"] = {"event_energy_pj": round(spent["energy_pj"], 4),
                                  "sensor_pct": round(limits.sensor_pct(spent["energy_pj"]), 3)}
    if edge == "falling" and energy:
        report["shifter"] = []
        for corner, temp, line in (("ss", -40, 0.30), ("ff", 85, 0.40), ("ff", 85, 0.0)):
            values = shifter_dc(document, corner, temp, line, build / f"shifter_{corner}_{temp}_{line:g}")
            row = {"corner": corner, "temp_c": temp, "line_v": line, "high_v": round(values["high_v"], 4)}
            if "point_v" in values:
                row["point_v"] = round(values["point_v"], 4)
            report["shifter"].append(row)
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=4)
    arguments = parser.parse_args(argv)
    document = {}
    for edge in ("rising", "falling"):
        document[edge] = confirm(edge, arguments.workers)
        document[edge]["worst_margin_v"] = round(real_margin(document[edge]), 4)
        rows = document[edge]["dynamic"]
        shifts = [abs(row["shift_mv"]) for row in rows if "shift_mv" in row]
        missed = sum(not row["tripped"] for row in rows + document[edge]["static"])
        trips = [row["trip_v"] for row in document[edge]["static"] if row["tripped"]]
        print(f"{edge}: static {min(trips, default=float('nan')):.3f} to {max(trips, default=float('nan')):.3f} V, "
              f"largest dynamic shift {max(shifts, default=float('nan')):.1f} mV, {missed} runs without a trip, "
              f"worst margin {document[edge]['worst_margin_v'] * 1000:.1f} mV")
    toml.write(spice.ROOT / "sizing" / "confirm.toml", document, "sizing/confirm.py")
    return 0


if __name__ == "__main__":
    sys.exit(main())
