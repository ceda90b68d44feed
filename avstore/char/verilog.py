"""Verilog models rendered from Liberty."""

from pathlib import Path

import jinja2
from liberty.parser import parse_liberty

from avstore.char import CharError, statetable
from avstore.char.logic import Function
from avstore.char.search import interpolate

TEMPLATES = Path(__file__).resolve().parent / "templates"
REFERENCE_CELL = "INV_1"
REFERENCE_FANOUT = 4


def read(path):
    path = Path(path)
    if not path.is_file():
        raise CharError(f"Liberty file {path} not found")
    try:
        return parse_liberty(path.read_text())
    except Exception as error:
        raise CharError(f"Liberty file {path} is not readable: {error}") from None


def cell_group(library, name, path):
    for group in library.get_groups("cell"):
        if str(group.args[0]).strip('"') == name:
            return group
    raise CharError(f"cell {name} is not in {path}")


def text(attribute):
    return str(attribute).strip().strip('"')


def verilog_expression(function):
    """A Liberty function as a Verilog expression."""
    return Function(function).verilog()


def table(group, name):
    found = group.get_groups(name)
    if len(found) != 1:
        raise CharError(f"{len(found)} {name} tables where one is expected")
    entry = found[0]
    return ([float(x) for x in entry.get_array("index_1")[0]],
            [float(x) for x in entry.get_array("index_2")[0]],
            entry.get_array("values").tolist())


def reference_point(library, path):
    """Input slew and load at which specify delays are read: the smallest slew, four INV_1 inputs."""
    inverter = cell_group(library, REFERENCE_CELL, path)
    pins = {text(pin.args[0]): pin for pin in inverter.get_groups("pin")}
    if "A" not in pins or pins["A"]["capacitance"] is None:
        raise CharError(f"{REFERENCE_CELL} in {path} has no input capacitance on A")
    return REFERENCE_FANOUT * float(pins["A"]["capacitance"])


def constraint_value(timing, name, cell, path):
    """First value of a constraint table, at the smallest slew of its pins."""
    found = timing.get_groups(name)
    if len(found) != 1:
        raise CharError(f"{cell}: {len(found)} {name} tables in a {text(timing['timing_type'])} group of {path}")
    return float(found[0].get_array("values").tolist()[0][0])


def flipflop(group, name, path):
    """Clocked state, timing checks and the pin that the register feeds, from the ff group."""
    found = group.get_groups("ff")
    if not found:
        return None
    if len(found) != 1 or found[0]["clocked_on"] is None or found[0]["next_state"] is None:
        raise CharError(f"{name}: the ff group in {path} needs one clocked_on and one next_state")
    register = {"state": str(found[0].args[0]).strip('"'), "clock": text(found[0]["clocked_on"]),
                "next_state": verilog_expression(text(found[0]["next_state"])), "setuphold": [], "width": []}
    for pin in group.get_groups("pin"):
        pin_name = text(pin.args[0])
        for timing in pin.get_groups("timing"):
            kind = text(timing["timing_type"])
            if kind == "setup_rising":
                hold = [entry for entry in pin.get_groups("timing") if text(entry["timing_type"]) == "hold_rising"]
                if len(hold) != 1:
                    raise CharError(f"{name}: pin {pin_name} has {len(hold)} hold_rising groups in {path}")
                for edge, table in (("posedge", "rise_constraint"), ("negedge", "fall_constraint")):
                    register["setuphold"].append({
                        "clock": text(timing["related_pin"]), "edge": edge, "pin": pin_name,
                        "setup": f"{constraint_value(timing, table, name, path):.4f}",
                        "hold": f"{constraint_value(hold[0], table, name, path):.4f}"})
            elif kind == "min_pulse_width":
                for edge, table in (("posedge", "rise_constraint"), ("negedge", "fall_constraint")):
                    register["width"].append({"edge": edge, "pin": pin_name,
                                              "limit": f"{constraint_value(timing, table, name, path):.4f}"})
    return register


