"""Liberty delay and slew tables against ngspice at the centre of every table cell."""

import argparse
import itertools
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from avstore import rules as kit_rules
from avstore.char import CharError, budget, cells, combinational, corners, grid, liberty, run, sequential, statetable
from avstore.char.characterise import netlist_ports, planned_runs
from avstore.char.search import interpolate
from avstore.char.verilog import cell_group, read, table, text

ROOT = Path(__file__).resolve().parents[2]
BUILD = Path(os.environ.get("AVSTORE_BUILD", ROOT / "build"))
# the library's accuracy: within 5 % or within 2 ps, whichever is looser
SHARE = 0.05
FLOOR_NS = 0.002
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
TABLE_KINDS = ("combinational", "flipflop", "statetable")
# below the constraint index, where OpenSTA extrapolates, and off the characterisation's own floor sample
CHECK_FLOOR = 0.0005
# constraint tables of a flip-flop's data pin, by search
CONSTRAINTS = {("setup", "rise"): ("setup_rising", "rise_constraint"),
               ("setup", "fall"): ("setup_rising", "fall_constraint"),
               ("hold", "rise"): ("hold_rising", "rise_constraint"),
               ("hold", "fall"): ("hold_rising", "fall_constraint")}


@dataclass
class Centre:
    cell: str
    corner: str
    output: str
    related: str
    when: str
    table: str
    slew: float
    load: float
    simulated: float
    listed: float

    @property
    def error(self):
        return self.listed - self.simulated

    @property
    def allowed(self):
        return max(SHARE * abs(self.simulated), FLOOR_NS)

    @property
    def ratio(self):
        """Error over what the library allows; above 1 is a miss."""
        return abs(self.error) / self.allowed

    def line(self):
        where = f"{self.related} to {self.output}{' when ' + self.when if self.when else ''}"
        return (f"{self.cell} {self.corner} {where} {self.table} at {self.slew * 1e3:.1f} ps, "
                f"{self.load * 1e3:.2f} fF: table {self.listed * 1e3:.1f} ps, ngspice {self.simulated * 1e3:.1f} ps, "
                f"{self.error * 1e3:+.1f} ps ({self.error / self.simulated * 100:+.1f} %), "
                f"{self.ratio:.2f} of the allowance")


@dataclass
class ConstraintCentre:
    """A setup or hold read from Liberty between grid points, and the least time at which the cell works there.

    found is the passing end of a 1 ps bracket, searched from the listed value as its first trial, so
    a listed value that works gives found at or below it.
    """
    cell: str
    corner: str
    table: str
    data_slew: float
    clock_slew: float
    listed: float
    found: float

    @property
    def margin(self):
        """Listed less found in ns; below zero the listed time is one at which the cell fails."""
        return self.listed - self.found

    @property
    def miss(self):
        # both values pass through ngspice's six-digit print
        return self.margin < -(sequential.printed(self.listed) + sequential.printed(self.found))

    def line(self):
        verdict = "the cell fails there" if self.miss else "the cell works there"
        return (f"{self.cell} {self.corner} {self.table} at {self.data_slew * 1e3:.1f} ps data and "
                f"{self.clock_slew * 1e3:.1f} ps clock slew: table {self.listed * 1e3:.1f} ps ({verdict}), "
                f"least working time {self.found * 1e3:.1f} ps, margin {self.margin * 1e3:+.1f} ps")


def midpoints(index):
    return [(low + high) / 2 for low, high in zip(index, index[1:])]


def centre_points(cell):
    """(slew, load) at the centre of every cell of the cell's delay tables, in row order."""
    return list(itertools.product(midpoints(grid.slews()), midpoints(grid.loads(cell.drive))))


