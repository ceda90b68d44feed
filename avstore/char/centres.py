"""Liberty delay and slew tables against ngspice at the centre of every table cell."""

import argparse
import itertools
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from avstore import rules as kit_rules
from avstore.char import CharError, budget, cells, combinational, corners, grid, liberty, run, sequential, statetable
from avstore.char.characterise import netlist_ports
from avstore.char.search import interpolate
from avstore.char.verilog import cell_group, read, table, text

ROOT = Path(__file__).resolve().parents[2]
BUILD = Path(os.environ.get("AVSTORE_BUILD", ROOT / "build"))
# the library's accuracy: within 5 % or within 2 ps, whichever is looser
SHARE = 0.05
FLOOR_NS = 0.002
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
TABLE_KINDS = ("combinational", "flipflop", "statetable")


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
    """Centre comparisons of every named cell with delay tables at every named corner, in one pool."""
    planned = {}
    for corner_name in corner_names:
        path = Path(build) / "views" / f"{liberty.LIBRARY}_{corner_name}.lib"
        planned[corner_name] = (path, read(path), plan(names, corners.get(corner_name), build))
    parts = {}
    for corner_name, (_, _, pairs) in planned.items():
        for cell, deck in pairs:
            label = f"{cell.name} at {corner_name}"
            parts[label] = parts.get(label, 0) + deck.analyses
    budget.check("centres", parts)
    runs = run.run_all([deck for _, _, pairs in planned.values() for _, deck in pairs], jobs)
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
    return compared


def summary(compared):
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
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m avstore.char.centres")
    parser.add_argument("--corner", action="append", help="corner name (default: every corner of the specification)")
    parser.add_argument("cells", nargs="*", help="cells (default: every cell with a description)")
    arguments = parser.parse_intermixed_args(argv)
    names = arguments.cells or sorted(path.name for path in (ROOT / "cells").iterdir()
                                      if (path / f"{path.name}.toml").is_file())
    try:
        compared = check(names, arguments.corner or list(corners.load()), BUILD)
        lines = summary(compared)
    except (CharError, kit_rules.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines), flush=True)
    return 1 if any(entry.ratio > 1 for entry in compared) else 0


if __name__ == "__main__":
    sys.exit(main())
