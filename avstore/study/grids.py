"""Topologies and sizing grids of the study."""

import itertools
import tomllib
from dataclasses import dataclass
from pathlib import Path

from avstore.char import CharError
from avstore.study import wiring

ROOT = Path(__file__).resolve().parents[2]
GRIDS = ROOT / "study" / "grids.toml"


class StudyError(CharError):
    pass


@dataclass
class Topology:
    name: str
    index: int
    netlist: Path
    subckt: str
    cell: str
    window_fo4: float
    defaults: dict
    groups: dict
    inverted_without: str = ""

    def inverted(self, params):
        """1 when Q is the complement of the captured D, as without an input inverter."""
        if not self.inverted_without:
            return 0
        return 0 if params[self.inverted_without] else 1


def netlist_defaults(path):
    """The .param values of a topology file, by name."""
    try:
        return wiring.parameters(path)
    except wiring.WiringError as error:
        raise StudyError(str(error)) from None


def load(path=GRIDS, root=ROOT):
    """Topologies and grids of the study description."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise StudyError(f"study grids {path} not found") from None
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"study grids {path} are not readable: {error}") from None
    topologies = {}
    for index, (name, entry) in enumerate(sorted(table.get("topology", {}).items()), 1):
        try:
            netlist = Path(root) / entry["netlist"]
            topology = Topology(name, index, netlist, entry["subckt"], entry["cell"], float(entry["window_fo4"]),
                                netlist_defaults(netlist), dict(entry.get("groups", {})),
                                entry.get("inverted_without", ""))
        except KeyError as error:
            raise StudyError(f"{path}: topology {name} has no {error.args[0]}") from None
        for group, params in topology.groups.items():
            unknown = [param for param in params if param not in topology.defaults]
            if unknown:
                raise StudyError(f"{path}: topology {name} group {group} names unknown parameters {unknown}")
        if topology.inverted_without and topology.inverted_without not in topology.defaults:
            raise StudyError(f"{path}: topology {name}: {topology.inverted_without} is not a parameter")
        topologies[name] = topology
    if not topologies:
        raise StudyError(f"{path}: no topology")
    return topologies, table.get("grid", {})


def points(topologies, grids, grid_name):
    """Every point of a grid: each topology's sizings over its inputs and the grid's loads."""
    grid = grids.get(grid_name)
    if not isinstance(grid, dict):
        raise StudyError(f"study grid {grid_name} not found")
    loads = grid.get("loads_um")
    if not loads or any(not isinstance(load, (int, float)) or load <= 0 for load in loads):
        raise StudyError(f"study grid {grid_name} has no positive loads_um")
    found = []
    for name, entry in sorted(grid.items()):
        if name == "loads_um":
            continue
        if name not in topologies:
            raise StudyError(f"study grid {grid_name} names an unknown topology {name}")
        topology = topologies[name]
        inputs = entry.get("inputs", [{}])
        sizings = entry.get("sizings")
        if not sizings:
            raise StudyError(f"study grid {grid_name}: topology {name} has no sizings")
        for load, given, sizing in itertools.product(loads, inputs, sizings):
            params = dict(topology.defaults)
            for key, value in {**given, **sizing}.items():
                targets = topology.groups.get(key, [key] if key in topology.defaults else None)
                if targets is None:
                    raise StudyError(f"study grid {grid_name}: topology {name} has no parameter or group {key}")
                for target in targets:
                    # a group scales its widths; a lone parameter takes the value
                    params[target] = topology.defaults[target] * value if key in topology.groups else value
            found.append({"topology": topology, "params": params, "load_um": float(load),
                          "sizing": {**given, **sizing}})
    return found
