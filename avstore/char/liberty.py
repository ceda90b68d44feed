"""Liberty writer."""

import json
import statistics
from pathlib import Path

import jinja2

from avstore.char import CharError, corners, grid, statetable
from avstore.char.logic import Function
from avstore.char.search import worst

TEMPLATES = Path(__file__).resolve().parent / "templates"
LIBRARY = "avstore"
EDGES = {"rise": ("cell_rise", "rise_transition", "rise_power"),
         "fall": ("cell_fall", "fall_transition", "fall_power")}


def value(number):
    return f"{number:.6g}" if abs(number) >= 1e-12 else "0"


def row_text(values):
    return ", ".join(value(number) for number in values)


def state_when(state):
    return "&".join(pin if level else "!" + pin for pin, level in sorted(state.items()))


def merged_arcs(figures):
    """One arc per input and output, each table point taken from its slowest side state."""
    groups = {}
    for arc in figures["arcs"]:
        groups.setdefault((arc["pin"], arc["output"]), []).append(arc)
    merged = []
    for (pin, output), arcs in groups.items():
        senses = {arc["sense"] for arc in arcs}
        if len(senses) != 1:
            raise CharError(f"{figures['cell']}: arc {pin} to {output} has senses {sorted(senses)}")
        entry = {"pin": pin, "output": output, "sense": senses.pop()}
        by_state = {state_when(arc["state"]) or "-": arc for arc in arcs}
        for delay, transition, power in EDGES.values():
            entry[delay], chosen = worst({key: arc[delay] for key, arc in by_state.items()})
            entry[transition] = [[by_state[key][transition][row][column] for column, key in enumerate(keys)]
                                 for row, keys in enumerate(chosen)]
            entry[power] = [[by_state[key][power][row][column] for column, key in enumerate(keys)]
                            for row, keys in enumerate(chosen)]
        merged.append(entry)
    return merged


def cell_view(figures):
    drive = figures["drive"]
    view = {"name": figures["cell"], "kind": figures["kind"], "footprint": figures["footprint"],
            "area": value(figures["area"]), "inputs": [], "outputs": [], "leakage": []}
    powers = [entry["power"] for entry in figures["leakage"]]
    if not powers:
        raise CharError(f"{figures['cell']}: no leakage figure at {figures['corner']}")
    view["cell_leakage"] = value(statistics.fmean(powers))
    if figures["kind"] in ("combinational", "flipflop", "statetable"):
        # a cell without inputs has one state, which cell_leakage_power gives alone
        view["leakage"] = [{"when": state_when(entry["state"]), "value": value(entry["power"])}
                           for entry in figures["leakage"] if entry["state"]]
    for pin, data in figures["pins"].items():
        if data["direction"] == "input":
            rise, fall = data["rise"], data["fall"]
            if not rise or not fall:
                raise CharError(f"{figures['cell']}: pin {pin} has no capacitance figure")
            view["inputs"].append({
                "name": pin, "capacitance": value((statistics.fmean(rise) + statistics.fmean(fall)) / 2),
                "rise": value(statistics.fmean(rise)), "rise_range": (value(min(rise)), value(max(rise))),
                "fall": value(statistics.fmean(fall)), "fall_range": (value(min(fall)), value(max(fall))),
                "max_transition": value(grid.slews()[-1])})
            if figures["kind"] == "flipflop":
                view["inputs"][-1].update(flipflop_input(figures, pin, data))
            elif figures["kind"] == "statetable":
                view["inputs"][-1]["power"] = pin_power(figures, pin)
    loads = grid.loads(drive)
    index_1, index_2 = row_text(grid.slews()), row_text(loads)
    for pin, data in figures["pins"].items():
        if data["direction"] != "output":
            continue
        output = {"name": pin, "function": data["function"], "max_capacitance": value(loads[-1]),
                  "min_capacitance": value(loads[0]), "timing": [], "power": []}
        if figures["kind"] == "statetable":
            # a node name in function would be read as a missing pin by ABC, so the node goes in state_function
            output["internal_node"] = data["function"]
            output["timing"] = statetable_arcs(figures, pin, index_1, index_2)
            view["outputs"].append(output)
            continue
        arcs = figures["arcs"] if figures["kind"] == "flipflop" else merged_arcs(figures)
        for arc in arcs:
            if arc["output"] != pin:
                continue
            tables = {name: [row_text(row) for row in arc[name]]
                      for edge in EDGES.values() for name in edge}
            output["timing"].append({"related": arc["pin"], "sense": arc.get("sense", "non_unate"),
                                     "type": arc.get("type", "combinational"), "tables": tables, "when": "",
                                     "index_1": index_1, "index_2": index_2})
        view["outputs"].append(output)
    if figures["kind"] == "statetable":
        view["statetable"] = statetable_view(figures)
    if figures["kind"] == "flipflop":
        next_state = [data["next_state"] for data in figures["pins"].values() if data["direction"] == "output"]
        view["ff"] = {"clocked_on": figures["clock"], "next_state": next_state[0]}
    return view


