"""Inverter and buffer comparison bench."""

import json
from pathlib import Path
from types import SimpleNamespace

from avstore.char import CharError, budget, corners, run
from avstore.char import combinational
from avstore.char.characterise import netlist_ports
from avstore.char.combinational import SLEW_HIGH, SLEW_LOW
from avstore.char.deck import Deck, control_end, header, number, result_line

# each of ours beside the kit cell of the same function and drive
PAIRS = (("INV_4", "sg13g2_inv_4"), ("BUF_2", "sg13g2_buf_2"))
# whether the output falls as A rises; INV_1 serves the tests as a reference
INVERTING = {"INV_4": True, "sg13g2_inv_4": True, "BUF_2": False, "sg13g2_buf_2": False, "INV_1": True}
INPUT = "A"
SUPPLIES = ("VDD", "VSS")
LOAD_CELL = "INV_1"
LOADS = (4, 16)
CAPACITANCE_LOAD = 4
EDGE = 50e-12
RAMP = EDGE / (SLEW_HIGH - SLEW_LOW)
FIRST_EDGE = 100e-12
HALF_PERIOD = 1e-9
MAX_STEP = 1e-12
SETTLE_SHARE = 0.02
EDGE_FIELDS = ["delay_first", "delay_second", "charge_first", "charge_second", "level_first", "level_second"]
# a transient for each load and an operating point for A low and for A high
RUNS = len(LOADS) + 2
STAGE = "compare_drivers"


def cell_names():
    return [name for pair in PAIRS for name in pair]


def netlist_path(name, build):
    return Path(build) / "extracted" / f"{name}.spice"


def output_port(name, order):
    """The one port that is neither A nor a supply."""
    if name not in INVERTING:
        raise CharError(f"{name}: not a cell of the inverter and buffer bench ({', '.join(INVERTING)})")
    others = [port for port in order if port not in (INPUT, *SUPPLIES)]
    if INPUT not in order or len(others) != 1 or not set(SUPPLIES) <= set(order):
        raise CharError(f"{name}: ports {' '.join(order)}, expected A, one output, VDD and VSS")
    return others[0]


def edges(name):
    """Output edge after A rises and after A falls."""
    return ("fall", "rise") if INVERTING[name] else ("rise", "fall")


def delay_deck(name, corner, build, fanout, folder):
    """A rising and then falling, with the output on the inputs of fanout INV_1."""
    netlist = netlist_path(name, build)
    load = netlist_path(LOAD_CELL, build)
    order = netlist_ports(netlist, name)
    load_order = netlist_ports(load, LOAD_CELL)
    output = output_port(name, order)
    vdd = corner.vdd
    half = vdd / 2
    second = FIRST_EDGE + HALF_PERIOD
    stop = second + HALF_PERIOD
    first_out, second_out = edges(name)

    lines = header(f"{name} into {fanout} {LOAD_CELL}, {corner.name}", corner, list(dict.fromkeys([netlist, load])))
    # the loads have a supply of their own, as in the flip-flop bench
    lines += [f"Vvdd VDD 0 {number(vdd)}", f"Vload load_vdd 0 {number(vdd)}", "Vvss VSS 0 0",
              f"Vin a 0 PWL(0 0 {number(FIRST_EDGE)} 0 {number(FIRST_EDGE + RAMP)} {number(vdd)} "
              f"{number(second)} {number(vdd)} {number(second + RAMP)} 0)"]
    nets = {INPUT: "a", output: "out", "VDD": "VDD", "VSS": "VSS"}
    lines.append(f"XDUT {' '.join(nets[port] for port in order)} {name}")
    start = 1 if INVERTING[name] else 0
    levels = {"out": start}
    for index in range(fanout):
        load_nets = {"A": "out", "Y": f"load{index}", "VDD": "load_vdd", "VSS": "VSS"}
        lines.append(f"XLOAD{index} {' '.join(load_nets[port] for port in load_order)} {LOAD_CELL}")
        levels[f"load{index}"] = 1 - start
    lines.append(".nodeset " + " ".join(f"v({net})={number(level * vdd)}" for net, level in levels.items()))

    lines += [".control", "set num_threads=1", "save v(a) v(out) i(Vin)",
              f"tran {number(MAX_STEP)} {number(stop)} 0 {number(MAX_STEP)}"]
    windows = {"first": (0.0, second, "rise", first_out), "second": (second, stop, "fall", second_out)}
    for label, (begin, end, input_edge, output_edge) in windows.items():
        lines += [
            f"meas tran delay_{label} trig v(a) val={number(half)} {input_edge}=1 "
            f"targ v(out) val={number(half)} {output_edge}=1",
            f"meas tran charge_{label} integ i(Vin) from={number(begin)} to={number(end)}",
            f"meas tran level_{label} find v(out) at={number(end - MAX_STEP)}"]
    lines += [result_line(EDGE_FIELDS)] + control_end()
    return Deck(f"load_{fanout}", folder, "\n".join(lines) + "\n", 1, EDGE_FIELDS)