def plan(names, corner, build):
    """Centre decks of every cell with delay tables, as (cell, deck) pairs."""
    planned = []
    for name in names:
        cell = cells.load(name)
        if cell.kind not in TABLE_KINDS:
            continue
        folder = Path(build) / "centres" / corner.name / name
        netlist = Path(build) / "extracted" / f"{name}.spice"
        ports = netlist_ports(netlist, name)
        points = centre_points(cell)
        if cell.kind == "combinational":
            decks = [combinational.arc_deck(cell, corner, netlist, ports, arc,
                                            folder / f"{arc[0]}_{arc[1]}{combinational.state_label(arc[2])}",
                                            grid_points=points)
                     for arc in combinational.arcs(cell)]
        elif cell.kind == "flipflop":
            decks = [sequential.clock_deck(cell, corner, netlist, ports, folder / f"{cell.clock}_{cell.outputs[0]}",
                                           grid_points=points)]
        else:
            decks = [statetable.arc_deck(cell, corner, netlist, ports, pin, side, edge, output_edge, state,
                                         folder / f"{pin}_{edge}{statetable.label(side)}", grid_points=points)
                     for pin in cell.inputs for side, edge, output_edge, state in cell.statetable.arcs(pin)]
        for deck in decks:
            deck.label = f"centres/{corner.name}/{deck.name}"
            deck.points = points
            planned.append((cell, deck))
    return planned


def constraint_table(library, name, path, kind, edge):
    """(index_1, index_2, values) of a flip-flop's setup or hold table for one data edge."""
    timing_type, table_name = CONSTRAINTS[(kind, edge)]
    cell = cells.load(name)
    group = cell_group(library, name, path)
    found = [timing for pin in group.get_groups("pin") if text(pin.args[0]) == cell.data
             for timing in pin.get_groups("timing") if timing["timing_type"] is not None
             and text(timing["timing_type"]) == timing_type and text(timing["related_pin"]) == cell.clock]
    if len(found) != 1:
        raise CharError(f"{name} in {path}: {len(found)} {timing_type} groups of {cell.data} on {cell.clock}")
    return table(found[0], table_name)


def between(index):
    """An index with the middle of every interval added, and whether each value is the index's own."""
    values = [value for low, high in zip(index, index[1:]) for value in (low, (low + high) / 2)] + [index[-1]]
    return [(value, order % 2 == 0) for order, value in enumerate(values)]


def constraint_points(listed):
    """(data, clock) slews in ns, with positions, at which a setup or hold table is checked.

    They are the centre and the middle of every edge of every table cell, less the middles of the
    first slew interval on the grid lines, which the characterisation samples itself; the quarter
    points of that interval on every row and column; and three points at CHECK_FLOOR, below the
    index. A position numbers the point's data and clock slews among all the points' own.
    """
    index_1, index_2 = listed[0], listed[1]
    first_1, first_2 = (index_1[0] + index_1[1]) / 2, (index_2[0] + index_2[1]) / 2
    pairs = [(data, clock) for data, data_own in between(index_1) for clock, clock_own in between(index_2)
             if not (data_own and clock_own) and not (data_own and clock == first_2)
             and not (clock_own and data == first_1)]
    for share in (0.25, 0.75):
        pairs += [(data, index_2[0] + share * (index_2[1] - index_2[0])) for data in index_1]
        pairs += [(index_1[0] + share * (index_1[1] - index_1[0]), clock) for clock in index_2]
    pairs += [(CHECK_FLOOR, CHECK_FLOOR), (CHECK_FLOOR, first_2), (first_1, CHECK_FLOOR)]
    data_slews, clock_slews = sorted({data for data, _ in pairs}), sorted({clock for _, clock in pairs})
    return [((data, clock), (data_slews.index(data), clock_slews.index(clock))) for data, clock in pairs]


def constraint_deck(cell, corner, netlist, kind, edge, listed, points, folder):
    """A search at each point, as constraint_points gives them, starting from the value read from listed there."""
    index_1, index_2, rows = listed
    slews = [pair for pair, _ in points]
    guesses = [interpolate(index_1, index_2, rows, data, clock, outside=True) * 1e-9 for data, clock in slews]
    deck = sequential.search_deck(cell, corner, netlist, netlist_ports(netlist, cell.name), kind, edge, folder,
                                  points=points, guesses=guesses)
    deck.guesses = guesses
    return deck


def constraint_plan(names, corner, build, libraries):
    """Searches at the points of constraint_points in every setup and hold table, as (cell, deck) pairs.

    libraries maps the corner name to (path, parsed library); the centres follow each table's own index.
    """
    planned = []
    path, library = libraries[corner.name]
    for name in names:
        cell = cells.load(name)
        if cell.kind != "flipflop":
            continue
        netlist = Path(build) / "extracted" / f"{name}.spice"
        for kind, edge in CONSTRAINTS:
            listed = constraint_table(library, name, path, kind, edge)
            deck = constraint_deck(cell, corner, netlist, kind, edge, listed, constraint_points(listed),
                                   Path(build) / "centres" / corner.name / name / f"{kind}_{edge}")
            deck.label = f"centres/{corner.name}/{deck.name}"
            deck.table = " ".join(CONSTRAINTS[(kind, edge)])
            planned.append((cell, deck))
    return planned


