"""Cell descriptions for characterisation."""

import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from avstore.char import CharError, statetable
from avstore.char.logic import Function
from avstore.layout import abstract
from avstore.layout.abstract import AbstractError

ROOT = Path(__file__).resolve().parents[2]
KINDS = ("combinational", "flipflop", "statetable", "tap", "filler")
SUPPLIES = ("VDD", "VSS")


@dataclass
class Cell:
    name: str
    kind: str
    footprint: str
    ports: list
    directions: dict
    drive: float = 1.0
    functions: dict = field(default_factory=dict)
    clock: str = ""
    data: str = ""
    next_state: dict = field(default_factory=dict)
    statetable: object = None
    steps: int = 0

    @property
    def inputs(self):
        return [port for port in self.ports if self.directions[port] == "input"]

    @property
    def outputs(self):
        return [port for port in self.ports if self.directions[port] == "output"]


def pin_info(cdl, name):
    """Port order and directions (input, output, inout) from the schematic."""
    try:
        ports, directions = abstract.pin_directions(cdl, name)
    except (AbstractError, FileNotFoundError) as error:
        raise CharError(f"{name}: {error}") from None
    return ports, {port: direction.lower() for port, direction in directions.items()}


def load(name, root=ROOT):
    folder = Path(root) / "cells" / name
    path = folder / f"{name}.toml"
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CharError(f"{name}: no cell description {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise CharError(f"{name}: {path} is not readable: {error}") from None
    kind = table.get("kind", "")
    if kind not in KINDS:
        raise CharError(f"{name}: kind {kind!r} in {path} is not one of {', '.join(KINDS)}")
    ports, directions = pin_info(folder / f"{name}.cdl", name)
    signals = [port for port in ports if port not in SUPPLIES]
    cell = Cell(name, kind, str(table.get("footprint", name.lower())), signals,
                {port: directions[port] for port in signals}, float(table.get("drive", 1.0)))
    if kind == "statetable":
        return with_statetable(cell, table, path)
    for output, text in table.get("function", {}).items():
        if output not in cell.outputs:
            raise CharError(f"{name}: function given for {output}, which is not an output")
        function = Function(text)
        unknown = [pin for pin in function.inputs if pin not in cell.inputs]
        if unknown:
            raise CharError(f"{name}: function of {output} reads {', '.join(unknown)}, which are not inputs")
        cell.functions[output] = function
    if kind == "combinational" and set(cell.functions) != set(cell.outputs):
        raise CharError(f"{name}: every output needs a function in {path}")
    if kind == "flipflop":
        flipflop(cell, table, path)
    if kind in ("tap", "filler") and signals:
        raise CharError(f"{name}: a {kind} cell has no signal pins, but the schematic gives {signals}")
    return cell


def flipflop(cell, table, path):
    """Clock, data and next state of a rising-edge flip-flop with one output."""
    cell.clock, cell.data = str(table.get("clock", "")), str(table.get("data", ""))
    for role, pin in (("clock", cell.clock), ("data", cell.data)):
        if pin not in cell.inputs:
            raise CharError(f"{cell.name}: {role} pin {pin!r} in {path} is not an input")
    if cell.clock == cell.data or len(cell.inputs) != 2 or len(cell.outputs) != 1:
        raise CharError(f"{cell.name}: a flip-flop needs a clock, a data input and one output, "
                        f"the schematic gives inputs {cell.inputs} and outputs {cell.outputs}")
    if cell.functions:
        raise CharError(f"{cell.name}: a flip-flop output takes next_state in {path}, not function")
    for output, text in table.get("next_state", {}).items():
        if output not in cell.outputs:
            raise CharError(f"{cell.name}: next state given for {output}, which is not an output")
        if str(text).strip() != cell.data:
            raise CharError(f"{cell.name}: next state {text!r} of {output} must be the data pin {cell.data}")
        cell.next_state[output] = cell.data
    if set(cell.next_state) != set(cell.outputs):
        raise CharError(f"{cell.name}: every output needs a next_state in {path}")


def with_statetable(cell, table, path):
    """The statetable of a cell with one output that is the table's node."""
    cell.statetable = statetable.from_description(cell.name, table.get("statetable"))
    if sorted(cell.statetable.inputs) != sorted(cell.inputs):
        raise CharError(f"{cell.name}: statetable inputs {cell.statetable.inputs} in {path} are not the "
                        f"schematic's inputs {cell.inputs}")
    functions = table.get("function", {})
    if len(cell.outputs) != 1 or functions != {cell.outputs[0]: cell.statetable.node}:
        raise CharError(f"{cell.name}: a statetable cell has one output whose function is the node "
                        f"{cell.statetable.node}, {path} gives {functions}")
    cell.steps = max(len(cell.statetable.path(levels, state)) - 1 for levels, state in cell.statetable.states())
    return cell


def area(name, lef):
    """Cell area in um2 from the SIZE line of its LEF macro."""
    text = Path(lef).read_text() if Path(lef).is_file() else None
    if text is None:
        raise CharError(f"{name}: abstract {lef} not built; run make lef")
    macro = re.search(rf"^MACRO {re.escape(name)}$(.*?)^END {re.escape(name)}$", text, re.MULTILINE | re.DOTALL)
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", macro.group(1), re.MULTILINE) if macro else None
    if not size:
        raise CharError(f"{name}: {lef} has no SIZE for the macro")
    return round(float(size.group(1)) * float(size.group(2)), 6)