def description(name):
    """What the characterisation's leakage deck needs to know of a cell."""
    return SimpleNamespace(name=name, inputs=[INPUT])


def leakage_deck(name, corner, build, folder):
    """The characterisation's leakage deck, at A low and A high, without loads."""
    netlist = netlist_path(name, build)
    order = netlist_ports(netlist, name)
    output_port(name, order)
    return combinational.leakage_deck(description(name), corner, netlist, order, folder)


def edge_figures(name, corner, deck, values):
    """Delays by output edge and the charge that A takes on each edge, after checking the output's rails."""
    vdd = corner.vdd
    first_out, second_out = edges(name)
    for label, output_edge in (("first", first_out), ("second", second_out)):
        rail = vdd if output_edge == "rise" else 0.0
        level = values[f"level_{label}"]
        if abs(level - rail) > SETTLE_SHARE * vdd:
            raise CharError(f"{deck.path}: output at {level:.4g} V at the end of the {output_edge} window, "
                            f"not within {SETTLE_SHARE:.0%} of {rail:g} V")
        if values[f"delay_{label}"] <= 0:
            raise CharError(f"{deck.path}: {output_edge} delay {values[f'delay_{label}']:.4g} s is not positive")

    # the source takes charge while A rises and gives it back while A falls
    rise = -values["charge_first"] / vdd
    fall = values["charge_second"] / vdd
    if rise <= 0 or fall <= 0:
        raise CharError(f"{deck.path}: A's charge has the wrong sign ({rise:.3g} F rising, {fall:.3g} F falling)")
    return {f"delay_{first_out}": values["delay_first"], f"delay_{second_out}": values["delay_second"],
            "input_capacitance_rise": rise, "input_capacitance_fall": fall}


def figures(name, corner, delay_runs, leakage_run):
    """Every figure of one cell at one corner, in SI units.

    delay_runs maps a fanout to its (deck, values); leakage_run is (deck, points).
    """
    found = {"cell": name, "corner": corner.name}
    for fanout in LOADS:
        deck, values = delay_runs[fanout]
        edge = edge_figures(name, corner, deck, values)
        found[f"delay_rise_{fanout}"] = edge["delay_rise"]
        found[f"delay_fall_{fanout}"] = edge["delay_fall"]
        if fanout == CAPACITANCE_LOAD:
            found["input_capacitance_rise"] = edge["input_capacitance_rise"]
            found["input_capacitance_fall"] = edge["input_capacitance_fall"]
            found["input_capacitance"] = (edge["input_capacitance_rise"] + edge["input_capacitance_fall"]) / 2
    deck, points = leakage_run
    states = combinational.leakage(description(name), corner, deck, points)
    found["leakage_low"], found["leakage_high"] = (power * 1e-12 for _, power, _ in states)
    found["leakage"] = (found["leakage_low"] + found["leakage_high"]) / 2
    return found


