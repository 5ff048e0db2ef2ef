# ============================================================================
# sizing/report.py         tables of the sizing report from the sizing files
# ============================================================================
"""Writes doc/sizing_tables.rst from sensor_rising.toml, sensor_falling.toml
and confirm.toml. Run: python3 -m sizing.report"""

import sys

from sizing import core, limits, spice, toml

OUT = spice.ROOT / "doc" / "sizing_tables.rst"
LABELS = {"rising": "charge", "falling": "discharge"}


def table(caption, header, rows):
    lines = [f".. list-table:: {caption}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append("   * - " + str(row[0]))
        lines += [f"     - {value}" for value in row[1:]]
    return "\n".join(lines) + "\n"


def number(value, digits=3):
    if value is None:
        return "no trip"
    return f"{value:.{digits}f}"


def millivolts(value):
    return f"{value * 1000:.1f}"


def pvt(row):
    return f"{row['corner']} {row['temp_c']} C"


# ------------------------------------------------------------------ sizes --
def sizes(rising, falling):
    rows = []
    groups = [("core", rising), ("followers", rising), ("logic", rising), ("control", rising), ("control", falling)]
    seen = set()
    for group, design in groups:
        for name, entry in design[group].items():
            key = (group, name, design["edge"] if group == "control" else "")
            if key in seen:
                continue
            seen.add(key)
            rows.append([entry["role"], entry["model"], f"{entry['w_um']:g}", f"{entry['l_um']:g}", entry["fingers"],
                         entry.get("series", 1)])
    return rows


def divider_rows(rising):
    divider = rising["divider"]
    unit = f"{divider['unit_w_um']:g} x {divider['unit_l_um']:g}"
    return [["ChSL to tap", divider["top_units"], unit], ["tap to VSS", divider["bottom_units"], unit],
            ["MIM area without the dummy ring (um2)", f"{divider['mim_area_um2']:g}", ""]]


# ------------------------------------------------------------------ trips --
def by_point(rows, **match):
    return {(row["corner"], row["temp_c"]): row for row in rows
            if all(row.get(key) == value for key, value in match.items())}


def trip_rows(edge, design, checked):
    first = core.EDGES[edge]["starts"][0]
    statics = by_point(checked["static"])
    at60 = by_point(checked["dynamic"], bank_pf=60.0, start_v=first)
    at20 = by_point(checked["dynamic"], bank_pf=20.0, start_v=first)
    rows = []
    for point in design["points"]:
        key = (point["corner"], point["temp_c"])
        trip = lambda rows: rows[key].get("trip_v") if key in rows else None
        rows.append([pvt(point), number(point["core_v"]), number(point["static_v"]), number(trip(statics)),
                     number(point["dynamic_60pf_v"]), number(trip(at60)), number(point["dynamic_20pf_v"]),
                     number(trip(at20))])
    return rows


def second_rows(edge, checked):
    second = core.EDGES[edge]["starts"][1]
    rows = []
    for row in checked["dynamic"]:
        if row["start_v"] != second and edge == "falling":
            continue
        cells = [pvt(row), f"{row['bank_pf']:g}", f"{row['start_v']:g}", number(row.get("trip_v"))]
        if edge == "rising":
            cells.append(number(row.get("trip2_v")))
        cells.append(f"{row['sensor_pct']:.2f}" if row.get("tripped") else "")
        rows.append(cells)
    return rows


def budget_rows(edge, design, checked):
    """The half-window terms of the hand model and of ngspice."""
    model = design["model"]
    statics = [row["trip_v"] for row in checked["static"] if row["tripped"]]
    first = core.EDGES[edge]["starts"][0]
    shifts = [row["shift_mv"] / 1000 for row in checked["dynamic"]
              if row["bank_pf"] == 20.0 and row["start_v"] == first and "shift_mv" in row]
    measured = limits.half_window(edge, statics, shifts, checked["mismatch"]["sigma_v"])
    rows = []
    for side in ("low", "high"):
        hand = [model[f"half_window_{side}_{name}"] for name in ("static_v", "delay_v", "sigma_v")]
        spiced = [measured[side][name] for name in ("static_v", "delay_v", "sigma_v")]
        rows.append([side, "hand model"] + [millivolts(value) for value in hand] + [millivolts(sum(hand))])
        rows.append([side, "ngspice"] + [millivolts(value) for value in spiced] + [millivolts(sum(spiced))])
    return rows


def supply_rows(checked):
    return [[pvt(row), f"{row['bank_pf']:g}", f"{row['vdd_v']:g}", number(row.get("trip_v")),
             "yes" if row["judged"] else "listed only"] for row in checked["supply"]]


def check_rows(rising_checked, falling_checked, design_rising):
    rows = []
    for edge, checked in (("rising", rising_checked), ("falling", falling_checked)):
        dead = checked["dead_line"]
        passed = sum(row["passed"] for row in dead)
        rows.append([f"{LABELS[edge]}: dead line, steady and power-up, nine PVT points", f"{passed} of {len(dead)} pass"])
        idle = checked["idle"]
        rows.append([f"{LABELS[edge]}: mean VDD current, gate closed for 1 us after an event, {pvt(idle)}",
                     f"{idle['mean_na']:.1f} nA (limit {limits.IDLE_NA:g} nA)"])
    for row in falling_checked["handshake"]:
        rows.append([f"discharge: {row['order'].replace('_', ' ')} with a {row['gap_ns']:g} ns gap, {pvt(row)}",
                     f"highest DsChFin {row['highest_fin_v']:.3f} V"])
    for row in rising_checked["interlock"]:
        rows.append([f"charge: ChSen raised {row['early_ns']:g} ns before ChSLRes falls, {pvt(row)}",
                     f"ChSenEn at most {row['enable_before_release_v']:.3f} V, trip {number(row.get('trip_v'))} V"])
    reset = rising_checked["reset"]
    rows.append([f"charge: minimum reset at {reset['corner']} {reset['temp_c']} C from a divider charged at "
                 f"{reset['finished_v']:g} V", f"{reset.get('minimum_ns', 'none')} ns, bench uses "
                 f"{reset['bench_reset_ns']:g} ns"])
    clamp = rising_checked["clamp"]
    rows.append([f"charge: tap drift from the clamp's off current over {clamp['drift_ns']:g} ns, {pvt(clamp)}",
                 f"{clamp['out_of_tap_na']:.3f} nA, {clamp['drift_mv']:.3f} mV"])
    return rows


def reset_table(rising_checked):
    return [[f"{row['reset_ns']:g}", number(row.get("trip_v"), 4), f"{row['difference_mv']:.1f}"
             if "difference_mv" in row else ""] for row in rising_checked["resets"]]


def render():
    designs = {edge: toml.read(spice.ROOT / "sizing" / f"sensor_{edge}.toml") for edge in ("rising", "falling")}
    confirmed = toml.read(spice.ROOT / "sizing" / "confirm.toml")
    rising, falling = designs["rising"], designs["falling"]
    parts = [".. generated by sizing/report.py from the sizing files; do not edit", ""]
    parts.append(table("Sizes of the threshold core and the sensor devices (um)",
                       ["Device", "Model", "W", "L", "Fingers", "In series"], sizes(rising, falling)))
    parts.append(table("cap_cmim divider of the charge sensor", ["Capacitor", "Units", "Unit (um)"],
                       divider_rows(rising)))
    for edge in ("rising", "falling"):
        design, checked = designs[edge], confirmed[edge]
        label = LABELS[edge]
        start = core.EDGES[edge]["starts"][0]
        parts.append(table(f"Trip of the {label} sensor at the line (V): core threshold and static trip of the hand "
                           f"model, static trip of ngspice, and dynamic trips from {start:g} V with 60 pF and 20 pF",
                           ["PVT", "Core, hand", "Static, hand", "Static, ngspice", "60 pF, hand", "60 pF, ngspice",
                            "20 pF, hand", "20 pF, ngspice"], trip_rows(edge, design, checked)))
        header = ["PVT", "Bank (pF)", "Start (V)", "Trip (V)"] + (["Second event (V)"] if edge == "rising" else [])
        parts.append(table(f"Bench events of the {label} sensor in ngspice, and their energy (% of 25.2 pJ)",
                           header + ["Energy (%)"], second_rows(edge, checked)))
        parts.append(table(f"Half-window budget of the {label} sensor (mV): static reach from the target, delay "
                           "shift at 20 pF and 3 sigma",
                           ["Side", "From", "Static", "Delay", "3 sigma", "Sum"], budget_rows(edge, design, checked)))
        parts.append(table(f"{label.capitalize()} sensor at other supplies (ngspice, first start)",
                           ["PVT", "Bank (pF)", "VDD (V)", "Trip (V)", "Judged"], supply_rows(checked)))
        model = design["model"]
        mismatch = checked["mismatch"]
        parts.append(table(f"Budgets of the {label} sensor", ["Figure", "Hand model", "ngspice", "Limit"], [
            ["Worst window margin at 1.2 V (mV)", millivolts(model["worst_margin_v"]),
             millivolts(checked["worst_margin_v"]), "0 or more"],
            ["Trip sigma at tt 27 C (mV)", millivolts(model["sigma_v"]),
             f"{millivolts(mismatch['sigma_v'])} (40 seeds)", millivolts(limits.SIGMA_V)],
            ["Largest energy (% of 25.2 pJ)", f"{model['energy_pct']:.2f}", f"{checked['largest_energy_pct']:.2f}",
             f"{limits.ENERGY_PCT[edge]:g}"],
            ["VDD coefficient at the line, tt 27 C (V/V)", f"{model['vdd_coefficient']:.3f}", "", ""]]))
    parts.append(table("Transistor-level checks (ngspice)", ["Case", "Result"],
                       check_rows(confirmed["rising"], confirmed["falling"], rising)))
    parts.append(table("Reset time of the charge sensor against the next trip, ss -40 C (ngspice)",
                       ["Reset (ns)", "Trip (V)", "From the 500 ns reset (mV)"], reset_table(confirmed["rising"])))
    return "\n".join(parts)


def main(argv=None):
    OUT.write_text(render())
    print(OUT.relative_to(spice.ROOT))
    return 0


if __name__ == "__main__":
    sys.exit(main())