def statetable_view(figures):
    """The statetable group, read back through the table reader so that a garbled one fails here."""
    table = figures.get("statetable")
    if not isinstance(table, dict):
        raise CharError(f"{figures['cell']}: no statetable in its results at {figures['corner']}")
    try:
        checked = statetable.Statetable(figures["cell"], table.get("inputs", []), table.get("node", ""),
                                        table.get("rows", []))
    except CharError as error:
        raise CharError(f"{error} (results at {figures['corner']})") from None
    functions = {data.get("function") for data in figures["pins"].values() if data["direction"] == "output"}
    if functions != {checked.node}:
        raise CharError(f"{figures['cell']}: output functions {sorted(map(str, functions))} are not the "
                        f"statetable node {checked.node}")
    return {"inputs": " ".join(checked.inputs), "node": checked.node, "rows": checked.liberty_rows()}


def statetable_arcs(figures, output, index_1, index_2):
    """Timing groups of a statetable cell, one for each input and side state, with the edges it has."""
    found = []
    for arc in figures["arcs"]:
        if arc["output"] != output:
            continue
        tables = {name: [row_text(row) for row in rows] for name, rows in arc["tables"].items()}
        if not tables:
            raise CharError(f"{figures['cell']}: arc {arc['pin']} to {output} has no table")
        when = state_when(arc["state"])
        found.append({"related": arc["pin"], "sense": arc["sense"], "type": "combinational", "tables": tables,
                      "when": when, "sdf_cond": Function(when).verilog() if when else "",
                      "index_1": index_1, "index_2": index_2})
    return found


def pin_power(figures, pin):
    """Internal power of an input's edges in each state that leaves the output where it is."""
    return [{"when": state_when(entry["state"]), "rise": row_text(entry["rise_power"]),
             "fall": row_text(entry["fall_power"])}
            for entry in figures["pin_power"] if entry["pin"] == pin]


def flipflop_input(figures, pin, data):
    """Clock flag, constraint and pulse width groups and internal power of one flip-flop input."""
    constraint = row_text(grid.constraint_slews())
    extra = {"clock": bool(data.get("clock")), "nextstate": pin == figures["data"], "timing": [], "power": []}
    for entry in figures["constraints"]:
        if entry["pin"] == pin:
            extra["timing"].append({"related": entry["related"], "type": entry["type"], "index_1": constraint,
                                    "index_2": constraint, "template": "CONSTRAINT_4x4",
                                    "rise": [row_text(row) for row in entry["rise"]],
                                    "fall": [row_text(row) for row in entry["fall"]]})
    width = figures.get("pulse_width")
    if width and width["pin"] == pin:
        extra["timing"].append({"related": pin, "type": "min_pulse_width", "index_1": constraint, "index_2": None,
                                "template": "mpw_CONSTRAINT_4x4", "rise": [row_text(width["rise"])],
                                "fall": [row_text(width["fall"])]})
    entries = [entry for entry in figures["pin_power"] if entry["pin"] == pin]
    for entry in entries:
        extra["power"].append({"when": state_when(entry["state"]), "rise": row_text(entry["rise_power"]),
                               "fall": row_text(entry["fall_power"])})
    # no group without a condition: OpenSTA would add it to the when groups at every toggle
    return extra


def render(corner_name, results, template_dir=TEMPLATES):
    corner = corners.get(corner_name)
    slews, unit_loads = grid.slews(), grid.loads(1.0)
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(template_dir), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)
    cells = []
    for path in results:
        try:
            figures = json.loads(Path(path).read_text())
        except FileNotFoundError:
            raise CharError(f"results {path} not found; run make char CORNER={corner_name}") from None
        except json.JSONDecodeError as error:
            raise CharError(f"results {path} are not readable: {error}") from None
        if figures.get("corner") != corner_name:
            raise CharError(f"results {path} are for corner {figures.get('corner')}, not {corner_name}")
        cells.append(cell_view(figures))
    return environment.get_template("library.lib.j2").render(
        library=f"{LIBRARY}_{corner.name}", corner=corner, cells=sorted(cells, key=lambda cell: cell["name"]),
        slews=row_text(slews), loads=row_text(unit_loads), max_transition=value(slews[-1]),
        size=f"{len(slews)}x{len(unit_loads)}", slew_count=len(slews),
        constraint_slews=row_text(grid.constraint_slews()),
        sequential=any(cell["kind"] == "flipflop" for cell in cells),
        passive=any(cell["kind"] in ("flipflop", "statetable") for cell in cells), value=value)


def write(corner_name, results, out):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(render(corner_name, results))
    print(f"liberty: {out}", flush=True)
    return out
