"""Kit paths and rule table."""

import json
import os
from pathlib import Path

KIT = "ihp-sg13g2"
RULE_TABLE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


class KitError(RuntimeError):
    pass


def kit_root(kit=KIT, pdk_root=None):
    if pdk_root is None:
        pdk_root = os.environ.get("PDK_ROOT", "")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds " + kit)
    root = Path(pdk_root) / kit
    if not root.is_dir():
        raise KitError(f"kit {kit} not found under PDK_ROOT ({pdk_root})")
    return root


def kit_path(relative, kit=KIT, pdk_root=None):
    path = kit_root(kit, pdk_root) / relative
    if not path.exists():
        raise KitError(f"{kit} has no {relative}")
    return path


def tool_env(kit=KIT, pdk_root=None):
    """Environment for every subprocess: the kit named explicitly, one thread."""
    env = dict(os.environ)
    env["PDK_ROOT"] = str(kit_root(kit, pdk_root).parent)
    env["PDK"] = kit
    env["OMP_NUM_THREADS"] = "1"
    return env


class Rules:
    def __init__(self, values, source):
        self.values = values
        self.source = source

    def __getitem__(self, name):
        key = name.replace(".", "_")
        if key not in self.values:
            raise KitError(f"rule {name} is not in {self.source}")
        value = self.values[key]
        if not isinstance(value, (int, float)):
            raise KitError(f"rule {name} in {self.source} is not a number: {value!r}")
        return float(value)


def load(kit=KIT, pdk_root=None, path=None):
    if path is None:
        path = kit_path(RULE_TABLE, kit, pdk_root)
    path = Path(path)
    if not path.is_file():
        raise KitError(f"rule table {path} not found")
    try:
        table = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise KitError(f"rule table {path} is not readable: {error}") from error
    values = table.get("drc_rules") if isinstance(table, dict) else None
    if not isinstance(values, dict):
        raise KitError(f"rule table {path} has no drc_rules table")
    return Rules(values, path)