def constraint_found(cell, corner_name, deck, run_points):
    """Each searched point of a constraint deck beside the value that Liberty gives there."""
    values = sequential.search_values(deck, run_points)
    table_name = getattr(deck, "table", " ".join(CONSTRAINTS[deck.search]))
    return [ConstraintCentre(cell.name, corner_name, table_name, data, clock, guess * 1e9, found)
            for (data, clock), guess, found in zip(deck.slews, deck.guesses, values)]


def simulated(cell, deck, run_points):
    """{(output, related, when, table): [value in ns per centre point]} from one centre deck."""
    if len(run_points) != len(deck.points):
        raise CharError(f"deck {deck.path}: {len(run_points)} points returned, {len(deck.points)} expected")
    for index, values in enumerate(run_points):
        if int(values["point"]) != index:
            raise CharError(f"deck {deck.path}: point {values['point']:g} returned in place of {index}")
    if cell.kind == "statetable":
        arc, direction = deck.arc, deck.arc["output_edge"]
        when = liberty.state_when(arc["side"])
        key = (arc["output"], arc["pin"], when)
        return {(*key, f"cell_{direction}"): [values["delay"] * 1e9 for values in run_points],
                (*key, f"{direction}_transition"): [values["slew"] * 1e9 for values in run_points]}
    if cell.kind == "flipflop":
        key, edges = (cell.outputs[0], cell.clock, ""), (("rise", 1), ("fall", 2))
    else:
        key, edges = (deck.arc[1], deck.arc[0], ""), tuple(zip(deck.timing["edges"], (1, 2)))
    found = {}
    for direction, edge in edges:
        found[(*key, f"cell_{direction}")] = [values[f"delay{edge}"] * 1e9 for values in run_points]
        found[(*key, f"{direction}_transition")] = [values[f"slew{edge}"] * 1e9 for values in run_points]
    return found


def slowest(by_state):
    """A combinational arc's figures at each point from its slowest side state, as the Liberty writer picks them.

    by_state is a list of {(output, pin, "", table): values} from the decks of one input and output,
    one for each side state. Equal delays keep the first state.
    """
    merged = {}
    for direction in ("rise", "fall"):
        delays = [(key, found) for found in by_state for key in found if key[3] == f"cell_{direction}"]
        if not delays:
            continue
        key = delays[0][0]
        values = [found[key] for _, found in delays]
        chosen = [max(range(len(values)), key=lambda state: (values[state][point], -state))
                  for point in range(len(values[0]))]
        merged[key] = [values[state][point] for point, state in enumerate(chosen)]
        transition = (*key[:3], f"{direction}_transition")
        merged[transition] = [delays[state][1][transition][point] for point, state in enumerate(chosen)]
    return merged


def listed_tables(library, name, path):
    """{(output, related, when, table): (index_1, index_2, values)} of a cell's delay and slew tables."""
    found = {}
    group = cell_group(library, name, path)
    for pin in group.get_groups("pin"):
        output = text(pin.args[0])
        for timing in pin.get_groups("timing"):
            related = text(timing["related_pin"])
            when = text(timing["when"]) if timing["when"] is not None else ""
            for entry in TABLES:
                if timing.get_groups(entry):
                    key = (output, related, when, entry)
                    if key in found:
                        raise CharError(f"{name} in {path}: two {entry} tables for {related} to {output} {when}")
                    found[key] = table(timing, entry)
    return found


def compare(cell, corner_name, figures, listed, points):
    """Every centre point of every simulated table against bilinear interpolation in the Liberty table."""
    compared = []
    for key, values in sorted(figures.items()):
        if key not in listed:
            raise CharError(f"{cell.name} at {corner_name}: the Liberty file has no {key[3]} table for "
                            f"{key[1]} to {key[0]}{' when ' + key[2] if key[2] else ''}")
        index_1, index_2, rows = listed[key]
        for (slew, load), value in zip(points, values):
            compared.append(Centre(cell.name, corner_name, *key, slew, load, value,
                                   interpolate(index_1, index_2, rows, slew, load)))
    missing = set(listed) - set(figures)
    if missing:
        raise CharError(f"{cell.name} at {corner_name}: tables {sorted(missing)} were not simulated")
    return compared


