"""Shared test fixtures."""

import os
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


@pytest.fixture(scope="session")
def rule_table():
    return kit_rules.load()


@pytest.fixture(scope="session")
def tech_lef():
    return kit_rules.kit_path(row_template.TECH_LEF).read_text()


@pytest.fixture(scope="session")
def row(rule_table, tech_lef):
    return row_template.build(rule_table, tech_lef)