def state_rules(group, name, path):
    """The node and its assignments, in row order, from the statetable group; None without one."""
    found = group.get_groups("statetable")
    if not found:
        return None
    if len(found) != 1 or len(found[0].args) != 2 or found[0]["table"] is None:
        raise CharError(f"{name}: the statetable group in {path} needs its inputs, one node and a table")
    entry = found[0]
    table = statetable.Statetable(name, text(entry.args[0]).split(), text(entry.args[1]),
                                  statetable.split_liberty_table(text(entry["table"])))
    rules = []
    for symbols, current, following in table.rows:
        if following == "N":
            continue
        terms = [pin if symbol == "H" else f"!{pin}" for pin, symbol in zip(table.inputs, symbols) if symbol != "-"]
        if current != "-":
            terms.append(table.node if current == "H" else f"!{table.node}")
        condition = Function("&".join(terms)).verilog() if terms else "1'b1"
        rules.append({"condition": condition, "value": "1'b1" if following == "H" else "1'b0"})
    return {"node": table.node, "rules": rules, "inputs": table.inputs}


def cell_model(library, name, path, load):
    group = cell_group(library, name, path)
    register = flipflop(group, name, path)
    states = state_rules(group, name, path)
    inputs, outputs, paths = [], [], []
    for pin in group.get_groups("pin"):
        pin_name = text(pin.args[0])
        direction = text(pin["direction"])
        if direction == "input":
            inputs.append(pin_name)
            continue
        if direction != "output":
            raise CharError(f"{name}: pin {pin_name} has direction {direction}, which the writer does not model")
        function = pin["function"] if pin["function"] is not None else pin["state_function"]
        if function is None:
            raise CharError(f"{name}: output {pin_name} has no function in {path}")
        if register and text(function) == register["state"]:
            expression = "state"
        elif states and text(function) == states["node"]:
            expression = states["node"]
        else:
            expression = verilog_expression(text(function))
        outputs.append({"name": pin_name, "expression": expression})
        for timing in pin.get_groups("timing"):
            delays = {}
            for edge in ("rise", "fall"):
                if states and timing.get_groups(f"cell_{edge}") == [] and timing["when"] is not None:
                    continue
                index_1, index_2, values = table(timing, f"cell_{edge}")
                delays[edge] = f"{interpolate(index_1, index_2, values, index_1[0], load):.4f}"
            kind = text(timing["timing_type"]) if timing["timing_type"] is not None else "combinational"
            if kind not in ("combinational", "rising_edge"):
                raise CharError(f"{name}: timing type {kind} of {pin_name} is not modelled")
            condition = Function(text(timing["when"])).verilog() if timing["when"] is not None else ""
            # a group with one edge gives the one delay that its condition can show
            value = f"({delays['rise']}, {delays['fall']})" if len(delays) == 2 else next(iter(delays.values()))
            paths.append({"from": text(timing["related_pin"]), "to": pin_name, "edge": kind == "rising_edge",
                          "ifnone": False, "data": register["next_state"] if register else "", "condition": condition,
                          "rise": delays.get("rise", ""), "fall": delays.get("fall", ""), "value": value})
    return {"name": name, "inputs": inputs, "outputs": outputs, "paths": with_ifnone(name, paths),
            "register": register, "states": states, "ports": [output["name"] for output in outputs] + inputs}


def with_ifnone(name, paths):
    """Paths with an ifnone path after the last conditional path of each input and output pair.

    A simulator judges a path's condition on the inputs before a change, so when several inputs move
    at once no condition may hold, and without an ifnone path the output would change with no delay.
    The ifnone path carries the largest conditional delay of each output edge.
    """
    pairs = {}
    for path in paths:
        pairs.setdefault((path["from"], path["to"]), []).append(path)
    result = []
    for path in paths:
        result.append(path)
        group = pairs[(path["from"], path["to"])]
        if path is not group[-1] or not all(entry["condition"] and not entry["edge"] for entry in group):
            continue
        delays = {edge: [float(entry[edge]) for entry in group if entry[edge]] for edge in ("rise", "fall")}
        if not delays["rise"] and not delays["fall"]:
            raise CharError(f"{name}: the paths from {path['from']} to {path['to']} have no delay")
        largest = {edge: max(values or delays["fall" if edge == "rise" else "rise"]) for edge, values in delays.items()}
        result.append({"from": path["from"], "to": path["to"], "edge": False, "data": "", "condition": "",
                       "ifnone": True, "rise": f"{largest['rise']:.4f}", "fall": f"{largest['fall']:.4f}",
                       "value": f"({largest['rise']:.4f}, {largest['fall']:.4f})"})
    return result


def render(name, liberty_path, template_dir=TEMPLATES):
    library = read(liberty_path)
    load = reference_point(library, liberty_path)
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(template_dir), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)
    model = cell_model(library, name, liberty_path, load)
    return environment.get_template("cell.v.j2").render(
        cell=model, source=Path(liberty_path).name, load_ff=f"{load * 1000:.2f}")