def check(names, corner_names, build, jobs=None):
    """Centre comparisons of every named cell with delay or constraint tables at every named corner, in one pool.

    Returns the delay and slew centres and the setup and hold points.
    """
    planned, searches = {}, {}
    for corner_name in corner_names:
        path = Path(build) / "views" / f"{liberty.LIBRARY}_{corner_name}.lib"
        corner = corners.get(corner_name)
        planned[corner_name] = (path, read(path), plan(names, corner, build))
        searches[corner_name] = constraint_plan(names, corner, build, {corner_name: planned[corner_name][:2]})
    parts = {}
    for corner_name in corner_names:
        for cell, deck in planned[corner_name][2] + searches[corner_name]:
            label = f"{cell.name} at {corner_name}"
            parts[label] = parts.get(label, 0) + planned_runs(deck)
    budget.check("centres", parts)
    decks = [deck for corner_name in corner_names for _, deck in planned[corner_name][2] + searches[corner_name]]
    runs = run.run_all(decks, jobs)
    constraints = [entry for corner_name, pairs in searches.items() for cell, deck in pairs
                   for entry in constraint_found(cell, corner_name, deck, runs[deck.label].points)]
    compared = []
    for corner_name, (path, library, pairs) in planned.items():
        by_cell = {}
        for cell, deck in pairs:
            by_cell.setdefault(cell.name, (cell, []))[1].append(simulated(cell, deck, runs[deck.label].points))
        for name, (cell, found) in by_cell.items():
            if cell.kind == "combinational":
                figures = {}
                for output in cell.outputs:
                    for pin in cell.functions[output].inputs:
                        figures.update(slowest([entry for entry in found
                                                if next(iter(entry))[:2] == (output, pin)]))
            else:
                figures = {key: values for entry in found for key, values in entry.items()}
            compared += compare(cell, corner_name, figures, listed_tables(library, name, path),
                                centre_points(cell))
    return compared, constraints


def summary(compared, constraints=()):
    """Lines that give the worst centre of each cell and corner, and the misses."""
    if not compared:
        raise CharError("no table centre was compared")
    lines = []
    groups = {}
    for entry in compared:
        groups.setdefault((entry.cell, entry.corner), []).append(entry)
    for (name, corner_name), entries in groups.items():
        worst = max(entries, key=lambda entry: entry.ratio)
        misses = sum(entry.ratio > 1 for entry in entries)
        lines.append(f"centres: {name} {corner_name}: {len(entries)} centres, {misses} outside 5 % or 2 ps; "
                     f"worst {worst.line()}")
    worst = max(compared, key=lambda entry: entry.ratio)
    lines.append(f"centres: worst of all: {worst.line()}")
    for entry in compared:
        if entry.ratio > 1:
            lines.append(f"centres: miss: {entry.line()}")
    groups = {}
    for entry in constraints:
        groups.setdefault((entry.cell, entry.corner), []).append(entry)
    for (name, corner_name), entries in groups.items():
        least = min(entries, key=lambda entry: entry.margin)
        misses = sum(entry.miss for entry in entries)
        lines.append(f"centres: {name} {corner_name}: {len(entries)} setup and hold points between and below "
                     f"the grid points, {misses} at which the cell fails; least margin {least.line()}")
    for entry in constraints:
        if entry.miss:
            lines.append(f"centres: miss: {entry.line()}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m avstore.char.centres")
    parser.add_argument("--corner", action="append", help="corner name (default: every corner of the specification)")
    parser.add_argument("cells", nargs="*", help="cells (default: every cell with a description)")
    arguments = parser.parse_intermixed_args(argv)
    names = arguments.cells or sorted(path.name for path in (ROOT / "cells").iterdir()
                                      if (path / f"{path.name}.toml").is_file())
    try:
        compared, constraints = check(names, arguments.corner or list(corners.load()), BUILD)
        lines = summary(compared, constraints)
    except (CharError, kit_rules.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines), flush=True)
    return 1 if any(entry.ratio > 1 for entry in compared) or any(entry.miss for entry in constraints) else 0


if __name__ == "__main__":
    sys.exit(main())
