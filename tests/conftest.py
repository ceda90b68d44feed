"""Shared test fixtures."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

# default the kit folder as the Makefile does, and keep bytecode out of the tree
os.environ.setdefault("PDK_ROOT", "/opt/pdk")
sys.dont_write_bytecode = True
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from avstore import rules as kit_rules  # noqa: E402
from avstore import template as row_template  # noqa: E402
from avstore.char import deck  # noqa: E402


@pytest.fixture(scope="session")
def rule_table():
    return kit_rules.load()


@pytest.fixture(scope="session")
def tech_lef():
    return kit_rules.kit_path(row_template.TECH_LEF).read_text()


@pytest.fixture(scope="session")
def row(rule_table, tech_lef):
    return row_template.build(rule_table, tech_lef)



@pytest.fixture
def own_deck():
    """Run a deck of a test's own with the kit's models, and return its measures by name; a missing
    netlist or ngspice, or a failed run, fails the test."""
    def run(folder, name, lines, netlist):
        if not Path(netlist).is_file():
            pytest.fail(f"{netlist} not built; run make extract")
        if shutil.which("ngspice") is None:
            pytest.fail("ngspice is not on PATH")
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / ".spiceinit").write_text(deck.spiceinit())
        (Path(folder) / name).write_text("\n".join(lines) + "\n")
        done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                              env=kit_rules.tool_env(), timeout=120)
        if done.returncode:
            pytest.fail(f"ngspice exited {done.returncode} on {name}:\n{done.stdout[-1500:]}\n{done.stderr[-1500:]}")
        return {found.group(1): float(found.group(2))
                for found in re.finditer(r"^(\w+)\s+=\s+(\S+)", done.stdout, re.MULTILINE)}
    return run
