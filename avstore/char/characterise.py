"""Characterisation of one corner."""

import json
import re
from pathlib import Path

from avstore.char import CharError, budget, cells, combinational, corners, run, sequential, statetable

ROOT = Path(__file__).resolve().parents[2]
STAGE = "characterisation"


def netlist_ports(path, name):
    path = Path(path)
    if not path.is_file():
        raise CharError(f"{name}: extracted netlist {path} not found; run make extract")
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", path.read_text(), re.MULTILINE | re.IGNORECASE)
    if not match:
        raise CharError(f"{name}: {path} holds no .subckt {name}")
    return match.group(1).split()


def plan(names, corner, build):
    """Decks of every cell at one corner, by cell."""
    planned = {}
    for name in names:
        cell = cells.load(name)
        folder = Path(build) / "char" / corner.name / name
        netlist = Path(build) / "extracted" / f"{name}.spice"
        ports = netlist_ports(netlist, name)
        if cell.kind == "combinational":
            decks = [combinational.arc_deck(cell, corner, netlist, ports, arc, folder / f"{arc[0]}_{arc[1]}"
                                            f"{combinational.state_label(arc[2])}")
                     for arc in combinational.arcs(cell)]
            decks.append(combinational.leakage_deck(cell, corner, netlist, ports, folder / "leakage"))
        elif cell.kind == "flipflop":
            decks = sequential.plan(cell, corner, netlist, ports, folder)
        elif cell.kind == "statetable":
            decks = statetable.plan(cell, corner, netlist, ports, folder)
        else:
            decks = [combinational.leakage_deck(cell, corner, netlist, ports, folder / "leakage")]
        for deck in decks:
            deck.label = f"{corner.name}/{deck.name}"
        planned[name] = (cell, decks)
    return planned


def results(cell, corner, decks, runs, area):
    """One cell's figures at one corner, as the Liberty writer reads them."""
    figures = {"cell": cell.name, "corner": corner.name, "kind": cell.kind, "footprint": cell.footprint,
               "area": area, "drive": cell.drive, "pins": {}, "arcs": [], "leakage": []}
    capacitance = {pin: {"rise": [], "fall": []} for pin in cell.inputs}
    leakage_deck = [deck for deck in decks if deck.name.endswith(".leakage")][0]
    states = combinational.leakage(cell, corner, leakage_deck, runs[leakage_deck.label].points)
    figures["leakage"] = [{"state": state, "power": power} for state, power, _ in states]
    for deck in decks:
        if deck is leakage_deck:
            continue
        points = runs[deck.label].points
        pin, output, state, sense = deck.arc
        after = {1: {**state, pin: 1}, 2: {**state, pin: 0}}
        leakage_after = {edge: next(supply for known, _, supply in states if known == level) * 1e-12
                         for edge, level in after.items()}
        tables, charge = combinational.tables(cell, corner, deck, points, leakage_after)
        figures["arcs"].append({"pin": pin, "output": output, "state": state, "sense": sense, **tables})
        for direction in ("rise", "fall"):
            capacitance[pin][direction] += charge[direction]
    for pin in cell.inputs:
        figures["pins"][pin] = {"direction": "input", **capacitance[pin]}
    for pin in cell.outputs:
        figures["pins"][pin] = {"direction": "output", "function": cell.functions[pin].text}
    return figures


def planned_runs(deck):
    """Most ngspice runs a deck can make: a search its bound, any other deck its analyses."""
    return getattr(deck, "runs", deck.analyses)


def made_runs(deck, result):
    """Runs a deck made: a search counts its own, any other deck makes what it planned."""
    if hasattr(deck, "search"):
        return int(sum(point["runs"] for point in result.points))
    return planned_runs(deck)


def characterise(names, corner_names, build, jobs=None, reserved=None):
    """Every cell at every corner in one pool, once the whole stage fits its run count.

    reserved gives, by label, the runs that other steps of the stage plan, such as FO4.
    """
    planned = {}
    for corner_name in corner_names:
        corner = corners.get(corner_name)
        planned[corner.name] = (corner, plan(names, corner, build))

    # every cell at every corner draws on the one count of the stage
    parts = {f"{corner_name}/{name}": sum(planned_runs(deck) for deck in decks)
             for corner_name, (_, cells_planned) in planned.items() for name, (_, decks) in cells_planned.items()}
    parts.update(reserved or {})
    budget.check(STAGE, parts)

    decks = [deck for _, cells_planned in planned.values() for _, cell_decks in cells_planned.values()
             for deck in cell_decks]
    runs = run.run_all(decks, jobs)
    made = sum(made_runs(deck, runs[deck.label]) for deck in decks)
    seconds = sum(runs[deck.label].seconds for deck in decks)
    print(f"char: {made} ngspice runs made of {sum(parts.values())} planned, {seconds:.0f} s of CPU", flush=True)

    written = []
    for corner_name, (corner, cells_planned) in planned.items():
        for name, (cell, cell_decks) in cells_planned.items():
            area = cells.area(name, Path(build) / "views" / f"{name}.lef")
            if cell.kind == "flipflop":
                figures = sequential.results(cell, corner, cell_decks, runs, area)
            elif cell.kind == "statetable":
                figures = statetable.results(cell, corner, cell_decks, runs, area)
            else:
                figures = results(cell, corner, cell_decks, runs, area)
            path = Path(build) / "char" / corner_name / name / "results.json"
            path.write_text(json.dumps(figures, indent=1) + "\n")
            written.append(path)
    return written