def measure(names, corner_names, build, jobs=None):
    """Figures of every cell at every corner, all runs counted and started together."""
    planned = {}
    decks = []
    for corner_name in corner_names:
        corner = corners.get(corner_name)
        for name in names:
            folder = Path(build) / "char" / corner.name / "compare" / name
            cell_decks = [delay_deck(name, corner, build, fanout, folder / f"load_{fanout}") for fanout in LOADS]
            cell_decks.append(leakage_deck(name, corner, build, folder / "leakage"))
            for deck in cell_decks:
                deck.label = f"{corner.name}/{name}/{deck.folder.name}"
            planned[f"{corner.name}/{name}"] = sum(deck.analyses for deck in cell_decks)
            decks += cell_decks
    budget.check(STAGE, planned)
    runs = run.run_all(decks, jobs)

    found = []
    for corner_name in corner_names:
        corner = corners.get(corner_name)
        for name in names:
            label = f"{corner.name}/{name}"
            delay_runs = {fanout: (runs[f"{label}/load_{fanout}"].deck, runs[f"{label}/load_{fanout}"].points[0])
                          for fanout in LOADS}
            leakage_run = (runs[f"{label}/leakage"].deck, runs[f"{label}/leakage"].points)
            entry = figures(name, corner, delay_runs, leakage_run)
            folder = Path(build) / "char" / corner.name / "compare" / name
            (folder / "figures.json").write_text(json.dumps(entry, indent=1) + "\n")
            found.append(entry)
    return found


# report

ROWS = [
    ("area", "area", "um2", 1, "{:.2f}", "LEF"),
    ("delay into 4 INV_1, output rising", "delay_rise_4", "ps", 1e12, "{:.1f}", "load_4"),
    ("delay into 4 INV_1, output falling", "delay_fall_4", "ps", 1e12, "{:.1f}", "load_4"),
    ("delay into 16 INV_1, output rising", "delay_rise_16", "ps", 1e12, "{:.1f}", "load_16"),
    ("delay into 16 INV_1, output falling", "delay_fall_16", "ps", 1e12, "{:.1f}", "load_16"),
    ("input capacitance, mean of A rising and falling", "input_capacitance", "fF", 1e15, "{:.2f}", "load_4"),
    ("leakage, mean of A low and A high", "leakage", "pW", 1e12, "{:.0f}", "leakage"),
]
TITLE = "INV_4 and BUF_2 beside sg13g2_inv_4 and sg13g2_buf_2"


def section(figures, commit):
    """The report's section on the inverter and buffer, one table a corner."""
    names = cell_names()
    corner_names = [name for name in corners.load() if any(entry["corner"] == name for entry in figures)]
    if not corner_names:
        raise CharError("no figures of the inverter and buffer bench")
    table = {(entry["cell"], entry["corner"]): entry for entry in figures}
    lines = [
        TITLE,
        "=" * len(TITLE),
        "",
        "INV_4 and BUF_2 are measured here by one bench with the kit's sg13g2_inv_4 and sg13g2_buf_2, on the "
        "netlists that ``signoff extract`` writes, which carry wiring capacitance and no resistance for all four. "
        f"A straight ramp of {EDGE * 1e12:.0f} ps (20-80 %) drives A, rising and then falling, and the output "
        f"drives the inputs of {' or of '.join(str(fanout) for fanout in LOADS)} {LOAD_CELL}, which have a supply "
        f"of their own. The transient's maximum step is {MAX_STEP * 1e12:.0f} ps.",
        "",
        "Delay is taken from 50 % of VDD on A to 50 % on the output and is named by the output edge. Input "
        "capacitance is the charge that A's source delivers over each edge, up to the settled state, divided by "
        f"VDD, in the run into {CAPACITANCE_LOAD} loads. Leakage is the power of the supply and of A's source at "
        "an operating point without the loads.",
        "",
        f"The figures were made by ``make compare`` from commit {commit}. The run column names the run folders "
        "under build/char/CORNER/compare/CELL/ that each figure comes from.",
        "",
    ]
    return lines + corner_tables(names, corner_names, table, ROWS)


def corner_tables(names, corner_names, table, rows):
    """One list-table a corner: a row for each figure, a column for each cell and the run it came from."""
    lines = []
    for corner_name in corner_names:
        corner = corners.get(corner_name)
        heading = f"{corner.name} ({corner.vdd:g} V, {corner.temp:g} C)"
        lines += [heading, "-" * len(heading), "", ".. list-table::", "   :header-rows: 1", "",
                  "   * - figure"] + [f"     - {name}" for name in names] + ["     - run"]
        for label, key, unit, scale, form, runs in rows:
            lines.append(f"   * - {label} ({unit})")
            for name in names:
                entry = table.get((name, corner_name))
                if entry is None or key not in entry:
                    raise CharError(f"no figure {key} for {name} at {corner_name}")
                lines.append(f"     - {form.format(entry[key] * scale)}")
            lines.append(f"     - {runs}")
        lines.append("")
    return lines
